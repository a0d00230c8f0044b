// Self-checking testbench for the Jiaro front end
`timescale 1ps / 1ps

module jiaro_frontend_tb;

    localparam int PERIOD      = 3125;
    localparam int LATCH_DELAY = 300;
    localparam logic [14:0] ODD_BITS = 15'b010_1010_1010_1010;

    int passed = 0;
    int failed = 0;

    // clock and ideal rings
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [14:0] q_main = 'x;
    logic [14:0] q_half = 'x;
    logic        ring_on = 1'b0;
    real         ring_main = 0.0, ring_half = 0.0;
    real         rate_main = 0.0, rate_half = 0.0;

    always #(PERIOD / 2) clk = ~clk;

    // Latch outputs settle a few hundred ps after the edge that sampled them.
    always @(posedge clk) begin
        #LATCH_DELAY;
        if (ring_on) begin
            q_main = ring_word(ring_index(ring_main));
            q_half = ring_word(ring_index(ring_half));
            ring_main = ring_main + rate_main;
            ring_half = ring_half + rate_half;
        end
    end

    // device under test
    logic signed [7:0]  count_main, count_half;
    logic               slip_main, slip_half;
    logic signed [15:0] word_main, word_half;
    logic               word_valid;

    jiaro_frontend dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .q_main     (q_main),
        .q_half     (q_half),
        .count_main (count_main),
        .count_half (count_half),
        .slip_main  (slip_main),
        .slip_half  (slip_half),
        .word_main  (word_main),
        .word_half  (word_half),
        .word_valid (word_valid)
    );

    wire [52:0] outputs = {count_main, count_half, slip_main, slip_half,
                           word_main, word_half, word_valid};

    // standalone decoder
    logic [14:0] decode_in = '0;
    logic [4:0]  decode_out;

    jiaro_decode decoder (.q(decode_in), .phase(decode_out));

    // standalone sinc2
    logic               cic_rst_n = 1'b0;
    logic signed [7:0]  cic_sample = '0;
    logic               cic_decimate = 1'b0;
    logic signed [15:0] cic_word;
    logic               cic_valid;

    jiaro_sinc2 cic (
        .clk        (clk),
        .rst_n      (cic_rst_n),
        .sample     (cic_sample),
        .decimate   (cic_decimate),
        .word       (cic_word),
        .word_valid (cic_valid)
    );

    // ring model
    function automatic int ring_index(real phase);
        return $rtoi(phase) % 30;
    endfunction

    function automatic logic [14:0] ring_word(int p);
        logic [14:0] thermo;
        if (p < 15)
            thermo = 15'((1 << (p + 1)) - 1);
        else
            thermo = 15'h7fff & ~15'((1 << (p - 14)) - 1);
        return thermo ^ ODD_BITS;
    endfunction

    function automatic int circular_distance(int a, int b);
        int d;
        d = (a - b + 60) % 30;
        return (d > 15) ? 30 - d : d;
    endfunction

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

    task automatic apply_reset();
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
    endtask

    task automatic start_rings(input real main_rate, input real half_rate);
        ring_main = 7.5;
        ring_half = 21.25;
        rate_main = main_rate;
        rate_half = half_rate;
        ring_on   = 1'b1;
        apply_reset();
    endtask

    // Mean count over a window, taken mid-period.
    task automatic mean_counts(input int samples, output real main_mean,
                               output real half_mean);
        main_mean = 0.0;
        half_mean = 0.0;
        repeat (samples) begin
            @(negedge clk);
            main_mean = main_mean + count_main;
            half_mean = half_mean + count_half;
        end
        main_mean = main_mean / samples;
        half_mean = half_mean / samples;
    endtask

    // Residue of the true rate closest to the tracked mean.
    function automatic real tracked_rate(real rate, real mean);
        return rate - 30.0 * $floor((rate - mean) / 30.0 + 0.5);
    endfunction

    function automatic real abs_real(real x);
        return (x < 0.0) ? -x : x;
    endfunction

    // Mean of consecutive sinc2 words.
    task automatic mean_words(input int words, output real main_mean,
                              output real half_mean);
        main_mean = 0.0;
        half_mean = 0.0;
        repeat (words) begin
            do @(negedge clk); while (!word_valid);
            main_mean = main_mean + word_main;
            half_mean = half_mean + word_half;
        end
        main_mean = main_mean / words;
        half_mean = half_mean / words;
    endtask

    task automatic steady_rate(input real main_rate, input real half_rate);
        real main_mean, half_mean, main_words, half_words;
        real main_target, half_target;
        string detail;

        start_rings(main_rate, half_rate);
        repeat (100) @(negedge clk);
        mean_counts(64, main_mean, half_mean);
        main_target = tracked_rate(main_rate, main_mean);
        half_target = tracked_rate(half_rate, half_mean);
        detail = $sformatf("main %.2f -> mean %.4f (expected %.2f), half %.2f -> mean %.4f (expected %.2f)",
                           main_rate, main_mean, main_target, half_rate, half_mean, half_target);
        check("count mean at constant rate",
              abs_real(main_mean - main_target) < 0.05 && abs_real(half_mean - half_target) < 0.05,
              detail);

        mean_words(8, main_words, half_words);
        detail = $sformatf("main %.1f (256 x %.2f = %.1f), half %.1f (256 x %.2f = %.1f)",
                           main_words, main_target, 256.0 * main_target,
                           half_words, half_target, 256.0 * half_target);
        check("sinc2 mean of 8 words at constant rate",
              abs_real(main_words - 256.0 * main_target) < 256.0 * 0.05 &&
              abs_real(half_words - 256.0 * half_target) < 256.0 * 0.05,
              detail);
    endtask

    // unknown output watch
    int unknown_cycles = 0;
    always @(negedge clk)
        if (^outputs === 1'bx)
            unknown_cycles++;

    // test sequence
    initial begin
        int errors;
        int worst;
        int decoded;
        real main_mean, half_mean;
        logic signed [7:0] count_before, main_steady, half_steady;
        logic stable;
        string detail;

        // decode of every ring state
        errors = 0;
        for (int p = 0; p < 30; p++) begin
            decode_in = ring_word(p);
            #1;
            if (decode_out !== 5'(p)) begin
                errors++;
                $display("      state %0d word %b decodes to %0d", p, decode_in, decode_out);
            end
        end
        check("decode, 30 ring states", errors == 0, $sformatf("%0d mismatches", errors));

        // decode with one bubble
        errors = 0;
        worst = 0;
        for (int p = 0; p < 30; p++) begin
            for (int k = 0; k < 15; k++) begin
                decode_in = ring_word(p) ^ (15'd1 << k);
                #1;
                decoded = decode_out;
                if (decoded > 29 || circular_distance(decoded, p) > 1) begin
                    errors++;
                    $display("      state %0d bit %0d decodes to %0d", p, k, decoded);
                end
                if (circular_distance(decoded, p) > worst)
                    worst = circular_distance(decoded, p);
            end
        end
        check("decode, single-bit bubble at every position", errors == 0,
              $sformatf("450 words, %0d beyond one step, worst %0d step", errors, worst));

        // decode range over every possible word
        errors = 0;
        for (int w = 0; w < 32768; w++) begin
            decode_in = 15'(w);
            #1;
            if (decode_out > 29 || ^decode_out === 1'bx)
                errors++;
        end
        check("decode, all 32768 words stay in 0..29", errors == 0,
              $sformatf("%0d words out of range", errors));

        // reset with unknown latch outputs
        rst_n = 1'b0;
        repeat (4) @(negedge clk);
        check("reset, no X or Z while asserted with unknown inputs", ^outputs !== 1'bx,
              $sformatf("outputs %b", outputs));
        unknown_cycles = 0;

        // constant rates
        steady_rate(47.3, 35.6);
        steady_rate(20.6, 114.2);

        // integer rate, each word exact
        start_rings(47.0, 80.0);
        repeat (100) @(negedge clk);
        main_steady = count_main;
        half_steady = count_half;
        errors = 0;
        stable = 1'b1;
        repeat (8) begin
            do @(negedge clk); while (!word_valid);
            if (count_main !== main_steady || count_half !== half_steady)
                stable = 1'b0;
            if (word_main - 256 * main_steady > 1 || word_main - 256 * main_steady < -1 ||
                word_half - 256 * half_steady > 1 || word_half - 256 * half_steady < -1) begin
                errors++;
                $display("      words %0d %0d for counts %0d %0d",
                         word_main, word_half, main_steady, half_steady);
            end
        end
        check("sinc2 word equals 256 x count at integer rate", errors == 0 && stable,
              $sformatf("counts %0d and %0d, last words %0d and %0d, %0d bad words",
                        main_steady, half_steady, word_main, word_half, errors));

        // 16-step jump on main, 16-step drop on half
        start_rings(47.0, 60.0);
        repeat (100) @(negedge clk);
        check("slip, clear at steady rate", !slip_main && !slip_half,
              $sformatf("slip_main %b slip_half %b", slip_main, slip_half));
        @(posedge clk);
        rate_main = 63.0;
        rate_half = 44.0;
        repeat (20) @(negedge clk);
        check("slip, set by a 16-step rate change", slip_main && slip_half,
              $sformatf("slip_main %b slip_half %b", slip_main, slip_half));
        rate_main = 47.0;
        rate_half = 60.0;
        repeat (100) @(negedge clk);
        check("slip, sticky until reset", slip_main && slip_half,
              $sformatf("slip_main %b slip_half %b", slip_main, slip_half));
        apply_reset();
        @(negedge clk);
        check("slip, cleared by reset", !slip_main && !slip_half,
              $sformatf("slip_main %b slip_half %b", slip_main, slip_half));

        // 10-step change up on main, down on half
        start_rings(47.0, 60.0);
        repeat (100) @(negedge clk);
        main_steady = count_main;
        half_steady = count_half;
        @(posedge clk);
        rate_main = 57.0;
        rate_half = 50.0;
        repeat (100) @(negedge clk);
        check("slip, not set by a 10-step rate change", !slip_main && !slip_half,
              $sformatf("slip_main %b slip_half %b, counts %0d -> %0d and %0d -> %0d",
                        slip_main, slip_half, main_steady, count_main, half_steady, count_half));
        check("count follows a 10-step rate change",
              count_main - main_steady == 10 && count_half - half_steady == -10,
              $sformatf("main %0d -> %0d, half %0d -> %0d",
                        main_steady, count_main, half_steady, count_half));

        check("no X or Z on any output after reset", unknown_cycles == 0,
              $sformatf("%0d cycles with unknown outputs", unknown_cycles));
        ring_on = 1'b0;

        // sinc2 against a direct triangular filter
        sinc2_reference(errors);
        check("sinc2 matches triangular FIR on random and full-scale input", errors == 0,
              $sformatf("%0d mismatching words", errors));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "testbench failed");
        $finish;
    end

    // Random counts, then a full-scale run at each end. A word leaving edge E
    // must equal the 31-tap triangle applied to the samples of edges E-2 and
    // earlier. History index n holds the sample seen by edge n.
    logic signed [7:0] history[0:1023];
    int                edges;

    always @(posedge clk) begin
        history[edges % 1024] = cic_sample;
        edges++;
    end

    task automatic sinc2_reference(output int errors);
        int expected;
        int words;
        int seed;

        errors = 0;
        words = 0;
        seed = 7;
        edges = 0;
        cic_rst_n = 1'b0;
        repeat (2) @(negedge clk);
        cic_rst_n = 1'b1;
        for (int n = 0; n < 16 * 40; n++) begin
            if (n < 16 * 20)
                cic_sample = 8'($random(seed));
            else if (n < 16 * 30)
                cic_sample = -8'sd128;
            else
                cic_sample = 8'sd127;
            cic_decimate = (edges % 16) == 15;
            @(negedge clk);
            if (cic_valid) begin
                expected = 0;
                for (int k = 0; k < 31; k++)
                    if (edges - 3 - k >= 0)
                        expected += (k < 16 ? k + 1 : 31 - k) * history[(edges - 3 - k) % 1024];
                if (cic_word !== 16'(expected)) begin
                    errors++;
                    $display("      word %0d at edge %0d, expected %0d", cic_word, edges, expected);
                end
                words++;
            end
        end
        $display("      %0d words compared, last two %0d and %0d", words, expected, cic_word);
    endtask

endmodule
