// Flecal model testbench
`timescale 1ns / 1ps

module flecal_model_tb;


    localparam int CODES = 4096;
    localparam int CLIP = 320;

    logic        clk = 1'b0, rst_n = 1'b0, load = 1'b0;
    logic [11:0] data = '0;
    logic [11:0] bits;
    logic        term, sense, store, swap, strobe, ready, comp;
    logic [9:0]  sub;
    logic [8:0]  trim;

    flecal_seq sequencer (
        .clk(clk), .rst_n(rst_n), .data(data), .load(load), .comp(comp),
        .bits(bits), .term(term), .sub(sub), .trim(trim), .sense(sense),
        .store(store), .swap(swap), .strobe(strobe), .ready(ready)
    );

    // The model follows the sequencer, except where the testbench sets a code and words itself.
    logic        direct = 1'b0;
    logic [11:0] direct_bits = '0;
    logic [9:0]  direct_sub = 10'd512;
    logic [8:0]  direct_trim = 9'd256;
    real         out_p, out_n, sum_p, sum_n;

    flecal_model model (
        .bits(direct ? direct_bits : bits), .term(direct ? 1'b0 : term),
        .sub(direct ? direct_sub : sub), .trim(direct ? direct_trim : trim),
        .sense(sense), .store(store), .swap(swap), .strobe(strobe), .dout(comp),
        .out_p(out_p), .out_n(out_n), .sum_p(sum_p), .sum_n(sum_n)
    );

    always #125 clk = !clk;

    function automatic bit is_space(byte character);
        return character == " " || character == "\t" || character == "\n" || character == "\r";
    endfunction

    // sub-ladder word of a code: 512 plus the clipped sum of the words of its set bits 7 to 11
    int words [5];

    function automatic logic [9:0] corrected_sub(logic [11:0] code);
        int total;
        total = 0;
        for (int k = 7; k <= 11; k++)
            if (code[k])
                total += words[k - 7];
        if (total > CLIP)
            total = CLIP;
        if (total < -CLIP)
            total = -CLIP;
        return 10'(512 + total);
    endfunction

    // settled outputs at listed codes with given words, no calibration
    int listed [$];

    task automatic listed_codes(string words_text);
        string codes_path, line, token, rest;
        int trim_word, count, file, number, code, position, first;

        count = $sscanf(words_text, "%d %d %d %d %d %d %s", trim_word, words[0], words[1], words[2], words[3], words[4], rest);
        if (count != 6)
            $fatal(1, "flecal_model_tb: +words needs the trim word and words 7 to 11, got '%s'", words_text);
        if (trim_word < 0 || trim_word > 511)
            $fatal(1, "flecal_model_tb: trim word %0d is outside 0 to 511", trim_word);
        for (int k = 0; k < 5; k++)
            if (words[k] < -64 || words[k] > 63)
                $fatal(1, "flecal_model_tb: word_%0d = %0d is outside -64 to 63", k + 7, words[k]);
        if (!$value$plusargs("codes=%s", codes_path))
            $fatal(1, "flecal_model_tb: +words needs +codes=PATH");
        file = $fopen(codes_path, "r");
        if (file == 0)
            $fatal(1, "flecal_model_tb: cannot open the code list %s", codes_path);

        // read every code before the first one is applied
        number = 0;
        while ($fgets(line, file) > 0) begin
            number++;
            position = 0;
            while (position < line.len()) begin
                while (position < line.len() && is_space(line[position]))
                    position++;
                if (position < line.len() && line[position] == "#")
                    position = line.len();
                if (position < line.len()) begin
                    first = position;
                    while (position < line.len() && !is_space(line[position]))
                        position++;
                    token = line.substr(first, position - 1);
                    if (token.len() > 4)
                        $fatal(1, "flecal_model_tb: %s:%0d: '%s' is not a code", codes_path, number, token);
                    for (int i = 0; i < token.len(); i++)
                        if (token[i] < "0" || token[i] > "9")
                            $fatal(1, "flecal_model_tb: %s:%0d: '%s' is not a code", codes_path, number, token);
                    code = token.atoi();
                    if (code > CODES - 1)
                        $fatal(1, "flecal_model_tb: %s:%0d: code %0d is above 4095", codes_path, number, code);
                    listed.push_back(code);
                end
            end
        end
        $fclose(file);
        if (listed.size() == 0)
            $fatal(1, "flecal_model_tb: %s lists no code", codes_path);

        // apply each code with its sub-ladder word
        direct = 1'b1;
        direct_trim = 9'(trim_word);
        for (int i = 0; i < listed.size(); i++) begin
            direct_bits = 12'(listed[i]);
            direct_sub = corrected_sub(12'(listed[i]));
            #1;
            $display("output_%0d_v = %.17g", listed[i], out_p - out_n);
        end
    endtask

    // calibration, then the calibrated and uncalibrated transfers
    real calibrated [CODES];
    real uncalibrated [CODES];

    task automatic calibrate_and_sweep();
        string transfer_path;
        real released, calibration_us;
        int file;

        if (!$value$plusargs("transfer=%s", transfer_path))
            $fatal(1, "flecal_model_tb: no transfer file; give +transfer=PATH");

        $display("model: calibrating with M = %0d", sequencer.M);
        #1000 rst_n = 1'b1;
        released = $realtime;
        wait (ready);
        calibration_us = ($realtime - released) / 1000.0;
        $display("model: ready after %0.3f us", calibration_us);

        $display("trim_word = %0d", sequencer.trim_word);
        $display("offset_steps = %0.1f", ($itor(sequencer.half_offset) - 128.0) / 2.0);
        for (int k = 7; k <= 11; k++)
            $display("word_%0d = %0d", k, $signed(sequencer.words[7*(k-7) +: 7]));
        $display("calibration_us = %0.3f", calibration_us);

        // load each code through the sequencer, one a clock, and check its sum of words
        for (int k = 0; k < 5; k++)
            words[k] = $signed(sequencer.words[7*k +: 7]);
        $display("model: calibrated transfer");
        @(negedge clk);
        data = '0;
        load = 1'b1;
        for (int code = 0; code < CODES; code++) begin
            @(negedge clk);
            if (bits !== 12'(code) || term !== 1'b0 || sub !== corrected_sub(12'(code)))
                $fatal(1, "flecal_model_tb: the sequencer shows code %0d, termination %b and sub-ladder word %0d for code %0d",
                       bits, term, sub, code);
            calibrated[code] = out_p - out_n;
            data = 12'(code + 1);
        end
        load = 1'b0;

        // every carry word at zero, with the trim word found
        $display("model: uncalibrated transfer");
        direct_trim = trim;
        direct_sub = 10'd512;
        direct = 1'b1;
        for (int code = 0; code < CODES; code++) begin
            direct_bits = 12'(code);
            #1;
            uncalibrated[code] = out_p - out_n;
        end
        direct = 1'b0;

        file = $fopen(transfer_path, "w");
        if (file == 0)
            $fatal(1, "flecal_model_tb: cannot write %s", transfer_path);
        $fdisplay(file, "# code calibrated_v uncalibrated_v");
        for (int code = 0; code < CODES; code++)
            $fdisplay(file, "%0d %.17g %.17g", code, calibrated[code], uncalibrated[code]);
        $fclose(file);
        $display("model: transfer written to %s", transfer_path);
    endtask

    // A calibration that never ends would run the clock forever. Each tracking step adds 28 us.
    initial begin
        #(2ms + sequencer.M * 100us);
        $fatal(1, "flecal_model_tb: no result after %0.1f us of simulated time", $realtime / 1000.0);
    end

    initial begin
        string words_text;
        if ($value$plusargs("words=%s", words_text))
            listed_codes(words_text);
        else
            calibrate_and_sweep();
        $finish;
    end

endmodule
