`timescale 1ns / 1ps

// Real-number model of the abide-hold buffer and hold, for simulation with the sequencer.
// The hold node follows vin at first order while track is high, takes the pedestal when track
// falls and moves at the droop rate in hold. The output sits at vdd until the bias, charged at
// a constant rate while en is high and drained through the sleep clamps while it is low, is
// full, and then follows the hold node plus its offset at first order and at most the slew rate.
// The trim code, sign and magnitude as on the IP's pins, moves the offset in equal steps.
// Defaults are the model bench's figures at tt on the extracted OTA, TRIM_STEP_V on its schematic.
module abide_hold_model #(
    parameter real VDD_V              = 0.5,      // V, vout while asleep
    parameter real WAKE_DELAY_S       = 46.1e-6,  // s, en rising to the start of the output's slew, from a drained bias
    parameter real BIAS_DECAY_S       = 70.7e-9,  // s, time constant of the bias draining while en is low
    parameter real SLEW_V_PER_S       = 20.8e3,   // V/s, output slew rate once awake
    parameter real TAU_FOLLOWER_S     = 6.12e-6,  // s, follower time constant, 1/(2 pi GBW)
    parameter real R_SOURCE_OHM       = 1e6,      // ohm, resistance of the source driving vin
    parameter real R_SWITCH_OHM       = 51.9e3,   // ohm, S1 and S2 in series, track high
    parameter real C_HOLD_F           = 2.34e-12, // F, all that tracking charges: C_H, hn and mid
    parameter real VIN_LOW_V          = 0.30,     // V, held input of the low characterisation point
    parameter real VIN_HIGH_V         = 0.38,     // V, held input of the high characterisation point
    parameter real OFFSET_LOW_V       = 1.10e-3,  // V, vout minus hold node when settled, at VIN_LOW_V, trim code 0
    parameter real OFFSET_HIGH_V      = -0.24e-3, // V, the same at VIN_HIGH_V
    parameter real TRIM_STEP_V        = 0.927e-3, // V, offset change per step of the signed trim code
    parameter real PEDESTAL_LOW_V     = 0.16e-3,  // V, hold node step from track falling, at VIN_LOW_V
    parameter real PEDESTAL_HIGH_V    = 1.84e-3,  // V, the same at VIN_HIGH_V
    parameter real DROOP_LOW_V_PER_S  = -0.46,    // V/s, hold node slope in hold, at VIN_LOW_V
    parameter real DROOP_HIGH_V_PER_S = -1.53,    // V/s, the same at VIN_HIGH_V
    parameter real HOLD_START_V       = 0.0,      // V, hold node at time zero
    parameter real STEP_S             = 50e-9     // s, update interval
) (
    input  real  vin,
    input  logic en,
    input  logic track,
    input  logic hold,
    input  logic [5:0] trim,
    output real  vout
);

    localparam real STEP_NS       = STEP_S * 1e9;
    localparam real TAU_TRACK_S   = (R_SOURCE_OHM + R_SWITCH_OHM) * C_HOLD_F;
    localparam real TRACK_GAIN    = 1.0 - $exp(-STEP_S / TAU_TRACK_S);
    localparam real FOLLOWER_GAIN = 1.0 - $exp(-STEP_S / TAU_FOLLOWER_S);
    localparam real SLEW_STEP_V   = SLEW_V_PER_S * STEP_S;
    localparam real CHARGE_STEP   = STEP_S / WAKE_DELAY_S;
    localparam real DRAIN_GAIN    = $exp(-STEP_S / BIAS_DECAY_S);
    localparam real NOT_A_NUMBER  = 0.0 / 0.0;
    localparam real INPUT_MIN_V   = (VIN_LOW_V < VIN_HIGH_V) ? VIN_LOW_V : VIN_HIGH_V;
    localparam real INPUT_MAX_V   = (VIN_LOW_V < VIN_HIGH_V) ? VIN_HIGH_V : VIN_LOW_V;

    real  hold_node;
    real  bias;
    real  change;
    real  offset;
    logic tracking;
    int   trim_code;

    // signed trim code: trim[5] high lowers vout, trim[4:0] is the magnitude
    assign trim_code = trim[5] ? -int'(trim[4:0]) : int'(trim[4:0]);

    initial begin
        hold_node = HOLD_START_V;
        bias      = 0.0;
        tracking  = 1'b0;
        vout      = VDD_V;
    end

    // A NaN's magnitude is above that of infinity. Verilator folds x != x to false, so the bits
    // are compared instead.
    function automatic bit unknown_value(input real volts);
        logic [63:0] bits;

        bits = $realtobits(volts);
        return (bits & 64'h7fff_ffff_ffff_ffff) > 64'h7ff0_0000_0000_0000;
    endfunction

    // Linear in the held voltage between the two characterisation points, the end value outside
    function automatic real at_input(input real low, input real high, input real volts);
        real bounded;

        bounded = volts;
        if (bounded < INPUT_MIN_V)
            bounded = INPUT_MIN_V;
        else if (bounded > INPUT_MAX_V)
            bounded = INPUT_MAX_V;
        return low + (high - low) * (bounded - VIN_LOW_V) / (VIN_HIGH_V - VIN_LOW_V);
    endfunction

    always #(STEP_NS) begin
        // hold node
        // With track or hold unknown the switches are in an unknown state, so the held value is
        // lost. It restarts from vin at the next step with track high.
        if ($isunknown(track) || $isunknown(hold)) begin
            hold_node = NOT_A_NUMBER;
            tracking  = 1'b0;
        end else begin
            if (track) begin
                if (unknown_value(hold_node))
                    hold_node = vin;
                else
                    hold_node = hold_node + (vin - hold_node) * TRACK_GAIN;
            end else begin
                if (tracking)
                    hold_node = hold_node + at_input(PEDESTAL_LOW_V, PEDESTAL_HIGH_V, hold_node);
                if (hold)
                    hold_node = hold_node + at_input(DROOP_LOW_V_PER_S, DROOP_HIGH_V_PER_S, hold_node) * STEP_S;
            end
            tracking = track;
        end

        // bias charge, 1 once the output can move
        // An unknown en drains it, so the next wake-up is a cold one.
        if ($isunknown(en))
            bias = 0.0;
        else if (en)
            bias = (bias + CHARGE_STEP < 1.0) ? bias + CHARGE_STEP : 1.0;
        else
            bias = bias * DRAIN_GAIN;

        // follower
        if ($isunknown(en) || $isunknown(track) || $isunknown(hold) || $isunknown(trim)) begin
            vout = NOT_A_NUMBER;
        end else if (!en || bias < 1.0) begin
            vout = VDD_V;
        end else if (unknown_value(hold_node)) begin
            vout = NOT_A_NUMBER;
        end else begin
            // an output left unknown restarts from vdd, as after a wake-up
            if (unknown_value(vout))
                vout = VDD_V;
            offset = at_input(OFFSET_LOW_V, OFFSET_HIGH_V, hold_node) + trim_code * TRIM_STEP_V;
            change = (hold_node + offset - vout) * FOLLOWER_GAIN;
            if (change > SLEW_STEP_V)
                change = SLEW_STEP_V;
            else if (change < -SLEW_STEP_V)
                change = -SLEW_STEP_V;
            vout = vout + change;
        end
    end

endmodule
