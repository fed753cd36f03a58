// -----------------------------------------------------------------------------
// sequencer_tb.sv    self-checking bench of the sequencer and model
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer_tb;

    // -------------------------------------------------------------------------
    // Sequence as the tester expects it
    // -------------------------------------------------------------------------
    localparam realtime PERIOD           = 1000.0;
    localparam realtime HALF             = PERIOD / 2;
    localparam realtime TESTER_DELAY     = 450.0;
    localparam realtime INPUT_DELAY      = 100.0;
    localparam realtime SAMPLE_DELAY     = 250.0;

    localparam int      RST_CLOCKS       = 3;
    localparam int      WAIT_CLOCKS      = 15;
    localparam int      BLOCK_CLOCKS     = RST_CLOCKS + WAIT_CLOCKS + 4;
    localparam int      BLOCKS           = 4;
    localparam int      RUN_CLOCKS       = BLOCKS * BLOCK_CLOCKS;
    localparam int      START_CLOCKS_MAX = 2;

    // launch of each pulse in half clocks from its block's first rst edge
    localparam int      BASE_HALF        = 2 * (RST_CLOCKS + WAIT_CLOCKS);
    localparam int      STEP_HALF        = BASE_HALF + 2;
    localparam int      STROBE_HALF      = BASE_HALF + 4;

    localparam real     STEP_TOLERANCE   = 0.01;
    localparam int      WATCHDOG_CLOCKS  = 2000;
    localparam int      PRINT_LIMIT      = 40;

    // -------------------------------------------------------------------------
    // Scenario
    // -------------------------------------------------------------------------
    // Two runs are cut short by rst_n, one while the falling-edge flops hold
    // integ2's test_step and one in integ3's wait.
    localparam int      CUT_STEP_BLOCK   = 1;
    localparam int      CUT_STEP_HALF    = 2 * BLOCK_CLOCKS * CUT_STEP_BLOCK + STEP_HALF + 1;
    localparam int      CUT_WAIT_BLOCK   = 2;
    localparam int      CUT_WAIT_HALF    = 2 * BLOCK_CLOCKS * CUT_WAIT_BLOCK + 2 * (RST_CLOCKS + 7);
    localparam int      DONE_CLOCKS      = 20;
    localparam int      RUNS             = 4;
    localparam int      STEPS_REQUIRED   = 2 * BLOCKS + CUT_STEP_BLOCK + CUT_WAIT_BLOCK;
    localparam int      SELECTS_REQUIRED = 2 * (BLOCKS - 1) + CUT_STEP_BLOCK + CUT_WAIT_BLOCK;

    // -------------------------------------------------------------------------
    // Design and model
    // -------------------------------------------------------------------------
    logic       clk;
    logic       rst_n;
    logic       start;
    logic       rst;
    logic       test_en;
    logic [1:0] test_sel;
    logic       test_step;
    logic       strobe_base;
    logic       strobe_step;
    logic       done;
    real        vin;
    real        vout;
    real        vtest;

    sequencer dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (start),
        .rst         (rst),
        .test_en     (test_en),
        .test_sel    (test_sel),
        .test_step   (test_step),
        .strobe_base (strobe_base),
        .strobe_step (strobe_step),
        .done        (done)
    );

    tapir_ladder_model filter (
        .clk       (clk),
        .rst       (rst),
        .test_en   (test_en),
        .test_sel  (test_sel),
        .test_step (test_step),
        .vin       (vin),
        .vout      (vout),
        .vtest     (vtest)
    );

    initial clk = 1'b0;
    always #(HALF) clk = ~clk;

    // -------------------------------------------------------------------------
    // Check bookkeeping
    // -------------------------------------------------------------------------
    // check() is made at points that the scenario fixes, so the count does
    // not depend on the design; monitor() watches events and only fails.
    int failures;
    int checks;
    int samples_checked;
    int edges_required;
    int edges_matched;
    int tester_required;
    int steps_checked;
    int runs_started;
    int resets_checked;
    int select_changes;

    function automatic void report(string message);
        failures++;
        if (failures <= PRINT_LIMIT) $display("FAIL %t: %s", $realtime, message);
    endfunction

    function automatic void check(bit condition, string message);
        checks++;
        if (!condition) report(message);
    endfunction

    function automatic void monitor(bit condition, string message);
        if (!condition) report(message);
    endfunction

    // -------------------------------------------------------------------------
    // Model parameters
    // -------------------------------------------------------------------------
    real vdd;
    real vref [BLOCKS];
    bit  parameters_read;

    function automatic void read_parameters();
        string path;
        string line;
        string name;
        real   value;
        int    file;
        int    found;
        real   table_value [string];

        parameters_read = 1'b0;
        path = "";
        file = 0;
        if ($value$plusargs("params=%s", path)) file = $fopen(path, "r");
        check(file != 0, {"cannot open the parameter file '", path, "'"});
        if (file != 0) begin
            while ($fgets(line, file) > 0)
                if ($sscanf(line, "%s %f", name, value) == 2) table_value[name] = value;
            $fclose(file);
        end

        found = 0;
        if (table_value.exists("vdd")) begin
            vdd = table_value["vdd"];
            found++;
        end

        // Keys are matched by scanning the table, because exists() on a name
        // built in an unrolled loop stops Verilator 5.046 with an internal error.
        foreach (table_value[key]) begin
            int index;

            if ($sscanf(key, "integ%d.k.vref", index) == 1 && index >= 1 && index <= BLOCKS
                && key == $sformatf("integ%0d.k.vref", index)) begin
                vref[index - 1] = table_value[key];
                found++;
            end
        end

        check(found == BLOCKS + 1, $sformatf("'%s' holds %0d of vdd and integN.k.vref", path, found));
        check(vdd > 2.0 && vdd < 4.0, $sformatf("vdd = %g in '%s'", vdd, path));
        for (int k = 0; k < BLOCKS; k++)
            check(vref[k] != 0.0 && vref[k] > -1.0 && vref[k] < 1.0,
                  $sformatf("integ%0d.k.vref = %g in '%s'", k + 1, vref[k], path));
        parameters_read = found == BLOCKS + 1;
    endfunction

    // -------------------------------------------------------------------------
    // Expected outputs
    // -------------------------------------------------------------------------
    typedef struct packed {
        logic       rst;
        logic       test_en;
        logic [1:0] test_sel;
        logic       test_step;
        logic       strobe_base;
        logic       strobe_step;
        logic       done;
    } outputs_t;

    typedef enum {IN_RESET, IDLE, STARTING, RUNNING} mode_t;

    localparam outputs_t RESET_STATE = '{rst: 1'b1, default: '0};
    localparam outputs_t IDLE_STATE  = '{default: '0};

    function automatic outputs_t observed();
        return '{rst: rst, test_en: test_en, test_sel: test_sel, test_step: test_step,
                 strobe_base: strobe_base, strobe_step: strobe_step, done: done};
    endfunction

    function automatic string show(outputs_t value);
        return $sformatf("rst %b test_en %b test_sel %0d test_step %b strobe_base %b strobe_step %b done %b",
                         value.rst, value.test_en, value.test_sel, value.test_step,
                         value.strobe_base, value.strobe_step, value.done);
    endfunction

    // integ2 and integ4 launch half a clock late, on clk's fall
    function automatic int launch_half(int block, int offset);
        return 2 * BLOCK_CLOCKS * block + offset + block % 2;
    endfunction

    function automatic bit pulse_at(int half, int offset);
        for (int k = 0; k < BLOCKS; k++)
            if (half >= launch_half(k, offset) && half < launch_half(k, offset) + 2) return 1'b1;
        return 1'b0;
    endfunction

    // The filter is held in rst only by the blocks, and test_sel keeps the
    // last integrator after done.
    function automatic outputs_t scheduled(int half);
        outputs_t value;
        int clock;
        int block;
        int place;

        clock = half / 2;
        block = clock / BLOCK_CLOCKS;
        place = clock % BLOCK_CLOCKS;
        if (block < BLOCKS) begin
            value.rst      = place < RST_CLOCKS;
            value.test_en  = 1'b1;
            value.test_sel = 2'((place == 0 && block > 0) ? block - 1 : block);
            value.done     = 1'b0;
        end else begin
            value.rst      = 1'b0;
            value.test_en  = 1'b0;
            value.test_sel = 2'(BLOCKS - 1);
            value.done     = 1'b1;
        end
        value.strobe_base = pulse_at(half, BASE_HALF);
        value.test_step   = pulse_at(half, STEP_HALF);
        value.strobe_step = pulse_at(half, STROBE_HALF);
        return value;
    endfunction

    // -------------------------------------------------------------------------
    // Run tracking
    // -------------------------------------------------------------------------
    // pulse kinds
    localparam int BASE   = 0;
    localparam int STEP   = 1;
    localparam int STROBE = 2;

    mode_t   mode;
    realtime anchor;
    realtime segment_start;
    int      start_edges;
    bit      matched [3][BLOCKS];
    bit      tester_done [2][BLOCKS];
    bit      tester_held [2][BLOCKS];
    real     tester_vtest [2][BLOCKS];
    real     last_step [BLOCKS];
    bit      last_rst;

    function automatic int offset_of(int kind);
        return kind == BASE ? BASE_HALF : kind == STEP ? STEP_HALF : STROBE_HALF;
    endfunction

    function automatic string name_of(int kind);
        return kind == BASE ? "strobe_base" : kind == STEP ? "test_step" : "strobe_step";
    endfunction

    function automatic realtime rise_of(int kind, int block);
        return anchor + launch_half(block, offset_of(kind)) * HALF;
    endfunction

    function automatic int half_of(realtime moment);
        return int'($floor((moment - anchor) / HALF));
    endfunction

    function automatic void open_run(realtime edge_time);
        anchor = edge_time;
        mode = RUNNING;
        runs_started++;
        for (int k = 0; k < BLOCKS; k++) begin
            for (int kind = 0; kind < 3; kind++) matched[kind][k] = 1'b0;
            for (int slot = 0; slot < 2; slot++) begin
                tester_done[slot][k] = 1'b0;
                tester_held[slot][k] = 1'b0;
                tester_vtest[slot][k] = 0.0;
            end
        end
    endfunction

    // Every pulse, tester sample and step that the schedule puts before the
    // end of the run is checked here.
    function automatic void close_run();
        realtime rise;
        real     step;
        real     expected;
        real     error;
        int      slot;

        if (mode != RUNNING) return;
        for (int k = 0; k < BLOCKS; k++) begin
            for (int kind = 0; kind < 3; kind++) begin
                rise = rise_of(kind, k);
                if (rise < $realtime) begin
                    edges_required++;
                    check(matched[kind][k], $sformatf("%s of integ%0d did not rise at %0.0f ns",
                                                     name_of(kind), k + 1, rise));
                end
                slot = kind == BASE ? 0 : 1;
                if (kind != STEP && rise + TESTER_DELAY < $realtime) begin
                    tester_required++;
                    check(tester_done[slot][k] && tester_held[slot][k],
                          $sformatf("integ%0d not held on the test port at the tester sample after %s",
                                    k + 1, name_of(kind)));
                end
            end

            if (rise_of(STROBE, k) + TESTER_DELAY < $realtime) begin
                step = tester_vtest[1][k] - tester_vtest[0][k];
                expected = -vref[k] * vdd;
                error = step - expected;
                if (error < 0.0) error = -error;
                steps_checked++;
                check(parameters_read && tester_done[0][k] && tester_done[1][k] && step == step
                      && error <= STEP_TOLERANCE * (expected < 0.0 ? -expected : expected),
                      $sformatf("integ%0d step %.6f V, reference charge gives %.6f V",
                                k + 1, step, expected));
                last_step[k] = step;
            end
        end
    endfunction

    // -------------------------------------------------------------------------
    // Start latency
    // -------------------------------------------------------------------------
    always @(posedge clk) begin
        #1;
        if (mode == STARTING) begin
            if (start_edges > 0 || start) start_edges++;
            if (rst || start_edges > START_CLOCKS_MAX + 1) begin
                check(rst && start_edges >= 1,
                      $sformatf("no rst within %0d clocks of start", START_CLOCKS_MAX));
                open_run($realtime - 1);
            end
        end
    end

    // -------------------------------------------------------------------------
    // Levels in the middle of every half clock
    // -------------------------------------------------------------------------
    initial begin
        #(SAMPLE_DELAY);
        forever begin
            outputs_t expected;
            outputs_t actual;
            string    where;

            actual = observed();
            case (mode)
                IN_RESET: begin
                    expected = RESET_STATE;
                    where = "in reset";
                end
                IDLE, STARTING: begin
                    expected = IDLE_STATE;
                    where = "idle";
                end
                default: begin
                    expected = scheduled(half_of($realtime));
                    where = $sformatf("half %0d of the run", half_of($realtime));
                end
            endcase
            samples_checked++;
            check(actual === expected, $sformatf("%s: %s, expected %s", where, show(actual), show(expected)));
            last_rst = rst;
            #(HALF);
        end
    end

    // -------------------------------------------------------------------------
    // Launch edges
    // -------------------------------------------------------------------------
    function automatic int slot_of(int kind);
        for (int k = 0; k < BLOCKS; k++)
            if (mode == RUNNING && $realtime == rise_of(kind, k)) return k;
        return -1;
    endfunction

    function automatic void match_rise(int kind);
        int block;

        block = slot_of(kind);
        monitor(block >= 0, $sformatf("%s rose outside its slots", name_of(kind)));
        if (block < 0) return;
        monitor(!matched[kind][block], $sformatf("%s of integ%0d rose twice", name_of(kind), block + 1));
        monitor(clk == (block % 2 == 0),
                $sformatf("%s of integ%0d rose on the wrong clk edge", name_of(kind), block + 1));
        matched[kind][block] = 1'b1;
        edges_matched++;
    endfunction

    always @(posedge strobe_base) match_rise(BASE);
    always @(posedge test_step)   match_rise(STEP);
    always @(posedge strobe_step) match_rise(STROBE);

    // -------------------------------------------------------------------------
    // Tester samples
    // -------------------------------------------------------------------------
    task automatic tester_sample(int kind);
        int block;
        int slot;

        block = slot_of(kind);
        slot = kind == BASE ? 0 : 1;
        if (block < 0) return;
        #(TESTER_DELAY);
        if (mode != RUNNING) return;
        tester_done[slot][block] = 1'b1;
        tester_held[slot][block] = !rst && test_en && test_sel == 2'(block);
        tester_vtest[slot][block] = vtest;
        monitor(tester_held[slot][block],
                $sformatf("test port of integ%0d at the tester sample: rst %b test_en %b test_sel %0d",
                          block + 1, rst, test_en, test_sel));
    endtask

    always @(posedge strobe_base) tester_sample(BASE);
    always @(posedge strobe_step) tester_sample(STROBE);

    // -------------------------------------------------------------------------
    // test_sel moves only under rst
    // -------------------------------------------------------------------------
    // A change on rst_n's fall is the reset itself, which raises rst in the
    // same instant.
    always @(test_sel) begin
        if (rst_n && $realtime > 0.0) begin
            select_changes++;
            monitor(rst && last_rst, $sformatf("test_sel moved to %0d outside rst", test_sel));
        end
    end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    // Inputs change 100 ns after a rising edge. Each run's segment lasts a
    // fixed time from its start, whatever the start latency, so that the
    // number of checks is fixed.
    task automatic clocks(int count);
        repeat (count) begin
            @(posedge clk);
            #(INPUT_DELAY);
        end
    endtask

    task automatic wait_until(realtime moment);
        if (moment > $realtime) #(moment - $realtime);
    endtask

    task automatic at_half(int half, realtime delay);
        wait_until(anchor + half * HALF + delay);
    endtask

    task automatic end_segment(int clock_count);
        wait_until(segment_start + (clock_count + START_CLOCKS_MAX + 1) * PERIOD);
    endtask

    task automatic enter_reset();
        close_run();
        rst_n = 1'b0;
        mode = IN_RESET;
        #1;
        resets_checked++;
        check(observed() === RESET_STATE, {"on rst_n: ", show(observed())});
    endtask

    // The outputs keep their reset values until the first clock after release.
    task automatic leave_reset(int hold_clocks);
        clocks(hold_clocks);
        rst_n = 1'b1;
        @(posedge clk);
        #1;
        mode = IDLE;
        clocks(4);
    endtask

    task automatic issue_start();
        segment_start = $realtime;
        start = 1'b1;
        start_edges = 0;
        mode = STARTING;
        clocks(1);
        start = 1'b0;
        wait (mode == RUNNING);
    endtask

    task automatic pulse_start(int half);
        at_half(half, INPUT_DELAY);
        start = 1'b1;
        clocks(1);
        start = 1'b0;
    endtask

    initial begin
        failures = 0;
        checks = 0;
        mode = IN_RESET;
        start = 1'b0;
        vin = 0.0;
        $timeformat(-9, 0, " ns", 0);
        read_parameters();

        // Every variable starts at 0 in a two-state simulator, so rst_n is
        // raised first to give the flops a falling edge to reset on.
        rst_n = 1'b1;
        #1;
        rst_n = 1'b0;
        leave_reset(4);

        // a full run with start pulsed in a wait, in a step, held over the
        // last block and pulsed after done
        issue_start();
        pulse_start(2 * (BLOCK_CLOCKS + 8));
        pulse_start(launch_half(2, STEP_HALF));
        at_half(2 * 3 * BLOCK_CLOCKS, INPUT_DELAY);
        start = 1'b1;
        at_half(2 * (RUN_CLOCKS + 3), INPUT_DELAY);
        start = 1'b0;
        pulse_start(2 * (RUN_CLOCKS + 10));
        end_segment(RUN_CLOCKS + DONE_CLOCKS);
        enter_reset();
        leave_reset(3);

        // cut short while integ2's step is held by the falling-edge flops
        issue_start();
        at_half(CUT_STEP_HALF, 200.0);
        enter_reset();
        end_segment(CUT_STEP_HALF / 2 + 2);
        leave_reset(3);

        // cut short in integ3's wait
        issue_start();
        at_half(CUT_WAIT_HALF, 300.0);
        enter_reset();
        end_segment(CUT_WAIT_HALF / 2 + 2);
        leave_reset(3);

        // a clean run after the cuts
        issue_start();
        end_segment(RUN_CLOCKS + 5);
        close_run();
        finish();
    end

    // -------------------------------------------------------------------------
    // Summary
    // -------------------------------------------------------------------------
    task automatic finish();
        int halves;

        halves = int'($floor(($realtime - SAMPLE_DELAY) / HALF)) + 1;
        check(samples_checked == halves, $sformatf("%0d level samples of %0d", samples_checked, halves));
        check(runs_started == RUNS, $sformatf("%0d runs started of %0d", runs_started, RUNS));
        check(edges_matched >= edges_required && edges_required > 0,
              $sformatf("%0d launch edges of %0d", edges_matched, edges_required));
        check(tester_required > 0, "no tester sample in the schedule");
        check(steps_checked == STEPS_REQUIRED, $sformatf("%0d steps of %0d", steps_checked, STEPS_REQUIRED));
        check(resets_checked == RUNS - 1, $sformatf("%0d reset entries of %0d", resets_checked, RUNS - 1));
        check(select_changes >= SELECTS_REQUIRED,
              $sformatf("%0d test_sel changes of %0d", select_changes, SELECTS_REQUIRED));
        for (int k = 0; k < BLOCKS; k++)
            $display("integ%0d_step_v = %.6f", k + 1, last_step[k]);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    endtask

    initial begin
        repeat (WATCHDOG_CLOCKS) @(posedge clk);
        check(1'b0, $sformatf("watchdog after %0d clocks", WATCHDOG_CLOCKS));
        finish();
    end

endmodule
