// Front end of the Jiaro engine for both channels. Each latch word is
// captured on the rising clock edge and passed through a second register to
// give late-resolving latches a full extra cycle. The decoded phase then
// feeds the count tracker and the sinc2 decimator, which share one decimation
// counter so that both channels deliver their 20 MS/s words together.
module jiaro_frontend (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [14:0]        q_main,
    input  logic [14:0]        q_half,
    output logic signed [7:0]  count_main,
    output logic signed [7:0]  count_half,
    output logic               slip_main,
    output logic               slip_half,
    output logic               slipped_main,
    output logic               slipped_half,
    output logic signed [15:0] word_main,
    output logic signed [15:0] word_half,
    output logic               word_valid
);

    logic [1:0]  reset_sync;
    logic        reset_n;
    logic [2:0]  fill;
    logic [3:0]  decimation;
    logic        decimate;

    logic [14:0] capture_main, capture_half;
    logic [14:0] latched_main, latched_half;
    logic [4:0]  decoded_main, decoded_half;
    logic [4:0]  phase_main, phase_half;
    logic        word_valid_half;

    // reset release
    // Assertion is asynchronous, release is synchronised to clk.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // latch capture and phase decode
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            capture_main <= '0;
            capture_half <= '0;
            latched_main <= '0;
            latched_half <= '0;
            phase_main   <= '0;
            phase_half   <= '0;
            fill         <= '0;
        end else begin
            capture_main <= q_main;
            capture_half <= q_half;
            latched_main <= capture_main;
            latched_half <= capture_half;
            phase_main   <= decoded_main;
            phase_half   <= decoded_half;
            fill         <= {fill[1:0], 1'b1};
        end
    end

    jiaro_decode decode_main (.q(latched_main), .phase(decoded_main));
    jiaro_decode decode_half (.q(latched_half), .phase(decoded_half));

    // count tracking
    jiaro_count track_main (
        .clk         (clk),
        .rst_n       (reset_n),
        .phase       (phase_main),
        .phase_valid (fill[2]),
        .count       (count_main),
        .slip        (slip_main),
        .slipped     (slipped_main)
    );

    jiaro_count track_half (
        .clk         (clk),
        .rst_n       (reset_n),
        .phase       (phase_half),
        .phase_valid (fill[2]),
        .count       (count_half),
        .slip        (slip_half),
        .slipped     (slipped_half)
    );

    // decimation
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            decimation <= '0;
        else
            decimation <= decimation + 4'd1;
    end

    assign decimate = decimation == 4'd15;

    jiaro_sinc2 sinc2_main (
        .clk        (clk),
        .rst_n      (reset_n),
        .sample     (count_main),
        .decimate   (decimate),
        .word       (word_main),
        .word_valid (word_valid)
    );

    jiaro_sinc2 sinc2_half (
        .clk        (clk),
        .rst_n      (reset_n),
        .sample     (count_half),
        .decimate   (decimate),
        .word       (word_half),
        .word_valid (word_valid_half)
    );

endmodule
