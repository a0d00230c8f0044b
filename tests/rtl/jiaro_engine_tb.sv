// Self-checking testbench of the Jiaro engine
`timescale 1ps / 1ps

module jiaro_engine_tb;

    localparam int          PERIOD     = 3125;
    localparam logic [14:0] ODD_BITS   = 15'b010_1010_1010_1010;
    localparam real         PI         = 3.14159265358979323846;
    localparam real         FCLK       = 320.0e6;
    localparam real         WORD_RATE  = 20.0e6;

    // Input x is in units of the half range, 100 mV about vcm, which spans
    // about 4850 LSB of the word.
    localparam real FULL_SCALE = 4850.0;
    localparam real HALF_RANGE = 0.1;

    // Tones of the channel-model cases: 411 periods in a 16384-word record,
    // 501.7 kHz, so each record is coherent.
    localparam int RECORD    = 16384;
    localparam int TONE_BINS = 411;

    // Residual distortion allowed after calibration, 15 uV of a 50 mV rms
    // tone. Weight jitter moves one record's THD by several dB below it.
    localparam real CALIBRATED_THD = -70.0;

    int passed = 0;
    int failed = 0;

    // clock and engine
    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic               cal_enable = 1'b0;
    logic [2:0]         weight_select = '0;
    logic [14:0]        q_main, q_half;
    logic signed [31:0] weight;
    logic signed [15:0] dout;
    logic               dout_valid, slip, origin_valid, updating;

    always #(PERIOD / 2) clk = ~clk;

    jiaro_engine dut (
        .clk           (clk),
        .rst_n         (rst_n),
        .q_main        (q_main),
        .q_half        (q_half),
        .cal_enable    (cal_enable),
        .weight_select (weight_select),
        .weight        (weight),
        .dout          (dout),
        .dout_valid    (dout_valid),
        .slip          (slip),
        .origin_valid  (origin_valid),
        .updating      (updating)
    );

    // input
    // Offset and amplitude slew by at most 0.005 a clock (under 0.1 ring step)
    // toward their targets, so that no change of tone trips the slip flag.
    localparam real SLEW = 0.005;

    bit  use_model = 1'b0;
    real offset_target = 0.0, amplitude_target = 0.0;
    real x_offset = 0.0, x_amplitude = 0.0, tone_step = 0.0, tone_phase = 0.0;
    real x_now = 0.0;

    function automatic real approach(input real value, input real target);
        if (target > value + SLEW)
            return value + SLEW;
        else if (target < value - SLEW)
            return value - SLEW;
        else
            return target;
    endfunction

    // channel models
    real         vcm, vin;
    logic [14:0] model_main, model_half;
    longint      model_steps_main, model_steps_half;

    assign vin = vcm + HALF_RANGE * x_now;

    jiaro_channel #(.CHANNEL("main"), .SEED(11)) channel_main (
        .clk   (clk),
        .vin   (vin),
        .q     (model_main),
        .steps (model_steps_main)
    );

    jiaro_channel #(.CHANNEL("half"), .SEED(12)) channel_half (
        .clk   (clk),
        .vin   (vin),
        .q     (model_half),
        .steps (model_steps_half)
    );

    // Synthetic pair. Both rings share one curve, D = F(L) with F the inverse
    // of y = D - c2 D^2 - c3 D^3 - c4 D^4, so the engine's polynomial with
    // these coefficients returns L exactly: L = 4850 x for the main channel and
    // 4850 (1 + gain_error) x / 2 for the half channel.
    real         rate_vcm = 46.37;
    real         gain_error = 0.0;
    real         curve2 = 0.0, curve3 = 0.0, curve4 = 0.0;
    real         noise = 0.0;
    real         phase_main = 0.0, phase_half = 7.5;
    logic [14:0] synthetic_main = '0, synthetic_half = '0;

    function automatic real curve_inverse(input real level);
        real d, residue, slope;
        d = level;
        for (int k = 0; k < 6; k++) begin
            residue = d - curve2 * d * d - curve3 * d * d * d - curve4 * d * d * d * d - level;
            slope   = 1.0 - 2.0 * curve2 * d - 3.0 * curve3 * d * d - 4.0 * curve4 * d * d * d;
            d       = d - residue / slope;
        end
        return d;
    endfunction

    function automatic logic [14:0] ring_word(input int p);
        logic [14:0] thermo;
        if (p < 15)
            thermo = 15'((32'd1 << (p + 1)) - 1);
        else
            thermo = 15'h7fff & ~15'((32'd1 << (p - 14)) - 1);
        return thermo ^ ODD_BITS;
    endfunction

    // xorshift64 and Box-Muller for the synthetic noise
    logic [63:0] noise_state = 64'h2545_f491_4f6c_dd1d;

    function automatic real uniform();
        noise_state = noise_state ^ (noise_state << 13);
        noise_state = noise_state ^ (noise_state >> 7);
        noise_state = noise_state ^ (noise_state << 17);
        return (real'(noise_state >> 11) + 1.0) / 9007199254740992.0;
    endfunction

    function automatic real gauss();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
    endfunction

    function automatic real wrap_turn(input real phase);
        return phase - 30.0 * $floor(phase / 30.0);
    endfunction

    /* verilator lint_off BLKSEQ */
    always @(posedge clk) begin
        real level;
        x_offset    = approach(x_offset, offset_target);
        x_amplitude = approach(x_amplitude, amplitude_target);
        x_now       = x_offset + x_amplitude * $sin(tone_phase);
        tone_phase  = tone_phase + tone_step;
        if (tone_phase > 2.0 * PI)
            tone_phase = tone_phase - 2.0 * PI;

        level          = FULL_SCALE * x_now;
        synthetic_main <= ring_word(int'($floor(phase_main)));
        synthetic_half <= ring_word(int'($floor(phase_half)));
        phase_main     = wrap_turn(phase_main + rate_vcm + curve_inverse(level) / 256.0
                                   + noise * gauss());
        phase_half     = wrap_turn(phase_half + rate_vcm
                                   + curve_inverse(0.5 * (1.0 + gain_error) * level) / 256.0
                                   + noise * gauss());
    end
    /* verilator lint_on BLKSEQ */

    assign q_main = use_model ? model_main : synthetic_main;
    assign q_half = use_model ? model_half : synthetic_half;

    // records for the numpy reference
    string out_dir = "";
    int    latch_file = 0, word_file = 0;
    bit    recording = 1'b0;

    always @(posedge clk)
        if (recording)
            $fwrite(latch_file, "%u", {cal_enable, q_half, 1'b0, q_main});

    // multiply-add on its own, against the language's own arithmetic
    logic signed [15:0] multiply_a = '0;
    logic signed [19:0] multiply_b = '0;
    logic signed [35:0] multiply_addend = '0, multiply_second = '0, multiply_product;

    jiaro_multiply multiply (
        .clk     (clk),
        .rst_n   (rst_n),
        .a       (multiply_a),
        .b       (multiply_b),
        .addend  (multiply_addend),
        .second  (multiply_second),
        .product (multiply_product)
    );

    task automatic multiply_check();
        logic signed [35:0] expected[$];
        int errors, seed;
        errors = 0;
        seed   = 5;
        rst_n  = 1'b1;
        for (int n = 0; n < 4100; n++) begin
            @(negedge clk);
            if (n >= 4 && multiply_product !== expected.pop_front())
                errors++;
            case (n % 4)
                0:       begin multiply_a = -16'sd32768; multiply_b = -20'sd524288; end
                1:       begin multiply_a = 16'sd32767;  multiply_b = 20'sd524287;  end
                default: begin multiply_a = 16'($random(seed)); multiply_b = 20'($random(seed)); end
            endcase
            multiply_addend = {4'($random(seed)), 32'($random(seed))};
            multiply_second = {4'($random(seed)), 32'($random(seed))};
            expected.push_back(36'(multiply_a * multiply_b + multiply_addend + multiply_second));
        end
        check("multiply-add, 2048 extreme and 2048 random operand pairs", errors == 0,
              $sformatf("%0d of 4096 products wrong", errors));
    endtask

    // per-word monitor
    // The origin is read four clocks after its sample and the weights eight
    // clocks after the next word's dout, when every update from the word has
    // landed and none from the word after it.
    int                 front_main[$], front_half[$];
    int                 origin_log[$], origin_valid_log[$], settled_log[$];
    int                 outputs[$], updating_log[$];
    int                 updating_words, unsettled_updates, strobe_errors;
    int                 clocks, last_strobe, origin_wait, weight_wait;
    int                 first_valid_word;
    logic signed [31:0] weights_seen[5];
    bit                 averaging = 1'b0;
    real                weight_sums[5];
    int                 weight_reads;

    always @(negedge clk) begin
        int word;
        clocks++;
        if (dut.word_valid) begin
            front_main.push_back(int'(dut.word_main));
            front_half.push_back(int'(dut.word_half));
        end
        if (origin_wait > 0) begin
            origin_wait--;
            if (origin_wait == 0) begin
                origin_log.push_back(int'(dut.origin));
                origin_valid_log.push_back(int'(dut.origin_valid));
            end
        end
        if (dut.sample_valid) begin
            settled_log.push_back(int'(dut.sample_settled));
            origin_wait = 4;
        end
        if (dout_valid) begin
            if (outputs.size() > 0 && clocks - last_strobe != 16)
                strobe_errors++;
            last_strobe = clocks;
            word = outputs.size();
            if (origin_valid && first_valid_word < 0)
                first_valid_word = word;
            if (updating) begin
                updating_words++;
                if (word >= settled_log.size() || settled_log[word] == 0)
                    unsettled_updates++;
            end
            outputs.push_back(int'(dout));
            updating_log.push_back(int'(updating));
            weight_wait = 8;
        end else if (weight_wait > 0) begin
            weight_wait--;
            weights_seen = '{dut.lms.w0, dut.lms.g, dut.lms.w2, dut.lms.w3, dut.lms.w4};
            word = outputs.size() - 2;
            if (weight_wait == 0 && averaging) begin
                for (int k = 0; k < 5; k++)
                    weight_sums[k] += real'(weights_seen[k]);
                weight_reads++;
            end
            if (weight_wait == 0 && word >= 0 && word_file != 0)
                $fwrite(word_file, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n",
                        front_main[word], front_half[word], origin_log[word],
                        origin_valid_log[word], settled_log[word], outputs[word],
                        updating_log[word], weights_seen[0], weights_seen[1],
                        weights_seen[2], weights_seen[3], weights_seen[4]);
        end
    end

    // bookkeeping
    task automatic check(input string name, input bit ok, input string detail);
        if (ok) begin
            passed++;
            $display("PASS  %s: %s", name, detail);
        end else begin
            failed++;
            $display("FAIL  %s: %s", name, detail);
        end
    endtask

    function automatic real abs_real(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    // Weights in the engine's own scaling: g and W2..W4 as the polynomial in
    // u = D / 8192 sees them, w0 in LSB.
    function automatic real weight_real(input int index);
        return index == 0 ? real'(weights_seen[0]) / 65536.0 : real'(weights_seen[index]) / 1073741824.0;
    endfunction

    // Mean weights since averaging began, in place of the last read.
    task automatic mean_weights();
        for (int k = 0; k < 5; k++)
            weights_seen[k] = 32'($rtoi(weight_sums[k] / real'(weight_reads)));
    endtask

    task automatic start_averaging();
        for (int k = 0; k < 5; k++)
            weight_sums[k] = 0.0;
        weight_reads = 0;
        averaging    = 1'b1;
    endtask

    // Every case starts from reset with its own records. They open during
    // reset, so that no word still in the monitor from the last case reaches
    // them.
    task automatic start_case(input string name);
        $display("case %s", name);
        rst_n = 1'b0;
        tone_phase = 0.0;
        repeat (4) @(negedge clk);
        if (out_dir != "") begin
            latch_file = $fopen({out_dir, "/", name, ".latch"}, "wb");
            word_file  = $fopen({out_dir, "/", name, ".words"}, "w");
            if (latch_file == 0 || word_file == 0)
                $fatal(1, "cannot write the records of case %s in %s", name, out_dir);
        end
        front_main.delete();
        front_half.delete();
        origin_log.delete();
        origin_valid_log.delete();
        settled_log.delete();
        outputs.delete();
        updating_log.delete();
        origin_wait       = 0;
        weight_wait       = 0;
        first_valid_word  = -1;
        updating_words    = 0;
        unsettled_updates = 0;
        strobe_errors     = 0;
        clocks            = 0;
        rst_n             = 1'b1;
        recording         = out_dir != "";
    endtask

    task automatic end_case(input string name);
        check({name, ", strobes"}, strobe_errors == 0 && outputs.size() > 0,
              $sformatf("%0d words, %0d strobes not 16 clocks apart", outputs.size(), strobe_errors));
        check({name, ", updates only on settled samples"}, unsettled_updates == 0,
              $sformatf("%0d updating words, %0d of them before the origin settled",
                        updating_words, unsettled_updates));
        @(negedge clk);
        recording = 1'b0;
        if (latch_file != 0) begin
            $fclose(latch_file);
            $fclose(word_file);
            latch_file = 0;
            word_file  = 0;
        end
    endtask

    // One flat loop of clocks: Verilator 5.046 drops updates made in nested
    // loops that contain delays.
    task automatic run_words(input int words);
        repeat (16 * words) @(negedge clk);
    endtask

    task automatic tone(input real offset, input real amplitude, input real hertz);
        offset_target    = offset;
        amplitude_target = amplitude;
        tone_step        = 2.0 * PI * hertz / FCLK;
    endtask

    // jumps straight to a new offset, for the slip case
    task automatic jump_to(input real offset);
        offset_target = offset;
        x_offset      = offset;
    endtask

    function automatic real coherent(input int periods);
        return real'(periods) * WORD_RATE / real'(RECORD);
    endfunction

    // Power of the outputs at one bin of the last RECORD words, in LSB^2.
    function automatic real bin_power(input int bin);
        real re, im, angle;
        int  first;
        re = 0.0;
        im = 0.0;
        first = outputs.size() - RECORD;
        for (int n = 0; n < RECORD; n++) begin
            angle = 2.0 * PI * real'(bin) * real'(n) / real'(RECORD);
            re += real'(outputs[first + n]) * $cos(angle);
            im -= real'(outputs[first + n]) * $sin(angle);
        end
        return (re * re + im * im) / (real'(RECORD) * real'(RECORD));
    endfunction

    // THD of the last record, harmonics 2 to 4 (the fifth lies at 2.51 MHz,
    // outside the band), in dB.
    function automatic real output_thd();
        real harmonics;
        harmonics = 0.0;
        for (int k = 2; k <= 4; k++)
            harmonics += bin_power(k * TONE_BINS);
        return 10.0 * $log10(harmonics / bin_power(TONE_BINS));
    endfunction

    function automatic real output_mean(input int words);
        real sum;
        sum = 0.0;
        for (int n = outputs.size() - words; n < outputs.size(); n++)
            sum += real'(outputs[n]);
        return sum / real'(words);
    endfunction

    // THD of the engine's present polynomial on the synthetic main channel,
    // a sine of the given amplitude about x = 0, harmonics 2 to 5, in dB.
    function automatic real synthetic_thd(input real amplitude, input bit corrected);
        real y, u, re[6], im[6], harmonics;
        for (int k = 1; k <= 5; k++) begin
            re[k] = 0.0;
            im[k] = 0.0;
        end
        for (int n = 0; n < 256; n++) begin
            y = curve_inverse(FULL_SCALE * amplitude * $sin(2.0 * PI * n / 256.0));
            if (corrected) begin
                u = y / 8192.0;
                y = y - 8192.0 * (weight_real(2) * u * u + weight_real(3) * u * u * u
                                  + weight_real(4) * u * u * u * u);
            end
            for (int k = 1; k <= 5; k++) begin
                re[k] += y * $cos(2.0 * PI * k * n / 256.0);
                im[k] += y * $sin(2.0 * PI * k * n / 256.0);
            end
        end
        harmonics = 0.0;
        for (int k = 2; k <= 5; k++)
            harmonics += re[k] * re[k] + im[k] * im[k];
        return 10.0 * $log10(harmonics / (re[1] * re[1] + im[1] * im[1]));
    endfunction

    // Origin less the count at vcm, folded to one turn.
    function automatic real origin_error(input real count_at_vcm);
        real difference;
        difference = real'(dut.origin) - 256.0 * count_at_vcm;
        return difference - 7680.0 * $floor(difference / 7680.0 + 0.5);
    endfunction

    function automatic bit same_weights(input logic signed [31:0] reference[5]);
        for (int k = 0; k < 5; k++)
            if (weights_seen[k] !== reference[k])
                return 1'b0;
        return 1'b1;
    endfunction

    task automatic read_weights();
        weights_seen = '{dut.lms.w0, dut.lms.g, dut.lms.w2, dut.lms.w3, dut.lms.w4};
    endtask

    // channel model
    real model_c0, model_c1, model_offset_main, model_offset_half;

    // Count per clock that a channel model holds with vin at vcm.
    function automatic real model_count(input real offset);
        return 30.0 * (model_c0 + model_c1 * offset) / FCLK;
    endfunction

    task automatic read_model_parameters(input string path);
        int    fd, found;
        string line, name;
        real   value;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "cannot open %s", path);
        found = 0;
        while (!$feof(fd)) begin
            if ($fgets(line, fd) == 0)
                break;
            if ($sscanf(line, "%s %f", name, value) != 2)
                continue;
            if (name == "vcm")              begin vcm = value;               found |= 1; end
            else if (name == "main_c0")     begin model_c0 = value;          found |= 2; end
            else if (name == "main_c1")     begin model_c1 = value;          found |= 4; end
            else if (name == "main_offset") begin model_offset_main = value; found |= 8; end
            else if (name == "half_offset") begin model_offset_half = value; found |= 16; end
        end
        $fclose(fd);
        if (found != 31)
            $fatal(1, "%s lacks vcm, main_c0, main_c1 or an offset", path);
    endtask

    // cases
    // Known curve and gain error, origin taken at vcm: every weight has an
    // exact value. A 50 kHz tone keeps the sinc2 droop on the harmonics
    // under 0.1 %.
    task automatic known_curve();
        real expected[5], tolerance[5], error;
        string names[5] = '{"w0", "g", "w2", "w3", "w4"};
        use_model  = 1'b0;
        rate_vcm   = 46.37;
        gain_error = 0.008;
        curve2     = 0.15 / 8192.0;
        curve3     = -0.08 / (8192.0 * 8192.0);
        curve4     = 0.05 / (8192.0 * 8192.0 * 8192.0);
        noise      = 0.02;
        cal_enable = 1'b1;
        tone(0.0, 0.0, 0.0);
        start_case("known_curve");
        run_words(4400);
        check("known curve, origin at the count at vcm", abs_real(origin_error(rate_vcm)) <= 2.0,
              $sformatf("origin %0d, %.2f LSB from 256 x %.2f modulo a turn",
                        dut.origin, origin_error(rate_vcm), rate_vcm));

        // The weights are still zero, so dout is the main sample itself.
        begin
            int expected;
            expected = first_valid_word < 0 ? 0 : front_main[first_valid_word]
                       - int'(dut.origin_block.align) - int'(dut.origin);
            check("known curve, first word with origin_valid has the origin taken off",
                  first_valid_word >= 0 && outputs[first_valid_word] == expected
                  && expected <= 16 && expected >= -16,
                  first_valid_word < 0 ? "origin_valid never rose" :
                  $sformatf("word %0d: dout %0d, main word %0d less align and origin %0d",
                            first_valid_word, outputs[first_valid_word],
                            front_main[first_valid_word], expected));
        end
        tone(0.0, 0.9, 50.0e3);
        run_words(131072 - 8192);
        start_averaging();
        run_words(8192);
        averaging = 1'b0;
        mean_weights();
        expected  = '{0.0, 1.0 / (1.0 + gain_error) - 1.0, 0.15, -0.08, 0.05};
        // Each weight's jitter at these steps is under a quarter of its
        // bound, and the mean over the last 8192 words (20 tone periods)
        // narrows it further.
        tolerance = '{2.0, 0.0005, 0.004, 0.0025, 0.004};
        for (int k = 0; k < 5; k++) begin
            error = weight_real(k) - expected[k];
            check({"known curve, ", names[k]}, abs_real(error) <= tolerance[k],
                  $sformatf("%.6f against %.6f, tolerance %.4f", weight_real(k), expected[k],
                            tolerance[k]));
        end
        check("known curve, calibrated THD with the mean weights", synthetic_thd(0.9, 1'b1) < -80.0,
              $sformatf("%.1f dB calibrated, %.1f dB raw", synthetic_thd(0.9, 1'b1),
                        synthetic_thd(0.9, 1'b0)));

        // weight readout, one clock after the select
        begin
            int errors;
            logic signed [31:0] expected_raw[6];
            errors = 0;
            for (int k = 0; k < 6; k++) begin
                weight_select = 3'(k);
                expected_raw = '{dut.lms.w0, dut.lms.g, dut.lms.w2, dut.lms.w3, dut.lms.w4,
                                 32'(dut.origin)};
                @(negedge clk);
                if (weight !== expected_raw[k])
                    errors++;
            end
            weight_select = '0;
            check("weight readout, all six registers", errors == 0,
                  $sformatf("%0d mismatches", errors));
        end
        end_case("known_curve");
    endtask

    // A quartic term alone must end up in w4, not in w2.
    task automatic quartic_curve();
        use_model  = 1'b0;
        rate_vcm   = 61.8;
        gain_error = 0.0;
        curve2     = 0.0;
        curve3     = 0.0;
        curve4     = 0.2 / (8192.0 * 8192.0 * 8192.0);
        noise      = 0.02;
        cal_enable = 1'b1;
        tone(0.0, 0.0, 0.0);
        start_case("quartic_curve");
        run_words(4400);
        tone(0.0, 0.9, 50.0e3);
        run_words(131072 - 8192);
        start_averaging();
        run_words(8192);
        averaging = 1'b0;
        mean_weights();
        check("quartic curve, w4", abs_real(weight_real(4) - 0.2) <= 0.012,
              $sformatf("%.5f against 0.2", weight_real(4)));
        check("quartic curve, w2 and w3 stay near zero",
              abs_real(weight_real(2)) <= 0.007 && abs_real(weight_real(3)) <= 0.002,
              $sformatf("w2 %.5f, w3 %.5f", weight_real(2), weight_real(3)));
        end_case("quartic_curve");
    endtask

    // A 16-step jump of the main count wraps its tracker by one turn. The
    // engine must flag it, hold its weights and take the origin again, with
    // the main channel moved by one turn. A second jump before any reset
    // must take the origin once more, although the slip flag is already set.
    real jump_size;
    int  jump_updates, jump_first_word, jump_unsettled;
    int  jump_origin, jump_align;
    logic signed [31:0] jump_weights[5];

    function automatic int unsettled_since(input int first);
        int words;
        words = 0;
        for (int k = first; k < settled_log.size(); k++)
            words += settled_log[k] == 0 ? 1 : 0;
        return words;
    endfunction

    // quiet input, then the state that a jump must leave alone
    task automatic hold_before_jump();
        tone(0.0, 0.0, 0.0);
        run_words(2048);
        jump_origin = int'(dut.origin);
        jump_align  = int'(dut.origin_block.align);
        read_weights();
        jump_weights = weights_seen;
    endtask

    // 16 steps up in one clock, back down at a sixteenth of a step a clock,
    // then the origin is taken again
    task automatic jump_and_return();
        jump_first_word = settled_log.size();
        jump_updates    = 0;
        for (int n = 0; n < 16 * 4400; n++) begin
            if (n < 32)
                jump_to(jump_size);
            else if (n < 288)
                jump_to(jump_size * real'(287 - n) / 256.0);
            @(negedge clk);
            if (n == 64)
                check("count jump, slip set", slip, $sformatf("slip %b", slip));
            if (dout_valid && updating && !origin_valid)
                jump_updates++;
        end
        jump_unsettled = unsettled_since(jump_first_word);
        read_weights();
    endtask

    task automatic count_jump();
        use_model  = 1'b0;
        rate_vcm   = 52.6;
        gain_error = 0.004;
        curve2     = 0.15 / 8192.0;
        curve3     = -0.08 / (8192.0 * 8192.0);
        curve4     = 0.05 / (8192.0 * 8192.0 * 8192.0);
        noise      = 0.02;
        cal_enable = 1'b1;
        tone(0.0, 0.0, 0.0);
        start_case("count_jump");
        run_words(4400);
        tone(0.0, 0.6, 500.0e3);
        run_words(8192);
        hold_before_jump();
        check("count jump, no slip beforehand", !slip, $sformatf("slip %b", slip));

        jump_size = (4096.0 - curve2 * 4096.0 * 4096.0 - curve3 * 4096.0 * 4096.0 * 4096.0
                     - curve4 * 4096.0 * 4096.0 * 4096.0 * 4096.0) / FULL_SCALE;
        jump_and_return();
        check("count jump, origin taken again over 4116 words", origin_valid && jump_unsettled == 4116,
              $sformatf("origin_valid %b, %0d words without a settled origin", origin_valid,
                        jump_unsettled));
        check("count jump, same origin", jump_origin - dut.origin <= 2
              && dut.origin - jump_origin <= 2,
              $sformatf("%0d first, %0d again", jump_origin, dut.origin));
        check("count jump, main moved by one turn",
              dut.origin_block.align - jump_align == 7680
              || jump_align - dut.origin_block.align == 7680,
              $sformatf("main shift %0d first, %0d again", jump_align, dut.origin_block.align));
        check("count jump, weights held", same_weights(jump_weights) && jump_updates == 0,
              $sformatf("%0d updates while the origin was taken", jump_updates));
        tone(0.0, 0.6, 500.0e3);
        run_words(4096);
        check("count jump, updates resume", updating, $sformatf("updating %b", updating));

        hold_before_jump();
        jump_and_return();
        check("count jump, second slip takes the origin again over 4116 words",
              origin_valid && jump_unsettled == 4116
              && (dut.origin_block.align - jump_align == 7680
                  || jump_align - dut.origin_block.align == 7680)
              && jump_origin - dut.origin <= 2 && dut.origin - jump_origin <= 2
              && same_weights(jump_weights) && jump_updates == 0,
              $sformatf("origin_valid %b, %0d words without a settled origin, main shift %0d first, %0d again, origin %0d first, %0d again, %0d updates",
                        origin_valid, jump_unsettled, jump_align, dut.origin_block.align,
                        jump_origin, dut.origin, jump_updates));
        end_case("count_jump");
    endtask

    // Channel models, tone off centre: the origin is taken with the tone
    // present, and w0 takes what the tone's distortion leaves in it. Over a
    // one-sided range the split error hardly tells g, w2, w3 and w4 apart
    // (its slowest mode takes some 10^7 words), so the case asks for a clear
    // gain and bounded weights rather than the centred tone's figure.
    task automatic off_centre(input string name, input real offset);
        real uncalibrated, calibrated;
        use_model  = 1'b1;
        cal_enable = 1'b0;
        tone(offset, 0.4, coherent(TONE_BINS));
        start_case(name);
        run_words(4400 + RECORD);
        uncalibrated = output_thd();
        cal_enable = 1'b1;
        run_words(65536);
        calibrated = output_thd();
        read_weights();
        check({name, ", THD"}, calibrated < uncalibrated - 6.0,
              $sformatf("%.1f dB with cal_enable low, %.1f dB calibrated", uncalibrated, calibrated));
        check({name, ", weights bounded"}, abs_real(weight_real(2)) < 0.5
              && abs_real(weight_real(3)) < 0.5 && abs_real(weight_real(4)) < 0.5,
              $sformatf("w0 %.1f LSB, g %.5f, w2 %.4f, w3 %.4f, w4 %.4f", weight_real(0),
                        weight_real(1), weight_real(2), weight_real(3), weight_real(4)));
        end_case(name);
    endtask

    // Channel models, reset with the input held near one end of the range,
    // then a centred -3 dBFS tone.
    task automatic reset_at(input string name, input real offset);
        real error, calibrated;
        use_model  = 1'b1;
        cal_enable = 1'b1;
        tone(offset, 0.0, 0.0);
        start_case(name);
        run_words(4400);
        error = origin_error(2.0 * model_count(model_offset_half) - model_count(model_offset_main));
        // 4 mV at the main channel's slope
        check({name, ", origin within 4 mV of vcm"},
              abs_real(error) <= 0.004 * 256.0 * 30.0 * model_c1 / FCLK,
              $sformatf("origin %0d, %.1f LSB from the count at vcm", dut.origin, error));
        tone(0.0, 0.707, coherent(TONE_BINS));
        run_words(65536);
        calibrated = output_thd();
        read_weights();
        check({name, ", THD after calibration"}, calibrated < CALIBRATED_THD,
              $sformatf("%.1f dB, w0 %.1f LSB", calibrated, weight_real(0)));
        end_case(name);
    endtask

    // Channel models: -3 dBFS, a long -17 dBFS stretch, -3 dBFS again, a long
    // idle input and the tone once more. Quiet stretches must leave the
    // weights exactly as they were.
    task automatic level_gate();
        real converged, after_low, after_idle;
        int  updates_low;
        logic signed [31:0] weights_before[5];
        use_model  = 1'b1;
        cal_enable = 1'b1;
        tone(0.0, 0.707, coherent(TONE_BINS));
        start_case("level_gate");
        run_words(4400 + 65536);
        converged = output_thd();
        check("level gate, calibrated at -3 dBFS", converged < CALIBRATED_THD,
              $sformatf("%.1f dB", converged));

        tone(0.0, 0.141, coherent(TONE_BINS));
        run_words(2048);
        read_weights();
        weights_before = weights_seen;
        updates_low = updating_words;
        run_words(32768);
        read_weights();
        check("level gate, -17 dBFS holds the weights",
              same_weights(weights_before) && updating_words == updates_low,
              $sformatf("%0d updates", updating_words - updates_low));

        tone(0.0, 0.707, coherent(TONE_BINS));
        run_words(RECORD + 64);
        after_low = output_thd();
        check("level gate, -3 dBFS again", after_low < CALIBRATED_THD,
              $sformatf("%.1f dB ahead of the low stretch, %.1f dB following it", converged, after_low));

        tone(0.0, 0.0, 0.0);
        run_words(2048);
        read_weights();
        weights_before = weights_seen;
        updates_low = updating_words;
        run_words(32768);
        read_weights();
        check("level gate, idle holds the weights, g within its bound",
              same_weights(weights_before) && updating_words == updates_low
              && abs_real(weight_real(1)) <= 1.0 / 32.0,
              $sformatf("%0d updates, g %.5f", updating_words - updates_low, weight_real(1)));

        tone(0.0, 0.707, coherent(TONE_BINS));
        run_words(RECORD + 64);
        after_idle = output_thd();
        check("level gate, tone following idle", after_idle < CALIBRATED_THD,
              $sformatf("%.1f dB ahead of the idle stretch, %.1f dB following it", converged, after_idle));
        end_case("level_gate");
    endtask

    // Channel models with cal_enable low: moving the input's mean by 25 mV
    // must move dout and leave the origin and the weights alone.
    task automatic enable_low();
        int  origin_before;
        real mean_before, mean_after, expected;
        use_model  = 1'b1;
        cal_enable = 1'b0;
        tone(0.0, 0.3, coherent(TONE_BINS));
        start_case("enable_low");
        run_words(4400 + 4096);
        origin_before = dut.origin;
        mean_before = output_mean(4096);
        tone(0.25, 0.3, coherent(TONE_BINS));
        run_words(8192);
        mean_after = output_mean(4096);
        read_weights();
        expected = 256.0 * 30.0 * 0.025 * model_c1 / FCLK;
        check("enable low, origin kept", dut.origin == origin_before && origin_valid,
              $sformatf("%0d first, %0d again", origin_before, dut.origin));
        check("enable low, weights frozen at zero", same_weights('{0, 0, 0, 0, 0})
              && updating_words == 0, $sformatf("%0d updates", updating_words));
        check("enable low, dout follows the mean",
              abs_real(mean_after - mean_before - expected) < 0.15 * expected,
              $sformatf("mean moved %.1f LSB, slope predicts %.1f", mean_after - mean_before,
                        expected));
        end_case("enable_low");
    endtask

    initial begin
        string params;
        void'($value$plusargs("out=%s", out_dir));
        if (!$value$plusargs("channel_params=%s", params))
            $fatal(1, "no +channel_params=FILE");
        read_model_parameters(params);

        multiply_check();
        known_curve();
        quartic_curve();
        count_jump();
        off_centre("off_centre_high", 0.45);
        off_centre("off_centre_low", -0.45);
        reset_at("reset_high", 0.7);
        reset_at("reset_low", -0.7);
        level_gate();
        enable_low();

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
