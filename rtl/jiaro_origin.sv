// Fixed origin for both channels. After reset, and again on every slip of
// either front end, we skip four words, round the mean main-minus-half
// difference of the next 16 to whole ring turns (7680 LSB) and take those
// turns out of the main channel. We then average 2 D_half - D_main over 4096
// words, which gives the count at vcm whatever the input, and both channels
// subtract it until the next acquisition.
module jiaro_origin (
    input  logic               clk,
    input  logic               rst_n,
    input  logic signed [15:0] word_main,
    input  logic signed [15:0] word_half,
    input  logic               word_valid,
    input  logic               slipped_main,
    input  logic               slipped_half,
    output logic signed [13:0] sample_main,
    output logic signed [13:0] sample_half,
    output logic               sample_valid,
    output logic               sample_settled,
    output logic               origin_valid,
    output logic signed [18:0] origin
);

    localparam int ORIGIN_BITS = 12;
    localparam int ALIGN_WORDS = 16;
    localparam int TURN        = 7680;

    localparam logic [ORIGIN_BITS-1:0] SETTLE_LAST  = ORIGIN_BITS'(3);
    localparam logic [ORIGIN_BITS-1:0] ALIGN_LAST   = ORIGIN_BITS'(ALIGN_WORDS - 1);
    localparam logic signed [19:0]     SAMPLE_LIMIT = 20'sd8191;

    // The 16-word sum rounds to whole turns at odd multiples of 8 turns.
    localparam logic signed [21:0] SUM_HALF_TURN = 22'(ALIGN_WORDS * TURN / 2);

    typedef enum logic [1:0] {SETTLE, ALIGN, AVERAGE, RUN} state_t;

    state_t                 state;
    logic [ORIGIN_BITS-1:0] words;
    logic                   restart_pending, restart;

    // word flags, one stage per clock
    logic [8:0] in_flight;
    logic [2:0] averaging, average_first;
    logic [1:0] aligning, align_first;
    logic [6:0] align_last;
    logic [5:0] average_last;

    logic signed [17:0] main_aligned;
    logic signed [15:0] half_held;
    logic        [8:0]  difference_low;
    logic signed [16:0] difference;
    logic        [10:0] centred_main_low, centred_half_low;
    logic        [9:0]  centred_main_high, centred_half_high;
    logic        [10:0] split_low;
    logic signed [18:0] split;

    // Both sums run in carry-save form and are resolved, half at a time,
    // after their last word.
    logic [21:0]        align_sum, align_carry;
    logic [31:0]        origin_sum, origin_carry;
    logic [11:0]        align_low;
    logic [16:0]        origin_low;
    logic signed [21:0] align_total;
    logic signed [31:0] origin_total;
    logic [15:0]        thresholds;
    logic signed [4:0]  turns;
    logic signed [16:0] align;

    function automatic logic signed [13:0] limit(input logic signed [19:0] value);
        if (value > SAMPLE_LIMIT)
            return 14'(SAMPLE_LIMIT);
        else if (value < -SAMPLE_LIMIT)
            return 14'(-SAMPLE_LIMIT);
        else
            return 14'(value);
    endfunction

    // Thermometers of the aligned sum against the rounding points of 1 to 8
    // turns, upward in the low byte and downward in the high byte.
    function automatic logic [15:0] compare(input logic signed [21:0] total);
        logic [15:0] result;
        for (int k = 1; k <= 8; k++) begin
            result[k - 1] = total >= 22'(2 * k - 1) * SUM_HALF_TURN;
            result[k + 7] = total < -22'(2 * k - 1) * SUM_HALF_TURN;
        end
        return result;
    endfunction

    function automatic logic [43:0] compress22(input logic [21:0] x, input logic [21:0] y,
                                               input logic [21:0] z);
        return {x ^ y ^ z, ((x & y) | (x & z) | (y & z)) << 1};
    endfunction

    function automatic logic [63:0] compress32(input logic [31:0] x, input logic [31:0] y,
                                               input logic [31:0] z);
        return {x ^ y ^ z, ((x & y) | (x & z) | (y & z)) << 1};
    endfunction

    function automatic logic signed [4:0] count(input logic [15:0] thermometers);
        logic signed [4:0] result;
        result = '0;
        for (int k = 0; k < 8; k++)
            result = result + 5'(thermometers[k]) - 5'(thermometers[k + 8]);
        return result;
    endfunction

    // Acquisition steps once a word. A slip between words, or in a word's own
    // clock, restarts it with the next word, which is the first one skipped.
    // Words already in the pipeline finish as they began.
    assign restart = restart_pending || slipped_main || slipped_half;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            restart_pending  <= 1'b0;
            state            <= SETTLE;
            words            <= '0;
            origin_valid     <= 1'b0;
            in_flight[0]     <= 1'b0;
            aligning[0]      <= 1'b0;
            align_first[0]   <= 1'b0;
            align_last[0]    <= 1'b0;
            averaging[0]     <= 1'b0;
            average_first[0] <= 1'b0;
            average_last[0]  <= 1'b0;
        end else begin
            restart_pending  <= restart && !word_valid;

            in_flight[0]     <= word_valid;
            aligning[0]      <= word_valid && !restart && state == ALIGN;
            align_first[0]   <= word_valid && !restart && state == ALIGN && words == '0;
            align_last[0]    <= word_valid && !restart && state == ALIGN && words == ALIGN_LAST;
            averaging[0]     <= word_valid && !restart && state == AVERAGE;
            average_first[0] <= word_valid && !restart && state == AVERAGE && words == '0;
            average_last[0]  <= word_valid && !restart && state == AVERAGE && &words;

            // The LMS delivers a word's dout 17 clocks after its sample, so
            // the flag rises with the first word after the average, not with
            // the origin, to keep it low for every dout without the origin.
            if (word_valid)
                origin_valid <= !restart && state == RUN;

            // A restarting word is the first of the four skipped.
            if (word_valid && restart) begin
                state <= SETTLE;
                words <= ORIGIN_BITS'(1);
            end else if (word_valid)
                case (state)
                    SETTLE: begin
                        state <= state_t'(words == SETTLE_LAST ? ALIGN : SETTLE);
                        words <= words == SETTLE_LAST ? '0 : words + 1'b1;
                    end
                    ALIGN: begin
                        state <= state_t'(words == ALIGN_LAST ? AVERAGE : ALIGN);
                        words <= words == ALIGN_LAST ? '0 : words + 1'b1;
                    end
                    AVERAGE: begin
                        state <= state_t'(&words ? RUN : AVERAGE);
                        words <= words + 1'b1;
                    end
                    default: begin
                        state <= RUN;
                        words <= '0;
                    end
                endcase
        end
    end

    // pipeline
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            in_flight[8:1]     <= '0;
            averaging[2:1]     <= '0;
            average_first[2:1] <= '0;
            aligning[1]        <= 1'b0;
            align_first[1]     <= 1'b0;
            align_last[6:1]    <= '0;
            average_last[5:1]  <= '0;
            main_aligned       <= '0;
            half_held          <= '0;
            difference_low     <= '0;
            difference         <= '0;
            centred_main_high  <= '0;
            centred_half_high  <= '0;
            centred_main_low   <= '0;
            centred_half_low   <= '0;
            split_low          <= '0;
            split              <= '0;
            align_sum          <= '0;
            align_carry        <= '0;
            origin_sum         <= '0;
            origin_carry       <= '0;
            align_low          <= '0;
            origin_low         <= '0;
            align_total        <= '0;
            origin_total       <= '0;
            thresholds         <= '0;
            turns              <= '0;
            align              <= '0;
            origin             <= '0;
            sample_main        <= '0;
            sample_half        <= '0;
            sample_valid       <= 1'b0;
            sample_settled     <= 1'b0;
        end else begin
            in_flight[8:1]     <= in_flight[7:0];
            averaging[2:1]     <= averaging[1:0];
            average_first[2:1] <= average_first[1:0];
            aligning[1]        <= aligning[0];
            align_first[1]     <= align_first[0];
            align_last[6:1]    <= align_last[5:0];
            average_last[5:1]  <= average_last[4:0];

            // Wide differences take two clocks, low half first. The front
            // end holds its words for 16 clocks, so the high halves read them
            // a clock late. Centring waits for the origin of the word that
            // completes the average, six clocks on, so that this word already
            // leaves with its origin taken off.

            // clock of the word
            if (word_valid) begin
                main_aligned   <= 18'(word_main) - 18'(align);
                half_held      <= word_half;
                difference_low <= {1'b0, word_main[7:0]} - {1'b0, word_half[7:0]};
            end

            // one clock on
            if (in_flight[0]) begin
                difference <= {9'(word_main >>> 8) - 9'(word_half >>> 8)
                               - 9'(difference_low[8]), difference_low[7:0]};
                split_low  <= {1'b0, half_held[8:0], 1'b0} - {1'b0, main_aligned[9:0]};
            end

            // two clocks on
            if (in_flight[1]) begin
                split <= {9'(half_held >>> 9) - 9'(main_aligned >>> 10)
                          - 9'(split_low[10]), split_low[9:0]};
                if (aligning[1])
                    {align_sum, align_carry} <= compress22(align_first[1] ? '0 : align_sum,
                                                           align_first[1] ? '0 : align_carry,
                                                           22'(difference));
            end

            if (averaging[2])
                {origin_sum, origin_carry} <= compress32(average_first[2] ? '0 : origin_sum,
                                                         average_first[2] ? '0 : origin_carry,
                                                         32'(split));

            // resolved sums, four to eight clocks on
            if (align_last[2])
                align_low <= {1'b0, align_sum[10:0]} + {1'b0, align_carry[10:0]};
            if (align_last[3])
                align_total <= {11'(align_sum[21:11] + align_carry[21:11] + 11'(align_low[11])),
                                align_low[10:0]};
            if (align_last[4])
                thresholds <= compare(align_total);
            if (align_last[5])
                turns <= count(thresholds);
            if (align_last[6])
                align <= (17'(turns) <<< 13) - (17'(turns) <<< 9);

            if (average_last[3])
                origin_low <= {1'b0, origin_sum[15:0]} + {1'b0, origin_carry[15:0]};
            if (average_last[4])
                origin_total <= {16'(origin_sum[31:16] + origin_carry[31:16] + 16'(origin_low[16])),
                                 origin_low[15:0]};
            if (average_last[5])
                origin <= 19'((origin_total + 32'(1 << (ORIGIN_BITS - 1))) >>> ORIGIN_BITS);

            // centred samples, seven to nine clocks on
            if (in_flight[6]) begin
                centred_main_low <= {1'b0, main_aligned[9:0]} - {1'b0, origin[9:0]};
                centred_half_low <= {1'b0, half_held[9:0]} - {1'b0, origin[9:0]};
            end
            if (in_flight[7]) begin
                centred_main_high <= 10'(main_aligned >>> 10) - 10'(origin >>> 10)
                                   - 10'(centred_main_low[10]);
                centred_half_high <= 10'(half_held >>> 10) - 10'(origin >>> 10)
                                   - 10'(centred_half_low[10]);
            end
            if (in_flight[8]) begin
                sample_main    <= limit({centred_main_high, centred_main_low[9:0]});
                sample_half    <= limit({centred_half_high, centred_half_low[9:0]});
                sample_settled <= origin_valid;
            end
            sample_valid <= in_flight[8];
        end
    end

endmodule
