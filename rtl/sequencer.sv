// ============================================================================
// sequencer.sv     bypass, wake-up and flag capture sequencer
// ============================================================================
`timescale 1ns / 1ps

module sequencer #(
    parameter int COLUMNS = 16,
    parameter int N_WAKE  = 12
) (
    input  logic               clk,
    input  logic               rstn,
    input  logic               cen,
    input  logic               pd,
    input  logic [COLUMNS-1:0] flag,
    input  logic [COLUMNS-1:0] eclr,
    output logic               byp,
    output logic               arm,
    output logic [COLUMNS-1:0] clr,
    output logic               pdref,
    output logic               ready,
    output logic [COLUMNS-1:0] err
);

    localparam int COUNT_BITS = $clog2(N_WAKE);

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------
    // RSTN asserts at once and releases two edges later, so that every other
    // register sees a reset release that is timed against the clock.
    logic [1:0] reset_sync;
    logic       reset_n;
    logic       resetting;
    logic       sleep_n;

    always_ff @(posedge clk or negedge rstn)
        if (!rstn)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n   = reset_sync[1];
    assign resetting = !reset_sync[1];

    // PD forces the power-down state without a clock, because CLK is held
    // high at the top while PD is high.
    assign sleep_n = reset_n & !pd;

    // ------------------------------------------------------------------------
    // Wake count, ready, bypass and arm
    // ------------------------------------------------------------------------
    logic                  awake;
    logic [COUNT_BITS-1:0] wake_count;
    logic                  ready_q;
    logic                  byp_q;
    logic                  pdref_q;
    logic                  wake_done;
    logic                  ready_next;

    assign wake_done  = awake && (wake_count == COUNT_BITS'(N_WAKE - 1));
    assign ready_next = ready_q || wake_done;

    always_ff @(posedge clk or negedge sleep_n)
        if (!sleep_n) begin
            awake      <= 1'b0;
            wake_count <= '0;
            ready_q    <= 1'b0;
            byp_q      <= 1'b1;
            pdref_q    <= 1'b1;
        end else begin
            awake   <= 1'b1;
            pdref_q <= 1'b0;
            if (awake && !ready_q)
                wake_count <= wake_count + 1'b1;
            ready_q <= ready_next;
            byp_q   <= !ready_next || !cen;
        end

    assign byp   = byp_q;
    assign arm   = ready_q;
    assign ready = ready_q;
    assign pdref = pdref_q;

    // ------------------------------------------------------------------------
    // Flag activity detect, free clock
    // ------------------------------------------------------------------------
    logic any_flag_meta;
    logic any_flag_sync;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            any_flag_meta <= 1'b0;
            any_flag_sync <= 1'b0;
        end else begin
            any_flag_meta <= |flag;
            any_flag_sync <= any_flag_meta;
        end

    // ------------------------------------------------------------------------
    // Capture clock gate
    // ------------------------------------------------------------------------
    // The gate stays open until every synchroniser stage and every clear
    // sequence is back at zero. Stopping it earlier would freeze a stage at 1
    // and later report a flag that is long gone, or miss one.
    logic [COLUMNS-1:0] flag_meta;
    logic [COLUMNS-1:0] flag_sync;
    logic [COLUMNS-1:0] clear_pulse;
    logic [COLUMNS-1:0] settle_first;
    logic [COLUMNS-1:0] settle_second;
    logic [COLUMNS-1:0] recheck;
    logic               capture_busy;
    logic               capture_enable;
    logic               capture_clk;

    assign capture_busy   = |{flag_meta, flag_sync, clear_pulse,
                              settle_first, settle_second, recheck};
    assign capture_enable = any_flag_sync || capture_busy;

    clock_gate capture_gate (
        .clk       (clk),
        .enable    (capture_enable),
        .gated_clk (capture_clk)
    );

    // ------------------------------------------------------------------------
    // Per-column capture and clear
    // ------------------------------------------------------------------------
    // A flag is taken as new in idle, or at the recheck three cycles after its
    // clear pulse. By then FLAG has been sampled twice after CLR fell, so a
    // flag still high is a set that landed during the clear.
    logic [COLUMNS-1:0] new_flag;

    assign new_flag = flag_sync & ~(clear_pulse | settle_first | settle_second);

    always_ff @(posedge capture_clk or negedge reset_n)
        if (!reset_n) begin
            flag_meta     <= '0;
            flag_sync     <= '0;
            clear_pulse   <= '0;
            settle_first  <= '0;
            settle_second <= '0;
            recheck       <= '0;
        end else begin
            flag_meta     <= flag;
            flag_sync     <= flag_meta;
            clear_pulse   <= new_flag;
            settle_first  <= clear_pulse;
            settle_second <= settle_first;
            recheck       <= settle_second;
        end

    // ------------------------------------------------------------------------
    // Sticky error flags, free clock
    // ------------------------------------------------------------------------
    // A new flag wins over ECLR in the same cycle.
    logic [COLUMNS-1:0] err_q;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            err_q <= '0;
        else
            err_q <= (err_q & ~eclr) | new_flag;

    assign err = err_q;
    assign clr = clear_pulse | {COLUMNS{resetting}};

endmodule
