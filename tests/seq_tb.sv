// Sequencer testbench around the model
`timescale 1ns / 1ps

module seq_tb;

    logic clk = 0, rst_n = 0, load = 0;
    logic [11:0] data = '0;
    logic [11:0] bits;
    logic        term, sense, store, swap, strobe, ready, comp;
    logic [9:0]  sub;
    logic [8:0]  trim;
    real         out_p, out_n, sum_p, sum_n;

    flecal_seq dut (.*);

    flecal_model dac (
        .bits(bits), .term(term), .sub(sub), .trim(trim), .sense(sense), .store(store),
        .swap(swap), .strobe(strobe), .dout(comp),
        .out_p(out_p), .out_n(out_n), .sum_p(sum_p), .sum_n(sum_n)
    );

    always #125 clk = !clk;

    int failures = 0;
    int checks = 0;

    task automatic check(input string what, input real got, input real want, input real tolerance);
        checks++;
        if (got < want - tolerance || got > want + tolerance) begin
            $display("FAIL %s: %f, expected %f", what, got, want);
            failures++;
        end else begin
            $display("ok   %s: %f", what, got);
        end
    endtask

    task automatic report();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    endtask

    // calibration time: 48 clocks of wait, 14 clocks a comparison and 8 more at the start of each of
    // the 8 searches, which make 60 binary and 8 M tracking comparisons
    real expected_us = (48.0 + 14.0 * (60.0 + 8.0 * dut.M) + 64.0) * 0.25;

    // output two clocks after a code is loaded
    task automatic settle_code(input logic [11:0] code, output real level);
        @(negedge clk) begin data = code; load = 1; end
        @(negedge clk) load = 0;
        @(negedge clk);
        level = out_p - out_n;
    endtask

    function automatic real word(input int bit_index);
        return real'($signed(dut.words[7 * (bit_index - 7) +: 7]));
    endfunction

    // carry steps in end-point LSB, or the expected word where the case pins it
    task automatic check_carries(input string label);
        real zero, full, lsb, below, above;
        int expected;
        settle_code(12'd0, zero);
        settle_code(12'd4095, full);
        lsb = (full - zero) / 4095.0;
        check({label, "end-point LSB in uV"}, lsb * 1e6, 244.0, 30.0);
        for (int k = 7; k <= 11; k++) begin
            if ($value$plusargs($sformatf("word_%0d=%%d", k), expected)) begin
                check($sformatf("%sword %0d pinned at its end", label, k), word(k), real'(expected), 0.0);
            end else begin
                settle_code(12'((1 << k) - 1), below);
                settle_code(12'(1 << k), above);
                check($sformatf("%scarry step of bit %0d in LSB", label, k), (above - below) / lsb, 1.0, 0.25);
            end
        end
    endtask

    real    released, calibration_us, step_uv;
    int     trim_expected;
    logic [11:0] loaded;

    initial begin
        if (!$value$plusargs("trim_step_uv=%f", step_uv))
            $fatal(1, "seq_tb: +trim_step_uv is missing");

        // a code loaded during calibration appears when ready rises
        #1000 rst_n = 1;
        released = $realtime;
        #50000;
        @(negedge clk) begin data = 12'd1234; load = 1; end
        @(negedge clk) load = 0;
        wait (ready);
        calibration_us = ($realtime - released) / 1000.0;
        @(negedge clk);
        check("code loaded before ready", real'(bits), 1234.0, 0.0);
        check("calibration time in us", calibration_us, expected_us, 0.5);

        // trim null between the summing nodes, or the trim word at its end
        if ($value$plusargs("trim=%d", trim_expected)) begin
            check("trim word at its end", real'(trim), real'(trim_expected), 0.0);
        end else begin
            @(negedge clk) begin data = 12'd2048; load = 1; end
            @(negedge clk) load = 0;
            @(negedge clk);
            check("summing-node difference at code 2048 in trim steps", (sum_p - sum_n) * 1e6 / step_uv, 0.0, 1.5);
        end

        // a code loaded after ready reaches the switches on the next clock
        @(negedge clk) begin data = 12'd2730; load = 1; end
        @(posedge clk) #1 loaded = bits;
        load = 0;
        check("code loaded after ready, one clock later", real'(loaded), 2730.0, 0.0);

        // a residue beyond the trim range bends the ladder, so its carries are not checked
        if ($test$plusargs("trim="))
            report();
        check_carries("");

        // reset in the middle of the bit-9 carry search, then calibrate again
        if ($test$plusargs("reset_in_search")) begin
            rst_n = 0;
            #1000 rst_n = 1;
            wait (dut.search == 3'd5 && dut.sar_bit == 4'd3);
            @(negedge clk) rst_n = 0;
            #1;
            check("reset in a search: ready falls at once", real'(ready), 0.0, 0.0);
            check("reset in a search: mid-scale code", real'(bits), 2048.0, 0.0);
            check("reset in a search: sub-ladder word at zero correction", real'(sub), 512.0, 0.0);
            check("reset in a search: trim word at mid-range", real'(trim), 256.0, 0.0);
            check("reset in a search: comparator released", real'(store | swap | strobe | sense), 0.0, 0.0);
            #1000 rst_n = 1;
            wait (ready);
            @(negedge clk);
            check_carries("after a reset in a search: ");
        end

        report();
    end

    // a case that never reaches ready fails
    initial begin
        #(4.0 * expected_us * 1000.0);
        $display("FAIL ready never rose");
        $display("checks = %0d", checks);
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
