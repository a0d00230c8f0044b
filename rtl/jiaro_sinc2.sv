// Second-order CIC decimator, rate 16, gain 256. The integrators run on every
// clock and wrap freely; the combs run on the decimate strobe. With an 8-bit
// input the gain-256 result spans -32768..32512, so the 16-bit word is exact
// and needs neither saturation nor wrap handling.
module jiaro_sinc2 (
    input  logic               clk,
    input  logic               rst_n,
    input  logic signed [7:0]  sample,
    input  logic               decimate,
    output logic signed [15:0] word,
    output logic               word_valid
);

    logic signed [15:0] integral1;
    logic signed [15:0] integral2;
    logic signed [15:0] integral2_held;
    logic signed [15:0] comb1_held;
    logic signed [15:0] comb1;
    logic signed [15:0] comb2;

    assign comb1 = integral2 - integral2_held;
    assign comb2 = comb1 - comb1_held;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral1      <= '0;
            integral2      <= '0;
            integral2_held <= '0;
            comb1_held     <= '0;
            word           <= '0;
            word_valid     <= 1'b0;
        end else begin
            integral1 <= integral1 + 16'(sample);
            integral2 <= integral2 + integral1;

            word_valid <= decimate;
            if (decimate) begin
                integral2_held <= integral2;
                comb1_held     <= comb1;
                word           <= comb2;
            end
        end
    end

endmodule
