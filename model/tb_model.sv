`timescale 1ns / 1ps

// Runs the model as the transistor benches run the circuit and writes the waveform as an
// ngspice wrdata table, so that one set of measures reads both. In "wake" en and track rise
// together at 10 us and stay high. In "conversion" the sequencer runs from the 100 kHz bench
// clock with start at 10 us, and the input steps down 20 % at 110 us as in the hold bench.
// MODEL_PARAMS comes from model_params.svh, which the model bench writes into its run folder.
`include "model_params.svh"

module tb_model;

    localparam real VDD_DIG_V = 1.2;
    localparam real SAMPLE_NS = 100.0;

    real    vin_v;
    real    vs;
    real    vout;
    real    run_us;
    string  mode;
    string  path;
    integer file;

    logic clk;
    logic rst_n;
    logic start;
    logic en;
    logic track;
    logic hold;
    logic ready;
    logic wake_en;
    logic wake_mode;
    logic seq_en;
    logic seq_track;

    abide_hold_sequencer sequencer (
        .clk  (clk),
        .rst_n(rst_n),
        .start(start),
        .en   (seq_en),
        .track(seq_track),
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

    assign en    = wake_mode ? wake_en : seq_en;
    assign track = wake_mode ? wake_en : seq_track;

    function automatic real level(input logic bit_value);
        return bit_value ? VDD_DIG_V : 0.0;
    endfunction

    // bench clock, rising at 5 us and every 10 us after
    initial begin
        clk = 1'b0;
        #5000;
        forever begin
            clk = 1'b1;
            #5000 clk = 1'b0;
            #5000;
        end
    end

    // stimulus
    initial begin
        if (!$value$plusargs("mode=%s", mode) || !$value$plusargs("vin=%f", vin_v)
            || !$value$plusargs("out=%s", path) || !$value$plusargs("run_us=%f", run_us)) begin
            $display("tb_model: give +mode=wake|conversion +vin=V +run_us=T +out=FILE");
            $fatal(1);
        end
        if (mode != "wake" && mode != "conversion") begin
            $display("tb_model: unknown mode %s", mode);
            $fatal(1);
        end

        wake_mode = (mode == "wake");
        vs        = vin_v;
        rst_n     = 1'b0;
        start     = 1'b0;
        wake_en   = 1'b0;
        #1000 rst_n = 1'b1;
        #9000;
        if (wake_mode) begin
            wake_en = 1'b1;
        end else begin
            start = 1'b1;
            #100000 vs = 0.8 * vin_v;
        end
    end

    // waveform
    initial begin
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("tb_model: can't write %s", path);
            $fatal(1);
        end
        $fdisplay(file, "time v(vdd) v(vout) hn v(vs) v(en) v(track) v(hold) v(ready)");
        forever begin
            $fdisplay(file, "%.9e %.9e %.9e %.9e %.9e %.3f %.3f %.3f %.3f",
                      $realtime * 1e-9, dut.VDD_V, vout, dut.hold_node, vs,
                      level(en), level(track), level(hold), level(ready));
            if ($realtime >= run_us * 1e3) begin
                $fclose(file);
                $finish;
            end
            #(SAMPLE_NS);
        end
    end

endmodule
