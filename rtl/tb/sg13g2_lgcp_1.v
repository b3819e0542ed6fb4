// ============================================================================
// sg13g2_lgcp_1.v     behaviour of the kit clock gate, for gate-level runs
// ============================================================================
// Yosys writes no model for this cell from the Liberty, so its state function
// (GCLK = CLK and GATE latched while CLK is low) is written out here.
`timescale 1ns / 1ps

module sg13g2_lgcp_1 (
    input  CLK,
    input  GATE,
    output GCLK
);

    reg gate_latched;

    always @(CLK or GATE)
        if (!CLK)
            gate_latched <= GATE;

    assign GCLK = CLK & gate_latched;

endmodule
