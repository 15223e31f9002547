`timescale 1ns / 1ps

// Known-answer test of the real-number model alone, in Icarus for its X and Z levels
module model_test;

    localparam real VDD_V              = 0.5;
    localparam real WAKE_DELAY_S       = 30e-6;
    localparam real BIAS_DECAY_S       = 10e-6;
    localparam real VIN_LOW_V          = 0.30;
    localparam real VIN_HIGH_V         = 0.38;
    localparam real OFFSET_LOW_V       = 1e-3;
    localparam real OFFSET_HIGH_V      = -1e-3;
    localparam real PEDESTAL_LOW_V     = 2e-3;
    localparam real PEDESTAL_HIGH_V    = 4e-3;
    localparam real DROOP_LOW_V_PER_S  = -5.0;
    localparam real DROOP_HIGH_V_PER_S = -10.0;

    // The model steps every 50 ns from time zero, so the test acts and samples halfway between.
    localparam real STEP_NS   = 50.0;
    localparam real OFFSET_NS = 25.0;

    real  vin;
    real  vout;
    logic en;
    logic track;
    logic hold;

    int failures;
    int checks;

    real cold_us;

    abide_hold_model #(
        .VDD_V             (VDD_V),
        .WAKE_DELAY_S      (WAKE_DELAY_S),
        .BIAS_DECAY_S      (BIAS_DECAY_S),
        .SLEW_V_PER_S      (20e3),
        .TAU_FOLLOWER_S    (5e-6),
        .R_SOURCE_OHM      (1e6),
        .R_SWITCH_OHM      (0.0),
        .C_HOLD_F          (2e-12),
        .VIN_LOW_V         (VIN_LOW_V),
        .VIN_HIGH_V        (VIN_HIGH_V),
        .OFFSET_LOW_V      (OFFSET_LOW_V),
        .OFFSET_HIGH_V     (OFFSET_HIGH_V),
        .PEDESTAL_LOW_V    (PEDESTAL_LOW_V),
        .PEDESTAL_HIGH_V   (PEDESTAL_HIGH_V),
        .DROOP_LOW_V_PER_S (DROOP_LOW_V_PER_S),
        .DROOP_HIGH_V_PER_S(DROOP_HIGH_V_PER_S),
        .HOLD_START_V      (0.0)
    ) dut (
        .vin  (vin),
        .en   (en),
        .track(track),
        .hold (hold),
        .trim (6'b0),
        .vout (vout)
    );

    // Checks and their count
    function automatic void check(input bit good, input string what);
        checks++;
        if (!good) begin
            failures++;
            $display("FAIL %0.3f us: %s", $realtime / 1e3, what);
        end
    endfunction

    function automatic bit not_a_number(input real value);
        logic [63:0] bits;

        // NaN has a magnitude above that of infinity
        bits = $realtobits(value);
        return (bits & 64'h7fff_ffff_ffff_ffff) > 64'h7ff0_0000_0000_0000;
    endfunction

    function automatic bit near(input real value, input real expected, input real tolerance);
        return !not_a_number(value) && value - expected <= tolerance && expected - value <= tolerance;
    endfunction

    task automatic wait_us(input real microseconds);
        #(microseconds * 1e3);
    endtask

    // en rising to vout first leaving vdd, in us
    task automatic departure(output real microseconds);
        real started;

        started = $realtime;
        while (!(vout < VDD_V - 1e-6) && $realtime - started < 200e3)
            #(STEP_NS);
        microseconds = ($realtime - started) / 1e3;
    endtask

    task automatic wake(input string what, input real expected_us, output real microseconds);
        en    = 1'b1;
        track = 1'b1;
        departure(microseconds);
        check(near(microseconds, expected_us, 0.2),
              $sformatf("%s: vout leaves vdd %0.3f us after en, expected %0.3f us", what, microseconds,
                        expected_us));
        wait_us(150);
    endtask

    task automatic sleep(input real microseconds);
        en    = 1'b0;
        track = 1'b0;
        wait_us(microseconds);
        check(vout == VDD_V, $sformatf("vout is %f V asleep, expected vdd", vout));
    endtask

    task automatic expect_unknown(input string what);
        #(STEP_NS);
        check(not_a_number(vout), $sformatf("%s: vout is %f V, expected NaN", what, vout));
    endtask

    task automatic expect_lost(input string what);
        expect_unknown(what);
        check(not_a_number(dut.hold_node), $sformatf("%s: hn is %f V, expected NaN", what, dut.hold_node));
    endtask

    // Tracks vin, samples and holds for 100 us, and compares offset, pedestal and droop.
    task automatic ends(input real volts, input real offset, input real pedestal, input real droop);
        real sampled;
        real stepped;

        vin   = volts;
        track = 1'b1;
        hold  = 1'b0;
        wait_us(100);
        check(near(vout - dut.hold_node, offset, 1e-6),
              $sformatf("offset at %0.2f V is %0.4f mV, expected %0.4f mV", volts,
                        (vout - dut.hold_node) * 1e3, offset * 1e3));
        sampled = dut.hold_node;
        track   = 1'b0;
        #(2 * STEP_NS);
        check(near(dut.hold_node - sampled, pedestal, 1e-9),
              $sformatf("pedestal at %0.2f V is %0.4f mV, expected %0.4f mV", volts,
                        (dut.hold_node - sampled) * 1e3, pedestal * 1e3));
        stepped = dut.hold_node;
        hold    = 1'b1;
        wait_us(100);
        check(near(dut.hold_node - stepped, droop * 100e-6, 1e-3 * 100e-6 * (droop < 0 ? -droop : droop)),
              $sformatf("droop at %0.2f V is %0.4f V/s, expected %0.4f V/s", volts,
                        (dut.hold_node - stepped) / 100e-6, droop));
        hold = 1'b0;
    endtask

    initial begin
        real took;

        failures = 0;
        checks   = 0;
        vin      = 0.34;
        en       = 1'b0;
        track    = 1'b0;
        hold     = 1'b0;
        #(OFFSET_NS);

        // bias charge: cold, after a short sleep and after a long one
        wake("cold start", WAKE_DELAY_S * 1e6, cold_us);
        check(near(vout, 0.34, 0.1e-3), $sformatf("vout settles at %f V, expected 0.34 V", vout));
        sleep(2);
        wake("after 2 us of sleep", WAKE_DELAY_S * 1e6 * (1 - $exp(-2e-6 / BIAS_DECAY_S)), took);
        check(took < cold_us - 10, "a short sleep does not wake faster than a cold start");
        sleep(200);
        wake("after 200 us of sleep", WAKE_DELAY_S * 1e6, took);

        // unknown en drains the bias, and vout parks at vdd once en is low
        en = 1'bx;
        expect_unknown("en X");
        en = 1'bz;
        expect_unknown("en Z");
        en = 1'b0;
        #(STEP_NS);
        check(vout == VDD_V, $sformatf("vout is %f V with en low after X, expected vdd", vout));
        wake("en high after X", WAKE_DELAY_S * 1e6, took);
        en = 1'bx;
        wait_us(1);
        wake("en X straight to high", WAKE_DELAY_S * 1e6, took);
        check(near(vout, 0.34, 0.1e-3), $sformatf("vout settles at %f V after en X, expected 0.34 V", vout));

        // unknown track loses hn until track is high again, then vout restarts from vdd
        track = 1'bx;
        expect_lost("track X");
        track = 1'bz;
        expect_lost("track Z");
        track = 1'b0;
        expect_lost("track low after Z");
        track = 1'b1;
        #(STEP_NS);
        check(near(dut.hold_node, vin, 1e-12), $sformatf("hn restarts at %f V, expected vin", dut.hold_node));
        check(near(vout, VDD_V, 5e-3), $sformatf("vout restarts at %f V, expected near vdd", vout));
        wait_us(100);
        check(near(vout, 0.34, 0.1e-3), $sformatf("vout settles at %f V after track Z, expected 0.34 V", vout));

        // unknown hold, while holding
        track = 1'b0;
        hold  = 1'b1;
        wait_us(10);
        hold = 1'bx;
        expect_lost("hold X");
        hold = 1'bz;
        expect_lost("hold Z");
        hold = 1'b0;
        expect_lost("hold low after Z");
        track = 1'b1;
        wait_us(100);
        check(near(vout, 0.34, 0.1e-3), $sformatf("vout settles at %f V after hold Z, expected 0.34 V", vout));

        // asleep, an unknown track still shows, and en low parks vout once it is known
        sleep(200);
        track = 1'bx;
        expect_lost("track X asleep");
        track = 1'b0;
        #(STEP_NS);
        check(vout == VDD_V, $sformatf("vout is %f V asleep after track X, expected vdd", vout));
        wake("after track X asleep", WAKE_DELAY_S * 1e6, took);
        check(near(vout, 0.34, 0.1e-3), $sformatf("vout settles at %f V after track X asleep", vout));

        // offset, pedestal and droop hold their end values outside the characterised inputs
        ends(0.25, OFFSET_LOW_V, PEDESTAL_LOW_V, DROOP_LOW_V_PER_S);
        ends(0.45, OFFSET_HIGH_V, PEDESTAL_HIGH_V, DROOP_HIGH_V_PER_S);

        $display("model_test: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
