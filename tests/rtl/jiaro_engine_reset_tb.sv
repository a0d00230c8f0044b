// Reset test of the Jiaro engine: unknown output bits after reset
`timescale 1ps / 1ps

module jiaro_engine_reset_tb;

    localparam int          PERIOD   = 3125;
    localparam logic [14:0] ODD_BITS = 15'b010_1010_1010_1010;
    localparam real         PI       = 3.14159265358979323846;

    logic               clk = 1'b0;
    logic               rst_n = 1'b0;
    logic [14:0]        q_main = 'x;
    logic [14:0]        q_half = 'x;
    logic               cal_enable = 1'b1;
    logic [2:0]         weight_select = '0;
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

    wire [51:0] outputs = {weight, dout, dout_valid, slip, origin_valid, updating};

    // ideal rings, a -3 dBFS tone about a count of 46.4 steps a clock
    bit  ring_on = 1'b0;
    real ring_main = 0.0, ring_half = 11.0, angle = 0.0;

    function automatic logic [14:0] ring_word(input real phase);
        int p;
        logic [14:0] thermo;
        p = $rtoi(phase - 30.0 * $floor(phase / 30.0));
        if (p < 15)
            thermo = 15'((32'd1 << (p + 1)) - 1);
        else
            thermo = 15'h7fff & ~15'((32'd1 << (p - 14)) - 1);
        return thermo ^ ODD_BITS;
    endfunction

    always @(posedge clk) begin
        #300;
        if (ring_on) begin
            q_main = ring_word(ring_main);
            q_half = ring_word(ring_half);
            ring_main = ring_main + 46.4 + 12.2 * $sin(angle);
            ring_half = ring_half + 46.4 + 6.1 * $sin(angle);
            angle = angle + 2.0 * PI * 500.0e3 / 320.0e6;
            weight_select = weight_select + 3'd1;
        end
    end

    // unknown bits, counted on every falling edge while watched
    bit watching = 1'b0;
    int unknown_bits = 0;
    int watched = 0;

    always @(negedge clk)
        if (watching) begin
            watched++;
            for (int k = 0; k < 52; k++)
                if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
                    unknown_bits++;
        end

    initial begin
        int settled_words;

        // reset from power-up, latch words unknown while it is asserted
        repeat (3) @(negedge clk);
        watching = 1'b1;
        repeat (4) @(negedge clk);
        ring_on = 1'b1;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // run until the origin is settled and the LMS updates
        settled_words = 0;
        repeat (16 * 6000) begin
            @(negedge clk);
            if (dout_valid && updating)
                settled_words++;
        end

        // asynchronous assertion between clock edges, then release
        #1000 rst_n = 1'b0;
        ring_on = 1'b0;
        q_main = 'x;
        q_half = 'x;
        repeat (4) @(negedge clk);
        ring_on = 1'b1;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (16 * 100) @(negedge clk);

        $display("%0d falling edges watched, %0d words updated the weights", watched, settled_words);
        $display("unknown output bits = %0d", unknown_bits);
        if (settled_words == 0)
            $fatal(1, "the engine never updated, so the test saw too little");
        $finish;
    end

endmodule
