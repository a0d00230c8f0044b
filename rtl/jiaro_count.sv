// Count tracker for one channel. The ring advances by 20 to 115 phase steps
// per clock, but the decoder only sees the phase modulo 30, so we predict each
// count from the previous one and keep the smallest residue-consistent step.
// The count therefore equals the true count minus a fixed multiple of 30.
// A step larger than 12 means the tracker has probably wrapped by 30, which
// sets the sticky slip flag and raises slipped for that clock.
module jiaro_count (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [4:0]        phase,
    input  logic              phase_valid,
    output logic signed [7:0] count,
    output logic              slip,
    output logic              slipped
);

    localparam int SLIP_LIMIT = 12;

    logic [4:0]        phase_last;
    logic [4:0]        advance;
    logic [4:0]        advance_last;
    logic signed [4:0] delta;
    logic              phase_last_valid;
    logic              advance_valid;
    logic              advance_last_valid;
    logic              delta_checked;

    logic signed [5:0] advance_raw;
    logic [4:0]        advance_next;
    logic signed [5:0] step_raw;
    logic signed [4:0] step;
    logic signed [8:0] count_sum;
    logic              large_step;
    logic              overflow;
    logic              slipping;

    // phase advance modulo 30
    always_comb begin
        advance_raw = signed'({1'b0, phase}) - signed'({1'b0, phase_last});
        if (advance_raw < 0)
            advance_next = 5'(advance_raw + 6'sd30);
        else
            advance_next = 5'(advance_raw);
    end

    // Count step. The previous count is congruent to the previous advance, so
    // the wrap needs only the two 5-bit residues and stays out of the
    // accumulator loop.
    always_comb begin
        step_raw = signed'({1'b0, advance}) - signed'({1'b0, advance_last});
        if (step_raw > 6'sd14)
            step = 5'(step_raw - 6'sd30);
        else if (step_raw < -6'sd15)
            step = 5'(step_raw + 6'sd30);
        else
            step = 5'(step_raw);
    end

    // accumulator and slip detection
    assign count_sum  = 9'(count) + 9'(delta);
    assign large_step = (delta > SLIP_LIMIT) || (delta < -SLIP_LIMIT);
    assign overflow   = count_sum[8] != count_sum[7];

    // An overflow is only possible after undetected wraps, so it is reported
    // as a slip as well.
    assign slipping   = (delta_checked && large_step) || overflow;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase_last         <= '0;
            phase_last_valid   <= 1'b0;
            advance            <= '0;
            advance_valid      <= 1'b0;
            advance_last       <= '0;
            advance_last_valid <= 1'b0;
            delta              <= '0;
            delta_checked      <= 1'b0;
            count              <= '0;
            slip               <= 1'b0;
            slipped            <= 1'b0;
        end else begin
            phase_last       <= phase;
            phase_last_valid <= phase_valid;

            // Advance and delta stay zero until real samples arrive. The first
            // step then loads the count from zero without a slip check.
            advance       <= (phase_valid && phase_last_valid) ? advance_next : '0;
            advance_valid <= phase_valid && phase_last_valid;

            advance_last       <= advance;
            advance_last_valid <= advance_valid;

            delta         <= advance_valid ? step : '0;
            delta_checked <= advance_valid && advance_last_valid;

            count   <= count_sum[7:0];
            slipped <= slipping;
            if (slipping)
                slip <= 1'b1;
        end
    end

endmodule
