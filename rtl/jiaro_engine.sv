// Jiaro engine: front end, fixed origin and LMS calibration of the channel
// pair. Words from both channels' sinc2 filters leave the origin block as
// samples about the count at vcm, and the LMS block corrects both with one
// polynomial and delivers the main channel as dout at 20 MS/s.
module jiaro_engine (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [14:0]        q_main,
    input  logic [14:0]        q_half,
    input  logic               cal_enable,
    input  logic [2:0]         weight_select,
    output logic signed [31:0] weight,
    output logic signed [15:0] dout,
    output logic               dout_valid,
    output logic               slip,
    output logic               origin_valid,
    output logic               updating
);

    logic [1:0]         reset_sync;
    logic               reset_n;

    logic signed [7:0]  count_main, count_half;
    logic               slip_main, slip_half;
    logic               slipped_main, slipped_half;
    logic signed [15:0] word_main, word_half;
    logic               word_valid;

    logic signed [13:0] sample_main, sample_half;
    logic               sample_valid, sample_settled;
    logic signed [18:0] origin;

    logic signed [31:0] w0, g, w2, w3, w4;

    // reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    jiaro_frontend frontend (
        .clk          (clk),
        .rst_n        (reset_n),
        .q_main       (q_main),
        .q_half       (q_half),
        .count_main   (count_main),
        .count_half   (count_half),
        .slip_main    (slip_main),
        .slip_half    (slip_half),
        .slipped_main (slipped_main),
        .slipped_half (slipped_half),
        .word_main    (word_main),
        .word_half    (word_half),
        .word_valid   (word_valid)
    );

    jiaro_origin origin_block (
        .clk            (clk),
        .rst_n          (reset_n),
        .word_main      (word_main),
        .word_half      (word_half),
        .word_valid     (word_valid),
        .slipped_main   (slipped_main),
        .slipped_half   (slipped_half),
        .sample_main    (sample_main),
        .sample_half    (sample_half),
        .sample_valid   (sample_valid),
        .sample_settled (sample_settled),
        .origin_valid   (origin_valid),
        .origin         (origin)
    );

    jiaro_lms lms (
        .clk            (clk),
        .rst_n          (reset_n),
        .sample_main    (sample_main),
        .sample_half    (sample_half),
        .sample_valid   (sample_valid),
        .sample_settled (sample_settled),
        .cal_enable     (cal_enable),
        .y_main         (dout),
        .y_valid        (dout_valid),
        .updating       (updating),
        .w0             (w0),
        .g              (g),
        .w2             (w2),
        .w3             (w3),
        .w4             (w4)
    );

    assign slip = slip_main || slip_half;

    // weight readout
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            weight <= '0;
        else
            case (weight_select)
                3'd0:    weight <= w0;
                3'd1:    weight <= g;
                3'd2:    weight <= w2;
                3'd3:    weight <= w3;
                3'd4:    weight <= w4;
                3'd5:    weight <= 32'(origin);
                default: weight <= '0;
            endcase
    end

endmodule
