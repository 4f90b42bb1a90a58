// The reset step outlasts the bias start-up (1.28 us at tt, 1.49 us at slow)
// with a third to spare, since band search counts from its first cycle.
module sequencer #(
    parameter int RESET_CYCLES = 100,
    parameter int ACQUIRE_LIMIT = 200
) (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       restart,
    input  logic [4:0] ratio,
    input  logic       band_override,
    input  logic [3:0] band_value,
    input  logic       pump_override,
    input  logic [6:0] pump_value,
    // band search
    output logic       search_start,
    input  logic       search_busy,
    input  logic       search_done,
    input  logic [3:0] search_band,
    // trim
    output logic       trim_start,
    input  logic       trim_busy,
    input  logic       trim_done,
    input  logic       trim_select_high,
    input  logic       too_slow,
    input  logic       too_fast,
    input  logic       delta_small,
    input  logic [6:0] trim_code,
    // lock detection
    input  logic       acquired,
    input  logic       track_met,
    input  logic       lost,
    input  logic       frequency_fault,
    output logic       acquiring,
    output logic       tracking,
    output logic       locked,
    output logic       lock_lost,
    output logic       cal_fail,
    output logic [3:0] state_code,
    output logic [3:0] band,
    output logic [6:0] pump_code,
    // analog codes, before the falling-edge register
    output logic       enable,
    output logic       clear,
    output logic       through,
    output logic       boost,
    output logic       hold,
    output logic [1:0] tune_select,
    output logic [3:0] band_drive,
    output logic [2:0] divider_code
);

    typedef enum logic [3:0] {
        RESET = 4'd0,
        SEARCH = 4'd1,
        GAIN = 4'd2,
        ACQUIRE = 4'd3,
        TRACK = 4'd4,
        LOCKED = 4'd5,
        FAIL = 4'd6
    } state_t;

    localparam logic [1:0] SELECT_CONTROL = 2'b00;
    localparam logic [1:0] SELECT_LOW = 2'b01;
    localparam logic [1:0] SELECT_MIDDLE = 2'b10;
    localparam logic [1:0] SELECT_HIGH = 2'b11;

    state_t     state;
    logic [7:0] timer;
    logic       reach_retry;
    logic       acquire_retry;
    logic       reach_failed;
    logic [3:0] half_ratio;

    assign state_code = state;
    assign acquiring = state == ACQUIRE;
    assign tracking = state == TRACK;
    assign locked = state == LOCKED;
    assign cal_fail = state == FAIL;
    assign reach_failed = too_slow || too_fast;
    assign half_ratio = ratio[4:1];

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            state <= RESET;
            timer <= '0;
            reach_retry <= 1'b0;
            acquire_retry <= 1'b0;
            band <= '0;
            pump_code <= 7'd1;
            search_start <= 1'b0;
            trim_start <= 1'b0;
            lock_lost <= 1'b0;
        end else begin
            search_start <= 1'b0;
            trim_start <= 1'b0;
            lock_lost <= 1'b0;
            timer <= timer + 8'd1;

            if (restart && state != RESET) begin
                reach_retry <= 1'b0;
                acquire_retry <= 1'b0;
                calibrate();
            end else begin
                case (state)
                    RESET:
                        if (timer == 8'(RESET_CYCLES - 1))
                            calibrate();

                    SEARCH:
                        if (search_done) begin
                            band <= search_band;
                            state <= GAIN;
                            trim_start <= 1'b1;
                        end

                    GAIN:
                        if (trim_done) begin
                            if (reach_failed && !band_override && !reach_retry) begin
                                // one band toward the target, then count again
                                reach_retry <= 1'b1;
                                if (too_slow && band != 4'd15)
                                    band <= band + 4'd1;
                                else if (too_fast && band != 4'd0)
                                    band <= band - 4'd1;
                                trim_start <= 1'b1;
                            end else if (reach_failed || (delta_small && !pump_override)) begin
                                state <= FAIL;
                            end else begin
                                pump_code <= pump_override ? pump_value : trim_code;
                                state <= ACQUIRE;
                                timer <= '0;
                            end
                        end

                    ACQUIRE:
                        if (acquired) begin
                            state <= TRACK;
                            timer <= '0;
                        end else if (timer == 8'(ACQUIRE_LIMIT - 1)) begin
                            retry();
                        end

                    TRACK:
                        if (track_met) begin
                            state <= LOCKED;
                            acquire_retry <= 1'b0;
                        end else if (timer == 8'(ACQUIRE_LIMIT - 1)) begin
                            retry();
                        end

                    LOCKED:
                        if (lost || frequency_fault) begin
                            lock_lost <= 1'b1;
                            state <= ACQUIRE;
                            timer <= '0;
                        end

                    FAIL: ;

                    default: state <= RESET;
                endcase
            end
        end
    end

    task automatic calibrate();
        reach_retry <= 1'b0;
        timer <= '0;
        if (band_override) begin
            band <= band_value;
            if (pump_override) begin
                pump_code <= pump_value;
                state <= ACQUIRE;
            end else begin
                state <= GAIN;
                trim_start <= 1'b1;
            end
        end else begin
            state <= SEARCH;
            search_start <= 1'b1;
        end
    endtask

    task automatic retry();
        if (acquire_retry) begin
            state <= FAIL;
        end else begin
            acquire_retry <= 1'b1;
            calibrate();
        end
    endtask

    // analog codes
    always_comb begin
        enable = 1'b1;
        clear = !(state == ACQUIRE || state == TRACK || state == LOCKED);
        hold = clear;
        through = !(state == TRACK || state == LOCKED);
        boost = state == ACQUIRE;
        band_drive = search_busy ? search_band : band;
        divider_code = trim_busy ? 3'd0 : 3'(half_ratio - 4'd8);
        if (state == ACQUIRE || state == TRACK || state == LOCKED)
            tune_select = SELECT_CONTROL;
        else if (trim_busy)
            tune_select = trim_select_high ? SELECT_HIGH : SELECT_LOW;
        else
            tune_select = SELECT_MIDDLE;
    end

endmodule
