// -----------------------------------------------------------------------------
// tapir_ladder.sv    real-number model of the ladder filter
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tapir_ladder_model (
    input  logic       clk,
    input  logic       rst,
    input  logic       test_en,
    input  logic [1:0] test_sel,
    input  logic       test_step,
    input  real        vin,
    output real        vout,
    output real        vtest
);

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------
    // fclk_hz, temp_c and cint_f do not enter the equations. The testbench
    // takes its clock from fclk_hz, and the noise measure uses the other two.
    real fclk_hz, vdd, temp_c, ota_gain;
    real cint_f          [1:4];
    real settle_transfer [1:4];
    real settle_hold     [1:4];

    // branch ratios C_branch / C_int, signed as in the ladder file
    real k1_vin, k1_integ1, k1_integ2, k1_vref;
    real k2_integ1, k2_integ3, k2_vref;
    real k3_integ2, k3_integ4, k3_vref;
    real k4_integ3, k4_integ4, k4_vref;

    // switched ratio and closed-loop factors of each integrator
    real switched [1:4];
    real alpha    [1:4];
    real beta     [1:4];

    real given [string];
    bit  loaded = 1'b0;

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------
    // heldN is integN at the end of its hold phase, which starts its next
    // transfer and is what the test port and the ADC see. settledN is integN
    // at the end of its transfer phase, which the branches sampling then see.
    real held1 = 0.0, held2 = 0.0, held3 = 0.0, held4 = 0.0;
    real settled1 = 0.0, settled2 = 0.0, settled3 = 0.0, settled4 = 0.0;

    // branch samples, taken at the end of the integrator's sampling phase
    real x1_vin = 0.0, x1_integ1 = 0.0, x1_integ2 = 0.0, x1_vref = 0.0;
    real x2_integ1 = 0.0, x2_integ3 = 0.0, x2_vref = 0.0;
    real x3_integ2 = 0.0, x3_integ4 = 0.0, x3_vref = 0.0;
    real x4_integ3 = 0.0, x4_integ4 = 0.0, x4_vref = 0.0;

    // -------------------------------------------------------------------------
    // Parameter file
    // -------------------------------------------------------------------------
    localparam int COUNT = 29;

    localparam string NAMES [COUNT] = '{
        "fclk_hz", "vdd", "temp_c", "ota_gain",
        "integ1.cint_f", "integ2.cint_f", "integ3.cint_f", "integ4.cint_f",
        "integ1.settle_transfer", "integ2.settle_transfer",
        "integ3.settle_transfer", "integ4.settle_transfer",
        "integ1.settle_hold", "integ2.settle_hold", "integ3.settle_hold", "integ4.settle_hold",
        "integ1.k.vin", "integ1.k.integ1", "integ1.k.integ2", "integ1.k.vref",
        "integ2.k.integ1", "integ2.k.integ3", "integ2.k.vref",
        "integ3.k.integ2", "integ3.k.integ4", "integ3.k.vref",
        "integ4.k.integ3", "integ4.k.integ4", "integ4.k.vref"
    };

    function automatic bit is_space(byte c);
        return c == " " || c == "\t" || c == "\r" || c == "\n";
    endfunction

    function automatic bit is_digit(byte c);
        return c >= "0" && c <= "9";
    endfunction

    // A decimal number with an optional exponent, and nothing else. atoreal
    // alone reads "1.5x" as 1.5 and "x" as 0, so the text is checked first.
    function automatic bit is_number(string text);
        int  i = 0;
        int  digits = 0;
        if (i < text.len() && (text.getc(i) == "+" || text.getc(i) == "-")) i++;
        while (i < text.len() && is_digit(text.getc(i))) begin i++; digits++; end
        if (i < text.len() && text.getc(i) == ".") begin
            i++;
            while (i < text.len() && is_digit(text.getc(i))) begin i++; digits++; end
        end
        if (digits == 0) return 1'b0;
        if (i < text.len() && (text.getc(i) == "e" || text.getc(i) == "E")) begin
            i++;
            digits = 0;
            if (i < text.len() && (text.getc(i) == "+" || text.getc(i) == "-")) i++;
            while (i < text.len() && is_digit(text.getc(i))) begin i++; digits++; end
            if (digits == 0) return 1'b0;
        end
        return i == text.len();
    endfunction

    function automatic bit is_known(string name);
        foreach (NAMES[i]) if (NAMES[i] == name) return 1'b1;
        return 1'b0;
    endfunction

    task automatic read_file(input string path);
        int    fd;
        int    number = 0;
        string line;
        string fields [$];
        string word;
        real   value;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "%s: cannot open the parameter file", path);

        while ($fgets(line, fd) > 0) begin
            number++;

            // split into words, a comment ends the line
            fields.delete();
            word = "";
            for (int i = 0; i < line.len() && line.getc(i) != "#"; i++) begin
                if (is_space(line.getc(i))) begin
                    if (word.len() > 0) fields.push_back(word);
                    word = "";
                end else begin
                    word = {word, string'(line.getc(i))};
                end
            end
            if (word.len() > 0) fields.push_back(word);
            if (fields.size() == 0) continue;

            if (fields.size() != 2)
                $fatal(1, "%s:%0d: expected 'name value', got %0d words", path, number, fields.size());
            if (!is_known(fields[0]))
                $fatal(1, "%s:%0d: unknown parameter '%s'", path, number, fields[0]);
            if (given.exists(fields[0]))
                $fatal(1, "%s:%0d: parameter '%s' given twice", path, number, fields[0]);
            if (!is_number(fields[1]))
                $fatal(1, "%s:%0d: '%s' is not a number", path, number, fields[1]);
            value = fields[1].atoreal();
            if (value - value != 0.0)  // infinite after an exponent overflow
                $fatal(1, "%s:%0d: '%s' is out of range", path, number, fields[1]);
            given[fields[0]] = value;
        end
        $fclose(fd);

        foreach (NAMES[i])
            if (!given.exists(NAMES[i])) $fatal(1, "%s: parameter '%s' is missing", path, NAMES[i]);
    endtask

    function automatic real magnitude(real x);
        return x < 0.0 ? -x : x;
    endfunction

    task automatic require(string name, bit condition, string rule);
        if (!condition) $fatal(1, "parameter '%s' must be %s", name, rule);
    endtask

    initial begin
        string path;
        string stage;

        if (!$value$plusargs("params=%s", path)) $fatal(1, "no parameter file given (+params=FILE)");
        read_file(path);

        fclk_hz  = given["fclk_hz"];
        vdd      = given["vdd"];
        temp_c   = given["temp_c"];
        ota_gain = given["ota_gain"];
        require("fclk_hz", fclk_hz > 0.0, "positive");
        require("vdd", vdd > 0.0, "positive");
        require("temp_c", temp_c > -273.15, "above absolute zero");
        require("ota_gain", ota_gain > 0.0, "positive");

        for (int n = 1; n <= 4; n++) begin
            stage = $sformatf("integ%0d", n);
            cint_f[n]          = given[{stage, ".cint_f"}];
            settle_transfer[n] = given[{stage, ".settle_transfer"}];
            settle_hold[n]     = given[{stage, ".settle_hold"}];
            require({stage, ".cint_f"}, cint_f[n] > 0.0, "positive");
            require({stage, ".settle_transfer"}, magnitude(settle_transfer[n]) < 1.0, "within -1 and 1");
            require({stage, ".settle_hold"}, magnitude(settle_hold[n]) <= 1.0, "from -1 to 1");
        end

        k1_vin    = given["integ1.k.vin"];
        k1_integ1 = given["integ1.k.integ1"];
        k1_integ2 = given["integ1.k.integ2"];
        k1_vref   = given["integ1.k.vref"];
        k2_integ1 = given["integ2.k.integ1"];
        k2_integ3 = given["integ2.k.integ3"];
        k2_vref   = given["integ2.k.vref"];
        k3_integ2 = given["integ3.k.integ2"];
        k3_integ4 = given["integ3.k.integ4"];
        k3_vref   = given["integ3.k.vref"];
        k4_integ3 = given["integ4.k.integ3"];
        k4_integ4 = given["integ4.k.integ4"];
        k4_vref   = given["integ4.k.vref"];

        // Finite gain A. Every branch sampled to v_j against vcm and dumped
        // into the summing node at vx = -vo/A conserves charge there:
        //   (1 + (1 + s)/A) vo[n] = (1 + 1/A) vo[n-1] + sum(k_j v_j),  s = sum |k_j|
        // so vo[n] = alpha vo[n-1] + beta sum(k_j v_j) with
        //   alpha = (A + 1) / (A + 1 + s),  beta = A / (A + 1 + s)
        switched[1] = magnitude(k1_vin) + magnitude(k1_integ1) + magnitude(k1_integ2) + magnitude(k1_vref);
        switched[2] = magnitude(k2_integ1) + magnitude(k2_integ3) + magnitude(k2_vref);
        switched[3] = magnitude(k3_integ2) + magnitude(k3_integ4) + magnitude(k3_vref);
        switched[4] = magnitude(k4_integ3) + magnitude(k4_integ4) + magnitude(k4_vref);
        for (int n = 1; n <= 4; n++) begin
            alpha[n] = (ota_gain + 1.0) / (ota_gain + 1.0 + switched[n]);
            beta[n]  = ota_gain / (ota_gain + 1.0 + switched[n]);
        end
        loaded = 1'b1;
    end

    // -------------------------------------------------------------------------
    // Branches and transfer
    // -------------------------------------------------------------------------
    // The reference branch takes its p plate to vss and its n plate to vdd,
    // so its differential sample is -vdd.
    function automatic real reference(logic [1:0] stage);
        return (test_step && test_sel == stage) ? -vdd : 0.0;
    endfunction

    // The step still misses settle_transfer of itself at the end of the
    // transfer phase, and settle_transfer * settle_hold at the end of the hold.
    task automatic transfer(input int stage, input real charge, inout real held, output real settled);
        real target, step;
        if (rst) begin
            held    = 0.0;
            settled = 0.0;
            return;
        end
        target  = alpha[stage] * held + beta[stage] * charge;
        step    = target - held;
        settled = target - settle_transfer[stage] * step;
        held    = target - settle_transfer[stage] * settle_hold[stage] * step;
    endtask

    // -------------------------------------------------------------------------
    // Difference equations
    // -------------------------------------------------------------------------
    always @(posedge clk or negedge clk) begin
        if (rst) begin
            held1 = 0.0;
            held2 = 0.0;
            held3 = 0.0;
            held4 = 0.0;
        end

        if (clk) begin
            // end of phi2: integ1 and integ3 transfer
            transfer(1, k1_vin * x1_vin + k1_integ1 * x1_integ1 + k1_integ2 * x1_integ2
                        + k1_vref * x1_vref, held1, settled1);
            transfer(3, k3_integ2 * x3_integ2 + k3_integ4 * x3_integ4 + k3_vref * x3_vref,
                     held3, settled3);

            // integ2 and integ4 sample
            x2_integ1 = settled1;
            x2_integ3 = settled3;
            x2_vref   = reference(2'd1);
            x4_integ3 = settled3;
            x4_integ4 = held4;
            x4_vref   = reference(2'd3);
        end else begin
            // end of phi1: integ2 and integ4 transfer
            transfer(2, k2_integ1 * x2_integ1 + k2_integ3 * x2_integ3 + k2_vref * x2_vref,
                     held2, settled2);
            transfer(4, k4_integ3 * x4_integ3 + k4_integ4 * x4_integ4 + k4_vref * x4_vref,
                     held4, settled4);

            // integ1 and integ3 sample
            x1_vin    = test_en ? 0.0 : vin;
            x1_integ1 = held1;
            x1_integ2 = settled2;
            x1_vref   = reference(2'd0);
            x3_integ2 = settled2;
            x3_integ4 = settled4;
            x3_vref   = reference(2'd2);
        end
    end

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------
    real selected;

    always_comb begin
        case (test_sel)
            2'd0:    selected = held1;
            2'd1:    selected = held2;
            2'd2:    selected = held3;
            default: selected = held4;
        endcase
    end

    assign vout  = rst ? 0.0 : held4;
    assign vtest = (test_en && !rst) ? selected : 0.0;

endmodule
