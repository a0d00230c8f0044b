// Ring phase decoder. The odd latches see the ring inverted, so we undo that
// first and get a thermometer code whose ones count gives the position within
// a half cycle. A half select then tells the filling half (p = 0..14) from the
// emptying half (p = 15..29); without it phases m and 29-m would read alike.
module jiaro_decode (
    input  logic [14:0] q,
    output logic [4:0]  phase
);

    localparam logic [14:0] ODD_BITS = 15'b010_1010_1010_1010;

    logic [14:0] thermo;
    logic [3:0]  ones;
    logic        filling;

    assign thermo = q ^ ODD_BITS;

    always_comb begin
        ones = '0;
        for (int k = 0; k < 15; k++)
            ones = ones + 4'(thermo[k]);
    end

    // Half select by majority of thermo[0], thermo[1] and ~thermo[14]. On every
    // ring state it equals thermo[0], but taking thermo[0] alone folds the
    // decode by up to 15 steps when that one bit is in error mid-cycle.
    // All-zero words give filling = 0, so the subtraction below cannot wrap.
    assign filling = (thermo[0] & thermo[1]) | (thermo[0] & ~thermo[14])
                   | (thermo[1] & ~thermo[14]);

    // Two bubbled words lie exactly between ring states two steps apart across
    // the wrap from bit 14 to bit 0 (28 and 0, 13 and 15). No ones count
    // reaches the state in between, so they are decoded explicitly.
    always_comb begin
        if (thermo == 15'b100_0000_0000_0001)
            phase = 5'd29;
        else if (thermo == 15'b011_1111_1111_1110)
            phase = 5'd14;
        else if (filling)
            phase = 5'(ones) - 5'd1;
        else
            phase = 5'd29 - 5'(ones);
    end

endmodule
