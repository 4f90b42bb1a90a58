// The window sums per-cycle steps rather than subtracting two readings, so a
// stopped divided clock reads -1024 and never aliases to a locked count.
module frequency_monitor #(
    parameter int LIMIT = 10
) (
    input  logic        clock,
    input  logic        reset_n,
    input  logic [9:0]  step,
    input  logic        locked,
    output logic [11:0] frequency_error,
    output logic        window_done,
    output logic        fault
);

    localparam logic signed [11:0] BOUND = 12'(LIMIT);

    logic [9:0]         timer;
    logic signed [11:0] sum;
    logic signed [11:0] start;
    logic signed [12:0] next;
    logic signed [11:0] bounded;
    logic               clean;

    assign start = timer == 10'd0 ? -12'sd1024 : sum;
    assign next = 13'(start) + $signed({3'b000, step});
    assign bounded = next > 13'sd2047 ? 12'sd2047 : 12'(next);

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            timer <= '0;
            sum <= '0;
            clean <= 1'b0;
            frequency_error <= '0;
            window_done <= 1'b0;
            fault <= 1'b0;
        end else begin
            timer <= timer + 10'd1;
            sum <= bounded;
            window_done <= timer == 10'd1023;
            fault <= 1'b0;
            clean <= (timer == 10'd0 ? 1'b1 : clean) && locked;
            if (timer == 10'd1023) begin
                frequency_error <= bounded;
                fault <= clean && locked && (bounded > BOUND || bounded < -BOUND);
            end
        end
    end

endmodule
