module nunta_logic #(
    parameter int K = 190
) (
    input  logic        ref_in,
    input  logic        reset_n,

    // register port
    input  logic        write,
    input  logic [2:0]  address,
    input  logic [7:0]  write_data,
    output logic [31:0] read_data,
    output logic        locked,
    output logic        loss_of_lock,
    output logic        cal_fail,

    // analog side
    input  logic        div,
    input  logic        tdc0,
    input  logic        tdc1,
    input  logic        tdc2,
    input  logic        tdc3,
    input  logic        tdc4,
    input  logic        tdc5,
    input  logic        tdc6,
    input  logic        tdc7,
    input  logic        tdc8,
    input  logic        tdc9,
    input  logic        tdc10,
    input  logic        tdc11,
    input  logic        tdc12,
    input  logic        tdc13,
    input  logic        tdc14,
    input  logic        tdc15,
    input  logic        tdc16,
    input  logic        tdc17,
    input  logic        tdc18,
    input  logic        tdc19,
    input  logic        tdc20,
    input  logic        tdc21,
    input  logic        tdc22,
    input  logic        tdc23,
    input  logic        tdc24,
    input  logic        tdc25,
    input  logic        tdc26,
    input  logic        tdc27,
    input  logic        tdc28,
    input  logic        tdc29,
    input  logic        tdc30,
    input  logic        tdc31,
    input  logic        tdc32,
    input  logic        tdc33,
    input  logic        tdc34,
    input  logic        tdc35,
    input  logic        tdc36,
    input  logic        tdc37,
    input  logic        tdc38,
    input  logic        tdc39,
    input  logic        tdc40,
    input  logic        tdc41,
    input  logic        tdc42,
    input  logic        tdc43,
    input  logic        tdc44,
    input  logic        tdc45,
    input  logic        tdc46,
    input  logic        tdc47,
    input  logic        tdc_sign,
    output logic        enable,
    output logic        clear,
    output logic        through,
    output logic        boost,
    output logic        hold,
    output logic        tune_sel0,
    output logic        tune_sel1,
    output logic        band0,
    output logic        band1,
    output logic        band2,
    output logic        band3,
    output logic        p0,
    output logic        p1,
    output logic        p2,
    output logic        pump0,
    output logic        pump1,
    output logic        pump2,
    output logic        pump3,
    output logic        pump4,
    output logic        pump5,
    output logic        pump6
);

    logic [9:0]  gray;
    logic [9:0]  gray_synchronised;
    logic [9:0]  step;
    logic [47:0] tdc;

    logic [4:0]  ratio;
    logic        band_override;
    logic [3:0]  band_value;
    logic        pump_override;
    logic [6:0]  pump_value;
    logic        restart;
    logic        bad_write;

    logic        search_start;
    logic        search_busy;
    logic        search_done;
    logic [3:0]  search_band;

    logic        trim_start;
    logic        trim_busy;
    logic        trim_done;
    logic        trim_select_high;
    logic        too_slow;
    logic        too_fast;
    logic        delta_small;
    logic [9:0]  delta;
    logic [6:0]  trim_code;

    logic        acquiring;
    logic        tracking;
    logic        acquired;
    logic        track_met;
    logic        lost;
    logic        lock_lost;
    logic [9:0]  phase_mean;
    logic [11:0] frequency_error;
    logic        frequency_done;
    logic        frequency_fault;

    logic [3:0]  state_code;
    logic [3:0]  band;
    logic [6:0]  pump_code;

    logic        enable_next;
    logic        clear_next;
    logic        through_next;
    logic        boost_next;
    logic        hold_next;
    logic [1:0]  tune_select_next;
    logic [3:0]  band_next;
    logic [2:0]  divider_next;
    logic [1:0]  tune_select;
    logic [3:0]  band_code;
    logic [2:0]  divider_code;
    logic [6:0]  pump_drive;

    // even taps of the line read 0 once passed, odd taps 1 (the tdc's code convention)
    localparam logic [47:0] EVEN_TAPS = 48'h5555_5555_5555;
    assign tdc = {tdc47, tdc46, tdc45, tdc44, tdc43, tdc42, tdc41, tdc40, tdc39, tdc38, tdc37, tdc36, tdc35, tdc34, tdc33, tdc32, tdc31, tdc30, tdc29, tdc28, tdc27, tdc26, tdc25, tdc24, tdc23, tdc22, tdc21, tdc20, tdc19, tdc18, tdc17, tdc16, tdc15, tdc14, tdc13, tdc12, tdc11, tdc10, tdc9, tdc8, tdc7, tdc6, tdc5, tdc4, tdc3, tdc2, tdc1, tdc0} ^ EVEN_TAPS;

    // divided clock domain
    gray_counter counter (
        .div(div),
        .reset_n(reset_n),
        .gray(gray)
    );

    synchroniser #(.WIDTH(10)) gray_synchroniser (
        .clock(ref_in),
        .reset_n(reset_n),
        .data_in(gray),
        .data_out(gray_synchronised)
    );

    divided_count count (
        .clock(ref_in),
        .reset_n(reset_n),
        .gray(gray_synchronised),
        .step(step)
    );

    registers register_file (
        .clock(ref_in),
        .reset_n(reset_n),
        .write(write),
        .address(address),
        .write_data(write_data),
        .read_data(read_data),
        .locked(locked),
        .cal_fail(cal_fail),
        .lock_lost(lock_lost),
        .state(state_code),
        .band(band),
        .pump_code(pump_code),
        .gain_count(delta),
        .frequency_error(frequency_error),
        .frequency_done(frequency_done),
        .phase_mean(phase_mean),
        .ratio(ratio),
        .band_override(band_override),
        .band_value(band_value),
        .pump_override(pump_override),
        .pump_value(pump_value),
        .restart(restart),
        .loss_of_lock(loss_of_lock),
        .bad_write(bad_write)
    );

    band_search search (
        .clock(ref_in),
        .reset_n(reset_n),
        .start(search_start),
        .cancel(restart),
        .step(step),
        .band(search_band),
        .busy(search_busy),
        .done(search_done)
    );

    bandwidth_trim #(.K(K)) trim (
        .clock(ref_in),
        .reset_n(reset_n),
        .start(trim_start),
        .cancel(restart),
        .ratio(ratio),
        .step(step),
        .busy(trim_busy),
        .done(trim_done),
        .select_high(trim_select_high),
        .too_slow(too_slow),
        .too_fast(too_fast),
        .delta_small(delta_small),
        .delta(delta),
        .code(trim_code)
    );

    lock_detect detector (
        .clock(ref_in),
        .reset_n(reset_n),
        .tdc(tdc),
        .tdc_sign(tdc_sign),
        .step(step),
        .acquiring(acquiring),
        .tracking(tracking),
        .locked(locked),
        .acquired(acquired),
        .track_met(track_met),
        .lost(lost),
        .phase_mean(phase_mean)
    );

    frequency_monitor monitor (
        .clock(ref_in),
        .reset_n(reset_n),
        .step(step),
        .locked(locked),
        .frequency_error(frequency_error),
        .window_done(frequency_done),
        .fault(frequency_fault)
    );

    sequencer control (
        .clock(ref_in),
        .reset_n(reset_n),
        .restart(restart),
        .ratio(ratio),
        .band_override(band_override),
        .band_value(band_value),
        .pump_override(pump_override),
        .pump_value(pump_value),
        .search_start(search_start),
        .search_busy(search_busy),
        .search_done(search_done),
        .search_band(search_band),
        .trim_start(trim_start),
        .trim_busy(trim_busy),
        .trim_done(trim_done),
        .trim_select_high(trim_select_high),
        .too_slow(too_slow),
        .too_fast(too_fast),
        .delta_small(delta_small),
        .trim_code(trim_code),
        .acquired(acquired),
        .track_met(track_met),
        .lost(lost),
        .frequency_fault(frequency_fault),
        .acquiring(acquiring),
        .tracking(tracking),
        .locked(locked),
        .lock_lost(lock_lost),
        .cal_fail(cal_fail),
        .state_code(state_code),
        .band(band),
        .pump_code(pump_code),
        .enable(enable_next),
        .clear(clear_next),
        .through(through_next),
        .boost(boost_next),
        .hold(hold_next),
        .tune_select(tune_select_next),
        .band_drive(band_next),
        .divider_code(divider_next)
    );

    output_register codes (
        .clock(ref_in),
        .reset_n(reset_n),
        .enable_next(enable_next),
        .clear_next(clear_next),
        .through_next(through_next),
        .boost_next(boost_next),
        .hold_next(hold_next),
        .tune_select_next(tune_select_next),
        .band_next(band_next),
        .divider_next(divider_next),
        .pump_next(pump_code),
        .enable(enable),
        .clear(clear),
        .through(through),
        .boost(boost),
        .hold(hold),
        .tune_select(tune_select),
        .band(band_code),
        .divider(divider_code),
        .pump(pump_drive)
    );

    assign {tune_sel1, tune_sel0} = tune_select;
    assign {band3, band2, band1, band0} = band_code;
    assign {p2, p1, p0} = divider_code;
    assign {pump6, pump5, pump4, pump3, pump2, pump1, pump0} = pump_drive;

endmodule
