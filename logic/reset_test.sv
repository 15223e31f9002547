`timescale 1ns / 1ps

// Reset test of the sequencer alone: no output or flop may be X or Z once rst_n has been asserted
module reset_test;

    localparam real PERIOD_NS      = 10_000.0;
    localparam real DRIVE_DELAY_NS = 3_000.0;
    localparam real CHECK_DELAY_NS = 1.0;
    localparam real WATCH_NS       = 500.0;

    // Edges into a conversion: the synchroniser, every cycle of TRACK, GAP and SETTLE, and READY
    localparam int LAST_STAGE = 15;

    // Three copies of the sequencer. In reset and up to the synchronised release, lane 0 sees
    // start X, lane 1 start low and lane 2 start high.
    localparam int LANES = 3;

    localparam int FLOPS = 14;

    logic             clk;
    logic             rst_n;
    logic [LANES-1:0] starts;
    wire  [3:0]       seen  [LANES];
    wire  [FLOPS-1:0] flops [LANES];

    int failures;

    for (genvar lane = 0; lane < LANES; lane++) begin : lanes
        wire en;
        wire track;
        wire hold;
        wire ready;

        abide_hold_sequencer dut (
            .clk  (clk),
            .rst_n(rst_n),
            .start(starts[lane]),
            .en   (en),
            .track(track),
            .hold (hold),
            .ready(ready)
        );

        assign seen[lane]  = {en, track, hold, ready};
        assign flops[lane] = {dut.reset_meta_n, dut.reset_sync_n, dut.start_meta, dut.start_sync,
                              dut.state, dut.count, en, track, hold, ready};
    end

    // Icarus 13 returns 1 from $isunknown of any concatenation, so the flops are copied into a
    // vector first.
    task automatic expect_known(input string where);
        logic [FLOPS-1:0] copy;

        for (int lane = 0; lane < LANES; lane++) begin
            copy = flops[lane];
            if ($isunknown(copy)) begin
                failures++;
                $display("FAIL %0.3f us: %s: lane %0d has X or Z in its flops and outputs, %b",
                         $realtime / 1e3, where, lane, copy);
            end
        end
    endtask

    // want holds lane 2's outputs, then lane 1's, then lane 0's
    task automatic expect_outputs(input logic [4*LANES-1:0] want, input string where);
        logic [3:0] got;

        expect_known(where);
        for (int lane = 0; lane < LANES; lane++) begin
            got = seen[lane];
            if (got !== want[4*lane+:4]) begin
                failures++;
                $display("FAIL %0.3f us: %s: lane %0d en track hold ready are %b, expected %b",
                         $realtime / 1e3, where, lane, got, want[4*lane+:4]);
            end
        end
    endtask

    task automatic expect_low(input string where);
        expect_outputs('0, where);
    endtask

    // Watch for X or Z between the checks
    initial begin
        #(CHECK_DELAY_NS);
        forever begin
            expect_known("watch");
            #(WATCH_NS);
        end
    end

    always #(PERIOD_NS / 2) clk = ~clk;

    task automatic edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    // rst_n released at a delay after an edge, with the lanes' own start until the synchronised
    // release. Lanes 0 and 2 then see start high and lane 1 low, and en rises in lanes 0 and 2
    // at the fifth edge after the release.
    task automatic release_reset(input real delay_ns, input string where);
        @(posedge clk);
        #(delay_ns);
        rst_n = 1'b1;

        // 10 ps, because the release may come 0.1 ns before an edge
        #0.01;
        expect_low($sformatf("%s, just after release", where));

        edges(1);
        #(CHECK_DELAY_NS);
        expect_low($sformatf("%s, first edge after release", where));
        edges(1);
        #(CHECK_DELAY_NS);
        expect_low($sformatf("%s, second edge after release", where));

        // The synchronised release has passed, so lane 0's start is made known.
        starts = 3'b101;
        edges(2);
        #(CHECK_DELAY_NS);
        expect_low($sformatf("%s, fourth edge after release", where));
        edges(1);
        #(CHECK_DELAY_NS);
        expect_outputs({4'b1100, 4'b0000, 4'b1100}, $sformatf("%s, fifth edge after release", where));
        edges(1);
        #(CHECK_DELAY_NS);
        expect_outputs({4'b1100, 4'b0000, 4'b1100}, $sformatf("%s, sixth edge after release", where));

        @(posedge clk);
        #(DRIVE_DELAY_NS);
        starts = 3'b000;
        edges(3);
        #(CHECK_DELAY_NS);
        expect_low($sformatf("%s, third edge after start fell", where));
    endtask

    real   releases[5] = '{0.1, 1.0, 3_000.0, 9_999.0, 9_999.9};
    string where;

    initial begin
        failures = 0;
        starts   = 3'b10x;

        // Nonblocking, so that rst_n steps from X to 0 after the sequencer waits on its edge,
        // whichever process the simulator starts first at time zero.
        clk   <= 1'b0;
        rst_n <= 1'b0;
        #(CHECK_DELAY_NS);
        expect_low("rst_n asserted at power-up, no clock yet");
        edges(2);
        #(CHECK_DELAY_NS);
        expect_low("two edges into power-up reset");
        release_reset(DRIVE_DELAY_NS, "power-up");

        // Asserted in IDLE and at every stage of a conversion
        for (int stage = 0; stage <= LAST_STAGE; stage++) begin
            where = $sformatf("rst_n asserted %0d edges into a conversion", stage);

            @(posedge clk);
            #(DRIVE_DELAY_NS);
            starts = {LANES{stage > 0}};
            edges(stage);
            #(DRIVE_DELAY_NS);
            rst_n  = 1'b0;
            starts = 3'b10x;
            #(CHECK_DELAY_NS);
            expect_low(where);
            edges(2);
            #(CHECK_DELAY_NS);
            expect_low($sformatf("%s, two edges into reset", where));
            release_reset(releases[stage % $size(releases)], where);
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
