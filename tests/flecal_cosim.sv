// Flecal cosimulation top
`timescale 1ns / 1ps

module flecal_cosim (
    input  logic [1:0]  in,
    output logic [20:0] out_high,
    output logic [20:0] out_low
);

    // rst_n and the comparator's decision from ngspice
    logic rst_n, comp;
    assign {rst_n, comp} = in;

    // The clock is made here, because an analog clock costs ngspice two breakpoints a cycle.
    // ivlng hands each output change to ngspice at its Verilog time; cal checks the strobe edges.
    logic clk = 1'b0;
    always #125 clk = !clk;

    logic [11:0] data;
    logic        load;
    logic [11:0] bits;
    logic        term;
    logic [9:0]  sub;
    logic [8:0]  trim;
    logic        sense, store, swap, strobe, ready;
    logic [4:0]  index;

    // no tracking: ngspice devices are silent in a transient, so every decision is repeatable
    flecal_seq #(.M(0)) sequencer (
        .clk(clk), .rst_n(rst_n), .data(data), .load(load), .comp(comp),
        .bits(bits), .term(term), .sub(sub), .trim(trim), .sense(sense),
        .store(store), .swap(swap), .strobe(strobe), .ready(ready)
    );

    // ivlng stalls on an output port wider than 32 bits, so the outputs are split in two
    assign {out_high, out_low} = {bits, term, sub, trim, sense, store, swap, strobe, ready, index};

    // codes measured after calibration, in rising order so that no step is near full scale
    localparam int CODES = 16;
    localparam int WINDOW = 12;
    logic [11:0] codes [CODES];
    initial begin
        codes[0]  = 12'd0;    codes[1]  = 12'd171;
        codes[2]  = 12'd1365; codes[3]  = 12'd2047;
        codes[4]  = 12'd2048; codes[5]  = 12'd2175;
        codes[6]  = 12'd2176; codes[7]  = 12'd2303;
        codes[8]  = 12'd2304; codes[9]  = 12'd2559;
        codes[10] = 12'd2560; codes[11] = 12'd2730;
        codes[12] = 12'd3071; codes[13] = 12'd3072;
        codes[14] = 12'd3924; codes[15] = 12'd4095;
    end

    logic [3:0] clocks;
    logic [4:0] next;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clocks <= '0;
            next   <= '0;
            index  <= 5'd31;
            load   <= 1'b0;
            data   <= '0;
        end else begin
            load <= 1'b0;
            if (ready) begin
                clocks <= (clocks == 4'(WINDOW - 1)) ? 4'd0 : clocks + 4'd1;
                if (clocks == 4'(WINDOW - 1) && next < 5'(CODES)) begin
                    data  <= codes[next[3:0]];
                    load  <= 1'b1;
                    index <= next;
                    next  <= next + 5'd1;
                end
            end
        end
    end

    // report progress, then the calibration result once
    always @(sequencer.search or sequencer.stage)
        if (rst_n) begin
            $display("cal: search %0d, stage %0d at %0.1f us", sequencer.search, sequencer.stage, $realtime / 1000.0);
            $fflush;
        end

    always @(posedge ready) begin
        $display("trim_word = %0d", sequencer.trim_word);
        $display("offset_steps = %0.1f", ($itor(sequencer.half_offset) - 128.0) / 2.0);
        for (int k = 7; k <= 11; k++)
            $display("word_%0d = %0d", k, $signed(sequencer.words[7*(k-7) +: 7]));
    end

endmodule
