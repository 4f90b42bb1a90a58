`timescale 1ps / 1fs

module loop_model #(
    parameter real STEP = 100.0
) (
    output logic        ref_in,
    output logic        div,
    output logic [47:0] tdc,
    output logic        tdc_sign,
    input  logic        enable,
    input  logic        clear,
    input  logic        through,
    input  logic        boost,
    input  logic        hold,
    input  logic [1:0]  tune_sel,
    input  logic [3:0]  band,
    input  logic [2:0]  p,
    input  logic [6:0]  pump,
    input  logic        stop_divider
);

    // pump reset overlap that carries pump_offset, from the budget's 0.5 ns reset
    localparam real RESET_WIDTH = 0.5e-9;
    localparam real WINDOW_LOW = 0.45;
    localparam real WINDOW_HIGH = 1.25;

    // parameter file
    string corner;
    real temperature;
    real reference_period;
    real ta_gain;
    real ta_range_late;
    real ta_range_early;
    real ta_delay;
    real divider_delay;
    real reset_pulse;
    real tdc_tap;
    real tdc_taps;
    real pump_unit;
    real pump_boost;
    real pump_offset;
    real filter_r;
    real filter_c1;
    real filter_c2;
    real vtrim_lo;
    real vtrim_mid;
    real vtrim_hi;
    real hold_tau;
    real bias_start;
    real tune_v0;
    real divider_min;
    real band_f0 [16];
    real band_k1 [16];
    real band_k2 [16];
    real band_k3 [16];

    // loop state
    real dt;
    real now;
    real enable_time;
    logic bias_on;
    real v1;
    real v2;
    real vtune;
    real frequency;
    real cycles;
    int  ratio_now;
    logic up_open;
    logic down_open;
    real up_from;
    real up_to;
    real down_from;
    real down_to;
    real charge;
    real last_error;
    int  last_code;
    int  pairs;
    longint step_index;
    int  steps_per_period;

    function automatic real read_number(input string name, input string text);
        real number;
        string rest;
        if ($sscanf(text, "%g%s", number, rest) != 1) begin
            $display("loop_model: %s has no number: %s", name, text);
            $fatal(1);
        end
        return number;
    endfunction

    task automatic read_parameters(input string path);
        int file;
        string line;
        string name;
        string text;
        string field;
        int fields;
        logic [23:0] named_seen;
        logic [63:0] band_seen;
        int band_index;
        int split;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("loop_model: cannot open %s", path);
            $fatal(1);
        end
        named_seen = '0;
        band_seen = '0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            fields = $sscanf(line, "%s %s", name, text);
            if (fields <= 0 || name.len() == 0 || name.substr(0, 0) == "#")
                continue;
            if (fields != 2) begin
                $display("loop_model: line without a value: %s", line);
                $fatal(1);
            end
            if (name.len() > 5 && name.substr(0, 4) == "band_") begin
                split = 5;
                while (split < name.len() && name.substr(split, split) != "_")
                    split++;
                if ($sscanf(name.substr(5, split - 1), "%d", band_index) != 1 || band_index < 0 || band_index > 15
                    || split >= name.len() - 1) begin
                    $display("loop_model: unknown name %s", name);
                    $fatal(1);
                end
                field = name.substr(split + 1, name.len() - 1);
                if (field == "f0") begin band_f0[band_index] = read_number(name, text); band_seen[4 * band_index + 0] = 1'b1; end
                else if (field == "k1") begin band_k1[band_index] = read_number(name, text); band_seen[4 * band_index + 1] = 1'b1; end
                else if (field == "k2") begin band_k2[band_index] = read_number(name, text); band_seen[4 * band_index + 2] = 1'b1; end
                else if (field == "k3") begin band_k3[band_index] = read_number(name, text); band_seen[4 * band_index + 3] = 1'b1; end
                else begin
                    $display("loop_model: unknown name %s", name);
                    $fatal(1);
                end
            end else begin
                if (name == "corner") begin corner = text; named_seen[0] = 1'b1; end
                else if (name == "temperature") begin temperature = read_number(name, text); named_seen[1] = 1'b1; end
                else if (name == "reference_period") begin reference_period = read_number(name, text); named_seen[2] = 1'b1; end
                else if (name == "ta_gain") begin ta_gain = read_number(name, text); named_seen[3] = 1'b1; end
                else if (name == "ta_range_late") begin ta_range_late = read_number(name, text); named_seen[4] = 1'b1; end
                else if (name == "ta_range_early") begin ta_range_early = read_number(name, text); named_seen[20] = 1'b1; end
                else if (name == "ta_delay") begin ta_delay = read_number(name, text); named_seen[21] = 1'b1; end
                else if (name == "divider_delay") begin divider_delay = read_number(name, text); named_seen[22] = 1'b1; end
                else if (name == "reset_pulse") begin reset_pulse = read_number(name, text); named_seen[23] = 1'b1; end
                else if (name == "tdc_tap") begin tdc_tap = read_number(name, text); named_seen[5] = 1'b1; end
                else if (name == "tdc_taps") begin tdc_taps = read_number(name, text); named_seen[6] = 1'b1; end
                else if (name == "pump_unit") begin pump_unit = read_number(name, text); named_seen[7] = 1'b1; end
                else if (name == "pump_boost") begin pump_boost = read_number(name, text); named_seen[8] = 1'b1; end
                else if (name == "pump_offset") begin pump_offset = read_number(name, text); named_seen[9] = 1'b1; end
                else if (name == "filter_r") begin filter_r = read_number(name, text); named_seen[10] = 1'b1; end
                else if (name == "filter_c1") begin filter_c1 = read_number(name, text); named_seen[11] = 1'b1; end
                else if (name == "filter_c2") begin filter_c2 = read_number(name, text); named_seen[12] = 1'b1; end
                else if (name == "vtrim_lo") begin vtrim_lo = read_number(name, text); named_seen[13] = 1'b1; end
                else if (name == "vtrim_mid") begin vtrim_mid = read_number(name, text); named_seen[14] = 1'b1; end
                else if (name == "vtrim_hi") begin vtrim_hi = read_number(name, text); named_seen[15] = 1'b1; end
                else if (name == "hold_tau") begin hold_tau = read_number(name, text); named_seen[16] = 1'b1; end
                else if (name == "bias_start") begin bias_start = read_number(name, text); named_seen[17] = 1'b1; end
                else if (name == "tune_v0") begin tune_v0 = read_number(name, text); named_seen[18] = 1'b1; end
                else if (name == "divider_min") begin divider_min = read_number(name, text); named_seen[19] = 1'b1; end
                else begin
                    $display("loop_model: unknown name %s", name);
                    $fatal(1);
                end
            end
        end
        $fclose(file);
        if (named_seen != '1 || band_seen != '1) begin
            $display("loop_model: names missing in %s (%b %b)", path, named_seen, band_seen);
            $fatal(1);
        end
        // the delays are read and checked, and the cycle model does not apply them
        if (ta_delay < 0.0 || divider_delay < 0.0 || reset_pulse <= 0.0) begin
            $display("loop_model: negative delay or no reset pulse in %s", path);
            $fatal(1);
        end
        if (tdc_taps != 48.0 || divider_min != 16.0) begin
            $display("loop_model: the logic needs 48 taps and a divider from 16");
            $fatal(1);
        end
    endtask

    // tuning fit, held linear beyond its window
    function automatic real fit(input int b, input real v);
        real d;
        d = v - tune_v0;
        return band_f0[b] + band_k1[b] * d + band_k2[b] * d * d + band_k3[b] * d * d * d;
    endfunction

    function automatic real fit_slope(input int b, input real v);
        real d;
        d = v - tune_v0;
        return band_k1[b] + 2.0 * band_k2[b] * d + 3.0 * band_k3[b] * d * d;
    endfunction

    function automatic real oscillator(input int b, input real v);
        real f;
        if (v < WINDOW_LOW)
            f = fit(b, WINDOW_LOW) + fit_slope(b, WINDOW_LOW) * (v - WINDOW_LOW);
        else if (v > WINDOW_HIGH)
            f = fit(b, WINDOW_HIGH) + fit_slope(b, WINDOW_HIGH) * (v - WINDOW_HIGH);
        else
            f = fit(b, v);
        return f > 1.0e6 ? f : 1.0e6;
    endfunction

    // time amplifier, unity slope beyond its range
    function automatic real amplified(input real lead, input logic divided_late);
        real range;
        if (through)
            return lead;
        range = divided_late ? ta_range_late : ta_range_early;
        if (lead <= range)
            return ta_gain * lead;
        return ta_gain * range + (lead - range);
    endfunction

    function automatic real overlap(input real from, input real to, input real start, input real stop);
        real low;
        real high;
        low = from > start ? from : start;
        high = to < stop ? to : stop;
        return high > low ? high - low : 0.0;
    endfunction

    task automatic show_code(input real lead_out, input logic reference_first, input real at);
        int taps;
        logic [47:0] thermometer;
        taps = $rtoi(lead_out / tdc_tap);
        if (taps > 48)
            taps = 48;
        thermometer = taps == 0 ? 48'd0 : ({48{1'b1}} >> (48 - taps));
        last_code = reference_first ? taps : -taps;
        last_error = reference_first ? lead_out : -lead_out;
        pairs++;
        // as the transistor tdc reads: even taps 0 once passed
        tdc <= #((at - now) * 1.0e12) thermometer ^ 48'h5555_5555_5555;
        tdc_sign <= #((at - now) * 1.0e12) reference_first;
    endtask

    // pairing of edges as the detector sees them
    task automatic reference_edge(input real at);
        real lead;
        real lead_out;
        if (down_open) begin
            lead = at - down_from;
            lead_out = amplified(lead, 1'b0);
            down_open = 1'b0;
            down_to = at + lead_out - lead;
            show_code(lead_out, 1'b0, down_to);
            offset_charge();
        end else if (!up_open) begin
            up_open = 1'b1;
            up_from = at;
            up_to = 1.0;
        end
    endtask

    task automatic divided_edge(input real at);
        real lead;
        real lead_out;
        if (up_open) begin
            lead = at - up_from;
            lead_out = amplified(lead, 1'b1);
            up_open = 1'b0;
            up_to = at + lead_out - lead;
            show_code(lead_out, 1'b1, up_to);
            offset_charge();
        end else if (!down_open) begin
            down_open = 1'b1;
            down_from = at;
            down_to = 1.0;
        end
    endtask

    task automatic offset_charge();
        charge += pump_offset * RESET_WIDTH;
    endtask

    // filter with the current held over one step, exact
    task automatic integrate(input real current);
        real series;
        real tau;
        real difference;
        real settled;
        real total;
        series = filter_c1 * filter_c2 / (filter_c1 + filter_c2);
        tau = filter_r * series;
        total = filter_c1 * v1 + filter_c2 * v2 + current * dt;
        settled = current * filter_r * series / filter_c2;
        difference = settled + (v2 - v1 - settled) * $exp(-dt / tau);
        v1 = (total - filter_c2 * difference) / (filter_c1 + filter_c2);
        v2 = v1 + difference;
    endtask

    initial begin
        string path;
        real current;
        real pump_current;
        real edge_time;
        real excess;
        real step_ps;
        if (!$value$plusargs("params=%s", path)) begin
            $display("loop_model: no +params=FILE");
            $fatal(1);
        end
        read_parameters(path);
        step_ps = STEP;
        if ($value$plusargs("step_ps=%f", step_ps))
            $display("loop_model: step %.1f ps", step_ps);
        steps_per_period = $rtoi(reference_period * 1.0e12 / step_ps + 0.5);
        dt = reference_period / steps_per_period;
        now = 0.0;
        enable_time = -1.0;
        bias_on = 1'b0;
        v1 = 0.0;
        v2 = 0.0;
        cycles = 0.0;
        ratio_now = 16;
        up_open = 1'b0;
        down_open = 1'b0;
        up_to = -1.0;
        down_to = -1.0;
        last_code = 0;
        last_error = 0.0;
        pairs = 0;
        ref_in = 1'b0;
        div = 1'b0;
        tdc = 48'h5555_5555_5555;
        tdc_sign = 1'b0;
        step_index = 0;

        forever begin
            now = step_index * dt;
            charge = 0.0;

            // bias start from zero current
            if (enable !== 1'b1)
                enable_time = -1.0;
            else if (enable_time < 0.0)
                enable_time = now;
            bias_on = enable_time >= 0.0 && now - enable_time >= bias_start;

            case (tune_sel)
                2'b00: vtune = v2;
                2'b01: vtune = bias_on ? vtrim_lo : 0.0;
                2'b10: vtune = bias_on ? vtrim_mid : 0.0;
                default: vtune = bias_on ? vtrim_hi : 0.0;
            endcase
            frequency = bias_on ? oscillator(band, vtune) : 0.0;

            // reference
            if (step_index % steps_per_period == 0) begin
                ref_in = 1'b1;
                reference_edge(now);
            end else if (step_index % steps_per_period == steps_per_period / 2) begin
                ref_in = 1'b0;
            end

            // oscillator and divider
            if (stop_divider === 1'b1) begin
                cycles = 0.0;
            end else begin
                cycles += frequency * dt;
                if (cycles >= ratio_now) begin
                    excess = cycles - ratio_now;
                    edge_time = now + dt - excess / frequency;
                    div <= #((edge_time - now) * 1.0e12) 1'b1;
                    div <= #((edge_time - now + 0.5 * ratio_now / frequency) * 1.0e12) 1'b0;
                    divided_edge(edge_time);
                    cycles = excess;
                    ratio_now = 2 * (8 + p);
                end
            end

            // pump, stopped by clear
            if (clear === 1'b1 || !bias_on) begin
                up_open = 1'b0;
                down_open = 1'b0;
                up_to = now;
                down_to = now;
                charge = 0.0;
            end else begin
                pump_current = pump_unit * pump * (boost ? pump_boost : 1.0);
                charge += pump_current * overlap(up_from, up_open ? now + dt : up_to, now, now + dt);
                charge -= pump_current * overlap(down_from, down_open ? now + dt : down_to, now, now + dt);
            end

            // filter, or the hold buffer pulling both plates to vtrim_mid
            if (hold === 1'b1 && bias_on) begin
                v1 = vtrim_mid + (v1 - vtrim_mid) * $exp(-dt / hold_tau);
                v2 = vtrim_mid + (v2 - vtrim_mid) * $exp(-dt / hold_tau);
            end else begin
                integrate(charge / dt);
            end

            step_index++;
            #(dt * 1.0e12);
        end
    end

endmodule
