// Sequencer reset test
`timescale 1ns / 1ps

module seq_reset_tb;

    parameter int CLOCKS = 80;

    logic clk = 0;
    logic rst_n = 1'bx;
    logic load = 1'bx;
    logic comp = 1'bx;
    logic [11:0] data = 'x;
    logic [11:0] bits;
    logic        term, sense, store, swap, strobe, ready;
    logic [9:0]  sub;
    logic [8:0]  trim;

    flecal_seq dut (.*);

    // Start the clock only once the reset is asserted. Icarus takes an unknown reset as released, so earlier
    // edges would load registers that the reset misses.
    bit running = 0;
    always #125 if (running) clk = !clk;

    // outputs by name, for the messages
    localparam int WIDTH = 37;
    logic [WIDTH-1:0] outputs;
    assign outputs = {bits, term, sub, trim, sense, store, swap, strobe, ready};

    function automatic string output_name(input int index);
        if (index >= 25) return $sformatf("bits[%0d]", index - 25);
        if (index == 24) return "term";
        if (index >= 14) return $sformatf("sub[%0d]", index - 14);
        if (index >= 5)  return $sformatf("trim[%0d]", index - 5);
        case (index)
            4: return "sense";
            3: return "store";
            2: return "swap";
            1: return "strobe";
            default: return "ready";
        endcase
    endfunction

    int unknowns = 0;
    int samples = 0;
    bit counting = 0;

    // count unknown output bits at both clock edges
    task automatic sample(input string edge_name);
        int found = 0;
        for (int index = 0; index < WIDTH; index++) begin
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
                if (unknowns + found < 10)
                    $display("unknown %s at the %s edge, %0d ns", output_name(index), edge_name, $time);
                found++;
            end
        end
        unknowns += found;
        samples++;
    endtask

    always @(posedge clk) if (counting) sample("rising");
    always @(negedge clk) if (counting) sample("falling");

    initial begin
        // reset unknown at first, then asserted, then released between edges
        #200 rst_n = 0;
        running = 1;
        #1000 rst_n = 1;
        $display("reset released at %0d ns, counting for %0d clocks", $time, CLOCKS);
        counting = 1;
        repeat (CLOCKS) @(posedge clk);
        #10 counting = 0;
        $display("samples %0d", samples);
        $display("reset_unknowns %0d", unknowns);
        $finish;
    end

endmodule
