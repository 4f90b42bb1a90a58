module lock_detect #(
    parameter int ACQUIRE_WINDOW = 12,
    parameter int TRACK_WINDOW = 44,
    parameter int ACQUIRE_CYCLES = 16,
    parameter int TRACK_CYCLES = 32,
    parameter int LOSS_CYCLES = 4
) (
    input  logic        clock,
    input  logic        reset_n,
    input  logic [47:0] tdc,
    input  logic        tdc_sign,
    input  logic [9:0]  step,
    input  logic        acquiring,
    input  logic        tracking,
    input  logic        locked,
    output logic        acquired,
    output logic        track_met,
    output logic        lost,
    output logic [9:0]  phase_mean
);

    logic [47:0] tdc_falling;
    logic        sign_falling;
    logic [47:0] tdc_sample;
    logic        sign_sample;
    logic [5:0]  magnitude;
    logic signed [6:0]  code;
    logic signed [12:0] mean_sum;
    logic signed [6:0]  mean;
    logic [6:0]  mean_magnitude;
    logic        edge_missing;
    logic        out_of_range;
    logic        in_acquire_window;
    logic        in_track_window;
    logic [4:0]  acquire_count;
    logic [5:0]  track_count;
    logic [2:0]  loss_count;

    // sampled half a period after the lagging edge in lock
    always_ff @(negedge clock or negedge reset_n) begin
        if (!reset_n) begin
            tdc_falling <= '0;
            sign_falling <= 1'b0;
        end else begin
            tdc_falling <= tdc;
            sign_falling <= tdc_sign;
        end
    end

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            tdc_sample <= '0;
            sign_sample <= 1'b0;
        end else begin
            tdc_sample <= tdc_falling;
            sign_sample <= sign_falling;
        end
    end

    // taps passed, counted so that a bubble costs one tap
    always_comb begin
        magnitude = '0;
        for (int tap = 0; tap < 48; tap++)
            magnitude = magnitude + 6'(tdc_sample[tap]);
    end

    assign code = sign_sample ? $signed({1'b0, magnitude}) : -$signed({1'b0, magnitude});
    assign mean = 7'(mean_sum >>> 6);
    assign mean_magnitude = mean < 0 ? 7'(-mean) : 7'(mean);
    assign phase_mean = 10'(mean_sum >>> 4);

    assign edge_missing = step == 10'd0;
    assign out_of_range = tdc_sample[47] || edge_missing;
    assign in_acquire_window = magnitude <= 6'(ACQUIRE_WINDOW) && !edge_missing;
    assign in_track_window = mean_magnitude <= 7'(TRACK_WINDOW) && !out_of_range;

    assign acquired = acquire_count == 5'(ACQUIRE_CYCLES);
    assign track_met = track_count == 6'(TRACK_CYCLES);
    assign lost = loss_count == 3'(LOSS_CYCLES);

    // running mean, 64-cycle time constant
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n)
            mean_sum <= '0;
        else
            mean_sum <= mean_sum + 13'(code) - (mean_sum >>> 6);
    end

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            acquire_count <= '0;
            track_count <= '0;
            loss_count <= '0;
        end else begin
            if (!acquiring || !in_acquire_window)
                acquire_count <= '0;
            else if (!acquired)
                acquire_count <= acquire_count + 5'd1;

            if (!tracking || !in_track_window)
                track_count <= '0;
            else if (!track_met)
                track_count <= track_count + 6'd1;

            if (!locked || !out_of_range)
                loss_count <= '0;
            else if (!lost)
                loss_count <= loss_count + 3'd1;
        end
    end

endmodule
