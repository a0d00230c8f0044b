// Model harness: two channel models, alone or with the engine
module jiaro_model_tb;

    localparam real PI = 3.14159265358979323846;

    logic        clk;
    logic        rst_n;
    logic        cal_enable;
    logic [2:0]  weight_select;
    real         vin_main, vin_half;
    logic [14:0] q_main, q_half;
    longint      steps_main, steps_half;

    logic signed [31:0] weight;
    logic signed [15:0] dout;
    logic               dout_valid, slip, origin_valid, updating;

    jiaro_channel #(.CHANNEL("main"), .SEED(1)) channel_main (
        .clk   (clk),
        .vin   (vin_main),
        .q     (q_main),
        .steps (steps_main)
    );

    jiaro_channel #(.CHANNEL("half"), .SEED(2)) channel_half (
        .clk   (clk),
        .vin   (vin_half),
        .q     (q_half),
        .steps (steps_half)
    );

    jiaro_engine engine (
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

    // Inputs change and outputs are read on the falling edge, half a clock from the engine's.
    task automatic cycle();
        #1 clk = 1'b1;
        #1 clk = 1'b0;
    endtask

    function automatic real vcm_of(input string path);
        int    fd;
        string line, name;
        real   value;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "cannot open %s", path);
        while (!$feof(fd)) begin
            if ($fgets(line, fd) == 0)
                break;
            if ($sscanf(line, "%s %f", name, value) == 2 && name == "vcm") begin
                $fclose(fd);
                return value;
            end
        end
        $fclose(fd);
        $fatal(1, "%s gives no vcm", path);
        return 0.0;
    endfunction

    // Version 5.046 of Verilator loses updates made inside a loop nested in another loop with delays in
    // it, so every task below steps the clock from one flat loop.

    // Settled levels: each line of the file gives the main and half inputs. The mean phase
    // advance per clock over the last clocks of each level is printed, in steps.
    task automatic levels(input string path, input int settle, input int clocks, input int out);
        int     fd, count, length, size;
        string  line;
        real    main_levels [64], half_levels [64];
        real    main_level, half_level;
        longint start_main, start_half;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "cannot open %s", path);
        // fixed arrays, since a queue of reals crashes Icarus
        size = 0;
        while (!$feof(fd)) begin
            if ($fgets(line, fd) == 0)
                break;
            if ($sscanf(line, "%f %f", main_level, half_level) == 2) begin
                if (size == 64)
                    $fatal(1, "%s holds more than 64 levels", path);
                main_levels[size] = main_level;
                half_levels[size] = half_level;
                size++;
            end
        end
        $fclose(fd);
        if (size == 0)
            $fatal(1, "%s holds no levels", path);

        length = settle + clocks;
        count  = size * length;
        start_main = 0;
        start_half = 0;
        for (int k = 0; k < count; k++) begin
            if (k % length == 0) begin
                vin_main = main_levels[k / length];
                vin_half = half_levels[k / length];
            end
            if (k % length == settle) begin
                start_main = steps_main;
                start_half = steps_half;
            end
            cycle();
            if (k % length == length - 1)
                $fdisplay(out, "level %.6f %.12f %.6f %.12f", vin_main, real'(steps_main - start_main) / clocks,
                          vin_half, real'(steps_half - start_half) / clocks);
        end
    endtask

    // Latch words against the decode: every clock at a few quiet inputs, the front end's decoder
    // must return the modelled phase of both channels.
    logic [4:0] phase_main, phase_half;
    jiaro_decode decode_main (.q(q_main), .phase(phase_main));
    jiaro_decode decode_half (.q(q_half), .phase(phase_half));

    task automatic check(input real vcm, input int out);
        int mismatches, clocks;
        mismatches = 0;
        clocks     = 9 * 997;
        for (int k = 0; k < clocks; k++) begin
            vin_main = vcm + 0.025 * (k / 997 - 4);
            vin_half = vcm - 0.025 * (k / 997 - 4);
            cycle();
            if (int'(phase_main) != int'(steps_main % 30) || int'(phase_half) != int'(steps_half % 30))
                mismatches++;
        end
        $fdisplay(out, "check clocks %0d mismatches %0d", clocks, mismatches);
        if (mismatches != 0)
            $fatal(1, "%0d of %0d latch words decode to another phase", mismatches, clocks);
    endtask

    // Tone through both channels and the engine. Words are counted from the first word with a
    // valid origin; cal_enable rises at word start_calibration, and from there the weights are read
    // every interval words, one select a clock. From word switch_word on the tone takes
    // amplitude_final, which shows calibrated weights at another level.
    task automatic tone(input real vcm, input real amplitude, input int bin, input int words,
                        input int start_calibration, input int interval, input int out, input int reads,
                        input int switch_word, input real amplitude_final);
        real    omega;
        longint clock, limit;
        int     word, read_step;
        logic signed [31:0] values [6];
        omega     = 2.0 * PI * real'(bin) / (65536.0 * 16.0);
        limit     = 64'd1 << 22;
        word      = -1;
        read_step = -1;
        rst_n     = 1'b0;
        for (clock = 0; word < words; clock++) begin
            if (clock == 8)
                rst_n = 1'b1;
            if (read_step > 0)
                values[read_step - 1] = weight;
            if (read_step == 6) begin
                $fdisplay(reads, "%0d %0d %0d %0d %0d %0d %0d", word - start_calibration,
                          values[0], values[1], values[2], values[3], values[4], values[5]);
                read_step = -1;
            end else if (read_step >= 0) begin
                weight_select = 3'(read_step);
                read_step++;
            end

            if (word == switch_word)
                amplitude = amplitude_final;
            vin_main = vcm + amplitude * $sin(omega * real'(clock));
            vin_half = vin_main;
            cycle();
            if (clock > limit && word < 0)
                $fatal(1, "no valid origin after %0d clocks", clock);
            if (dout_valid && (word >= 0 || origin_valid)) begin
                if (read_step >= 0)
                    $fatal(1, "a weight read ran into word %0d", word + 1);
                if (slip)
                    $fatal(1, "the engine flagged a count slip at word %0d", word + 1);
                word++;
                if (word < words) begin
                    $fdisplay(out, "%0d %0d", dout, updating);
                    if (word == start_calibration)
                        cal_enable = 1'b1;
                    if (word >= start_calibration && (word - start_calibration) % interval == 0)
                        read_step = 0;
                end
            end
        end
    endtask

    initial begin
        string mode, params, path, output_path, reads_path;
        real   vcm, amplitude, amplitude_final;
        int    out, reads, words, bin, start_calibration, interval, settle, clocks, switch_word;
        clk           = 1'b0;
        rst_n         = 1'b0;
        cal_enable    = 1'b0;
        weight_select = 3'd0;
        vin_main      = 0.0;
        vin_half      = 0.0;
        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "no +mode=levels|check|tone");
        if (!$value$plusargs("channel_params=%s", params))
            $fatal(1, "no +channel_params=FILE");
        if (!$value$plusargs("out=%s", output_path))
            $fatal(1, "no +out=FILE");
        vcm = vcm_of(params);
        out = $fopen(output_path, "w");
        if (out == 0)
            $fatal(1, "cannot write %s", output_path);

        // an if chain, as Icarus mishandles a case on a string
        if (mode == "levels") begin
            if (!$value$plusargs("levels=%s", path))
                $fatal(1, "no +levels=FILE");
            settle = 4096;
            clocks = 65536;
            void'($value$plusargs("clocks=%d", clocks));
            vin_main = vcm;
            vin_half = vcm;
            levels(path, settle, clocks, out);
        end else if (mode == "check") begin
            check(vcm, out);
        end else if (mode == "tone") begin
            if (!$value$plusargs("amplitude=%f", amplitude))
                $fatal(1, "no +amplitude=VOLTS");
            if (!$value$plusargs("reads=%s", reads_path))
                $fatal(1, "no +reads=FILE");
            bin               = 1637;
            words             = 1 << 19;
            start_calibration = 1 << 16;
            interval          = 256;
            void'($value$plusargs("bin=%d", bin));
            void'($value$plusargs("words=%d", words));
            void'($value$plusargs("start_calibration=%d", start_calibration));
            switch_word     = -2;
            amplitude_final = amplitude;
            if ($value$plusargs("amplitude_final=%f", amplitude_final) && !$value$plusargs("switch_word=%d", switch_word))
                $fatal(1, "+amplitude_final needs +switch_word=WORD");
            reads = $fopen(reads_path, "w");
            if (reads == 0)
                $fatal(1, "cannot write %s", reads_path);
            tone(vcm, amplitude, bin, words, start_calibration, interval, out, reads, switch_word, amplitude_final);
            $fclose(reads);
        end else begin
            $fatal(1, "unknown +mode=%s", mode);
        end
        $fclose(out);
        $finish;
    end

endmodule
