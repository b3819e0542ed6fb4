// ============================================================================
// sequencer_cosim.sv     sequencer top for ngspice d_cosim
// ============================================================================
`timescale 1ns / 1ps

// d_cosim packs the ports in declaration order, inputs and outputs apart, and
// takes each vector from its left index. The vectors are therefore declared
// ascending, so that bit 0 of each sits at the lower position.
module sequencer_cosim (
    input  logic        CLK,
    input  logic        RSTN,
    input  logic        CEN,
    input  logic        PD,
    input  logic [0:15] FLAG,
    input  logic [0:15] ECLR,
    output logic        BYP,
    output logic        ARM,
    output logic        PDREF,
    output logic        READY,
    output logic [0:15] CLR,
    output logic [0:15] ERR
);

    logic [15:0] flag;
    logic [15:0] eclr;
    logic [15:0] clear;
    logic [15:0] error;

    for (genvar i = 0; i < 16; i++) begin : bits
        assign flag[i] = FLAG[i];
        assign eclr[i] = ECLR[i];
        assign CLR[i]  = clear[i];
        assign ERR[i]  = error[i];
    end

    sequencer core (
        .clk   (CLK),
        .rstn  (RSTN),
        .cen   (CEN),
        .pd    (PD),
        .flag  (flag),
        .eclr  (eclr),
        .byp   (BYP),
        .arm   (ARM),
        .clr   (clear),
        .pdref (PDREF),
        .ready (READY),
        .err   (error)
    );

endmodule
