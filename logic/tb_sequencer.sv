`timescale 1ns / 1ps

// Self-checking bench of the sequencer driving the real-number model of buffer and hold
module tb_sequencer;

    // Conversion as specified, kept apart from the RTL's parameters
    localparam int TRACK_CYCLES  = 8;
    localparam int GAP_CYCLES    = 1;
    localparam int SETTLE_CYCLES = 1;
    localparam int HOLD_FROM     = TRACK_CYCLES + GAP_CYCLES + 1;
    localparam int READY_FROM    = HOLD_FROM + SETTLE_CYCLES;

    // Bench timing
    localparam real PERIOD_NS      = 10_000.0;
    localparam real CHECK_DELAY_NS = 1_000.0;  // after a rising clock edge
    localparam real DRIVE_DELAY_NS = 3_000.0;  // after a rising clock edge
    localparam real SAMPLE_NS      = 50.0;
    localparam real WATCHDOG_NS    = 20e6;

    // The model updates on a 50 ns grid from time zero, so vout is sampled halfway between.
    localparam real SAMPLE_OFFSET_NS = 25.0;
    localparam real SETTLED_V        = 2e-3;

    // Loose on purpose: it shows that vin reaches the model, and the model bench judges the error.
    localparam real HELD_ERROR_V = 25e-3;

    typedef enum {
        IDLE,
        TRACK,
        GAP,
        SETTLE,
        READY,
        NONE
    } phase_t;

    logic clk;
    logic rst_n;
    logic start;
    real  vin;
    logic en;
    logic track;
    logic hold;
    logic ready;
    real  vout;

    int failures;
    int checks;

    abide_hold_sequencer dut (
        .clk  (clk),
        .rst_n(rst_n),
        .start(start),
        .en   (en),
        .track(track),
        .hold (hold),
        .ready(ready)
    );

    abide_hold_model model (
        .vin  (vin),
        .en   (en),
        .track(track),
        .hold (hold),
        .vout (vout)
    );

    initial clk = 1'b0;
    always #(PERIOD_NS / 2) clk = ~clk;

    initial begin
        #(WATCHDOG_NS);
        $display("FAIL %0.3f us: watchdog, the bench did not finish", $realtime / 1e3);
        $fatal(1, "watchdog");
    end

    // Checks and their count
    function automatic void check(input bit good, input string what);
        checks++;
        if (!good) begin
            failures++;
            $display("FAIL %0.3f us: %s", $realtime / 1e3, what);
        end
    endfunction

    function automatic logic [3:0] outputs_of(input int cycle);
        outputs_of[3] = cycle >= 1;
        outputs_of[2] = cycle >= 1 && cycle <= TRACK_CYCLES;
        outputs_of[1] = cycle >= HOLD_FROM;
        outputs_of[0] = cycle >= READY_FROM;
    endfunction

    function automatic phase_t phase_of(input logic [3:0] seen);
        case (seen)
            4'b0000: return IDLE;
            4'b1100: return TRACK;
            4'b1000: return GAP;
            4'b1010: return SETTLE;
            4'b1011: return READY;
            default: return NONE;
        endcase
    endfunction

    function automatic int cycles_of(input phase_t phase);
        case (phase)
            TRACK:   return TRACK_CYCLES;
            GAP:     return GAP_CYCLES;
            SETTLE:  return SETTLE_CYCLES;
            default: return 0;
        endcase
    endfunction

    function automatic phase_t phase_after(input phase_t phase);
        case (phase)
            IDLE:    return TRACK;
            TRACK:   return GAP;
            GAP:     return SETTLE;
            SETTLE:  return READY;
            default: return NONE;
        endcase
    endfunction

    function automatic string named(input int cycle);
        if (cycle == 0) return "IDLE";
        if (cycle <= TRACK_CYCLES) return $sformatf("TRACK cycle %0d", cycle);
        if (cycle < HOLD_FROM) return "GAP";
        if (cycle < READY_FROM) return "SETTLE";
        return $sformatf("READY cycle %0d", cycle - READY_FROM + 1);
    endfunction

    function automatic void expect_outputs(input logic [3:0] want, input string where);
        check({en, track, hold, ready} == want,
              $sformatf("%s: en track hold ready are %b%b%b%b, expected %b",
                        where, en, track, hold, ready, want));
    endfunction

    // Reference count: clock edges since the conversion began, 0 in IDLE
    int  reference;
    bit  start_at_edge;
    real edge_ns;

    always begin
        @(posedge clk or negedge rst_n);
        if (!rst_n)
            reference = 0;
        else if (!start)
            reference = 0;
        else
            reference++;
    end

    always begin
        @(posedge clk);
        start_at_edge = start;
        edge_ns       = $realtime;
    end

    // Registered outputs move only at a clock edge or at reset
    always begin
        @(en or track or hold or ready);
        check($realtime == edge_ns || !rst_n,
              $sformatf("en track hold ready moved to %b%b%b%b between clock edges",
                        en, track, hold, ready));
    end

    // Cycle by cycle against the reference, and the length of every phase
    phase_t phase;
    int     phase_cycles;
    bit     reset_seen;

    always begin
        @(negedge rst_n);
        reset_seen = 1'b1;
    end

    always begin
        phase_t seen;

        @(posedge clk);
        #(CHECK_DELAY_NS);
        expect_outputs(outputs_of(reference), named(reference));

        seen = phase_of({en, track, hold, ready});
        if (seen == NONE) begin
            check(1'b0, $sformatf("en track hold ready %b%b%b%b is no state", en, track, hold, ready));
        end else if (seen == phase) begin
            phase_cycles++;
            check(seen != READY || start_at_edge, "ready stayed high at an edge that saw start low");
        end else begin
            if (seen == phase_after(phase)) begin
                if (phase != IDLE)
                    check(phase_cycles == cycles_of(phase),
                          $sformatf("%s lasted %0d cycles, expected %0d",
                                    phase.name(), phase_cycles, cycles_of(phase)));
                check(start_at_edge, $sformatf("%s began at an edge that saw start low", seen.name()));
            end else if (seen == IDLE) begin
                check(!start_at_edge || reset_seen,
                      $sformatf("%s ended with start high and no reset", phase.name()));
                check(phase_cycles <= cycles_of(phase) || phase == READY,
                      $sformatf("%s lasted %0d cycles before IDLE, more than %0d",
                                phase.name(), phase_cycles, cycles_of(phase)));
            end else begin
                check(1'b0, $sformatf("%s went to %s", phase.name(), seen.name()));
            end
            phase        = seen;
            phase_cycles = 1;
        end
        reset_seen = 1'b0;
    end

    // vout from en rising to en falling, and the settling margin of ready
    real sample_ns[$];
    real sample_v[$];
    real en_rose_ns;
    real ready_rose_ns;
    bit  ready_seen;
    int  settled;
    real least_margin_us;

    always begin
        @(posedge en);
        en_rose_ns = $realtime;
        ready_seen = 1'b0;
        sample_ns.delete();
        sample_v.delete();
    end

    always begin
        @(posedge ready);
        ready_rose_ns = $realtime;
        ready_seen    = 1'b1;
    end

    initial begin
        #(SAMPLE_OFFSET_NS);
        forever begin
            if (en) begin
                sample_ns.push_back($realtime);
                sample_v.push_back(vout);
            end
            #(SAMPLE_NS);
        end
    end

    always begin
        @(negedge en);
        if (ready_seen) settling();
        ready_seen = 1'b0;
    end

    function automatic void settling();
        real final_v     = sample_v[sample_v.size() - 1];
        real settled_ns  = en_rose_ns;
        real worst_v     = 0.0;
        real margin_us;

        foreach (sample_v[index]) begin
            real away = sample_v[index] - final_v;
            if (away < 0.0) away = -away;
            if (away > SETTLED_V) settled_ns = sample_ns[index] + SAMPLE_NS;
            if (sample_ns[index] > ready_rose_ns && away > worst_v) worst_v = away;
        end
        margin_us = (ready_rose_ns - settled_ns) / 1e3;

        check(margin_us > 0.0,
              $sformatf("ready rose %0.3f us before vout settled within %0.1f mV of %0.4f V",
                        -margin_us, SETTLED_V * 1e3, final_v));
        check(worst_v <= SETTLED_V,
              $sformatf("vout moved %0.2f mV from its held %0.4f V while ready was high",
                        worst_v * 1e3, final_v));
        check((final_v - vin) <= HELD_ERROR_V && (vin - final_v) <= HELD_ERROR_V,
              $sformatf("held %0.4f V for vin %0.4f V", final_v, vin));

        settled++;
        if (margin_us < least_margin_us) least_margin_us = margin_us;
        $display("vin %0.3f V: vout settled %0.3f us after en, ready %0.3f us after en, margin %0.3f us",
                 vin, (settled_ns - en_rose_ns) / 1e3, (ready_rose_ns - en_rose_ns) / 1e3, margin_us);
    endfunction

    // Stimulus
    int expected_settled;

    task automatic edges(input int count);
        repeat (count) @(posedge clk);
        #(DRIVE_DELAY_NS);
    endtask

    task automatic convert(input real volts, input int ready_cycles);
        vin   = volts;
        start = 1'b1;
        edges(1);
        expect_outputs(4'b1100, "first edge with start high");
        edges(READY_FROM - 2 + ready_cycles);
        expect_outputs(4'b1011, $sformatf("READY cycle %0d", ready_cycles));
        start = 1'b0;
        edges(1);
        expect_outputs(4'b0000, "start fell in READY");
        expected_settled++;
    endtask

    task automatic stop_after(input int cycles);
        string where = named(cycles);

        vin   = 0.34;
        start = 1'b1;
        edges(cycles);
        start = 1'b0;
        edges(1);
        expect_outputs(4'b0000, $sformatf("start fell in %s", where));
        if (cycles >= READY_FROM) expected_settled++;
    endtask

    task automatic reset_after(input int cycles, input bit start_held, input real volts);
        string where = named(cycles);

        vin   = 0.34;
        start = cycles > 0;
        edges(cycles);
        rst_n = 1'b0;
        #1;
        expect_outputs(4'b0000, $sformatf("1 ns after rst_n fell in %s", where));
        if (cycles >= READY_FROM) expected_settled++;

        start = start_held;
        edges(2);
        expect_outputs(4'b0000, $sformatf("two edges into reset from %s", where));
        rst_n = 1'b1;
        #1;
        expect_outputs(4'b0000, "1 ns after rst_n rose");

        if (start_held) begin
            convert(volts, 2);
        end else begin
            edges(1);
            expect_outputs(4'b0000, "first edge after reset, start low");
            edges(2);
            expect_outputs(4'b0000, "third edge after reset, start low");
            convert(volts, 2);
        end
    endtask

    int  stops[8]  = '{1, 2, 5, TRACK_CYCLES, HOLD_FROM - 1, READY_FROM - 1, READY_FROM, READY_FROM + 3};
    int  resets[8] = '{0, 1, 4, TRACK_CYCLES, HOLD_FROM - 1, READY_FROM - 1, READY_FROM, READY_FROM + 2};
    real inputs[5] = '{0.30, 0.32, 0.34, 0.36, 0.38};

    initial begin
        failures         = 0;
        checks           = 0;
        reference        = 0;
        phase            = IDLE;
        phase_cycles     = 0;
        reset_seen       = 1'b0;
        ready_seen       = 1'b0;
        settled          = 0;
        expected_settled = 0;
        least_margin_us  = 1e9;
        rst_n = 1'b0;
        start = 1'b0;
        vin   = 0.34;

        // power-up reset, then idle
        edges(2);
        rst_n = 1'b1;
        edges(3);
        expect_outputs(4'b0000, "idle after power-up reset");

        // whole conversions over the input range
        convert(0.34, 3);
        foreach (inputs[index]) convert(inputs[index], 1 + index);

        // start falls in every state, then a whole conversion after one idle edge
        foreach (stops[index]) begin
            stop_after(stops[index]);
            convert(inputs[index % $size(inputs)], 2);
        end

        // reset in every state, start low or held high across it
        foreach (resets[index]) begin
            reset_after(resets[index], 1'b0, inputs[index % $size(inputs)]);
            reset_after(resets[index], 1'b1, inputs[(index + 2) % $size(inputs)]);
        end

        edges(2);
        check(settled == expected_settled,
              $sformatf("%0d conversions reached ready, expected %0d", settled, expected_settled));
        $display("%0d checks, %0d conversions with a settling check, least margin %0.3f us",
                 checks, settled, least_margin_us);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
