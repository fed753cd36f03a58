// -----------------------------------------------------------------------------
// harness.sv    Verilator testbench around the ladder model
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module harness;

    // -------------------------------------------------------------------------
    // Model and sequencer
    // -------------------------------------------------------------------------
    logic       clk = 1'b0;
    logic       rst, test_en, test_step;
    logic [1:0] test_sel;
    real        vin = 0.0;
    real        vout, vtest;

    logic       bench_rst = 1'b1;
    logic       bench_test_en = 1'b0;
    logic [1:0] bench_test_sel = 2'd0;
    logic       bench_test_step = 1'b0;

    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       seq_rst, seq_test_en, seq_test_step;
    logic [1:0] seq_test_sel;
    logic       strobe_base, strobe_step, done;

    bit         use_sequencer = 1'b0;

    tapir_ladder_model dut (
        .clk, .rst, .test_en, .test_sel, .test_step, .vin, .vout, .vtest
    );

    sequencer seq (
        .clk, .rst_n, .start,
        .rst(seq_rst), .test_en(seq_test_en), .test_sel(seq_test_sel), .test_step(seq_test_step),
        .strobe_base, .strobe_step, .done
    );

    assign rst       = use_sequencer ? seq_rst       : bench_rst;
    assign test_en   = use_sequencer ? seq_test_en   : bench_test_en;
    assign test_sel  = use_sequencer ? seq_test_sel  : bench_test_sel;
    assign test_step = use_sequencer ? seq_test_step : bench_test_step;

    // -------------------------------------------------------------------------
    // Clock
    // -------------------------------------------------------------------------
    real half_ns;

    initial begin
        wait (dut.loaded);
        half_ns = 0.5e9 / dut.fclk_hz;
        if (half_ns < 1.0) $fatal(1, "fclk_hz %g is above the testbench's 500 MHz", dut.fclk_hz);
        forever #(half_ns) clk = ~clk;
    end

    // -------------------------------------------------------------------------
    // Records
    // -------------------------------------------------------------------------
    string mode;
    string out_path;
    int    fd;
    int    periods;
    int    stage;
    real   amplitude;

    // Inputs change half-way through phi1, away from every edge. A
    // nonblocking assignment in an initial block runs as a blocking one under
    // this simulator, so an input set on an edge would race the model.
    task automatic next_input_time();
        @(posedge clk);
        #(0.5 * half_ns);
    endtask

    // rst is held for three periods
    task automatic leave_reset();
        repeat (3) next_input_time();
        bench_rst = 1'b0;
    endtask

    // vout late in phi2, where the ADC takes it
    task automatic record_periods(input bit step_input);
        for (int n = 0; n < periods; n++) begin
            vin = (step_input || n == 0) ? amplitude : 0.0;
            @(negedge clk);
            #(0.9 * half_ns);
            $fdisplay(fd, "%.17g", vout);
            next_input_time();
        end
        vin = 0.0;
    endtask

    // one reference charge into the stage, test_step high for one period
    task automatic record_charge();
        bench_test_en  = 1'b1;
        bench_test_sel = 2'(stage - 1);
        leave_reset();
        for (int n = 0; n < periods; n++) begin
            bench_test_step = n == 0;
            @(negedge clk);
            #(0.9 * half_ns);
            $fdisplay(fd, "%.17g", vout);
            next_input_time();
        end
    endtask

    // -------------------------------------------------------------------------
    // Self-test under the sequencer
    // -------------------------------------------------------------------------
    localparam int SELFTEST_PERIODS = 200;

    real base       [4];
    real stepped    [4];
    int  base_count [4];
    int  step_count [4];

    // vtest is taken 450 ns after each strobe rises, late in the stage's hold

    initial forever begin
        logic [1:0] which;
        @(posedge strobe_base);
        which = seq_test_sel;
        #(0.9 * half_ns);
        base[which] = vtest;
        base_count[which]++;
    end

    initial forever begin
        logic [1:0] which;
        @(posedge strobe_step);
        which = seq_test_sel;
        #(0.9 * half_ns);
        stepped[which] = vtest;
        step_count[which]++;
    end

    task automatic record_selftest();
        use_sequencer = 1'b1;
        repeat (2) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        start = 1'b1;
        for (int n = 0; n < SELFTEST_PERIODS && !done; n++) @(posedge clk);
        if (!done) $fatal(1, "the sequencer did not finish in %0d periods", SELFTEST_PERIODS);
        for (int n = 0; n < 4; n++) begin
            if (base_count[n] != 1 || step_count[n] != 1)
                $fatal(1, "integ%0d: %0d baseline and %0d step strobes, expected one of each",
                       n + 1, base_count[n], step_count[n]);
            $fdisplay(fd, "integ%0d = %.17g", n + 1, stepped[n] - base[n]);
        end
    endtask

    // -------------------------------------------------------------------------
    // Mode
    // -------------------------------------------------------------------------
    initial begin
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "no mode given (+mode=impulse|step|charge|selftest)");
        if (!(mode inside {"impulse", "step", "charge", "selftest"})) $fatal(1, "unknown mode '%s'", mode);
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no output file given (+out=FILE)");
        if (mode != "selftest") begin
            if (!$value$plusargs("periods=%d", periods) || periods < 1)
                $fatal(1, "a positive period count is needed (+periods=N)");
        end
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 1.0;
        if (amplitude == 0.0 || amplitude - amplitude != 0.0) $fatal(1, "the input amplitude must be finite and nonzero");

        fd = $fopen(out_path, "w");
        if (fd == 0) $fatal(1, "%s: cannot write", out_path);
        wait (dut.loaded);

        case (mode)
            "impulse", "step": begin
                leave_reset();
                record_periods(mode == "step");
            end
            "charge": begin
                if (!$value$plusargs("stage=%d", stage) || stage < 1 || stage > 4)
                    $fatal(1, "the charge mode needs +stage=1..4");
                record_charge();
            end
            default: record_selftest();
        endcase

        $fclose(fd);
        $finish;
    end

endmodule
