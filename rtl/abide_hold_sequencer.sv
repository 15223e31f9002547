`timescale 1ns / 1ps

// This block sequences one conversion of the abide-hold buffer from the 100 kHz PMU clock.
// start passes a two-flop synchroniser, and the buffer is enabled at the third clock edge that
// sees it high. It then tracks for TRACK_CYCLES, rests for GAP_CYCLES with track and hold both
// low, holds for SETTLE_CYCLES and raises ready until the synchronised start falls. rst_n clears
// every output at once without the clock and is released through a two-flop reset synchroniser,
// so both inputs may come from another clock domain.
module abide_hold_sequencer #(
    parameter int TRACK_CYCLES  = 8,
    parameter int GAP_CYCLES    = 1,
    parameter int SETTLE_CYCLES = 1
) (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    output logic en,
    output logic track,
    output logic hold,
    output logic ready
);

    localparam int LONGEST =
        (TRACK_CYCLES > GAP_CYCLES)
            ? ((TRACK_CYCLES > SETTLE_CYCLES) ? TRACK_CYCLES : SETTLE_CYCLES)
            : ((GAP_CYCLES > SETTLE_CYCLES) ? GAP_CYCLES : SETTLE_CYCLES);
    localparam int COUNT_WIDTH = (LONGEST > 1) ? $clog2(LONGEST) : 1;

    typedef enum logic [2:0] {
        IDLE,
        TRACK,
        GAP,
        SETTLE,
        READY
    } state_t;

    state_t                 state;
    state_t                 state_next;
    logic [COUNT_WIDTH-1:0] count;
    logic [COUNT_WIDTH-1:0] count_next;

    // Reset synchroniser
    logic reset_meta_n;
    logic reset_sync_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta_n <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta_n <= 1'b1;
            reset_sync_n <= reset_meta_n;
        end
    end

    // Start synchroniser
    logic start_meta;
    logic start_sync;

    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            start_meta <= 1'b0;
            start_sync <= 1'b0;
        end else begin
            start_meta <= start;
            start_sync <= start_meta;
        end
    end

    // Next state
    always_comb begin
        state_next = state;
        count_next = count;

        if (!start_sync) begin
            state_next = IDLE;
            count_next = '0;
        end else begin
            case (state)
                IDLE: begin
                    state_next = TRACK;
                    count_next = COUNT_WIDTH'(TRACK_CYCLES - 1);
                end

                TRACK, GAP, SETTLE: begin
                    if (count != '0) begin
                        count_next = count - 1'b1;
                    end else if (state == TRACK) begin
                        state_next = GAP;
                        count_next = COUNT_WIDTH'(GAP_CYCLES - 1);
                    end else if (state == GAP) begin
                        state_next = SETTLE;
                        count_next = COUNT_WIDTH'(SETTLE_CYCLES - 1);
                    end else begin
                        state_next = READY;
                    end
                end

                READY: ;

                default: state_next = IDLE;
            endcase
        end
    end

    // State and output registers
    always_ff @(posedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            state <= IDLE;
            count <= '0;
            en    <= 1'b0;
            track <= 1'b0;
            hold  <= 1'b0;
            ready <= 1'b0;
        end else begin
            state <= state_next;
            count <= count_next;
            en    <= (state_next != IDLE);
            track <= (state_next == TRACK);
            hold  <= (state_next == SETTLE) || (state_next == READY);
            ready <= (state_next == READY);
        end
    end

endmodule
