// Jiaro front end for ngspice d_cosim (Verilator, built by vlnggen)
`timescale 1ps / 1ps

// One vector per direction keeps the port order fixed, since vlnggen reorders
// ports. The shim carries at most 32 bits a port and maps the first node of an
// instance list to the MSB.
//   in  = {clk, rst_n, q_half[14:0], q_main[14:0]}
//   out = {word_valid, slip_half, slip_main, count_half[7:0], count_main[7:0]}
module jiaro_cosim (
    input  wire [31:0] in,
    output wire [18:0] out
);

    wire [31:0]        level;
    wire signed [7:0]  count_main, count_half;
    wire               slip_main, slip_half;
    wire signed [15:0] word_main, word_half;
    wire               word_valid;

    // An adc_bridge input between in_low and in_high arrives as unknown, which
    // the Verilator shim drops (it keeps the last value) and Icarus passes as
    // X. Under Icarus a clock going 0, X, 1 gave two rising edges, so anything
    // but a clean 1 is read as 0. The bench's bridges have one threshold and
    // send no unknowns.
    for (genvar k = 0; k < 32; k++) begin : clean
        assign level[k] = in[k] === 1'b1;
    end

    jiaro_frontend frontend (
        .clk        (level[31]),
        .rst_n      (level[30]),
        .q_half     (level[29:15]),
        .q_main     (level[14:0]),
        .count_main (count_main),
        .count_half (count_half),
        .slip_main  (slip_main),
        .slip_half  (slip_half),
        .word_main  (word_main),
        .word_half  (word_half),
        .word_valid (word_valid)
    );

    assign out = {word_valid, slip_half, slip_main, count_half, count_main};

endmodule
