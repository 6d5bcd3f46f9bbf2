// Sequencer test against a behavioural DAC
`timescale 1ns / 1ps

module seq_tb;

    parameter int M = 0;

    logic clk = 0, rst_n = 0, load = 0, comp = 0;
    logic [11:0] data = '0;
    logic [11:0] bits;
    logic        term, sense, store, swap, strobe, ready;
    logic [9:0]  sub;
    logic [8:0]  trim;

    flecal_seq #(.M(M)) dut (.*);

    always #125 clk = !clk;

    // DAC errors in LSB, OTA offset and comparator offset
    real bit_error [12];
    real ota_offset_uv = 731.0;
    real comp_offset_lsb = 0.23;
    real trim_step_uv = 10.0;
    real lsb_uv = 244.0;

    function automatic real output_lsb(input logic [11:0] code, input logic t, input logic [9:0] s);
        real v;
        v = t ? 1.0 : 0.0;
        for (int k = 0; k < 12; k++)
            if (code[k])
                v += (2.0 ** k) + bit_error[k];
        v += (real'(s) - 512.0) / 8.0;
        return v;
    endfunction

    // differential input of the comparator in LSB, for the pair and swap in force
    function automatic real comparator_input();
        real v;
        if (sense)
            v = (ota_offset_uv - (real'(trim) - 256.0) * trim_step_uv) / lsb_uv;
        else
            v = output_lsb(bits, term, sub);
        return swap ? -v : v;
    endfunction

    real stored;
    always @(posedge clk) if (store) stored <= comparator_input();
    always @(posedge strobe) comp <= (comparator_input() - stored + comp_offset_lsb) > 0.0;

    int failures = 0;

    // calibration time: 48 clocks of wait, 14 clocks a comparison and 8 more at the start of each of
    // the 8 searches, which make 60 binary and 8 M tracking comparisons
    real released;
    real calibration_us;
    real expected_us = (48.0 + 14.0 * (60.0 + 8.0 * M) + 64.0) * 0.25;

    task automatic check(input string what, input real got, input real want, input real tolerance);
        if (got < want - tolerance || got > want + tolerance) begin
            $display("FAIL %s: %f, expected %f", what, got, want);
            failures++;
        end else begin
            $display("ok   %s: %f", what, got);
        end
    endtask

    initial begin
        for (int k = 0; k < 12; k++)
            bit_error[k] = 0.0;
        bit_error[7] = 0.6;
        bit_error[8] = -1.1;
        bit_error[9] = 2.3;
        bit_error[10] = -0.4;
        bit_error[11] = 1.7;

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

        // trim null and corrected carries
        check("trim word", real'(trim), 256.0 + ota_offset_uv / trim_step_uv, 1.0);
        for (int k = 7; k <= 11; k++) begin
            logic [11:0] below_code, above_code;
            real step;
            below_code = 12'((1 << k) - 1);
            above_code = 12'(1 << k);
            data = below_code; load = 1;
            @(negedge clk) load = 0;
            step = -output_lsb(bits, 1'b0, sub);
            data = above_code; load = 1;
            @(negedge clk) load = 0;
            step += output_lsb(bits, 1'b0, sub);
            check($sformatf("carry step of bit %0d", k), step, 1.0, 0.2);
        end

        // reset returns to mid-scale and loads nothing
        rst_n = 0;
        #1000 rst_n = 1;
        wait (ready);
        @(negedge clk);
        check("mid-scale when nothing was loaded", real'(bits), 2048.0, 0.0);

        // words out of range saturate instead of wrapping
        bit_error[10] = -12.0;
        bit_error[11] = 12.0;
        rst_n = 0;
        #1000 rst_n = 1;
        wait (ready);
        @(negedge clk);
        check("word 10 saturates high", real'($signed(dut.words[21 +: 7])), 63.0, 0.0);
        // the search itself stops at -64 steps, and the offset word moves that end
        check("word 11 at the low end of its range", real'($signed(dut.words[28 +: 7])), -62.0, 2.0);

        // an OTA offset beyond the trim range leaves the trim word at its end
        bit_error[10] = -0.4;
        bit_error[11] = 1.7;
        ota_offset_uv = 4000.0;
        rst_n = 0;
        #1000 rst_n = 1;
        wait (ready);
        @(negedge clk);
        check("trim word at its top for a large positive offset", real'(trim), 511.0, 0.0);
        ota_offset_uv = -4000.0;
        rst_n = 0;
        #1000 rst_n = 1;
        wait (ready);
        @(negedge clk);
        check("trim word at its bottom for a large negative offset", real'(trim), 0.0, 1.0);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
