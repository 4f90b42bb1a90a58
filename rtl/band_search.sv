module band_search #(
    parameter int SETTLE_CYCLES = 8,
    parameter int COUNT_CYCLES = 32
) (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       start,
    input  logic       cancel,
    input  logic [9:0] step,
    output logic [3:0] band,
    output logic       busy,
    output logic       done
);

    typedef enum logic [1:0] {IDLE, SETTLE, COUNT, CHOOSE} phase_t;

    localparam int TARGET = COUNT_CYCLES;

    phase_t     phase;
    logic [5:0] timer;
    logic [2:0] bit_index;
    logic       neighbour;
    logic [3:0] result;
    logic [9:0] count;
    logic       have_low;
    logic [9:0] low_count;
    logic [9:0] high_count;
    logic [9:0] total;
    logic [9:0] low_distance;
    logic [9:0] high_distance;

    assign total = count + step;
    assign busy = phase != IDLE;
    assign low_distance = low_count > 10'(TARGET) ? low_count - 10'(TARGET) : 10'(TARGET) - low_count;
    assign high_distance = high_count > 10'(TARGET) ? high_count - 10'(TARGET) : 10'(TARGET) - high_count;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            phase <= IDLE;
            timer <= '0;
            bit_index <= '0;
            neighbour <= 1'b0;
            result <= '0;
            band <= '0;
            count <= '0;
            have_low <= 1'b0;
            low_count <= '0;
            high_count <= '0;
            done <= 1'b0;
        end else begin
            done <= 1'b0;
            if (cancel)
                phase <= IDLE;
            else case (phase)
                IDLE: if (start) begin
                    phase <= SETTLE;
                    timer <= '0;
                    bit_index <= 3'd3;
                    neighbour <= 1'b0;
                    result <= '0;
                    band <= 4'b1000;
                    have_low <= 1'b0;
                    low_count <= '0;
                    high_count <= '0;
                end
                SETTLE: begin
                    timer <= timer + 6'd1;
                    if (timer == 6'(SETTLE_CYCLES - 1)) begin
                        phase <= COUNT;
                        timer <= '0;
                        count <= '0;
                    end
                end
                COUNT: begin
                    timer <= timer + 6'd1;
                    count <= total;
                    if (timer == 6'(COUNT_CYCLES - 1)) begin
                        timer <= '0;
                        if (neighbour) begin
                            if (have_low)
                                high_count <= total;
                            else
                                low_count <= total;
                            phase <= CHOOSE;
                        end else begin
                            // slow or exact keeps the bit
                            if (total <= 10'(TARGET)) begin
                                result <= band;
                                low_count <= total;
                                have_low <= 1'b1;
                            end else begin
                                high_count <= total;
                            end
                            if (bit_index == 3'd0) begin
                                neighbour <= 1'b1;
                                phase <= SETTLE;
                                if (total <= 10'(TARGET)) begin
                                    if (band == 4'd15) begin
                                        phase <= CHOOSE;
                                        neighbour <= 1'b0;
                                    end else begin
                                        band <= band + 4'd1;
                                    end
                                end else if (have_low) begin
                                    band <= result + 4'd1;
                                end else begin
                                    band <= result;
                                end
                            end else begin
                                bit_index <= bit_index - 3'd1;
                                band <= (total <= 10'(TARGET) ? band : result) | (4'd1 << (bit_index - 3'd1));
                                phase <= SETTLE;
                            end
                        end
                    end
                end
                CHOOSE: begin
                    phase <= IDLE;
                    done <= 1'b1;
                    if (!neighbour)
                        band <= result;
                    else if (low_distance <= high_distance)
                        band <= result;
                    else
                        band <= result + 4'd1;
                end
                default: phase <= IDLE;
            endcase
        end
    end

endmodule
