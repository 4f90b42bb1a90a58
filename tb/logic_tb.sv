`timescale 1ps / 1fs

module logic_tb;

    localparam int LOCK_LIMIT = 2500;
    localparam int K = 190;

    logic        ref_in;
    logic        div;
    logic [47:0] tdc;
    logic        tdc_sign;
    logic        reset_n;
    logic        write;
    logic [2:0]  address;
    logic [7:0]  write_data;
    logic [31:0] read_data;
    logic        locked;
    logic        loss_of_lock;
    logic        cal_fail;
    logic        enable;
    logic        clear;
    logic        through;
    logic        boost;
    logic        hold;
    logic [1:0]  tune_sel;
    logic [3:0]  band;
    logic [2:0]  p;
    logic [6:0]  pump;
    logic        stop_divider;

    loop_model model (
        .ref_in(ref_in),
        .div(div),
        .tdc(tdc),
        .tdc_sign(tdc_sign),
        .enable(enable),
        .clear(clear),
        .through(through),
        .boost(boost),
        .hold(hold),
        .tune_sel(tune_sel),
        .band(band),
        .p(p),
        .pump(pump),
        .stop_divider(stop_divider)
    );

    logic_pins #(.K(K)) dut (
        .ref_in(ref_in),
        .reset_n(reset_n),
        .write(write),
        .address(address),
        .write_data(write_data),
        .read_data(read_data),
        .locked(locked),
        .loss_of_lock(loss_of_lock),
        .cal_fail(cal_fail),
        .div(div),
        .tdc(tdc),
        .tdc_sign(tdc_sign),
        .enable(enable),
        .clear(clear),
        .through(through),
        .boost(boost),
        .hold(hold),
        .tune_sel(tune_sel),
        .band(band),
        .p(p),
        .pump(pump)
    );

    string  name;
    int     requested_ratio;
    int     errors;
    longint cycle;
    longint reset_cycle;
    longint lock_cycle;

    always @(posedge ref_in)
        cycle <= cycle + 1;

    // codes into the analog blocks move only on the falling reference edge
    realtime last_fall;
    int      early_changes;

    always @(negedge ref_in)
        last_fall = $realtime;

    always @(enable, clear, through, boost, hold, tune_sel, band, pump, p)
        if (reset_n === 1'b1 && $realtime != last_fall) begin
            early_changes++;
            if (early_changes == 1)
                $display("check failed at cycle %0d: an analog code changed off the falling edge", cycle);
        end

    task automatic check(input logic condition, input string what);
        if (condition !== 1'b1) begin
            errors++;
            $display("check failed at cycle %0d: %s", cycle, what);
        end
    endtask

    task automatic write_register(input logic [2:0] where, input logic [7:0] value);
        @(negedge ref_in);
        write = 1'b1;
        address = where;
        write_data = value;
        @(negedge ref_in);
        write = 1'b0;
    endtask

    task automatic read_register(input logic [2:0] where, output logic [31:0] value);
        @(negedge ref_in);
        address = where;
        @(negedge ref_in);
        value = read_data;
    endtask

    // frequency the loop would run at, for the checks
    function automatic real band_frequency(input int b, input real v);
        return model.oscillator(b, v);
    endfunction

    function automatic logic band_reaches(input int b, input real target);
        return band_frequency(b, 0.45) <= target && band_frequency(b, 1.25) >= target;
    endfunction

    // the band that a search at vtrim_mid may choose, b or b + 1 about the target
    function automatic logic band_brackets(input int b, input real target);
        int below;
        below = -1;
        for (int candidate = 0; candidate < 16; candidate++)
            if (band_frequency(candidate, model.vtrim_mid) <= target)
                below = candidate;
        return b == below || b == below + 1;
    endfunction

    function automatic int expected_code(input int b, input int ratio);
        real delta;
        delta = 256.0 * (band_frequency(b, model.vtrim_hi) - band_frequency(b, model.vtrim_lo))
                / (16.0 * 50.0e6);
        return $rtoi(K * ratio / delta);
    endfunction

    task automatic start(input int ratio);
        reset_n = 1'b0;
        stop_divider = 1'b0;
        write = 1'b0;
        address = 3'd0;
        write_data = 8'd0;
        repeat (4) @(posedge ref_in);
        // released between edges, so that no flop sees reset and its clock at once
        @(negedge ref_in);
        #1000 reset_n = 1'b1;
        reset_cycle = cycle;
        // monitor on, frequency and phase
        write_register(3'd3, 8'd3);
        if (ratio != 20)
            write_register(3'd0, 8'(ratio));
    endtask

    task automatic wait_lock(output logic reached);
        longint begin_cycle;
        begin_cycle = cycle;
        while (!locked && !cal_fail && cycle - begin_cycle < LOCK_LIMIT)
            @(posedge ref_in);
        reached = locked;
        lock_cycle = cycle;
    endtask

    task automatic judge_lock(input int ratio, input string label);
        logic [31:0] status;
        real target;
        real vctrl;
        int  trim;
        int  ideal;
        target = ratio * 50.0e6;
        read_register(3'd4, status);
        trim = status[18:12];
        ideal = expected_code(band, ratio);
        vctrl = model.v2;
        $display("%s ratio=%0d band=%0d trim_code=%0d expected_code=%0d vctrl=%.3f", label, ratio, band, trim, ideal, vctrl);
        check(locked, {label, ": locked"});
        check(!cal_fail, {label, ": cal_fail clear"});
        check(band_reaches(band, target), {label, ": band reaches the target"});
        check(band_brackets(band, target), {label, ": band next to the target at vtrim_mid"});
        check(vctrl > 0.45 && vctrl < 1.25, {label, ": vctrl inside the control window"});
        check(trim >= ideal - 2 && trim <= ideal + 2 && trim > 1 && trim < 127, {label, ": trim code"});
        check($abs(band_frequency(band, vctrl) / target - 1.0) < 1.0e-3, {label, ": frequency within 0.1%"});
        check(pump == trim, {label, ": pump code driven"});
    endtask

    task automatic hold_lock(input int cycles, input string label);
        repeat (cycles) begin
            @(posedge ref_in);
            if (!locked || loss_of_lock) begin
                check(1'b0, {label, ": lock held"});
                break;
            end
        end
    endtask

    task automatic cold(input int ratio);
        logic reached;
        logic [31:0] status;
        start(ratio);
        wait_lock(reached);
        check(reached, "locked within the cycle limit");
        read_register(3'd4, status);
        if (reached)
            $display("lock_time_us = %.2f", (lock_cycle - reset_cycle) * 0.02);
        $display("band = %0d", band);
        $display("trim_code = %0d", status[18:12]);
        $display("cal_fail = %0d", cal_fail);
    endtask

    task automatic run_cold(input int ratio);
        logic [31:0] monitor;
        cold(ratio);
        if (locked) begin
            judge_lock(ratio, "cold");
            check((lock_cycle - reset_cycle) * 0.02 < 25.0, "lock within 25 us");
            hold_lock(2100, "after lock");
            read_register(3'd5, monitor);
            $display("frequency_error = %0d phase_mean_quarter_codes = %0d", $signed(monitor[11:0]), $signed(monitor[21:12]));
            check($signed(monitor[11:0]) >= -1 && $signed(monitor[11:0]) <= 1, "frequency error in lock");
            check(!loss_of_lock, "no loss of lock");
        end
    endtask

    task automatic run_rewrite();
        logic reached;
        longint write_cycle;
        cold(20);
        judge_lock(20, "first");
        hold_lock(100, "before the write");
        write_register(3'd0, 8'd24);
        write_cycle = cycle;
        repeat (3) @(posedge ref_in);
        check(!locked, "locked cleared by the write");
        wait_lock(reached);
        check(reached, "locked again after the write");
        $display("relock_time_us = %.2f", (lock_cycle - write_cycle) * 0.02);
        if (reached) begin
            judge_lock(24, "rewrite");
            hold_lock(200, "after relock");
        end
    endtask

    task automatic run_boundary();
        cold(20);
        check(band == 4'd7 || band == 4'd8, "band 7 or 8 at the boundary");
        if (locked) begin
            judge_lock(20, "boundary");
            hold_lock(200, "after lock");
        end
    endtask

    task automatic run_unreachable();
        longint begin_cycle;
        logic [31:0] status;
        start(24);
        begin_cycle = cycle;
        while (!cal_fail && cycle - begin_cycle < LOCK_LIMIT) begin
            @(posedge ref_in);
            check(!locked, "never locked");
        end
        $display("cal_fail_time_us = %.2f", (cycle - reset_cycle) * 0.02);
        check(cal_fail, "cal_fail set");
        read_register(3'd4, status);
        check(status[2], "cal_fail in status");
        repeat (200) @(posedge ref_in);
        check(cal_fail && !locked, "cal_fail held");
        $display("cal_fail = %0d", cal_fail);
    endtask

    task automatic run_stopped();
        longint stop_cycle;
        logic [31:0] monitor;
        cold(20);
        if (!locked) begin
            check(1'b0, "locked before the stop");
            return;
        end
        hold_lock(100, "before the stop");
        @(posedge ref_in);
        stop_divider = 1'b1;
        stop_cycle = cycle;
        while (!loss_of_lock && cycle - stop_cycle < 64)
            @(posedge ref_in);
        $display("loss_of_lock_cycles = %0d", cycle - stop_cycle);
        check(loss_of_lock, "loss_of_lock within 64 cycles");
        check(cycle - stop_cycle <= 12, "loss_of_lock within 12 cycles");
        @(posedge ref_in);
        check(!locked, "locked cleared");
        // one whole monitor window with the clock stopped
        repeat (2100) begin
            @(posedge ref_in);
            check(!locked, "stays unlocked");
        end
        check(loss_of_lock, "loss_of_lock sticky");
        read_register(3'd5, monitor);
        $display("frequency_error = %0d", $signed(monitor[11:0]));
        check($signed(monitor[11:0]) == -1024, "stopped clock reads -1024");
    endtask

    task automatic run_bad_writes();
        logic [31:0] value;
        cold(20);
        check(locked, "locked before the writes");
        write_register(3'd0, 8'd21);
        read_register(3'd4, value);
        check(value[3], "odd N sets bad_write");
        read_register(3'd0, value);
        check(value[4:0] == 5'd20, "odd N refused");
        write_register(3'd4, 8'h08);
        read_register(3'd4, value);
        check(!value[3], "bad_write cleared");
        write_register(3'd0, 8'd26);
        read_register(3'd4, value);
        check(value[3], "N 26 sets bad_write");
        write_register(3'd4, 8'h08);
        write_register(3'd0, 8'd14);
        read_register(3'd4, value);
        check(value[3], "N 14 sets bad_write");
        read_register(3'd0, value);
        check(value[4:0] == 5'd20, "N out of range refused");
        write_register(3'd4, 8'h08);
        write_register(3'd2, 8'h80);
        read_register(3'd4, value);
        check(value[3], "pump code 0 sets bad_write");
        read_register(3'd2, value);
        check(value[7:0] == 8'h00, "pump code 0 refused");
        check(locked, "refused writes leave lock");
        check(!loss_of_lock, "no loss of lock");
    endtask

    task automatic run_overrides();
        logic reached;
        cold(20);
        write_register(3'd1, 8'h18);
        write_register(3'd2, 8'h80 | 8'd40);
        repeat (3) @(posedge ref_in);
        check(!locked, "override write clears locked");
        wait_lock(reached);
        check(reached, "locked with both overrides");
        check(band == 4'd8 && pump == 7'd40, "override codes driven");
        if (reached)
            hold_lock(200, "after lock");
    endtask

    initial begin
        errors = 0;
        early_changes = 0;
        last_fall = 0;
        cycle = 0;
        reset_n = 1'b0;
        stop_divider = 1'b0;
        write = 1'b0;
        address = '0;
        write_data = '0;
        if (!$value$plusargs("case=%s", name)) begin
            $display("logic_tb: no +case=NAME");
            $fatal(1);
        end
        if (name == "cold") begin
            if (!$value$plusargs("ratio=%d", requested_ratio)) begin
                $display("logic_tb: no +ratio=N");
                $fatal(1);
            end
            cold(requested_ratio);
            $display("locked = %0d", locked);
        end
        else if (name == "cold16") run_cold(16);
        else if (name == "cold20") run_cold(20);
        else if (name == "cold24") run_cold(24);
        else if (name == "rewrite") run_rewrite();
        else if (name == "boundary") run_boundary();
        else if (name == "unreachable") run_unreachable();
        else if (name == "stopped") run_stopped();
        else if (name == "bad_writes") run_bad_writes();
        else if (name == "overrides") run_overrides();
        else begin
            $display("logic_tb: unknown case %s", name);
            $fatal(1);
        end
        errors += early_changes;
        $display("case %s %s errors=%0d cycles=%0d", name, errors == 0 ? "PASS" : "FAIL", errors, cycle);
        $finish;
    end

endmodule
