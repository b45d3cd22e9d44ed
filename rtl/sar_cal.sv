// sar_cal: successive-approximation search that trims the okadualband bias DAC at enable.
//
// One input vector and one output vector, so that d_cosim (ivlng or Verilator) sees a
// fixed port order:
//   in[0]  = clk   10 MHz bench clock (through the CLK pin's stdcell buffer)
//   in[1]  = en    enable, asynchronous to clk (through the EN pin's buffer)
//   in[2]  = cmp   comparator output, 1 when the replica current exceeds the reference;
//                  the comparator decides on the falling clk edge and holds, so cmp is
//                  stable at every rising edge and needs no synchroniser
//   out[5:0] = code  DAC code, code[5] = D5 (MSB)
//   out[6]   = done  search finished; switches the DAC's half-unit cell on (round to nearest)
//   out[7]   = sat   the search ended at code 0 or 63 (target out of the DAC's range)
//
// Sequence (rising clk edges after en_s, the synchronised enable, went high):
//   edge 1       PRESET: code = NOMINAL_CODE for one clock period, done low
//   edge 2       code = 100000, bit 5 under trial
//   edges 3..8   the bit under trial is cleared if cmp = 1, kept if cmp = 0, and the next
//                bit is set; edge 8 decides bit 0, holds the code, raises done (and sat)
//   EN low       en_s clears at once (asynchronous assert, synchronous release): code 0,
//                done 0, sat 0; with EN low and the clock running, or EN low alone,
//                no output is unknown after power-up.
// One clock domain, no latches; the only asynchronous input (en) reaches the data path
// only through the two-flop synchroniser.
`timescale 1ns / 1ps
`default_nettype none

module sar_cal #(
    parameter logic [5:0] NOMINAL_CODE = 6'd44  // the calibrated code at typical (trim and cal, tt)
) (
    input  wire [2:0] in,
    output wire [7:0] out
);
    wire clk = in[0];
    wire en  = in[1];
    wire cmp = in[2];

    // Enable synchroniser: cleared at once by EN low, released on the second rising edge.
    logic en_q1, en_s;
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            en_q1 <= 1'b0;
            en_s  <= 1'b0;
        end else begin
            en_q1 <= 1'b1;
            en_s  <= en_q1;
        end
    end

    typedef enum logic [1:0] {IDLE = 2'd0, PRESET = 2'd1, SEARCH = 2'd2, HOLD = 2'd3} state_t;
    state_t     state;
    logic [5:0] code;
    logic [5:0] trial;  // one-hot: the bit under trial
    logic       done, sat;

    always_ff @(posedge clk or negedge en_s) begin
        if (!en_s) begin
            state <= IDLE;
            code  <= 6'd0;
            trial <= 6'd0;
            done  <= 1'b0;
            sat   <= 1'b0;
        end else begin
            case (state)
                IDLE: begin                 // first edge with en_s high: preset
                    state <= PRESET;
                    code  <= NOMINAL_CODE;
                end
                PRESET: begin               // start the search at mid-scale
                    state <= SEARCH;
                    code  <= 6'b100000;
                    trial <= 6'b100000;
                end
                SEARCH: begin
                    // keep or clear the bit under trial, then set the next one
                    if (trial == 6'b000001) begin
                        state <= HOLD;
                        done  <= 1'b1;
                        trial <= 6'd0;
                        code  <= cmp ? (code & ~trial) : code;
                        sat   <= ((cmp ? (code & ~trial) : code) == 6'd0) ||
                                 ((cmp ? (code & ~trial) : code) == 6'd63);
                    end else begin
                        code  <= (cmp ? (code & ~trial) : code) | (trial >> 1);
                        trial <= trial >> 1;
                    end
                end
                default: ;                  // HOLD: keep code, done, sat until EN low
            endcase
        end
    end

    assign out = {sat, done, code};
endmodule

`default_nettype wire
