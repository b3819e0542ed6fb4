// ============================================================================
// sequencer_reset_tb.sv     unknown outputs after reset
// ============================================================================
`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam int  COLUMNS = 16;
    localparam int  OUTPUTS = 4 + 2 * COLUMNS;
    localparam int  CASES   = 3;
    localparam real PERIOD  = 10.0;

    // ------------------------------------------------------------------------
    // Three copies from power-up
    // ------------------------------------------------------------------------
    // 0: clock running. 1: power-down, clock held high. 2: clock stopped low.
    // Every input but RSTN starts known, and RSTN starts unknown.
    logic               clk_source = 1'b0;
    logic [CASES-1:0]   clk;
    logic [CASES-1:0]   rstn;
    logic [CASES-1:0]   pd;
    logic [CASES-1:0]   cen;
    logic [COLUMNS-1:0] flag [CASES];
    logic [COLUMNS-1:0] eclr [CASES];
    logic [CASES-1:0]   clock_on;
    wire  [CASES*OUTPUTS-1:0] outputs;

    always #(PERIOD / 2) clk_source = !clk_source;

    for (genvar k = 0; k < CASES; k++) begin : copy
        assign clk[k] = (clk_source & clock_on[k]) | pd[k];

        sequencer dut (
            .clk   (clk[k]),
            .rstn  (rstn[k]),
            .cen   (cen[k]),
            .pd    (pd[k]),
            .flag  (flag[k]),
            .eclr  (eclr[k]),
            .byp   (outputs[k*OUTPUTS]),
            .arm   (outputs[k*OUTPUTS+1]),
            .pdref (outputs[k*OUTPUTS+2]),
            .ready (outputs[k*OUTPUTS+3]),
            .clr   (outputs[k*OUTPUTS+4 +: COLUMNS]),
            .err   (outputs[k*OUTPUTS+4+COLUMNS +: COLUMNS])
        );
    end

    // ------------------------------------------------------------------------
    // Unknown output count
    // ------------------------------------------------------------------------
    // Each output bit counts once, however often it is unknown.
    bit [OUTPUTS-1:0] seen_unknown [CASES];
    bit               checking = 0;
    int               samples  = 0;

    initial
        for (int k = 0; k < CASES; k++)
            seen_unknown[k] = '0;

    always #0.5
        if (checking) begin
            samples++;
            for (int k = 0; k < CASES; k++)
                for (int b = 0; b < OUTPUTS; b++)
                    if (outputs[k*OUTPUTS+b] !== 1'b0 && outputs[k*OUTPUTS+b] !== 1'b1 &&
                        !seen_unknown[k][b]) begin
                        seen_unknown[k][b] = 1;
                        $display("unknown: case %0d output bit %0d at %0.1f ns",
                                 k, b, $realtime);
                    end
        end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    integer seed = 7;

    initial begin
        clock_on = 3'b011;
        pd       = 3'b010;
        cen      = '1;
        rstn     = 'x;
        for (int k = 0; k < CASES; k++) begin
            flag[k] = k == 2 ? '0 : '1;
            eclr[k] = '0;
        end

        #0.5 rstn = '0;
        #0.5 checking = 1;

        // held in reset for three periods, then released in the low phase
        #(3 * PERIOD);
        @(negedge clk_source) rstn = '1;
        flag[0] = '0;
        flag[1] = '0;

        // copy 0: traffic, then reset in the middle of it
        repeat (40) begin
            @(posedge clk_source);
            #3.0;
            cen[0]  = $random(seed);
            eclr[0] = $random(seed);
            flag[0] = $random(seed) & $random(seed) & $random(seed);
        end
        #2.2 rstn[0] = 1'b0;
        #13.0 rstn[0] = 1'b1;
        flag[0] = '0;

        // copy 1: wake from power-down; copy 2: clock starts
        @(posedge clk_source);
        #2.0 pd[1] = 1'b0;
        clock_on[2] = 1'b1;
        repeat (30) @(posedge clk_source);

        checking = 0;
        if (samples < 500)
            $display("only %0d samples taken", samples);
        $display("unknown_outputs = %0d",
                 $countones(seen_unknown[0]) + $countones(seen_unknown[1]) +
                 $countones(seen_unknown[2]) + (samples < 500 ? 1 : 0));
        $finish;
    end

endmodule
