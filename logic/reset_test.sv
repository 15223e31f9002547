`timescale 1ns / 1ps

// Reset test of the sequencer alone: no output may be X or Z once rst_n has been asserted
module reset_test;

    localparam real PERIOD_NS      = 10_000.0;
    localparam real DRIVE_DELAY_NS = 3_000.0;
    localparam int  CONVERSION_CYCLES = 13;

    logic clk;
    logic rst_n;
    logic start;
    wire  en;
    wire  track;
    wire  hold;
    wire  ready;

    int failures;

    abide_hold_sequencer dut (
        .clk  (clk),
        .rst_n(rst_n),
        .start(start),
        .en   (en),
        .track(track),
        .hold (hold),
        .ready(ready)
    );

    // Icarus 13 returns 1 from $isunknown of any concatenation, so the outputs are copied into a
    // vector first.
    task automatic expect_known(input string where);
        logic [3:0] seen;

        seen = {en, track, hold, ready};
        if ($isunknown(seen)) begin
            failures++;
            $display("FAIL %0.3f us: %s: en track hold ready are %b, X or Z", $realtime / 1e3, where, seen);
        end
    endtask

    task automatic expect_outputs(input logic [3:0] want, input string where);
        logic [3:0] seen;

        seen = {en, track, hold, ready};
        if ($isunknown(seen)) begin
            expect_known(where);
        end else if (seen !== want) begin
            failures++;
            $display("FAIL %0.3f us: %s: en track hold ready are %b, expected %b", $realtime / 1e3, where, seen,
                     want);
        end
    endtask

    always #(PERIOD_NS / 2) clk = ~clk;

    task automatic edges(input int count);
        repeat (count) @(posedge clk);
        #(DRIVE_DELAY_NS);
    endtask

    initial begin
        failures = 0;

        // Nonblocking, so that rst_n steps from X to 0 after the sequencer waits on its edge,
        // whichever process the simulator starts first at time zero.
        clk   <= 1'b0;
        rst_n <= 1'b0;
        #1;
        expect_outputs(4'b0000, "rst_n asserted at power-up, no clock yet, start X");

        edges(2);
        expect_outputs(4'b0000, "two edges in reset, start X");
        start = 1'b1;
        edges(1);
        expect_outputs(4'b0000, "edge in reset, start high");
        start = 1'b0;
        edges(1);
        expect_outputs(4'b0000, "edge in reset, start low");

        // release with start low
        rst_n = 1'b1;
        #1;
        expect_outputs(4'b0000, "released, before the first edge");
        edges(1);
        expect_outputs(4'b0000, "first edge after release, start low");
        start = 1'b1;
        edges(1);
        expect_outputs(4'b1100, "first edge with start high");

        // release with start held high
        rst_n = 1'b0;
        #1;
        expect_outputs(4'b0000, "rst_n asserted in TRACK");
        edges(1);
        rst_n = 1'b1;
        #1;
        expect_outputs(4'b0000, "released with start high, before the first edge");
        edges(1);
        expect_outputs(4'b1100, "first edge after release, start high");

        // asserted in every later state
        for (int cycles = 2; cycles <= CONVERSION_CYCLES; cycles++) begin
            rst_n = 1'b1;
            start = 1'b0;
            edges(1);
            start = 1'b1;
            edges(cycles);
            expect_known($sformatf("%0d edges into a conversion", cycles));
            rst_n = 1'b0;
            #1;
            expect_outputs(4'b0000, $sformatf("rst_n asserted %0d edges into a conversion", cycles));
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
