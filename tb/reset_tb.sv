`timescale 1ns / 1ps

// Every output must be known from the first moment of reset, with no clock
// running, and stay known once reset is released with the divided clock still
// stopped.
module reset_tb;

    logic        ref_in;
    logic        reset_n;
    logic        write;
    logic [2:0]  address;
    logic [7:0]  write_data;
    logic        div;
    logic [47:0] tdc;
    logic        tdc_sign;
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

    logic [56:0] outputs;
    int          unknowns;
    int          samples;

    assign outputs = {read_data, locked, loss_of_lock, cal_fail, enable, clear, through, boost, hold, tune_sel, band, p, pump};

    logic_pins dut (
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

    task automatic sample(input string when);
        samples++;
        for (int index = 0; index < $bits(outputs); index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
                unknowns++;
                $display("unknown output bit %0d %s", index, when);
            end
    endtask

    initial begin
        unknowns = 0;
        samples = 0;
        ref_in = 1'b0;
        div = 1'b0;
        tdc = '0;
        tdc_sign = 1'b0;
        write = 1'b0;
        address = '0;
        write_data = '0;
        reset_n = 1'b1;
        #1 reset_n = 1'b0;
        #1 sample("in reset before any clock");

        // clocks in reset
        repeat (8) begin
            #10 ref_in = 1'b1;
            #1 sample("in reset, high");
            #9 ref_in = 1'b0;
            #1 sample("in reset, low");
        end

        // released, divided clock stopped, register reads of every address
        #5 reset_n = 1'b1;
        for (int cycle = 0; cycle < 400; cycle++) begin
            address = 3'(cycle);
            #5 ref_in = 1'b1;
            #1 sample("after reset, high");
            #9 ref_in = 1'b0;
            #1 sample("after reset, low");
            #4;
        end

        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
