// sar_cal_tb: self-checking Icarus bench of rtl/sar_cal.sv against an ideal replica.
// The replica current is code (+ 1/2 with done) units; the comparator decides on the falling
// clock edge that it exceeds the target (cmp = 1) and holds. For every target the bench checks
// the sequence of the contract and prints "failures = N" and "x_outputs = N" at the end.
`timescale 1ns / 1ps
module sar_cal_tb;
    localparam logic [5:0] NOMINAL = 6'd44;
    logic clk = 0, en = 0, cmp = 0;
    wire [7:0] out;
    wire [5:0] code = out[5:0];
    wire done = out[6], sat = out[7];
    int failures = 0, x_outputs = 0;
    real target;

    sar_cal #(.NOMINAL_CODE(NOMINAL)) dut (.in({cmp, en, clk}), .out(out));

    always #50 clk = ~clk;                                  // 10 MHz
    always @(negedge clk) cmp <= (code + (done ? 0.5 : 0.0)) > target;

    task automatic check(bit cond, string what);
        if (!cond) begin
            failures++;
            $display("FAIL t=%0t target=%0.2f: %s (code=%0d done=%b sat=%b)", $time, target,
                     what, code, done, sat);
        end
    endtask

    // expected result: the largest code whose replica current does not exceed the target
    function automatic int expected(real t);
        int c = 0;
        for (int b = 5; b >= 0; b--) if (c + (1 << b) <= t) c += 1 << b;
        return c;
    endfunction

    task automatic calibrate(real t);
        int exp_code;
        target = t;
        en = 0;
        repeat (3) @(posedge clk);
        #10;
        if ($isunknown(out)) x_outputs++;
        check(out == 8'd0, "EN low: code, done and sat must be 0");
        @(negedge clk) #7 en = 1;                           // asynchronous to the clock
        // two synchroniser edges, then the preset edge
        repeat (3) @(posedge clk);
        #10 check(code == NOMINAL && !done, "preset: nominal code, done low");
        @(posedge clk) #10 check(code == 6'b100000 && !done, "search starts at 100000");
        repeat (5) @(posedge clk) #10 check(!done, "done low during the search");
        @(posedge clk) #10;
        exp_code = expected(t);
        check(done, "done after six decisions");
        check(code == exp_code, $sformatf("code %0d expected", exp_code));
        check(sat == (exp_code == 0 || exp_code == 63), "sat at code 0 or 63 only");
        // round to nearest: the held replica current is within 1/2 unit of the target
        if (t >= 0.0 && t <= 63.0) check(code + 0.5 - t <= 0.5 && t - (code + 0.5) < 0.5,
                                          "held current within 1/2 LSB");
        repeat (4) @(posedge clk) #10 check(done && code == exp_code, "code held");
        en = 0;
        #1 check(out == 8'd0, "EN low clears at once");
    endtask

    initial begin
        // power-up: EN low, the clock running; no output may stay unknown after the first edge
        @(posedge clk) #10;
        if ($isunknown(out)) x_outputs++;
        for (int i = 0; i < 64; i++) calibrate(i + 0.25);
        for (int i = 0; i < 64; i++) calibrate(i + 0.75);
        calibrate(-1.0);
        calibrate(80.0);
        $display("failures = %0d", failures);
        $display("x_outputs = %0d", x_outputs);
        $finish;
    end
endmodule
