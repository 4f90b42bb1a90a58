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
    logic        tune_sel0;
    logic        tune_sel1;
    logic        band0;
    logic        band1;
    logic        band2;
    logic        band3;
    logic        p0;
    logic        p1;
    logic        p2;
    logic        pump0;
    logic        pump1;
    logic        pump2;
    logic        pump3;
    logic        pump4;
    logic        pump5;
    logic        pump6;

    logic [56:0] outputs;
    int          unknowns;
    int          samples;

    assign outputs = {read_data, locked, loss_of_lock, cal_fail, enable, clear, through, boost, hold, tune_sel0, tune_sel1, band0, band1, band2, band3, p0, p1, p2, pump0, pump1, pump2, pump3, pump4, pump5, pump6};

    nunta_logic dut (
        .ref_in(ref_in),
        .reset_n(reset_n),
        .write(write),
        .address(address),
        .write_data(write_data),
        .read_data(read_data),
        .locked(locked),
        .loss_of_lock(loss_of_lock),
        .cal_fail(cal_fail),
        .enable(enable),
        .clear(clear),
        .through(through),
        .boost(boost),
        .hold(hold),
        .tune_sel0(tune_sel0),
        .tune_sel1(tune_sel1),
        .band0(band0),
        .band1(band1),
        .band2(band2),
        .band3(band3),
        .p0(p0),
        .p1(p1),
        .p2(p2),
        .pump0(pump0),
        .pump1(pump1),
        .pump2(pump2),
        .pump3(pump3),
        .pump4(pump4),
        .pump5(pump5),
        .pump6(pump6),
        .div(div),
        .tdc0(tdc[0]),
        .tdc1(tdc[1]),
        .tdc2(tdc[2]),
        .tdc3(tdc[3]),
        .tdc4(tdc[4]),
        .tdc5(tdc[5]),
        .tdc6(tdc[6]),
        .tdc7(tdc[7]),
        .tdc8(tdc[8]),
        .tdc9(tdc[9]),
        .tdc10(tdc[10]),
        .tdc11(tdc[11]),
        .tdc12(tdc[12]),
        .tdc13(tdc[13]),
        .tdc14(tdc[14]),
        .tdc15(tdc[15]),
        .tdc16(tdc[16]),
        .tdc17(tdc[17]),
        .tdc18(tdc[18]),
        .tdc19(tdc[19]),
        .tdc20(tdc[20]),
        .tdc21(tdc[21]),
        .tdc22(tdc[22]),
        .tdc23(tdc[23]),
        .tdc24(tdc[24]),
        .tdc25(tdc[25]),
        .tdc26(tdc[26]),
        .tdc27(tdc[27]),
        .tdc28(tdc[28]),
        .tdc29(tdc[29]),
        .tdc30(tdc[30]),
        .tdc31(tdc[31]),
        .tdc32(tdc[32]),
        .tdc33(tdc[33]),
        .tdc34(tdc[34]),
        .tdc35(tdc[35]),
        .tdc36(tdc[36]),
        .tdc37(tdc[37]),
        .tdc38(tdc[38]),
        .tdc39(tdc[39]),
        .tdc40(tdc[40]),
        .tdc41(tdc[41]),
        .tdc42(tdc[42]),
        .tdc43(tdc[43]),
        .tdc44(tdc[44]),
        .tdc45(tdc[45]),
        .tdc46(tdc[46]),
        .tdc47(tdc[47]),
        .tdc_sign(tdc_sign)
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
