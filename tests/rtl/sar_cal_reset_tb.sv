// sar_cal_reset_tb: the reset test of rtl/sar_cal.sv in Icarus (run by benches/logic_bench.py,
// which prints its count as the figure logic.x_outputs).
//
// Every input of both instances is driven from t = 0; nothing floats. The logic's reset is EN
// low: its flops clear asynchronously when EN falls, and synchronously at each rising clock
// edge while EN is low. Two power-ups, one instance each:
//   a  EN low from t = 0 with the 10 MHz clock running (the bench's power-up); reset is done
//      after the second rising edge
//   b  EN high at t = 0, the clock stopped, EN brought low at 20 ns (EN low alone); reset is
//      done 1 ns after that edge
// From the end of its reset on, each instance's eight outputs {sat, done, code[5:0]} are
// sampled at every falling clock edge, 1 ns after every rising edge and 1 ns after every EN
// change, through whole searches with a pseudo-random comparator (fixed seed), an EN drop in
// the middle of a search, EN rising again and the held code. An output bit that is X or Z at
// any of those samples counts once: x_outputs = the number of such bits (0..16).
`timescale 1ns / 1ps
module sar_cal_reset_tb;
    logic       clk_a, en_a, cmp_a;
    logic       clk_b, en_b, cmp_b;
    wire  [7:0] out_a, out_b;
    logic [7:0] unknown_a = 8'd0, unknown_b = 8'd0;
    logic       armed_a = 1'b0, armed_b = 1'b0;
    int         samples = 0;
    logic [15:0] lfsr = 16'hACE1;  // fixed seed of the comparator pattern

    sar_cal dut_a (.in({cmp_a, en_a, clk_a}), .out(out_a));
    sar_cal dut_b (.in({cmp_b, en_b, clk_b}), .out(out_b));

    // one sample of both instances (each only once its reset is done)
    task automatic sample(string where);
        samples++;
        for (int i = 0; i < 8; i++) begin
            if (armed_a && (out_a[i] === 1'bx || out_a[i] === 1'bz)) begin
                if (!unknown_a[i])
                    $display("X: instance a out[%0d] unknown at %0d ns (%s)", i, $time, where);
                unknown_a[i] = 1'b1;
            end
            if (armed_b && (out_b[i] === 1'bx || out_b[i] === 1'bz)) begin
                if (!unknown_b[i])
                    $display("X: instance b out[%0d] unknown at %0d ns (%s)", i, $time, where);
                unknown_b[i] = 1'b1;
            end
        end
    endtask

    // the next comparator decision: a 16-bit Fibonacci LFSR (taps 16, 14, 13, 11)
    function automatic logic next_bit();
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        return lfsr[0];
    endfunction

    // ---- instance a: EN low from t = 0, clock running from t = 0 ------------------------
    initial begin
        clk_a = 1'b0;
        en_a  = 1'b0;
        cmp_a = 1'b0;
    end
    always #50 clk_a = ~clk_a;                         // 10 MHz, 50 % duty
    // the comparator decides on the falling edge and holds (as the transistor comparator does)
    always @(negedge clk_a) begin
        #1 sample("a: falling edge");
        cmp_a = next_bit();
    end
    always @(posedge clk_a) #1 sample("a: rising edge + 1 ns");

    initial begin
        repeat (2) @(posedge clk_a);
        #1 armed_a = 1'b1;                             // reset done: EN low, two rising edges
        sample("a: end of reset");
        // three whole searches with EN rising between edges, then held for 5 periods
        repeat (3) begin
            @(negedge clk_a) #13 en_a = 1'b1;
            #1 sample("a: EN rose");
            repeat (15) @(posedge clk_a);
            #7 en_a = 1'b0;
            #1 sample("a: EN fell");
            repeat (2) @(posedge clk_a);
        end
        // EN drops in the middle of a search (after the third decision) and rises again
        @(negedge clk_a) #13 en_a = 1'b1;
        repeat (7) @(posedge clk_a);
        #3 en_a = 1'b0;
        #1 sample("a: EN dropped during the search");
        #20 en_a = 1'b1;
        #1 sample("a: EN rose again");
        repeat (14) @(posedge clk_a);
        // EN rising 0.2 ns before a rising edge (the synchroniser's worst case in RTL)
        @(negedge clk_a) #10 en_a = 1'b0;
        repeat (2) @(posedge clk_a);
        @(negedge clk_a) #49.8 en_a = 1'b1;
        repeat (14) @(posedge clk_a);
        #1 sample("a: end");
    end

    // ---- instance b: clock stopped, EN high at t = 0 and brought low at 20 ns -----------
    initial begin
        clk_b = 1'b0;
        en_b  = 1'b1;
        cmp_b = 1'b0;
        #20 en_b = 1'b0;
        #1 armed_b = 1'b1;                             // reset done: EN low alone
        sample("b: EN low, no clock");
        #500 sample("b: EN low, no clock, 0.5 us later");
        // then the clock starts with EN still low, and a search runs
        repeat (4) begin
            #50 clk_b = 1'b1;
            #1 sample("b: rising edge + 1 ns");
            #49 clk_b = 1'b0;
        end
        #13 en_b = 1'b1;
        repeat (14) begin
            #37 clk_b = 1'b1;
            #1 sample("b: rising edge + 1 ns");
            #49 clk_b = 1'b0;
            cmp_b = next_bit();
            #13;
        end
    end

    initial begin
        #12000;
        sample("final");
        $display("reset_samples = %0d", samples);
        $display("x_outputs = %0d", $countones(unknown_a) + $countones(unknown_b));
        $finish;
    end
endmodule
