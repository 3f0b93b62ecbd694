`timescale 1ps/1ps

module intvtc_model_bench;

    localparam real period_ps = 10000.0;
    localparam real vref_v = 0.25;

    real vinp = vref_v;
    real vinn = vref_v;
    real vin_mv = 0.0;
    logic clk = 1'b0;
    logic [1:0] tmode = 2'b00;
    logic [4:0] trim = 5'd16;
    wire [62:0] code;
    wire first;

    integer conversions = 14;
    integer cycles = 0;
    integer record = 0;
    real amplitude_mv = 150.0;
    real phase = 0.3;
    integer output_file;
    string output_name = "model.dat";
    real edge_ps;

    intvtc_model `ifdef MODEL_PARAMETERS #(`MODEL_PARAMETERS) `endif dut (
        .vinp(vinp), .vinn(vinn), .frcp(vref_v), .frcn(vref_v),
        .tmode(tmode), .trim(trim), .clk(clk), .code(code), .first(first)
    );

    // 100 MHz, first rising edge at 1 ns
    initial begin
        #1000;
        forever begin
            clk = 1'b1;
            #(period_ps / 2.0);
            clk = 1'b0;
            #(period_ps / 2.0);
        end
    end

    function automatic integer ones(input logic [62:0] bits);
        integer count = 0;
        for (int k = 0; k < 63; k++)
            count += bits[k];
        return count;
    endfunction

    // staircase: conversion 0 at zero, then the chain bench's 12 levels over +-140 mV
    function automatic real staircase(input integer conversion);
        if (conversion < 1 || conversion > 12)
            return 0.0;
        return -140.0 + (conversion - 1) * 280.0 / 11.0;
    endfunction

    // the sine runs a whole number of cycles in record conversions and is followed continuously
    initial begin
        void'($value$plusargs("conversions=%d", conversions));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("record=%d", record));
        if (record == 0)
            record = conversions;
        void'($value$plusargs("amplitude_mv=%f", amplitude_mv));
        void'($value$plusargs("out=%s", output_name));
        forever begin
            if (cycles > 0)
                vin_mv = amplitude_mv * $sin(2.0 * 3.14159265358979 * cycles * ($realtime - 1000.0)
                                             / (record * period_ps) + phase);
            else
                vin_mv = staircase($rtoi(($realtime - 500.0) / period_ps));
            vinp = vref_v + vin_mv / 2000.0;
            vinn = vref_v - vin_mv / 2000.0;
            #5;
        end
    end

    // conversion k starts at edge k and is read at edge k + 1
    initial begin
        real started_mv;
        output_file = $fopen(output_name, "w");
        $fdisplay(output_file, "# conversion vin_mv code first");
        @(posedge clk);
        for (int conversion = 0; conversion < conversions + 1; conversion++) begin
            started_mv = vin_mv;
            @(posedge clk);
            $fdisplay(output_file, "%0d %.6f %0d %0d", conversion, started_mv, ones(code), first);
        end
        $fclose(output_file);
        $display("late_conversions = %0d", dut.late_conversions);
        $finish;
    end

endmodule
