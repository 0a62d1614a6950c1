// ============================================================================
// lna_seq_cosim.sv   One-vector wrapper of lna_seq for d_cosim
// ============================================================================

`timescale 1ns / 1ps

module lna_seq_cosim (
    input  logic [5:0] inputs,
    output logic [4:0] outputs
);

    // Bit order follows the d_cosim instance lists, most significant first
    lna_seq sequencer (
        .CLK      (inputs[5]),
        .RST_N    (inputs[4]),
        .TEST     (inputs[3]),
        .START    (inputs[2]),
        .ABOVE_LO (inputs[1]),
        .BELOW_HI (inputs[0]),
        .DET_EN   (outputs[4]),
        .SEL_IN   (outputs[3]),
        .SEL_OUT  (outputs[2]),
        .DONE     (outputs[1]),
        .PASS     (outputs[0])
    );

endmodule
