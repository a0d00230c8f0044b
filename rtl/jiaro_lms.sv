// Blind split-channel calibration. Both channels pass through one polynomial
// y = D - w2 D^2 - w3 D^3 - w4 D^4, and the error e = 2 (1 + g) y_half -
// y_main - w0 moves w0 with e and g, w2, w3, w4 against e Dm, e Dm^2, e Dm^3
// and e Dm^4. One pipelined multiply-add does the sixteen products of each
// word in a fixed schedule of sixteen slots, and the weights move only while
// the windowed variance of Dm shows a large enough input. Every step is
// 2^BOOST larger for the first 2^BOOST_BITS updates after cal_enable rises or
// the origin is taken again, which converges quickly, and the steps then fall
// back to keep the weights' jitter low.
//
// D spans about +-4,850 LSB at full scale, so we take it two bits up into Q15
// (u = D / 8192, with D limited to +-8,191 LSB) and form the powers of u in
// Q15 too. The registers hold W2 = 8192 w2, W3 = 8192^2 w3, W4 = 8192^3 w4 and
// g in Q2.30, and w0 in LSB as Q16.16. The polynomial reads the weights to
// 2^-16, which moves y by under 0.07 LSB.
//
// Products take four clocks, so the schedule overlaps two words, and the
// weights and constants of each sum ride in the multiply-add's addends. The
// polynomial of a word uses w2 and w4 as they stood after the update from two
// words before it and w3 after the update from three words before, and its
// error uses g and w0 after the update from the word before. Wide sums outside
// the multiplier are split over two or three clocks to meet the 320 MHz clock.
module jiaro_lms #(
    // LMS steps as powers of two after the boost, each at most 15 and at
    // least BOOST. w0 and g only reach the error, so they run fast. w2 runs
    // slowest, because its jitter sets most of the THD left after
    // calibration and of the noise in dout, and the boost converges it.
    parameter int STEP_W0 = 7,
    parameter int STEP_G  = 15,
    parameter int STEP_W2 = 14,
    parameter int STEP_W3 = 13,
    parameter int STEP_W4 = 10,
    parameter int BOOST      = 3,
    parameter int BOOST_BITS = 15
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic signed [13:0] sample_main,
    input  logic signed [13:0] sample_half,
    input  logic               sample_valid,
    input  logic               sample_settled,
    input  logic               cal_enable,
    output logic signed [15:0] y_main,
    output logic               y_valid,
    output logic               updating,
    output logic signed [31:0] w0,
    output logic signed [31:0] g,
    output logic signed [31:0] w2,
    output logic signed [31:0] w3,
    output logic signed [31:0] w4
);

    // g stays within 1/32: the divider's rppd pair and the two rings' gains
    // match to about 1 %, and the bound keeps a drifting g from reaching far.
    localparam int G_BITS = 26;

    // -10 dBFS of a +-4,850 LSB sine, as a Q15 variance of u
    localparam logic signed [16:0] VARIANCE_MIN = 17'sd574;

    localparam int WINDOW_BITS = 10;

    localparam logic signed [35:0] ROUND_Q15        = 36'sd1 <<< 14;
    localparam logic signed [35:0] ROUND_CORRECTION = 36'sd1 <<< 17;

    logic [3:0]         slot;
    logic [15:0]        in_slot;
    logic               started;
    logic               updating_late;
    logic               cal_enable_last;
    logic [BOOST_BITS:0] boost_words, boost_start;
    logic               boosted, boosted_late;

    logic signed [15:0] u_main, u_half;
    logic signed [15:0] u2_main, negative_u2_main, negative_u2_half, u3_main, u4_main;
    logic signed [15:0] regressor1, regressor2, regressor3, regressor4;
    logic signed [19:0] sum3_main, sum3_half, sum2_main, sum2_half;
    logic signed [15:0] y_half;
    logic        [9:0]  twice_low;
    logic signed [17:0] twice_difference;
    logic signed [15:0] error;
    logic        [11:0] w0_low, w0_middle;
    logic signed [10:0] w0_high;

    logic signed [15:0] a_operand;
    logic signed [19:0] b_operand;
    logic signed [35:0] addend, second;
    logic signed [35:0] product;

    // level window: running sums in carry-save form, then the closed window
    logic [25:0]        level_sum, level_carry, power_sum, power_carry;
    logic [25:0]        level_final_sum, level_final_carry, power_final_sum, power_final_carry;
    logic [13:0]        level_low, power_low;
    logic signed [25:0] level_total;
    logic        [25:0] power_total;
    logic [WINDOW_BITS-1:0] level_words;
    logic signed [15:0] level_mean;
    logic        [9:0]  level_low_difference;
    logic signed [16:0] level_power, mean_square, level_difference;
    logic               level_pending, level_squared, level_ok;

    logic signed [31:0] w0_step;

    assign w0_step = boosted ? 32'(error) <<< (16 - STEP_W0 + BOOST)
                             : 32'(error) <<< (16 - STEP_W0);
    assign u_main  = {sample_main, 2'b00};
    assign u_half  = {sample_half, 2'b00};

    function automatic logic signed [19:0] weight_operand(input logic signed [31:0] value);
        return 20'(value >>> 14);
    endfunction

    // Polynomial sum: a weight carried in the addend at the product's Q31
    // scale, with the rounding of the Q16 result.
    function automatic logic signed [35:0] weight_addend(input logic signed [31:0] value);
        return (36'(weight_operand(value)) <<< 15) | ROUND_Q15;
    endfunction

    // A step of 2^-step on a Q2.30 weight moves it by e u^k 2^(15 - step).
    // The addend carries the weight shifted down by that much, the product
    // takes e u^k off it, and the low bits come back unchanged.
    function automatic logic signed [31:0] stepped(input logic signed [35:0] value,
                                                   input logic signed [31:0] present,
                                                   input int step, input int bits);
        logic signed [35:0] top, bottom;
        top    = 36'sd1 <<< (bits - 1 - (15 - step));
        bottom = -top;
        if (value >= top)
            return 32'((36'sd1 <<< (bits - 1)) - 1);
        else if (value < bottom)
            return -(32'sd1 <<< (bits - 1));
        else
            return 32'(value <<< (15 - step)) | (present & ((32'sd1 <<< (15 - step)) - 1));
    endfunction

    function automatic logic signed [15:0] limit16(input logic signed [35:0] value);
        if (value > 36'sd32767)
            return 16'sh7fff;
        else if (value < -36'sd32768)
            return 16'sh8000;
        else
            return 16'(value);
    endfunction

    // A weight's addend, shifted down by its step's distance from 2^-15.
    function automatic logic signed [35:0] step_addend(input logic signed [31:0] value,
                                                       input int step, input logic boost);
        return boost ? 36'(value >>> (15 - step + BOOST)) : 36'(value >>> (15 - step));
    endfunction

    // operand schedule
    always_comb begin
        case (slot)
            4'd0:    begin a_operand = u_half;     b_operand = weight_operand(w4);      addend = weight_addend(w3); end
            4'd1:    begin a_operand = u_main;     b_operand = weight_operand(w4);      addend = weight_addend(w3); end
            4'd2:    begin a_operand = u_main;     b_operand = 20'(u_main);             addend = ROUND_Q15; end
            4'd3:    begin a_operand = u_half;     b_operand = 20'(u_half);             addend = ROUND_Q15; end
            4'd4:    begin a_operand = y_half;     b_operand = weight_operand(g) <<< 1;
                           addend = (36'(twice_difference) <<< 16) | 36'sh8001; end
            4'd5:    begin a_operand = u_half;     b_operand = sum3_half;               addend = weight_addend(w2); end
            4'd6:    begin a_operand = u_main;     b_operand = sum3_main;               addend = weight_addend(w2); end
            4'd7:    begin a_operand = u2_main;    b_operand = 20'(u_main);             addend = ROUND_Q15; end
            4'd8:    begin a_operand = u2_main;    b_operand = 20'(u2_main);            addend = ROUND_Q15; end
            4'd9:    begin a_operand = error;      b_operand = 20'(regressor4);         addend = step_addend(w4, STEP_W4, boosted); end
            4'd10:   begin a_operand = negative_u2_half; b_operand = sum2_half;
                           addend = (36'(sample_half) <<< 18) | ROUND_CORRECTION; end
            4'd11:   begin a_operand = negative_u2_main; b_operand = sum2_main;
                           addend = (36'(sample_main) <<< 18) | ROUND_CORRECTION; end
            4'd12:   begin a_operand = error;      b_operand = 20'(regressor2);         addend = step_addend(w2, STEP_W2, boosted); end
            4'd13:   begin a_operand = error;      b_operand = 20'(regressor3);         addend = step_addend(w3, STEP_W3, boosted); end
            4'd14:   begin a_operand = error;      b_operand = 20'(regressor1);         addend = step_addend(g, STEP_G, boosted); end
            default: begin a_operand = level_mean; b_operand = 20'(level_mean);         addend = ROUND_Q15; end
        endcase
    end

    // The error's product also takes -w0, as ~w0 with its one in the first
    // addend's 8001.
    assign second = slot == 4'd4 ? ~36'(w0) : '0;

    jiaro_multiply multiply (
        .clk     (clk),
        .rst_n   (rst_n),
        .a       (a_operand),
        .b       (b_operand),
        .addend  (addend),
        .second  (second),
        .product (product)
    );

    // slot counter, aligned to the samples, and a one-hot copy for the enables
    // Slot 4 at reset puts the first sample at slot 0 with the front end's
    // and the origin's fixed latency, so the first word is processed like
    // every later one.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            slot    <= 4'd4;
            in_slot <= 16'(1) << 4;
            started <= 1'b0;
            y_valid <= 1'b0;
        end else begin
            slot    <= sample_valid ? 4'd1 : slot + 4'd1;
            in_slot <= sample_valid ? 16'b10 : {in_slot[14:0], in_slot[15]};
            started <= started || sample_valid;
            y_valid <= started && in_slot[15];
        end
    end

    // Products land four slots after their operands: each enable below takes
    // the product issued four slots before it.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            u2_main          <= '0;
            negative_u2_main <= '0;
            negative_u2_half <= '0;
            u3_main          <= '0;
            u4_main          <= '0;
            sum3_main        <= '0;
            sum3_half        <= '0;
            sum2_main        <= '0;
            sum2_half        <= '0;
            y_half           <= '0;
            y_main           <= '0;
            twice_low        <= '0;
            twice_difference <= '0;
            error            <= '0;
            w0_low           <= '0;
            w0_middle        <= '0;
            w0_high          <= '0;
            mean_square      <= '0;
            regressor1       <= '0;
            regressor2       <= '0;
            regressor3       <= '0;
            regressor4       <= '0;
            updating         <= 1'b0;
            updating_late    <= 1'b0;
            cal_enable_last  <= 1'b0;
            boost_words      <= '0;
            boosted          <= 1'b0;
            boosted_late     <= 1'b0;
        end else begin
            // 2 y_half - y_main for the error, in two halves
            if (in_slot[0])
                twice_low <= {1'b0, y_half[7:0], 1'b0} - {1'b0, y_main[8:0]};
            if (in_slot[1])
                twice_difference <= {9'(y_half >>> 8) - 9'(y_main >>> 9) - 9'(twice_low[9]),
                                     twice_low[8:0]};

            if (in_slot[3])  mean_square      <= 17'(product >>> 15);
            if (in_slot[4])  sum3_half        <= 20'(product >>> 15);
            if (in_slot[5])  sum3_main        <= 20'(product >>> 15);
            if (in_slot[6]) begin
                u2_main          <= 16'(product >>> 15);
                negative_u2_main <= -16'(product >>> 15);
            end
            if (in_slot[7])  negative_u2_half <= -16'(product >>> 15);
            if (in_slot[8])  error            <= limit16(product >>> 16);
            if (in_slot[9])  sum2_half        <= 20'(product >>> 15);
            if (in_slot[10]) sum2_main        <= 20'(product >>> 15);
            if (in_slot[11]) u3_main          <= 16'(product >>> 15);
            if (in_slot[12]) u4_main          <= 16'(product >>> 15);
            if (in_slot[14]) y_half           <= limit16(product >>> 18);

            // w0 and its step in three parts from slot 9, the limit in slot 12
            if (in_slot[9])
                w0_low <= {1'b0, w0[10:0]} + {1'b0, w0_step[10:0]};
            if (in_slot[10])
                w0_middle <= {1'b0, w0[21:11]} + {1'b0, w0_step[21:11]} + 12'(w0_low[11]);
            if (in_slot[11])
                w0_high <= 11'(signed'(w0[31:22])) + 11'(signed'(w0_step[31:22]))
                         + 11'(w0_middle[11]);

            // The regressors are kept negated, so each weight's product
            // subtracts e u^k from its addend.
            if (in_slot[15]) begin
                y_main        <= limit16(product >>> 18);
                regressor1    <= -u_main;
                regressor2    <= negative_u2_main;
                regressor3    <= -u3_main;
                regressor4    <= -u4_main;
                updating      <= cal_enable && sample_settled && level_ok;
                updating_late <= updating;

                // boost count
                cal_enable_last <= cal_enable;
                boosted         <= !boost_start[BOOST_BITS];
                boosted_late    <= boosted;
                boost_words     <= boost_start + (BOOST_BITS + 1)'(cal_enable && sample_settled
                                   && level_ok && !boost_start[BOOST_BITS]);
            end
        end
    end

    assign boost_start = (!sample_settled || (cal_enable && !cal_enable_last)) ? '0 : boost_words;

    function automatic logic signed [31:0] limit_w0(input logic signed [10:0] high,
                                                    input logic [21:0] low);
        if (high > 11'sd511)
            return 32'sh7fff_ffff;
        else if (high < -11'sd512)
            return 32'sh8000_0000;
        else
            return {10'(high), low};
    endfunction

    // Weight writes, straight from their products. w0 and w4 follow the last
    // word's decision. w2, w3 and g land after the next decision, so they take
    // it from updating_late.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            w0 <= '0;
            g  <= '0;
            w2 <= '0;
            w3 <= '0;
            w4 <= '0;
        end else begin
            if (in_slot[0] && updating_late)
                w2 <= boosted_late ? stepped(product, w2, STEP_W2 - BOOST, 32)
                                   : stepped(product, w2, STEP_W2, 32);
            if (in_slot[1] && updating_late)
                w3 <= boosted_late ? stepped(product, w3, STEP_W3 - BOOST, 32)
                                   : stepped(product, w3, STEP_W3, 32);
            if (in_slot[2] && updating_late)
                g <= boosted_late ? stepped(product, g, STEP_G - BOOST, G_BITS)
                                  : stepped(product, g, STEP_G, G_BITS);
            if (in_slot[12] && updating)
                w0 <= limit_w0(w0_high, {w0_middle[10:0], w0_low[10:0]});
            if (in_slot[13] && updating)
                w4 <= boosted ? stepped(product, w4, STEP_W4 - BOOST, 32)
                              : stepped(product, w4, STEP_W4, 32);
        end
    end

    // level gate
    // Each sample adds to the window in carry-save form in slot 15. A closed
    // window is resolved in slots 0 to 2, squared in the next slot 15 and
    // judged in slots 3 to 6, so its verdict holds from the decision two words
    // after the window closed. The window restarts whenever a sample arrives
    // before the origin is settled.
    function automatic logic [51:0] compress(input logic [25:0] x, input logic [25:0] y,
                                             input logic [25:0] z);
        return {x ^ y ^ z, ((x & y) | (x & z) | (y & z)) << 1};
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            level_sum         <= '0;
            level_carry       <= '0;
            power_sum         <= '0;
            power_carry       <= '0;
            level_final_sum   <= '0;
            level_final_carry <= '0;
            power_final_sum   <= '0;
            power_final_carry <= '0;
            level_low         <= '0;
            power_low         <= '0;
            level_total       <= '0;
            power_total       <= '0;
            level_words       <= '0;
            level_mean        <= '0;
            level_power       <= '0;
            level_low_difference <= '0;
            level_difference  <= '0;
            level_pending     <= 1'b0;
            level_squared     <= 1'b0;
            level_ok          <= 1'b0;
        end else begin
            if (in_slot[0]) begin
                level_low <= {1'b0, level_final_sum[12:0]} + {1'b0, level_final_carry[12:0]};
                power_low <= {1'b0, power_final_sum[12:0]} + {1'b0, power_final_carry[12:0]};
            end
            if (in_slot[1]) begin
                level_total <= {13'(level_final_sum[25:13] + level_final_carry[25:13] + 13'(level_low[13])),
                                level_low[12:0]};
                power_total <= {13'(power_final_sum[25:13] + power_final_carry[25:13] + 13'(power_low[13])),
                                power_low[12:0]};
            end
            if (in_slot[2]) begin
                level_mean  <= 16'((level_total + 26'sd512) >>> WINDOW_BITS);
                level_power <= 17'((power_total + 26'd512) >> WINDOW_BITS);
            end
            if (in_slot[4])
                level_low_difference <= {1'b0, level_power[8:0]} - {1'b0, mean_square[8:0]};
            if (in_slot[5])
                level_difference <= {8'(level_power >>> 9) - 8'(mean_square >>> 9)
                                     - 8'(level_low_difference[9]), level_low_difference[8:0]};
            if (in_slot[6] && level_squared) begin
                level_ok      <= level_difference > VARIANCE_MIN;
                level_squared <= 1'b0;
            end
            if (in_slot[15]) begin
                if (!sample_settled) begin
                    level_sum     <= '0;
                    level_carry   <= '0;
                    power_sum     <= '0;
                    power_carry   <= '0;
                    level_words   <= '0;
                    level_pending <= 1'b0;
                    level_squared <= 1'b0;
                    level_ok      <= 1'b0;
                end else begin
                    level_squared <= level_pending;
                    level_pending <= &level_words;
                    level_words   <= level_words + 1'b1;
                    if (&level_words) begin
                        {level_final_sum, level_final_carry} <= compress(level_sum, level_carry, 26'(u_main));
                        {power_final_sum, power_final_carry} <= compress(power_sum, power_carry, 26'(u2_main));
                        level_sum   <= '0;
                        level_carry <= '0;
                        power_sum   <= '0;
                        power_carry <= '0;
                    end else begin
                        {level_sum, level_carry} <= compress(level_sum, level_carry, 26'(u_main));
                        {power_sum, power_carry} <= compress(power_sum, power_carry, 26'(u2_main));
                    end
                end
            end
        end
    end

endmodule
