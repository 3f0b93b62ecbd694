`timescale 1ps/1ps

module fsm_tb;

    localparam int VOTES = 3;
    localparam int PERIOD = 10000;
    localparam int COUNT = 15;
    localparam real VREF = 0.25;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic first;
    logic search_first;
    logic sdo;
    logic done;
    logic [1:0] search_tmode;
    logic [4:0] search_trim;
    logic [62:0] code;

    // the bench takes the channel's trim pins for its own sweeps
    logic bench_drives = 1'b0;
    logic [1:0] bench_tmode = 2'b00;
    logic [4:0] bench_trim = 5'd16;
    logic [1:0] tmode;
    logic [4:0] trim;
    real vinp = VREF;
    real vinn = VREF;
    real frcp = VREF;
    real frcn = VREF;

    integer failures = 0;
    integer reset_unknowns = 0;
    real step_mv;
    real noise_mv;
    real tolerance_mv;
    real worst_null_mv = 0.0;

    assign tmode = bench_drives ? bench_tmode : search_tmode;
    assign trim = bench_drives ? bench_trim : search_trim;

    // the flow's netlist has its parameter built in
`ifdef NETLIST
    trim_search dut (
`else
    trim_search #(.VOTES(VOTES)) dut (
`endif
        .clk(clk), .rst_n(rst_n), .start(start), .first(search_first),
        .tmode(search_tmode), .trim(search_trim), .sdo(sdo), .done(done)
    );

    intvtc_model channel (
        .vinp(vinp), .vinn(vinn), .frcp(frcp), .frcn(frcn),
        .tmode(tmode), .trim(trim), .clk(clk), .code(code), .first(first)
    );

    always #(PERIOD / 2) clk = ~clk;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0t ps: %s", $time, message);
    endtask

    task automatic count_unknowns(input string when);
        integer unknown;
        unknown = $countbits({search_tmode, search_trim, sdo, done}, 1'bx, 1'bz);
        if (unknown > 0) begin
            $display("FAIL: %0d output bits unknown %s", unknown, when);
        end
        reset_unknowns += unknown;
    endtask

    task automatic set_input(input real vin_mv);
        @(negedge clk);
        vinp = VREF + vin_mv / 2000.0;
        vinn = VREF - vin_mv / 2000.0;
    endtask

    // conversions with core P first, out of COUNT, the first after a change skipped
    task automatic p_first_count(input logic [1:0] mode, input logic [4:0] value,
                                 input real vin_mv, input logic drive, output integer ones);
        @(negedge clk);
        bench_drives = drive;
        bench_tmode = mode;
        bench_trim = value;
        vinp = VREF + vin_mv / 2000.0;
        vinn = VREF - vin_mv / 2000.0;
        @(posedge clk);
        @(posedge clk);
        ones = 0;
        repeat (COUNT) begin
            @(posedge clk);
            ones += first === 1'b1;
            if (first !== 1'b0 && first !== 1'b1) begin
                fail("first from the model is unknown");
            end
        end
    endtask

    // normal-mode input at which core P fires first in half of the conversions
    task automatic null_input(input logic [4:0] value, input logic drive, input real span_mv,
                              input integer halvings, output real null_mv);
        real low;
        real high;
        real middle;
        integer ones;
        low = -span_mv;
        high = span_mv;
        repeat (halvings) begin
            middle = (low + high) / 2.0;
            p_first_count(2'b00, value, middle, drive, ones);
            if (2 * ones > COUNT) begin
                low = middle;
            end else begin
                high = middle;
            end
        end
        null_mv = (low + high) / 2.0;
        set_input(0.0);
    endtask

    // The conversion that starts with a new code reaches the search as x, so a
    // count that takes it turns the trim pins unknown. Every trial code in short
    // mode must also dwell exactly VOTES + 2 cycles.
    integer dwell = 0;
    logic changed = 1'b0;
    logic [6:0] pins_before = 7'b0;

    assign search_first = changed ? 1'bx : first;

    always @(posedge clk) begin
        #1;
        changed = !bench_drives && {search_tmode, search_trim} !== pins_before;
        if (!bench_drives && rst_n) begin
            if (changed) begin
                if (pins_before[6:5] == 2'b01 && dwell != VOTES + 2) begin
                    fail($sformatf("trial code %0d held %0d cycles, %0d expected",
                                   pins_before[4:0], dwell, VOTES + 2));
                end
                dwell = 1;
            end else begin
                dwell++;
            end
        end else begin
            dwell = 0;
        end
        pins_before = {search_tmode, search_trim};
    end

    task automatic pulse_start;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
    endtask

    // run a search, read the word on sdo, return the code on the trim pins
    task automatic search(output integer found);
        integer cycles;
        logic [4:0] word;
        bench_drives = 1'b0;
        set_input(0.0);
        pulse_start();
        cycles = 0;
        do begin
            @(posedge clk);
            cycles++;
        end while (done !== 1'b1 && cycles < 20 * (VOTES + 2));
        if (done !== 1'b1) begin
            fail("done not raised");
            found = -1;
            return;
        end
        if ($isunknown(search_trim)) begin
            fail($sformatf("trim pins %b after the search", search_trim));
            found = -1;
            return;
        end
        found = search_trim;
        if (search_tmode !== 2'b00) begin
            fail($sformatf("tmode %b after the search, 00 expected", search_tmode));
        end
        word[4] = sdo;
        for (int index = 3; index >= 0; index--) begin
            @(posedge clk);
            word[index] = sdo;
        end
        if (word !== search_trim) begin
            fail($sformatf("word %b on sdo, trim pins %b", word, search_trim));
        end
        @(posedge clk);
        if (sdo !== 1'b0 || done !== 1'b1) begin
            fail("sdo not low or done not held after the word");
        end
    endtask

    // offset at which each code turns core N first in short mode, and the sense of that
    real threshold_mv [32];
    real sense;

    task automatic measure_thresholds;
        real low;
        real high;
        real middle;
        real saved;
        integer ones_low;
        integer ones_high;
        saved = channel.offset_mv;
        for (int value = 0; value < 32; value++) begin
            low = -80.0;
            high = 80.0;
            channel.offset_mv = low;
            p_first_count(2'b01, value[4:0], 0.0, 1'b1, ones_low);
            repeat (16) begin
                middle = (low + high) / 2.0;
                channel.offset_mv = middle;
                p_first_count(2'b01, value[4:0], 0.0, 1'b1, ones_high);
                if ((2 * ones_high > COUNT) == (2 * ones_low > COUNT)) begin
                    low = middle;
                end else begin
                    high = middle;
                end
            end
            threshold_mv[value] = (low + high) / 2.0;
        end
        channel.offset_mv = threshold_mv[16] + 3.0 * step_mv;
        p_first_count(2'b01, 5'd16, 0.0, 1'b1, ones_high);
        channel.offset_mv = threshold_mv[16] - 3.0 * step_mv;
        p_first_count(2'b01, 5'd16, 0.0, 1'b1, ones_low);
        if (ones_high == 0 && ones_low == COUNT) begin
            sense = 1.0;
        end else if (ones_high == COUNT && ones_low == 0) begin
            sense = -1.0;
        end else begin
            fail($sformatf("core N first at code 16 does not follow the offset (%0d and %0d of %0d)",
                           ones_high, ones_low, COUNT));
            sense = 1.0;
        end
        for (int value = 1; value < 32; value++) begin
            if (sense * (threshold_mv[value] - threshold_mv[value - 1]) >= 0.0) begin
                fail($sformatf("threshold of code %0d (%.3f mV) not beyond code %0d's (%.3f mV)",
                               value, threshold_mv[value], value - 1, threshold_mv[value - 1]));
            end
        end
        channel.offset_mv = saved;
        bench_drives = 1'b0;
    endtask

    // lowest code with first = 0 in short mode, with the noise margin either way
    task automatic expected_codes(input real offset_mv, output integer all_n, output integer any_n);
        real margin_mv;
        margin_mv = 3.0 * noise_mv + 0.05;
        all_n = 32;
        any_n = 32;
        for (int value = 31; value >= 0; value--) begin
            if (sense * (offset_mv - threshold_mv[value]) > margin_mv) begin
                all_n = value;
            end
            if (sense * (offset_mv - threshold_mv[value]) > -margin_mv) begin
                any_n = value;
            end
        end
    endtask

    task automatic check_offset(input real offset_mv);
        integer all_n;
        integer any_n;
        integer found;
        real null_mv;
        channel.offset_mv = offset_mv;
        expected_codes(offset_mv, all_n, any_n);
        search(found);
        if (found < 0) begin
            return;
        end
        if (found < any_n && !(any_n == 32 && found == 31)) begin
            fail($sformatf("offset %.2f mV: code %0d, lowest code with any N-first answer %0d",
                           offset_mv, found, any_n));
        end
        if (found > (all_n > 31 ? 31 : all_n)) begin
            fail($sformatf("offset %.2f mV: code %0d, lowest code with every answer N-first %0d",
                           offset_mv, found, all_n));
        end
        if ((offset_mv > 17.0 * step_mv || offset_mv < -17.0 * step_mv) && found != 0 && found != 31) begin
            fail($sformatf("offset %.2f mV beyond the span: code %0d, 0 or 31 expected", offset_mv, found));
        end
        if (offset_mv > -15.0 * step_mv && offset_mv < 15.0 * step_mv) begin
            null_input(5'b0, 1'b0, 8.0 * step_mv, 12, null_mv);
            if (null_mv < -tolerance_mv || null_mv > tolerance_mv) begin
                fail($sformatf("offset %.2f mV: code %0d leaves %.2f mV in normal mode",
                               offset_mv, found, null_mv));
            end
            if ((null_mv < 0 ? -null_mv : null_mv) > worst_null_mv) begin
                worst_null_mv = null_mv < 0 ? -null_mv : null_mv;
            end
            $display("offset_mv %7.2f code %2d expected %2d to %2d remaining_mv %6.2f",
                     offset_mv, found, any_n, all_n, null_mv);
        end else begin
            $display("offset_mv %7.2f code %2d expected %2d to %2d", offset_mv, found, any_n, all_n);
        end
    endtask

    initial begin
        real null_low;
        real null_high;
        integer found;

        // asynchronous reset before any clock edge
        #1000 rst_n = 1'b0;
        #1000 count_unknowns("in reset, before a clock edge");
        @(negedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        count_unknowns("three cycles after reset");
        if (search_tmode !== 2'b00 || search_trim !== 5'd16 || done !== 1'b0 || sdo !== 1'b0) begin
            fail("outputs after reset differ from 00, 16, 0, 0");
        end

        // trim step from the untrimmed nulls at both ends
        channel.offset_mv = 0.0;
        null_input(5'd0, 1'b1, 80.0, 16, null_low);
        null_input(5'd31, 1'b1, 80.0, 16, null_high);
        step_mv = (null_low - null_high) / 31.0;
        noise_mv = channel.noise_uv / 1000.0;
        tolerance_mv = step_mv / 2.0 + 3.0 * noise_mv;
        $display("step_mv %.3f noise_mv %.3f tolerance_mv %.3f", step_mv, noise_mv, tolerance_mv);
        if (step_mv < 1.0 || step_mv > 5.0) begin
            fail($sformatf("trim step %.3f mV from the model's nulls", step_mv));
        end

        measure_thresholds();

        // offsets over the span and beyond both ends
        for (real offset_mv = -20.0 * step_mv; offset_mv <= 20.0 * step_mv; offset_mv += 0.71) begin
            check_offset(offset_mv);
        end

        // a start during a search is ignored
        channel.offset_mv = 7.3;
        bench_drives = 1'b0;
        pulse_start();
        repeat (2 * (VOTES + 2)) @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        wait (done === 1'b1);
        repeat (6) @(negedge clk);

        // reset in the middle of a search, then a full search
        channel.offset_mv = -11.9;
        pulse_start();
        repeat (2 * (VOTES + 2) + 1) @(negedge clk);
        #2000 rst_n = 1'b0;
        #1000 count_unknowns("in a reset during a search");
        if (search_tmode !== 2'b00 || search_trim !== 5'd16 || done !== 1'b0 || sdo !== 1'b0) begin
            fail("outputs in a reset during a search differ from 00, 16, 0, 0");
        end
        @(negedge clk);
        rst_n = 1'b1;
        check_offset(-11.9);

        $display("worst_remaining_mv = %.3f", worst_null_mv);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
