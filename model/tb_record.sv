`timescale 1ns / 1ps

// Runs conversions back to back on the model with the sequencer and writes one line for each:
// the input, the sampled input, the held output 200 us into hold and the time from en to
// ready. "transfer" steps the input evenly from 0.30 to 0.38 V, "random" draws it from a
// seeded generator. As in the hold bench, the input steps down 20 % 5 us after hold rises.
`include "model_params.svh"

module tb_record;

    localparam real VIN_LOW_V  = 0.30;
    localparam real VIN_HIGH_V = 0.38;

    real    vs;
    real    vout;
    real    vin_v;
    real    sampled;
    real    en_at;
    real    ready_at;
    string  mode;
    string  path;
    integer count;
    integer seed;
    integer file;

    logic clk;
    logic rst_n;
    logic start;
    logic en;
    logic track;
    logic hold;
    logic ready;

    abide_hold_sequencer sequencer (
        .clk  (clk),
        .rst_n(rst_n),
        .start(start),
        .en   (en),
        .track(track),
        .hold (hold),
        .ready(ready)
    );

    abide_hold_model #(`MODEL_PARAMS) dut (
        .vin  (vs),
        .en   (en),
        .track(track),
        .hold (hold),
        .vout (vout)
    );

    initial begin
        clk = 1'b0;
        #5000;
        forever begin
            clk = 1'b1;
            #5000 clk = 1'b0;
            #5000;
        end
    end

    always @(posedge en) en_at = $realtime;
    always @(posedge ready) ready_at = $realtime;
    always @(negedge track) sampled = vs;

    initial begin
        if (!$value$plusargs("mode=%s", mode) || !$value$plusargs("count=%d", count)
            || !$value$plusargs("seed=%d", seed) || !$value$plusargs("out=%s", path)) begin
            $display("tb_record: give +mode=transfer|random +count=N +seed=S +out=FILE");
            $fatal(1);
        end
        if ((mode != "transfer" && mode != "random") || count < 2) begin
            $display("tb_record: mode %s with %0d conversions", mode, count);
            $fatal(1);
        end
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("tb_record: can't write %s", path);
            $fatal(1);
        end
        $fdisplay(file, "index vin_v sampled_v held_v ready_us");

        rst_n = 1'b0;
        start = 1'b0;
        vs    = VIN_LOW_V;
        #1000 rst_n = 1'b1;

        for (int index = 0; index < count; index++) begin
            if (mode == "transfer")
                vin_v = VIN_LOW_V + (VIN_HIGH_V - VIN_LOW_V) * index / (count - 1);
            else
                vin_v = VIN_LOW_V + (VIN_HIGH_V - VIN_LOW_V) * ($unsigned($random(seed)) % 1000001) / 1.0e6;

            // start between clock edges, as the PMU does
            @(negedge clk);
            vs    = vin_v;
            start = 1'b1;
            @(posedge hold);
            #5000 vs = 0.8 * vin_v;
            #195000;
            $fdisplay(file, "%0d %.9e %.9e %.9e %.6f", index, vin_v, sampled, vout,
                      (ready_at - en_at) * 1e-3);

            // asleep for three cycles
            @(negedge clk);
            start = 1'b0;
            repeat (3) @(negedge clk);
        end
        $fclose(file);
        $finish;
    end

endmodule
