module registers (
    input  logic        clock,
    input  logic        reset_n,
    input  logic        write,
    input  logic [2:0]  address,
    input  logic [7:0]  write_data,
    output logic [31:0] read_data,
    input  logic        locked,
    input  logic        cal_fail,
    input  logic        lock_lost,
    input  logic [3:0]  state,
    input  logic [3:0]  band,
    input  logic [6:0]  pump_code,
    input  logic [9:0]  gain_count,
    input  logic [11:0] frequency_error,
    input  logic        frequency_done,
    input  logic [9:0]  phase_mean,
    output logic [4:0]  ratio,
    output logic        band_override,
    output logic [3:0]  band_value,
    output logic        pump_override,
    output logic [6:0]  pump_value,
    output logic        restart,
    output logic        loss_of_lock,
    output logic        bad_write
);

    localparam logic [2:0] RATIO = 3'd0;
    localparam logic [2:0] BAND = 3'd1;
    localparam logic [2:0] PUMP = 3'd2;
    localparam logic [2:0] MONITOR_MODE = 3'd3;
    localparam logic [2:0] STATUS = 3'd4;
    localparam logic [2:0] MONITOR = 3'd5;

    logic [1:0]  monitor_mode;
    logic [11:0] monitor_frequency;
    logic [9:0]  monitor_phase;
    logic        ratio_valid;
    logic        pump_valid;
    logic [31:0] status_word;

    assign ratio_valid = !write_data[0] && write_data[7:5] == 3'b000
                         && write_data[4:0] >= 5'd16 && write_data[4:0] <= 5'd24;
    assign pump_valid = !write_data[7] || write_data[6:0] != 7'd0;
    assign status_word = {3'b000, gain_count, pump_code, band, state, bad_write, cal_fail, loss_of_lock, locked};

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            ratio <= 5'd20;
            band_override <= 1'b0;
            band_value <= '0;
            pump_override <= 1'b0;
            pump_value <= '0;
            monitor_mode <= '0;
            restart <= 1'b0;
            loss_of_lock <= 1'b0;
            bad_write <= 1'b0;
        end else begin
            restart <= 1'b0;
            if (lock_lost)
                loss_of_lock <= 1'b1;
            if (write) begin
                case (address)
                    RATIO:
                        if (ratio_valid) begin
                            ratio <= write_data[4:0];
                            restart <= 1'b1;
                        end else begin
                            bad_write <= 1'b1;
                        end
                    BAND: begin
                        band_override <= write_data[4];
                        band_value <= write_data[3:0];
                        restart <= 1'b1;
                    end
                    PUMP:
                        if (pump_valid) begin
                            pump_override <= write_data[7];
                            pump_value <= write_data[6:0];
                            restart <= 1'b1;
                        end else begin
                            bad_write <= 1'b1;
                        end
                    MONITOR_MODE:
                        monitor_mode <= write_data[1:0];
                    // writing one clears a sticky flag
                    STATUS: begin
                        if (write_data[1] && !lock_lost)
                            loss_of_lock <= 1'b0;
                        if (write_data[3])
                            bad_write <= 1'b0;
                    end
                    default: bad_write <= 1'b1;
                endcase
            end
        end
    end

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            monitor_frequency <= '0;
            monitor_phase <= '0;
        end else begin
            if (monitor_mode[0] && frequency_done)
                monitor_frequency <= frequency_error;
            if (monitor_mode[1])
                monitor_phase <= phase_mean;
        end
    end

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n)
            read_data <= '0;
        else
            case (address)
                RATIO: read_data <= {27'b0, ratio};
                BAND: read_data <= {27'b0, band_override, band_value};
                PUMP: read_data <= {24'b0, pump_override, pump_value};
                MONITOR_MODE: read_data <= {30'b0, monitor_mode};
                STATUS: read_data <= status_word;
                MONITOR: read_data <= {10'b0, monitor_phase, monitor_frequency};
                default: read_data <= '0;
            endcase
    end

endmodule
