module bandwidth_trim #(
    parameter int K = 190,
    parameter int SETTLE_CYCLES = 8,
    parameter int COUNT_CYCLES = 256,
    parameter int MINIMUM_DELTA = 16
) (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       start,
    input  logic       cancel,
    input  logic [4:0] ratio,
    input  logic [9:0] step,
    output logic       busy,
    output logic       done,
    output logic       select_high,
    output logic       too_slow,
    output logic       too_fast,
    output logic       delta_small,
    output logic [9:0] delta,
    output logic [6:0] code
);

    typedef enum logic [2:0] {IDLE, SETTLE_LOW, COUNT_LOW, SETTLE_HIGH, COUNT_HIGH, REACH, DIVIDE} phase_t;

    phase_t      phase;
    logic [8:0]  timer;
    logic [9:0]  count;
    logic [9:0]  low_count;
    logic [9:0]  high_count;
    logic [9:0]  target;
    logic [9:0]  total;
    logic [12:0] numerator;
    logic [12:0] remainder;
    logic [16:0] shifted;
    logic [2:0]  bit_index;
    logic [6:0]  quotient;

    assign total = count + step;
    assign target = {1'b0, ratio, 4'b0000};
    assign numerator = 13'(K) * 13'(ratio);
    assign shifted = {7'b0, delta} << bit_index;
    assign busy = phase != IDLE;
    assign select_high = phase == SETTLE_HIGH || phase == COUNT_HIGH;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            phase <= IDLE;
            timer <= '0;
            count <= '0;
            low_count <= '0;
            high_count <= '0;
            delta <= '0;
            remainder <= '0;
            bit_index <= '0;
            quotient <= '0;
            too_slow <= 1'b0;
            too_fast <= 1'b0;
            delta_small <= 1'b0;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            if (cancel)
                phase <= IDLE;
            else case (phase)
                IDLE: if (start) begin
                    phase <= SETTLE_LOW;
                    timer <= '0;
                end
                SETTLE_LOW, SETTLE_HIGH: begin
                    timer <= timer + 9'd1;
                    if (timer == 9'(SETTLE_CYCLES - 1)) begin
                        if (phase == SETTLE_LOW)
                            phase <= COUNT_LOW;
                        else
                            phase <= COUNT_HIGH;
                        timer <= '0;
                        count <= '0;
                    end
                end
                COUNT_LOW, COUNT_HIGH: begin
                    timer <= timer + 9'd1;
                    count <= total;
                    if (timer == 9'(COUNT_CYCLES - 1)) begin
                        timer <= '0;
                        if (phase == COUNT_LOW) begin
                            low_count <= total;
                            phase <= SETTLE_HIGH;
                        end else begin
                            high_count <= total;
                            phase <= REACH;
                        end
                    end
                end
                REACH: begin
                    too_slow <= target > high_count;
                    too_fast <= target < low_count;
                    delta <= high_count > low_count ? high_count - low_count : '0;
                    delta_small <= high_count < low_count + 10'(MINIMUM_DELTA);
                    remainder <= numerator;
                    bit_index <= 3'd6;
                    quotient <= '0;
                    phase <= DIVIDE;
                end
                DIVIDE: begin
                    // restoring division, seven quotient bits
                    if (17'(remainder) >= shifted) begin
                        remainder <= remainder - 13'(shifted);
                        quotient[bit_index] <= 1'b1;
                    end
                    bit_index <= bit_index - 3'd1;
                    if (bit_index == 3'd0) begin
                        phase <= IDLE;
                        done <= 1'b1;
                    end
                end
                default: phase <= IDLE;
            endcase
        end
    end

    // clamp to 1..127
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n)
            code <= 7'd1;
        else if (phase == DIVIDE && bit_index == 3'd0) begin
            if ({4'b0, numerator} >= ({7'b0, delta} << 7))
                code <= 7'd127;
            else if ((quotient | (17'(remainder) >= shifted ? 7'd1 : 7'd0)) == 7'd0)
                code <= 7'd1;
            else
                code <= quotient | (17'(remainder) >= shifted ? 7'd1 : 7'd0);
        end
    end

endmodule
