// Ports of the sequencer with one more output, for the datasheet's port check
module abide_hold_sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    output logic en,
    output logic track,
    output logic hold,
    output logic ready,
    output logic busy
);
endmodule
