// flow/sar_cal_gate.v: the routed gate-level sar_cal (the stock flow's 6_final.v, made by
// flow/run_flow.sh) behind the RTL's ports, for d_cosim (simulation="ivlng") in
// `make gate-cal` (mk/flow.mk). The same one input vector and one output vector as
// rtl/sar_cal.sv; the flow's netlist carries no `timescale, so it is given here.
//   in[0] clk, in[1] en, in[2] cmp; out[7:0] = {sat, done, code[5:0]}
`timescale 1ns / 1ps
`default_nettype none

module sar_cal_gate (
    input  wire [2:0] in,
    output wire [7:0] out
);
    sar_cal u_gate (.in(in), .out(out));
endmodule

`default_nettype wire
