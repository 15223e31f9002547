`timescale 1ns / 1ps

// Real-number model of the abide-hold buffer and hold, for simulation with the sequencer.
// The hold node follows vin at first order through the source and switch resistance while
// track is high, takes the pedestal when track falls and moves at the droop rate in hold. The
// follower output sits at vdd while asleep, starts to move WAKE_DELAY_S after en rises and
// then follows the hold node plus its offset at first order, limited by its slew rate.
// Defaults are the model bench's figures at tt on the extracted OTA; the bench passes its own.
module abide_hold_model #(
    parameter real VDD_V              = 0.5,      // V, vout while asleep
    parameter real WAKE_DELAY_S       = 38.6e-6,  // s, en rising to the start of the output's slew
    parameter real SLEW_V_PER_S       = 21.6e3,   // V/s, output slew rate once awake
    parameter real TAU_FOLLOWER_S     = 5.93e-6,  // s, follower time constant, 1/(2 pi GBW)
    parameter real R_SOURCE_OHM       = 1e6,      // ohm, resistance of the source driving vin
    parameter real R_SWITCH_OHM       = 51.9e3,   // ohm, S1 and S2 in series, track high
    parameter real C_HOLD_F           = 2.34e-12, // F, all that tracking charges: C_H, hn and mid
    parameter real VIN_LOW_V          = 0.30,     // V, held input of the low characterisation point
    parameter real VIN_HIGH_V         = 0.38,     // V, held input of the high characterisation point
    parameter real OFFSET_LOW_V       = 1.14e-3,  // V, vout minus hold node when settled, at VIN_LOW_V
    parameter real OFFSET_HIGH_V      = -0.21e-3, // V, the same at VIN_HIGH_V
    parameter real PEDESTAL_LOW_V     = 0.16e-3,  // V, hold node step from track falling, at VIN_LOW_V
    parameter real PEDESTAL_HIGH_V    = 1.84e-3,  // V, the same at VIN_HIGH_V
    parameter real DROOP_LOW_V_PER_S  = -0.43,    // V/s, hold node slope in hold, at VIN_LOW_V
    parameter real DROOP_HIGH_V_PER_S = -1.52,    // V/s, the same at VIN_HIGH_V
    parameter real HOLD_START_V       = 0.0,      // V, hold node at time zero
    parameter real STEP_S             = 50e-9     // s, update interval
) (
    input  real  vin,
    input  logic en,
    input  logic track,
    input  logic hold,
    output real  vout
);

    localparam real STEP_NS       = STEP_S * 1e9;
    localparam real TAU_TRACK_S   = (R_SOURCE_OHM + R_SWITCH_OHM) * C_HOLD_F;
    localparam real TRACK_GAIN    = 1.0 - $exp(-STEP_S / TAU_TRACK_S);
    localparam real FOLLOWER_GAIN = 1.0 - $exp(-STEP_S / TAU_FOLLOWER_S);
    localparam real SLEW_STEP_V   = SLEW_V_PER_S * STEP_S;

    real  hold_node;
    real  woke_at_ns;
    real  change;
    logic tracking;

    initial begin
        hold_node  = HOLD_START_V;
        woke_at_ns = 0.0;
        tracking   = 1'b0;
        vout       = VDD_V;
    end

    // Linear in the held voltage between the two characterisation points
    function automatic real at_input(input real low, input real high, input real volts);
        return low + (high - low) * (volts - VIN_LOW_V) / (VIN_HIGH_V - VIN_LOW_V);
    endfunction

    always @(posedge en) woke_at_ns <= $realtime;

    always #(STEP_NS) begin
        // hold node
        if (track) begin
            hold_node = hold_node + (vin - hold_node) * TRACK_GAIN;
        end else begin
            if (tracking)
                hold_node = hold_node + at_input(PEDESTAL_LOW_V, PEDESTAL_HIGH_V, hold_node);
            if (hold)
                hold_node = hold_node + at_input(DROOP_LOW_V_PER_S, DROOP_HIGH_V_PER_S, hold_node) * STEP_S;
        end
        tracking = track;

        // follower
        if (!en) begin
            vout = VDD_V;
        end else if (($realtime - woke_at_ns) * 1e-9 >= WAKE_DELAY_S) begin
            change = (hold_node + at_input(OFFSET_LOW_V, OFFSET_HIGH_V, hold_node) - vout)
                     * FOLLOWER_GAIN;
            if (change > SLEW_STEP_V)
                change = SLEW_STEP_V;
            else if (change < -SLEW_STEP_V)
                change = -SLEW_STEP_V;
            vout = vout + change;
        end
    end

endmodule
