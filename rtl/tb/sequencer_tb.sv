// ============================================================================
// sequencer_tb.sv     self-checking testbench of the sequencer
// ============================================================================
`timescale 1ns / 1ps

module sequencer_tb;

    localparam int  COLUMNS     = 16;
    localparam int  WAKE_EDGES  = 12;
    localparam real PERIOD      = 10.0;
    localparam real LATCH_DELAY = 0.4;
    localparam int  SEED        = 20261222;
    localparam int  PRINT_LIMIT = 25;

    // ------------------------------------------------------------------------
    // Stimulus and design
    // ------------------------------------------------------------------------
    logic               clk_source = 1'b0;
    logic               clk;
    logic               rstn;
    logic               cen  = 1'b1;
    logic               pd   = 1'b0;
    logic [COLUMNS-1:0] eclr = '0;
    logic [COLUMNS-1:0] set_pulse = '0;
    logic [COLUMNS-1:0] flag_state = '1;   // latches power up set

    wire                byp, arm, pdref, ready;
    wire  [COLUMNS-1:0] clr, err;

    // clock gated high in power-down, as at the macro top
    assign clk = clk_source | pd;

    always #(PERIOD / 2) clk_source = !clk_source;

    sequencer dut (
        .clk   (clk),
        .rstn  (rstn),
        .cen   (cen),
        .pd    (pd),
        .flag  (flag_state),
        .eclr  (eclr),
        .byp   (byp),
        .arm   (arm),
        .clr   (clr),
        .pdref (pdref),
        .ready (ready),
        .err   (err)
    );

    // ------------------------------------------------------------------------
    // Flag latches
    // ------------------------------------------------------------------------
    // Set-dominant, set gated by ARM, as the analog latch.
    for (genvar c = 0; c < COLUMNS; c++) begin : latch
        always @(set_pulse[c] or arm or clr[c])
            if (set_pulse[c] && arm === 1'b1)
                flag_state[c] <= #(LATCH_DELAY) 1'b1;
            else if (clr[c] === 1'b1)
                flag_state[c] <= #(LATCH_DELAY) 1'b0;
    end

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------
    // Cycle-based. Each column walks phases 0 (idle), 1 (clear), 2 and 3
    // (settle) and 4 (recheck).
    int                 model_reset_edges;
    bit                 model_awake;
    int                 model_cycles;
    bit                 model_ready;
    bit                 model_byp;
    bit                 model_pdref;
    bit                 model_any_first;
    bit                 model_any_second;
    bit [COLUMNS-1:0]   model_first;
    bit [COLUMNS-1:0]   model_second;
    int                 model_phase [COLUMNS];
    bit [COLUMNS-1:0]   model_err;
    bit [COLUMNS-1:0]   model_new;
    int                 model_captures [COLUMNS];

    function automatic bit model_resetting();
        return rstn !== 1'b1 || model_reset_edges < 2;
    endfunction

    function automatic bit model_gate_open();
        bit open = model_any_second || (|model_first) || (|model_second);
        for (int c = 0; c < COLUMNS; c++)
            open |= model_phase[c] != 0;
        return open;
    endfunction

    // capture of column c is due in this many edges, 0 if not known yet
    function automatic int model_capture_in(int c);
        if (model_phase[c] == 0 || model_phase[c] == 4) begin
            if (model_second[c])
                return 1;
            if (model_first[c])
                return 2;
        end
        return 0;
    endfunction

    task automatic model_sleep();
        model_awake  = 0;
        model_cycles = 0;
        model_ready  = 0;
        model_byp    = 1;
        model_pdref  = 1;
    endtask

    task automatic model_reset();
        model_reset_edges = 0;
        model_any_first   = 0;
        model_any_second  = 0;
        model_first       = '0;
        model_second      = '0;
        model_err         = '0;
        model_new         = '0;
        for (int c = 0; c < COLUMNS; c++)
            model_phase[c] = 0;
        model_sleep();
    endtask

    task automatic model_edge();
        bit               sleeping = pd || model_resetting();
        bit               gate_open = model_gate_open();
        bit [COLUMNS-1:0] sampled_flag = flag_state;

        model_new = '0;
        if (!model_resetting()) begin
            if (gate_open) begin
                for (int c = 0; c < COLUMNS; c++) begin
                    model_new[c] = model_second[c] &&
                                   (model_phase[c] == 0 || model_phase[c] == 4);
                    if (model_new[c]) begin
                        model_phase[c] = 1;
                        model_captures[c]++;
                    end else if (model_phase[c] == 4)
                        model_phase[c] = 0;
                    else if (model_phase[c] != 0)
                        model_phase[c]++;
                end
                model_second = model_first;
                model_first  = sampled_flag;
            end
            model_err        = (model_err & ~eclr) | model_new;
            model_any_second = model_any_first;
            model_any_first  = |sampled_flag;
        end

        if (!sleeping) begin
            if (model_awake)
                model_cycles++;
            model_awake = 1;
            model_pdref = 0;
            model_ready = model_cycles >= WAKE_EDGES;
            model_byp   = !model_ready || !cen;
        end

        if (model_reset_edges < 2)
            model_reset_edges++;
    endtask

    initial model_reset();

    for (genvar c = 0; c < COLUMNS; c++) begin : counts
        initial model_captures[c] = 0;
    end

    always @(negedge rstn)
        model_reset();

    always @(posedge pd)
        model_sleep();

    always @(posedge clk)
        if (rstn === 1'b1)
            model_edge();

    // ------------------------------------------------------------------------
    // Comparison
    // ------------------------------------------------------------------------
    int failures = 0;
    int checks   = 0;

    task automatic fail(string what);
        failures++;
        if (failures <= PRINT_LIMIT)
            $display("FAIL %0.1f ns: %s", $realtime, what);
    endtask

    task automatic expect_bit(string name, logic actual, bit expected);
        if (actual !== expected)
            fail($sformatf("%s is %b, model %b", name, actual, expected));
    endtask

    task automatic expect_word(string name, logic [COLUMNS-1:0] actual,
                               bit [COLUMNS-1:0] expected);
        if (actual !== expected)
            fail($sformatf("%s is %h, model %h", name, actual, expected));
    endtask

    task automatic compare();
        bit [COLUMNS-1:0] expected_clr;
        for (int c = 0; c < COLUMNS; c++)
            expected_clr[c] = model_phase[c] == 1 || model_resetting();
        checks++;
        expect_bit("byp", byp, model_byp);
        expect_bit("arm", arm, model_ready && !pd);
        expect_bit("ready", ready, model_ready && !pd);
        expect_bit("pdref", pdref, model_pdref);
        expect_word("clr", clr, expected_clr);
        expect_word("err", err, model_err);
    endtask

    // outputs settle at 1 ns and must hold until the next edge
    always @(posedge clk_source) begin
        #1.0 compare();
        #7.5 compare();
    end

    // asynchronous forcing
    always @(posedge pd) begin
        #0.2;
        if (byp !== 1'b1 || arm !== 1'b0 || pdref !== 1'b1 || ready !== 1'b0)
            fail("power-down did not force byp, arm, pdref and ready");
        compare();
    end

    always @(negedge rstn) begin
        #0.2;
        if (clr !== '1)
            fail("reset did not hold every clr high");
        compare();
    end

    // ------------------------------------------------------------------------
    // Invariants
    // ------------------------------------------------------------------------
    // Outside reset, CLR may only rise once ERR holds the column's flag.
    int clear_pulses [COLUMNS];

    for (genvar c = 0; c < COLUMNS; c++) begin : invariants
        initial clear_pulses[c] = 0;

        always @(posedge clr[c])
            if (!model_resetting()) begin
                clear_pulses[c]++;
                #0.1;
                if (err[c] !== 1'b1)
                    fail($sformatf("clr[%0d] rose with err[%0d] low", c, c));
            end
    end

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------
    integer seed = SEED;

    function automatic int random_below(int limit);
        return ($random(seed) & 32'h7fffffff) % limit;
    endfunction

    task automatic edges(int count);
        repeat (count) @(posedge clk_source);
    endtask

    // inputs move 3 ns after the edge, pd 2 ns after it while CLK is high
    task automatic at_input_time();
        @(posedge clk_source);
        #3.0;
    endtask

    // One strike at a time per column. Each column has its own process,
    // because Icarus loses the arguments of a task's fork-join_none threads.
    real strike_delay [COLUMNS];
    real strike_width [COLUMNS];
    bit  strike_busy  [COLUMNS];
    int  strike_count [COLUMNS];
    int  strikes_dropped = 0;

    for (genvar c = 0; c < COLUMNS; c++) begin : strikes
        initial begin
            strike_busy[c]  = 0;
            strike_count[c] = 0;
        end

        always @(strike_count[c]) begin
            strike_busy[c] = 1;
            #(strike_delay[c]);
            set_pulse[c] = 1'b1;
            #(strike_width[c]);
            set_pulse[c] = 1'b0;
            strike_busy[c] = 0;
        end
    end

    task automatic strike(int column, real delay, real width);
        if (strike_busy[column]) begin
            strikes_dropped++;
            return;
        end
        strike_delay[column] = delay;
        strike_width[column] = width;
        strike_count[column]++;
    endtask

    task automatic enter_power_down();
        @(posedge clk_source);
        #2.0 pd = 1'b1;
    endtask

    task automatic leave_power_down();
        @(posedge clk_source);
        #2.0 pd = 1'b0;
    endtask

    task automatic wait_ready();
        int limit = 40;
        while (ready !== 1'b1 && limit > 0) begin
            edges(1);
            limit--;
        end
        if (ready !== 1'b1)
            fail("ready never rose");
        #3.0;
    endtask

    task automatic drain(int count);
        cen  = 1'b1;
        eclr = '0;
        edges(count);
        #3.0;
    endtask

    task automatic clear_errors();
        at_input_time();
        eclr = '1;
        at_input_time();
        eclr = '0;
    endtask

    // ------------------------------------------------------------------------
    // Directed cases
    // ------------------------------------------------------------------------
    task automatic case_reset_with_flags_set();
        #1.0;
        if (clr !== '1)
            fail("clr not held high in reset");
        edges(3);
        if (flag_state !== '0)
            fail("flag latches not cleared in reset");
        if (arm !== 1'b0)
            fail("arm high in reset");
        @(negedge clk_source) rstn = 1'b1;
        wait_ready();
        drain(20);
        if (err !== '0)
            fail($sformatf("err %h after wake from reset with flags set", err));
        if (clear_pulses[0] != 0)
            fail("clr pulsed after reset release");
    endtask

    task automatic case_wake_timing();
        int  count;
        real wake_time;
        real ready_time;
        enter_power_down();
        edges(5);
        leave_power_down();

        // wake edge
        @(posedge clk);
        wake_time = $realtime;
        #1.0;
        if (pdref !== 1'b0)
            fail("pdref did not fall at the wake edge");
        count = 0;
        while (ready !== 1'b1 && count < 30) begin
            if (byp !== 1'b1 || arm !== 1'b0)
                fail("bypass open or armed before ready");
            @(posedge clk);
            count++;
            #1.0;
        end
        ready_time = $realtime - 1.0;
        if (count != WAKE_EDGES)
            fail($sformatf("ready rose %0d edges after the wake edge", count));
        if (ready_time - wake_time != WAKE_EDGES * PERIOD)
            fail($sformatf("wake to ready %0.1f ns", ready_time - wake_time));
        if (byp !== 1'b0)
            fail("bypass not open in the first idle cycle");
        if (arm !== 1'b1)
            fail("arm low once ready");
    endtask

    task automatic case_access_idle();
        logic sampled;
        for (int i = 0; i < 40; i++) begin
            at_input_time();
            cen = (i % 3 == 1) || (i % 7 == 2) ? 1'b0 : 1'b1;
            sampled = cen;
            @(posedge clk_source);
            #1.0;
            if (byp !== !sampled)
                fail($sformatf("byp %b after cen %b", byp, sampled));
            if (arm !== 1'b1)
                fail("arm fell during an access");
        end
        cen = 1'b1;
    endtask

    task automatic case_power_down();
        bit [COLUMNS-1:0] kept;

        // held flag from just before power-down, reported after wake
        at_input_time();
        cen = 1'b0;
        @(posedge clk_source);
        strike(5, 0.5, 1.0);
        #1.0;
        pd = 1'b1;
        #0.1;
        if (byp !== 1'b1 || arm !== 1'b0 || pdref !== 1'b1 || ready !== 1'b0)
            fail("power-down forcing");
        cen = 1'b1;
        kept = err;
        edges(10);
        if (flag_state[5] !== 1'b1)
            fail("flag latch lost in power-down");
        if (err !== kept)
            fail("err changed in power-down");
        leave_power_down();
        wait_ready();
        if (err[5] !== 1'b1)
            fail("flag held through power-down not captured by ready");
        if (flag_state[5] !== 1'b0)
            fail("held flag not cleared after wake");
        drain(10);
    endtask

    task automatic case_two_columns();
        int before_3 = clear_pulses[3];
        int before_9 = clear_pulses[9];
        clear_errors();
        strike(3, 4.2, 2.0);
        strike(9, 27.7, 2.0);
        edges(12);
        if (err[3] !== 1'b1 || err[9] !== 1'b1)
            fail("flag in two columns not captured");
        if (err & ~(16'h0208))
            fail("err in a column that was not struck");
        if (clear_pulses[3] != before_3 + 1 || clear_pulses[9] != before_9 + 1)
            fail("clr did not pulse once in each struck column");
        if (flag_state[3] || flag_state[9])
            fail("latches not cleared");
        drain(10);
    endtask

    // eclr sampled offset edges before the capture edge (-1: one edge after)
    task automatic case_clear_race(int offset);
        int waited = 0;
        clear_errors();

        // old errors in both columns
        strike(2, 3.05, 1.5);
        strike(11, 3.05, 1.5);
        drain(12);

        strike(2, 4.05, 1.5);
        strike(11, 4.05, 1.5);
        while (model_capture_in(2) != (offset > 0 ? offset + 1 : 1) && waited < 20) begin
            edges(1);
            #0.5;
            waited++;
        end
        if (waited == 20) begin
            fail("capture never came due");
            return;
        end
        if (offset < 0) begin
            edges(1);
            #0.5;
        end
        #2.5;
        eclr[2]  = 1'b1;
        eclr[11] = 1'b1;
        eclr[7]  = 1'b1;
        at_input_time();
        eclr = '0;
        drain(10);
        if (offset >= 0) begin
            if (err[2] !== 1'b1 || err[11] !== 1'b1)
                fail($sformatf("new flag lost to eclr at offset %0d", offset));
        end else if (err[2] !== 1'b0 || err[11] !== 1'b0)
            fail("eclr after capture did not clear err");
        if (err[7] !== 1'b0)
            fail("eclr[7] did not clear its own column");
    endtask

    // finding: FLAG[3] new in the same cycle as ECLR for column 9
    task automatic case_clear_other_column();
        int waited = 0;
        clear_errors();
        strike(9, 3.0, 1.5);
        drain(12);
        strike(3, 4.0, 1.5);
        while (model_capture_in(3) != 1 && waited < 20) begin
            edges(1);
            #0.5;
            waited++;
        end
        #2.5 eclr[9] = 1'b1;
        at_input_time();
        eclr = '0;
        drain(10);
        if (err[3] !== 1'b1 || err[9] !== 1'b0)
            fail("clear of column 9 disturbed the new flag of column 3");
    endtask

    task automatic case_two_strikes();
        clear_errors();
        strike(6, 5.0, 1.0);
        drain(12);
        if (err[6] !== 1'b1)
            fail("first strike not reported");
        at_input_time();
        eclr[6] = 1'b1;
        at_input_time();
        eclr[6] = 1'b0;
        edges(20);
        if (err[6] !== 1'b0)
            fail("err re-set with no new strike");
        strike(6, 6.5, 1.0);
        drain(12);
        if (err[6] !== 1'b1)
            fail("second strike after eclr not reported");
    endtask

    task automatic case_set_during_clear();
        int pulses_before = clear_pulses[12];
        clear_errors();
        strike(12, 2.0, 1.0);
        @(posedge clr[12]);
        // second set rises inside CLR and outlasts it
        strike(12, 6.0, 8.0);
        @(negedge clr[12]);
        at_input_time();
        eclr[12] = 1'b1;
        at_input_time();
        eclr[12] = 1'b0;
        drain(12);
        if (err[12] !== 1'b1)
            fail("set during clr not reported again");
        if (clear_pulses[12] != pulses_before + 2)
            fail($sformatf("clr[12] pulsed %0d times, 2 expected",
                           clear_pulses[12] - pulses_before));
        if (flag_state[12] !== 1'b0)
            fail("latch of column 12 left set");
    endtask

    task automatic case_long_set();
        int pulses_before = clear_pulses[14];
        clear_errors();
        strike(14, 3.0, 45.0);
        drain(25);
        at_input_time();
        eclr[14] = 1'b1;
        at_input_time();
        eclr[14] = 1'b0;
        edges(30);
        if (err[14] !== 1'b0)
            fail("flag that stayed high re-set err after eclr");
        if (clear_pulses[14] - pulses_before > 3)
            fail("long set pulsed clr repeatedly");
    endtask

    task automatic case_random(int cycles);
        for (int i = 0; i < cycles; i++) begin
            at_input_time();
            cen  = random_below(2);
            eclr = '0;
            if (random_below(20) == 0)
                eclr[random_below(COLUMNS)] = 1'b1;
            if (random_below(12) == 0)
                strike(random_below(COLUMNS), 0.55 + random_below(90) / 10.0,
                       0.5 + random_below(60) / 10.0);
            if (random_below(250) == 0) begin
                cen = 1'b1;
                enter_power_down();
                edges(3 + random_below(15));
                leave_power_down();
            end
        end
        drain(30);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        #0.5 rstn = 1'b0;
        edges(1);
        case_reset_with_flags_set();
        case_wake_timing();
        case_access_idle();
        case_power_down();
        case_two_columns();
        case_clear_race(1);
        case_clear_race(0);
        case_clear_race(-1);
        case_clear_other_column();
        case_two_strikes();
        case_set_during_clear();
        case_long_set();
        case_random(3000);

        // nothing left pending
        if (flag_state !== '0)
            fail($sformatf("latches left set: %h", flag_state));
        if (checks < 6000)
            fail($sformatf("only %0d comparisons made", checks));
        $display("comparisons = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #2_000_000;
        $display("bench timed out");
        $fatal(1);
    end

endmodule
