// Real-number model of one Jiaro channel, stepped once per 320 MHz clock. The
// buffer follows its input through one pole with its DC gain, offset and
// white noise, and the ring advances its phase by f(vreg)/fclk periods plus white
// frequency noise, with f a fifth-order polynomial about vcm. The latch word
// is the phase in steps as the 15 latches would sample it. The half channel
// takes (vin + vcm)/2 through the divider's measured ratio and pole.
module jiaro_channel #(
    parameter string  CHANNEL = "main",
    parameter longint SEED    = 1
) (
    input  logic        clk,
    input  real         vin,
    output logic [14:0] q,
    output longint      steps
);

    localparam logic [14:0] ODD_BITS = 15'b010_1010_1010_1010;
    localparam real         PI       = 3.14159265358979323846;

    // parameter file
    real fclk, vcm, band;
    real coefficient [6];
    real offset, gain, bandwidth, noise, diffusion;
    real ratio, pole;
    bit  quiet;

    // noise generator
    logic [63:0] state;
    real         spare;
    bit          spare_valid;

    // channel state
    real  input_state, vreg, fraction;
    bit   started;
    real  buffer_step, input_step, buffer_sigma, ring_sigma;

    function automatic logic [63:0] splitmix(input logic [63:0] x);
        logic [63:0] z;
        z = x + 64'h9E37_79B9_7F4A_7C15;
        z = (z ^ (z >> 30)) * 64'hBF58_476D_1CE4_E5B9;
        z = (z ^ (z >> 27)) * 64'h94D0_49BB_1331_11EB;
        return z ^ (z >> 31);
    endfunction

    // xorshift64*, top 53 bits as a uniform number in (0, 1]
    function automatic real uniform();
        state = state ^ (state >> 12);
        state = state ^ (state << 25);
        state = state ^ (state >> 27);
        return (real'(longint'((state * 64'h2545_F491_4F6C_DD1D) >> 11)) + 1.0) / 9007199254740992.0;
    endfunction

    // Box-Muller, both outputs used
    function automatic real gauss();
        real radius, angle;
        if (spare_valid) begin
            spare_valid = 1'b0;
            return spare;
        end
        radius      = $sqrt(-2.0 * $ln(uniform()));
        angle       = 2.0 * PI * uniform();
        spare       = radius * $sin(angle);
        spare_valid = 1'b1;
        return radius * $cos(angle);
    endfunction

    function automatic real frequency(input real v);
        real x, f;
        x = v - vcm;
        f = coefficient[5];
        for (int k = 4; k >= 0; k--)
            f = f * x + coefficient[k];
        return f;
    endfunction

    function automatic logic [14:0] latch_word(input int p);
        logic [14:0] thermo;
        if (p < 15)
            thermo = 15'((32'd1 << (p + 1)) - 1);
        else
            thermo = 15'h7FFF & ~15'((32'd1 << (p - 14)) - 1);
        return thermo ^ ODD_BITS;
    endfunction

    // Reads "name value" lines, taking the shared names and this channel's own.
    task automatic load(input string path);
        int    fd, found;
        string line, name, key;
        real   value;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "jiaro_channel %s: cannot open %s", CHANNEL, path);
        found = 0;
        while (!$feof(fd)) begin
            if ($fgets(line, fd) == 0)
                break;
            if ($sscanf(line, "%s %f", name, value) != 2 || name.substr(0, 0) == "#")
                continue;
            key = name;
            if (name.len() > CHANNEL.len() + 1 && name.substr(0, CHANNEL.len()) == {CHANNEL, "_"})
                key = name.substr(CHANNEL.len() + 1, name.len() - 1);
            else if (name.substr(0, 4) == "main_" || name.substr(0, 4) == "half_")
                continue;
            // Icarus compares a string case expression with its items as vectors, so the
            // names are told apart with == instead.
            if (key == "fclk")           begin fclk = value;           found |= 1 << 0;  end
            else if (key == "vcm")       begin vcm = value;            found |= 1 << 1;  end
            else if (key == "band")      begin band = value;           found |= 1 << 2;  end
            else if (key == "c0")        begin coefficient[0] = value; found |= 1 << 3;  end
            else if (key == "c1")        begin coefficient[1] = value; found |= 1 << 4;  end
            else if (key == "c2")        begin coefficient[2] = value; found |= 1 << 5;  end
            else if (key == "c3")        begin coefficient[3] = value; found |= 1 << 6;  end
            else if (key == "c4")        begin coefficient[4] = value; found |= 1 << 7;  end
            else if (key == "c5")        begin coefficient[5] = value; found |= 1 << 8;  end
            else if (key == "offset")    begin offset = value;         found |= 1 << 9;  end
            else if (key == "bandwidth") begin bandwidth = value;      found |= 1 << 10; end
            else if (key == "noise")     begin noise = value;          found |= 1 << 11; end
            else if (key == "diffusion") begin diffusion = value;      found |= 1 << 12; end
            else if (key == "ratio")     begin ratio = value;          found |= 1 << 13; end
            else if (key == "pole")      begin pole = value;           found |= 1 << 14; end
            else if (key == "gain")      begin gain = value;           found |= 1 << 15; end
        end
        $fclose(fd);

        // The main channel has no divider.
        if (CHANNEL == "main") begin
            ratio = 1.0;
            pole  = 0.0;
            found |= 3 << 13;
        end
        if (found != 32'hFFFF)
            $fatal(1, "jiaro_channel %s: %s lacks parameters (found mask %h)", CHANNEL, path, found);
    endtask

    initial begin
        string  path;
        longint run_seed;
        if (CHANNEL != "main" && CHANNEL != "half")
            $fatal(1, "jiaro_channel: CHANNEL is main or half, not %s", CHANNEL);
        if (!$value$plusargs("channel_params=%s", path))
            $fatal(1, "jiaro_channel %s: no +channel_params=FILE", CHANNEL);
        load(path);
        quiet = $test$plusargs("channel_quiet");
        run_seed = 0;
        void'($value$plusargs("channel_seed=%d", run_seed));
        state       = splitmix(64'(SEED) ^ (64'(run_seed) << 32) ^ 64'h6A69_6172_6F00_0000);
        spare_valid = 1'b0;

        // One-sided densities become per-clock variances: S fclk / 2 for white noise held
        // one clock, and 900 D / fclk steps squared for the ring's phase random walk.
        buffer_step  = 1.0 - $exp(-2.0 * PI * bandwidth / fclk);
        input_step   = CHANNEL == "half" ? 1.0 - $exp(-2.0 * PI * pole / fclk) : 1.0;
        buffer_sigma = quiet ? 0.0 : noise * $sqrt(fclk / (2.0 * band));
        ring_sigma   = quiet ? 0.0 : 30.0 * $sqrt(diffusion / fclk);
        started      = 1'b0;
        q            = latch_word(0);
        steps        = 0;
    end

    // The real state is private to this block, so it is updated in place; only q and steps,
    // which others read, take nonblocking assignments.
    /* verilator lint_off BLKSEQ */
    always @(posedge clk) begin
        real    target;
        longint total;
        int     whole;
        target = vcm + ratio * (vin - vcm);
        if (!started) begin
            input_state = target;
            vreg        = vcm + offset + gain * (target - vcm);
            fraction    = 0.0;
            started     = 1'b1;
        end

        input_state = input_state + (target - input_state) * input_step;
        vreg        = vreg + (vcm + offset + gain * (input_state + buffer_sigma * gauss() - vcm) - vreg) * buffer_step;

        // phase in steps, 30 a ring period
        fraction = fraction + 30.0 * frequency(vreg) / fclk + ring_sigma * gauss();
        whole    = int'($floor(fraction));
        fraction = fraction - real'(whole);
        total    = steps + longint'(whole);
        steps   <= total;
        q       <= latch_word(int'(((total % 30) + 30) % 30));
    end
    /* verilator lint_on BLKSEQ */

endmodule
