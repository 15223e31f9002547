`timescale 1ns / 1ps

// Runs the model with the sequencer as the transistor benches run the circuit. "wake", "sleep"
// and "conversion" write the waveform as an ngspice wrdata table, so that one set of measures
// reads both: in "wake" en and track rise together at 10 us and stay high, in "sleep" they fall
// together at 260 us and rise again after +sleep_us, and in "conversion" start rises at 10 us and
// the input steps down 20 % 5 us after hold rises, as in the hold bench. "transfer" and "random"
// run conversions back to back, the input stepped evenly from 0.30 to 0.38 V or drawn from a
// seeded generator, and write one line for each. +trim_code sets the signed trim code, 0 unless
// given. MODEL_PARAMS comes from model_params.svh, which the model bench writes into its run folder.
`include "model_params.svh"

module tb_model;

    localparam real VDD_DIG_V  = 1.2;
    localparam real SAMPLE_NS  = 100.0;
    localparam real VIN_LOW_V  = 0.30;
    localparam real VIN_HIGH_V = 0.38;

    real    vin_v;
    real    vs;
    real    vout;
    real    run_us;
    real    sleep_us;
    real    sampled;
    real    en_at;
    real    ready_at;
    string  mode;
    string  path;
    integer count;
    integer seed;
    integer file;
    integer trim_code;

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
    logic [5:0] trim;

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
        .trim (trim),
        .vout (vout)
    );

    assign en    = wake_mode ? wake_en : seq_en;
    assign track = wake_mode ? wake_en : seq_track;

    function automatic real level(input logic bit_value);
        return bit_value ? VDD_DIG_V : 0.0;
    endfunction

    task automatic give_up(input string message);
        $display("tb_model: %s", message);
        $fatal(1);
    endtask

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

    always @(posedge en) en_at = $realtime;
    always @(posedge ready) ready_at = $realtime;
    always @(negedge track) sampled = vs;

    initial begin
        if (!$value$plusargs("mode=%s", mode) || !$value$plusargs("out=%s", path))
            give_up("give +mode=wake|sleep|conversion|transfer|random and +out=FILE");
        wake_mode = (mode == "wake" || mode == "sleep");
        if (!$value$plusargs("trim_code=%d", trim_code))
            trim_code = 0;
        if (trim_code < -31 || trim_code > 31)
            give_up("give +trim_code=N from -31 to 31");
        trim = (trim_code < 0) ? {1'b1, 5'(-trim_code)} : {1'b0, 5'(trim_code)};
        // Nonblocking, so that rst_n steps from X to 0 after the sequencer waits on its edge.
        rst_n    <= 1'b0;
        start     = 1'b0;
        wake_en   = 1'b0;
        file      = $fopen(path, "w");
        if (file == 0)
            give_up($sformatf("can't write %s", path));

        if (mode == "wake" || mode == "sleep" || mode == "conversion") begin
            if (!$value$plusargs("vin=%f", vin_v) || !$value$plusargs("run_us=%f", run_us))
                give_up("give +vin=V and +run_us=T");
            if (mode == "sleep" && (!$value$plusargs("sleep_us=%f", sleep_us) || sleep_us <= 0))
                give_up("give +sleep_us=T above 0");
            single();
        end else if (mode == "transfer" || mode == "random") begin
            if (!$value$plusargs("count=%d", count) || !$value$plusargs("seed=%d", seed)
                || count < 2)
                give_up("give +count=N of at least 2 and +seed=S");
            several();
        end else begin
            give_up($sformatf("unknown mode %s", mode));
        end
        $fclose(file);
        $finish;
    end

    // one run, its waveform every 100 ns
    task automatic single();
        vs = vin_v;
        $fdisplay(file, "time v(vdd) v(vout) hn v(vs) v(en) v(track) v(hold) v(ready)");
        fork
            begin
                #1000 rst_n = 1'b1;
                #9000;
                if (wake_mode) begin
                    wake_en = 1'b1;
                    if (mode == "sleep") begin
                        #250000 wake_en = 1'b0;
                        #(sleep_us * 1e3) wake_en = 1'b1;
                    end
                end else begin
                    start = 1'b1;
                    @(posedge hold);
                    #5000 vs = 0.8 * vin_v;
                end
            end
        join_none
        while ($realtime <= run_us * 1e3) begin
            $fdisplay(file, "%.9e %.9e %.9e %.9e %.9e %.3f %.3f %.3f %.3f",
                      $realtime * 1e-9, dut.VDD_V, vout, dut.hold_node, vs,
                      level(en), level(track), level(hold), level(ready));
            #(SAMPLE_NS);
        end
    endtask

    // conversions back to back, asleep for three cycles between them
    task automatic several();
        $fdisplay(file, "index vin_v sampled_v held_v ready_us");
        vs = VIN_LOW_V;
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

            @(negedge clk);
            start = 1'b0;
            repeat (3) @(negedge clk);
        end
    endtask

endmodule
