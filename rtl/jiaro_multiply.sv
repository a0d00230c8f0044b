// Pipelined multiply-add for the LMS schedule: product = a * b + addend +
// second, four clocks from the operands to the product. Radix-4 Booth digits
// of a pick eight rows of b, and carry-save adders reduce them with both
// addends over two clocks before a carry-select add, whose upper thirds are
// picked after the last register. Everything is modulo 2^36, which holds
// every sum the schedule forms.
module jiaro_multiply (
    input  logic               clk,
    input  logic               rst_n,
    input  logic signed [15:0] a,
    input  logic signed [19:0] b,
    input  logic signed [35:0] addend,
    input  logic signed [35:0] second,
    output logic signed [35:0] product
);

    logic signed [15:0] a_held;
    logic signed [19:0] b_held;
    logic        [35:0] addend_held, second_held;
    logic        [35:0] partial[6];
    logic        [35:0] sum_held, carry_held;
    // carry-select thirds: the middle and top come with and without a carry in
    logic        [12:0] low, middle, middle_carried;
    logic        [11:0] top, top_carried;
    logic               middle_carry;

    logic [35:0] rows[11];
    logic [35:0] level1[8];
    logic [35:0] level2[6];
    logic [35:0] level3[4];
    logic [35:0] level4[3];
    logic [35:0] sum_next, carry_next;

    function automatic logic [71:0] compress(input logic [35:0] x, input logic [35:0] y,
                                             input logic [35:0] z);
        logic [35:0] sum, carry;
        sum   = x ^ y ^ z;
        carry = ((x & y) | (x & z) | (y & z)) << 1;
        return {sum, carry};
    endfunction

    // Booth rows
    // A negative digit takes the row inverted and adds its one back at the
    // row's own weight in the last row, so no row needs an adder.
    always_comb begin
        logic [16:0]        bits;
        logic               one, two, negative;
        logic signed [35:0] multiple;
        logic [35:0]        ones;
        bits = {a_held, 1'b0};
        ones = '0;
        for (int i = 0; i < 8; i++) begin
            one      = bits[2 * i + 1] ^ bits[2 * i];
            two      = (bits[2 * i + 2] & ~bits[2 * i + 1] & ~bits[2 * i])
                     | (~bits[2 * i + 2] & bits[2 * i + 1] & bits[2 * i]);
            negative = bits[2 * i + 2];
            multiple = one ? 36'(b_held) : two ? 36'(b_held) <<< 1 : '0;
            rows[i]  = (negative ? ~multiple : multiple) << (2 * i);
            ones[2 * i] = negative;
        end
        rows[8]  = ones;
        rows[9]  = addend_held;
        rows[10] = second_held;

        {level1[0], level1[1]} = compress(rows[0], rows[1], rows[2]);
        {level1[2], level1[3]} = compress(rows[3], rows[4], rows[5]);
        {level1[4], level1[5]} = compress(rows[6], rows[7], rows[8]);
        level1[6] = rows[9];
        level1[7] = rows[10];
        {level2[0], level2[1]} = compress(level1[0], level1[1], level1[2]);
        {level2[2], level2[3]} = compress(level1[3], level1[4], level1[5]);
        level2[4] = level1[6];
        level2[5] = level1[7];
    end

    always_comb begin
        {level3[0], level3[1]} = compress(partial[0], partial[1], partial[2]);
        {level3[2], level3[3]} = compress(partial[3], partial[4], partial[5]);
        {level4[0], level4[1]} = compress(level3[0], level3[1], level3[2]);
        level4[2] = level3[3];
        {sum_next, carry_next} = compress(level4[0], level4[1], level4[2]);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            a_held       <= '0;
            b_held       <= '0;
            addend_held  <= '0;
            second_held  <= '0;
            for (int k = 0; k < 6; k++)
                partial[k] <= '0;
            sum_held     <= '0;
            carry_held   <= '0;
            low            <= '0;
            middle         <= '0;
            middle_carried <= '0;
            top            <= '0;
            top_carried    <= '0;
        end else begin
            a_held       <= a;
            b_held       <= b;
            addend_held  <= addend;
            second_held  <= second;
            for (int k = 0; k < 6; k++)
                partial[k] <= level2[k];
            sum_held     <= sum_next;
            carry_held   <= carry_next;
            low            <= {1'b0, sum_held[11:0]} + {1'b0, carry_held[11:0]};
            middle         <= {1'b0, sum_held[23:12]} + {1'b0, carry_held[23:12]};
            middle_carried <= {1'b0, sum_held[23:12]} + {1'b0, carry_held[23:12]} + 13'd1;
            top            <= sum_held[35:24] + carry_held[35:24];
            top_carried    <= sum_held[35:24] + carry_held[35:24] + 12'd1;
        end
    end

    assign middle_carry = low[12] ? middle_carried[12] : middle[12];
    assign product      = {middle_carry ? top_carried : top,
                           low[12] ? middle_carried[11:0] : middle[11:0], low[11:0]};

endmodule
