`timescale 1ns / 1ps

// Self-checking bench of the sequencer driving the real-number model of buffer and hold
module tb_sequencer;

    // Conversion as specified, kept apart from the RTL's parameters
    localparam int TRACK_CYCLES  = 8;
    localparam int GAP_CYCLES    = 1;
    localparam int SETTLE_CYCLES = 1;
    localparam int HOLD_FROM     = TRACK_CYCLES + GAP_CYCLES + 1;
    localparam int READY_FROM    = HOLD_FROM + SETTLE_CYCLES;

    // Edges from a start that an edge has seen to en, and from rst_n's release to the
    // synchronised release
    localparam int START_LATENCY   = 2;
    localparam int RELEASE_LATENCY = 2;

    // The datasheet's minimum low time of start
    localparam int LEAST_LOW_CYCLES = 3;

    // Bench timing
    localparam real PERIOD_NS      = 10_000.0;
    localparam real CHECK_DELAY_NS = 1_000.0;  // after a rising clock edge
    localparam real DRIVE_DELAY_NS = 3_000.0;  // after a rising clock edge
    localparam real SAMPLE_NS      = 50.0;
    localparam real WATCHDOG_NS    = 200e6;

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
        .trim (6'b0),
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

    function automatic bit same_time(input real first_ns, input real second_ns);
        return (first_ns - second_ns) < 1e-3 && (second_ns - first_ns) < 1e-3;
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

    // Where a conversion stands a number of edges after start rose, the synchroniser included
    function automatic string stage_of(input int edges_seen);
        if (edges_seen <= START_LATENCY) return $sformatf("synchroniser edge %0d", edges_seen);
        return named(edges_seen - START_LATENCY);
    endfunction

    function automatic void expect_outputs(input logic [3:0] want, input string where);
        check({en, track, hold, ready} == want,
              $sformatf("%s: en track hold ready are %b%b%b%b, expected %b",
                        where, en, track, hold, ready, want));
    endfunction

    // Reference: both synchronisers, then a count of edges since the synchronised start rose
    bit [RELEASE_LATENCY-1:0] reference_release;
    bit [START_LATENCY-1:0]   reference_start;
    int                       reference;
    int                       reference_readies;

    always begin
        @(posedge clk or negedge rst_n);
        if (!rst_n) begin
            reference_release = '0;
            reference_start   = '0;
            reference         = 0;
        end else if (!reference_release[RELEASE_LATENCY-1]) begin
            reference_release = {reference_release[RELEASE_LATENCY-2:0], 1'b1};
        end else begin
            reference       = reference_start[START_LATENCY-1] ? reference + 1 : 0;
            reference_start = {reference_start[START_LATENCY-2:0], start};
            if (reference == READY_FROM) reference_readies++;
        end
    end

    // Edges that saw start low, for the stimulus
    real edge_ns;
    int  low_edges;
    real first_low_edge_ns;
    real last_low_edge_ns;

    always begin
        @(posedge clk);
        edge_ns = $realtime;
        if (!start) begin
            if (low_edges == 0) first_low_edge_ns = $realtime;
            low_edges++;
            last_low_edge_ns = $realtime;
        end
    end

    // Registered outputs move only at a clock edge or at reset
    always begin
        @(en or track or hold or ready);
        check(same_time($realtime, edge_ns) || !rst_n,
              $sformatf("en track hold ready moved to %b%b%b%b between clock edges",
                        en, track, hold, ready));
    end

    // Cycle by cycle against the reference, and the length of every phase
    phase_t phase;
    int     phase_cycles;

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
        end else begin
            if (seen == phase_after(phase)) begin
                if (phase != IDLE)
                    check(phase_cycles == cycles_of(phase),
                          $sformatf("%s lasted %0d cycles, expected %0d",
                                    phase.name(), phase_cycles, cycles_of(phase)));
            end else if (seen == IDLE) begin
                check(phase_cycles <= cycles_of(phase) || phase == READY,
                      $sformatf("%s lasted %0d cycles before IDLE, more than %0d",
                                phase.name(), phase_cycles, cycles_of(phase)));
            end else begin
                check(1'b0, $sformatf("%s went to %s", phase.name(), seen.name()));
            end
            phase        = seen;
            phase_cycles = 1;
        end
    end

    // Output edges
    real en_rose_ns;
    real en_fell_ns;
    real track_rose_ns;
    real track_fell_ns;
    real hold_rose_ns;
    real ready_rose_ns;
    int  en_falls;
    int  ready_rises;
    bit  ready_seen;

    always begin
        @(posedge en);
        en_rose_ns = $realtime;
        ready_seen = 1'b0;
        sample_ns.delete();
        sample_v.delete();
    end

    always begin
        @(negedge en);
        en_fell_ns = $realtime;
        en_falls++;
    end

    always begin
        @(posedge track);
        track_rose_ns = $realtime;
    end

    always begin
        @(negedge track);
        track_fell_ns = $realtime;
    end

    always begin
        @(posedge hold);
        hold_rose_ns = $realtime;
    end

    // Latencies from the inputs, least and most over the run, for the datasheet
    // A start rise counts when start had been low for the least low time, en was low and the reset
    // long released, a fall when ready was high, and a release when start was already high. Short
    // drops and resets cut in between are left out, because their own checks cover them.
    real start_rose_ns;
    real start_fell_ns;
    real reset_rose_ns;
    bit  rise_counts;
    bit  fall_counts;
    bit  release_counts;
    real rise_least_ns;
    real rise_most_ns;
    real fall_least_ns;
    real fall_most_ns;
    real release_least_ns;
    real release_most_ns;
    int  rises_timed;
    int  falls_timed;
    int  releases_timed;
    real shortest_low_ns;
    int  lows_timed;

    function automatic void widen(input real value, inout real least, inout real most,
                                  inout int count);
        if (count == 0 || value < least) least = value;
        if (count == 0 || value > most) most = value;
        count++;
    endfunction

    always begin
        @(posedge start);
        start_rose_ns  = $realtime;
        rise_counts    = !en && rst_n && $realtime - reset_rose_ns > 5 * PERIOD_NS
                         && $realtime - start_fell_ns >= LEAST_LOW_CYCLES * PERIOD_NS;
        fall_counts    = 1'b0;
        release_counts = 1'b0;
    end

    always begin
        @(negedge start);
        start_fell_ns = $realtime;
        rise_counts   = 1'b0;
        fall_counts   = ready && rst_n;
    end

    always begin
        @(posedge rst_n);
        reset_rose_ns  = $realtime;
        release_counts = start && !en;
    end

    always begin
        @(negedge rst_n);
        rise_counts    = 1'b0;
        fall_counts    = 1'b0;
        release_counts = 1'b0;
    end

    always begin
        @(posedge en);
        if (rise_counts && start)
            widen($realtime - start_rose_ns, rise_least_ns, rise_most_ns, rises_timed);
        if (release_counts && start)
            widen($realtime - reset_rose_ns, release_least_ns, release_most_ns, releases_timed);
        rise_counts    = 1'b0;
        release_counts = 1'b0;
    end

    always begin
        @(negedge en);
        if (fall_counts && !start)
            widen($realtime - start_fell_ns, fall_least_ns, fall_most_ns, falls_timed);
        fall_counts = 1'b0;
    end

    // Every ready follows a whole track, gap and settle of one conversion: track rose with en,
    // stayed high for TRACK_CYCLES, and en stayed high throughout.
    always begin
        @(posedge ready);
        ready_rose_ns = $realtime;
        ready_seen    = 1'b1;
        ready_rises++;

        // 1 ps on, after every edge of this time step and before any stimulus
        #0.001;
        check(en && !track && hold,
              $sformatf("ready rose with en track hold %b%b%b", en, track, hold));
        check(en_fell_ns < en_rose_ns, "ready rose with no en rise since en last fell");
        check(same_time(track_rose_ns, en_rose_ns),
              $sformatf("ready rose, but the last track rose %0.3f us after en",
                        (track_rose_ns - en_rose_ns) / 1e3));
        check(same_time(track_fell_ns - track_rose_ns, TRACK_CYCLES * PERIOD_NS),
              $sformatf("ready rose after a track of %0.3f us, expected %0d cycles",
                        (track_fell_ns - track_rose_ns) / 1e3, TRACK_CYCLES));
        check(same_time(hold_rose_ns - track_fell_ns, GAP_CYCLES * PERIOD_NS),
              $sformatf("ready rose after a gap of %0.3f us", (hold_rose_ns - track_fell_ns) / 1e3));
        check(same_time(ready_rose_ns - hold_rose_ns, SETTLE_CYCLES * PERIOD_NS),
              $sformatf("ready rose %0.3f us after hold", (ready_rose_ns - hold_rose_ns) / 1e3));
    end

    // vout from en rising to en falling, and the settling margin of ready
    real sample_ns[$];
    real sample_v[$];
    int  settled;
    real least_margin_us;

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
    endfunction

    // Stimulus

    // Every delay of the stimulus is above zero, which Verilator can't see in a variable.
    /* verilator lint_off ZERODLY */
    task automatic pause(input real delay_ns);
        #(delay_ns);
    endtask
    /* verilator lint_on ZERODLY */

    // The next rising edge, then a delay inside the period
    task automatic after_edge(input real delay_ns);
        @(posedge clk);
        pause(delay_ns);
    endtask

    task automatic edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    // start falls, and every output is low at the third edge that sees it low
    task automatic stop(input real delay_ns, input string where);
        real first_low_ns;

        after_edge(delay_ns);
        start        = 1'b0;
        first_low_ns = edge_ns + PERIOD_NS;
        edges(START_LATENCY + 1);
        #1;
        expect_outputs(4'b0000, $sformatf("third edge after start fell in %s", where));
        if (en_rose_ns < first_low_ns)
            check(same_time(en_fell_ns, first_low_ns + START_LATENCY * PERIOD_NS),
                  $sformatf("start fell in %s, en fell %0.3f us later",
                            where, (en_fell_ns - first_low_ns + PERIOD_NS - delay_ns) / 1e3));
        edges(2);
    endtask

    // A whole conversion with start rising and falling at the given delays after an edge
    task automatic convert(input real rise_ns, input real fall_ns, input real volts, input int ready_cycles);
        real   en_due_ns;
        string where = $sformatf("start raised %0.4f us after an edge", rise_ns / 1e3);

        vin = volts;
        after_edge(rise_ns);
        start     = 1'b1;
        en_due_ns = edge_ns + (START_LATENCY + 1) * PERIOD_NS;

        edges(START_LATENCY);
        #1;
        expect_outputs(4'b0000, $sformatf("%s, second edge", where));
        edges(1);
        #1;
        expect_outputs(4'b1100, $sformatf("%s, third edge", where));
        check(same_time(en_rose_ns, en_due_ns),
              $sformatf("%s: en rose %0.3f us after start, expected at the third edge",
                        where, (en_rose_ns - en_due_ns + 3 * PERIOD_NS - rise_ns) / 1e3));

        edges(READY_FROM - 1);
        #1;
        expect_outputs(4'b1011, $sformatf("%s, READY cycle 1", where));
        check(same_time(ready_rose_ns - en_rose_ns, (READY_FROM - 1) * PERIOD_NS),
              $sformatf("%s: ready rose %0.3f us after en", where, (ready_rose_ns - en_rose_ns) / 1e3));

        edges(ready_cycles - 1);
        stop(fall_ns, $sformatf("READY cycle %0d", ready_cycles + 1));
    endtask

    // start low for low_ns from delay_ns after the given edge of a conversion. The drop is
    // either missed by every edge, and the conversion goes on as if it had not happened, or
    // seen, and en falls and a whole new conversion follows from the last edge that saw it.
    // A ready that was due before the drop passed the synchroniser still rises.
    int drops_missed;
    int drops_seen;

    task automatic drop(input int edges_seen, input real delay_ns, input real low_ns, input real volts);
        real   en_due_ns;
        real   ready_due_ns;
        int    readies;
        int    readies_due;
        int    falls;
        bit    ready_before;
        string where;

        where = $sformatf("start low for %0.4f us, %0.4f us after %s",
                          low_ns / 1e3, delay_ns / 1e3, stage_of(edges_seen));
        vin = volts;
        after_edge(DRIVE_DELAY_NS);
        start     = 1'b1;
        en_due_ns = edge_ns + (START_LATENCY + 1) * PERIOD_NS;

        edges(edges_seen);
        pause(delay_ns);
        ready_before = ready;
        readies      = ready_rises;
        falls        = en_falls;
        low_edges    = 0;
        start        = 1'b0;
        pause(low_ns);
        if (low_ns >= LEAST_LOW_CYCLES * PERIOD_NS) begin
            if (lows_timed == 0 || low_ns < shortest_low_ns) shortest_low_ns = low_ns;
            lows_timed++;
            check(!en && reference == 0,
                  $sformatf("%s: en is %b and the reference at %s when start rose again",
                            where, en, named(reference)));
        end
        start = 1'b1;

        ready_due_ns = en_due_ns + (READY_FROM - 1) * PERIOD_NS;
        if (low_edges > 0) en_due_ns = last_low_edge_ns + (START_LATENCY + 1) * PERIOD_NS;
        while ($realtime < en_due_ns + READY_FROM * PERIOD_NS) @(posedge clk);
        #1;

        if (low_edges == 0) begin
            drops_missed++;
            check(en_falls == falls, $sformatf("%s: missed by every edge, but en fell", where));
            check(ready_rises - readies == (ready_before ? 0 : 1),
                  $sformatf("%s: missed by every edge, but ready rose %0d times",
                            where, ready_rises - readies));
        end else begin
            drops_seen++;
            check(en_falls - falls == 1
                      && same_time(en_fell_ns, first_low_edge_ns + START_LATENCY * PERIOD_NS),
                  $sformatf("%s: seen by %0d edges, en fell %0d times, last %0.3f us after the first",
                            where, low_edges, en_falls - falls, (en_fell_ns - first_low_edge_ns) / 1e3));
            readies_due = 1;
            if (!ready_before && ready_due_ns < first_low_edge_ns + START_LATENCY * PERIOD_NS) readies_due++;
            check(ready_rises - readies == readies_due,
                  $sformatf("%s: seen by %0d edges, ready rose %0d times after it, expected %0d",
                            where, low_edges, ready_rises - readies, readies_due));
        end
        check(same_time(en_rose_ns, en_due_ns),
              $sformatf("%s: en last rose %0.3f us off the %s", where, (en_rose_ns - en_due_ns) / 1e3,
                        low_edges > 0 ? "third edge after the drop" : "conversion's own"));
        check(ready && same_time(ready_rose_ns - en_due_ns, (READY_FROM - 1) * PERIOD_NS),
              $sformatf("%s: ready is %b and rose %0.3f us after en was due", where, ready,
                        (ready_rose_ns - en_due_ns) / 1e3));

        stop(DRIVE_DELAY_NS, where);
    endtask

    // rst_n asserted a number of edges into a conversion and released at a delay after an edge.
    // Every output is low at once. With start held high, en rises at the fifth edge after the
    // release, the third that the start synchroniser sees.
    task automatic reset_after(input int edges_seen, input real assert_ns, input real release_ns,
                               input bit start_held, input real volts);
        real   fourth_edge_ns;
        string where;

        where = $sformatf("rst_n asserted %0.4f us after %s, released %0.4f us after an edge, start %s",
                          assert_ns / 1e3, edges_seen > 0 ? stage_of(edges_seen) : "IDLE",
                          release_ns / 1e3, start_held ? "high" : "low");
        vin = volts;
        if (edges_seen > 0) begin
            after_edge(DRIVE_DELAY_NS);
            start = 1'b1;
            edges(edges_seen - 1);
        end
        after_edge(assert_ns);
        rst_n = 1'b0;
        #1;
        expect_outputs(4'b0000, $sformatf("%s: 1 ns after assertion", where));

        start = start_held;
        edges(2);
        #1;
        expect_outputs(4'b0000, $sformatf("%s: two edges into reset", where));

        after_edge(release_ns);
        rst_n = 1'b1;
        fourth_edge_ns = edge_ns + (RELEASE_LATENCY + START_LATENCY) * PERIOD_NS;
        #1;
        expect_outputs(4'b0000, $sformatf("%s: 1 ns after release", where));

        while ($realtime < fourth_edge_ns) @(posedge clk);
        #1;
        expect_outputs(4'b0000, $sformatf("%s: fourth edge after release", where));
        edges(1);
        #1;
        if (start_held) begin
            expect_outputs(4'b1100, $sformatf("%s: fifth edge after release", where));
            check(same_time(en_rose_ns, fourth_edge_ns + PERIOD_NS),
                  $sformatf("%s: en rose %0.3f us off the fifth edge after release",
                            where, (en_rose_ns - fourth_edge_ns - PERIOD_NS) / 1e3));
            edges(READY_FROM - 1);
            #1;
            expect_outputs(4'b1011, $sformatf("%s: READY cycle 1 after release", where));
            stop(DRIVE_DELAY_NS, where);
        end else begin
            expect_outputs(4'b0000, $sformatf("%s: fifth edge after release", where));
            convert(DRIVE_DELAY_NS, DRIVE_DELAY_NS, volts, 1);
        end
    endtask

    // Delays after a rising edge: the period in 0.5 us steps, and within a nanosecond of both edges
    real delays[$] = '{0.1, 1.0, 500.0, 1_000.0, 1_500.0, 2_000.0, 2_500.0, 3_000.0, 3_500.0, 4_000.0,
                       4_500.0, 5_000.0, 5_500.0, 6_000.0, 6_500.0, 7_000.0, 7_500.0, 8_000.0, 8_500.0,
                       9_000.0, 9_500.0, 9_999.0, 9_999.9};
    real few_delays[$] = '{0.1, 3_000.0, 9_999.9};
    real inputs[5] = '{0.30, 0.32, 0.34, 0.36, 0.38};

    // Conversion stages by edges after start: synchroniser, TRACK cycles 1, 2, 5 and 8, GAP,
    // SETTLE, READY cycles 1 and 3
    int stages[10] = '{1, 2, START_LATENCY + 1, START_LATENCY + 2, START_LATENCY + 5,
                       START_LATENCY + TRACK_CYCLES, START_LATENCY + HOLD_FROM - 1,
                       START_LATENCY + READY_FROM - 1, START_LATENCY + READY_FROM,
                       START_LATENCY + READY_FROM + 2};

    // Drops shorter than the least low time: delay after the edge and length, in ns. Between
    // edges, across one edge (by 1 ns, 0.1 ns and 1 us), one and two whole cycles, and just
    // under three cycles.
    real short_delays[$]  = '{500.0, 1.0, 4_000.0, 9_999.0, 9_999.9, 6_000.0,
                              0.1, 3_000.0, 9_999.9, 0.1, 3_000.0, 9_999.9, 1.0, 3_000.0};
    real short_lengths[$] = '{200.0, 9_998.0, 5_000.0, 2.0, 0.2, 5_000.0,
                              10_000.0, 10_000.0, 10_000.0, 20_000.0, 20_000.0, 20_000.0,
                              29_998.0, 25_000.0};

    int  scenario;
    int  edges_seen;
    real release_ns;

    initial begin
        failures          = 0;
        checks            = 0;
        phase             = IDLE;
        phase_cycles      = 0;
        ready_seen        = 1'b0;
        settled           = 0;
        least_margin_us   = 1e9;
        reference_readies = 0;
        drops_missed      = 0;
        drops_seen        = 0;
        scenario          = 0;
        en_rose_ns        = -1.0;
        en_fell_ns        = -1.0;
        reset_rose_ns     = 0.0;
        start_fell_ns     = 0.0;
        rises_timed       = 0;
        falls_timed       = 0;
        releases_timed    = 0;
        lows_timed        = 0;
        rst_n = 1'b0;
        start = 1'b0;
        vin   = 0.34;

        // power-up reset released before the first edge, then idle
        #1_000;
        rst_n = 1'b1;
        edges(6);
        #1;
        expect_outputs(4'b0000, "idle after power-up reset");

        // whole conversions, start rising and falling at every delay after an edge
        foreach (delays[index])
            convert(delays[index], delays[delays.size() - 1 - index], inputs[index % $size(inputs)],
                    1 + index % 3);

        // drops shorter than the least low time, in every stage
        foreach (stages[stage])
            foreach (short_delays[kind])
                drop(stages[stage], short_delays[kind], short_lengths[kind],
                     inputs[scenario++ % $size(inputs)]);

        // drops of exactly the least low time, at every delay in TRACK and READY, a few elsewhere
        foreach (stages[stage]) begin
            if (stages[stage] == START_LATENCY + 2 || stages[stage] == START_LATENCY + READY_FROM) begin
                foreach (delays[index])
                    drop(stages[stage], delays[index], LEAST_LOW_CYCLES * PERIOD_NS,
                         inputs[scenario++ % $size(inputs)]);
            end else begin
                foreach (few_delays[index])
                    drop(stages[stage], few_delays[index], LEAST_LOW_CYCLES * PERIOD_NS,
                         inputs[scenario++ % $size(inputs)]);
            end
            drop(stages[stage], 3_000.0, 4.5 * PERIOD_NS, inputs[scenario++ % $size(inputs)]);
        end

        // reset in idle and in every stage, released at several delays, start low or held high
        for (int stage = -1; stage < $size(stages); stage++) begin
            edges_seen = stage < 0 ? 0 : stages[stage];
            foreach (few_delays[index]) begin
                release_ns = delays[(3 * (stage + 1) + 7 * index) % delays.size()];
                reset_after(edges_seen, few_delays[index], release_ns, 1'b0, inputs[scenario++ % $size(inputs)]);
                reset_after(edges_seen, few_delays[index], release_ns, 1'b1, inputs[scenario++ % $size(inputs)]);
            end
        end

        edges(2);
        check(settled == ready_rises,
              $sformatf("%0d of %0d conversions that reached ready had a settling check", settled, ready_rises));
        check(reference_readies == ready_rises,
              $sformatf("ready rose %0d times, the reference %0d times", ready_rises, reference_readies));
        $display("%0d checks, %0d conversions with a settling check, least margin %0.3f us",
                 checks, settled, least_margin_us);
        $display("%0d short drops missed by every edge, %0d seen", drops_missed, drops_seen);
        check(rises_timed > 0 && falls_timed > 0 && releases_timed > 0 && lows_timed > 0,
              $sformatf("latencies timed %0d, %0d, %0d and %0d times", rises_timed, falls_timed,
                        releases_timed, lows_timed));
        $display("start rising to en rising: %0.3f to %0.3f us over %0d conversions",
                 rise_least_ns / 1e3, rise_most_ns / 1e3, rises_timed);
        $display("start falling to en falling: %0.3f to %0.3f us over %0d conversions",
                 fall_least_ns / 1e3, fall_most_ns / 1e3, falls_timed);
        $display("rst_n rising to en rising, start high: %0.3f to %0.3f us over %0d releases",
                 release_least_ns / 1e3, release_most_ns / 1e3, releases_timed);
        $display("start low for %0.3f us or more took en low: %0d drops",
                 shortest_low_ns / 1e3, lows_timed);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
