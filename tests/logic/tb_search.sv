// Edge search on the sampled-signal channel

`timescale 1ns/1ps

module tb_search;
    parameter real CARRIER_DEG = 0.0;
    parameter real EDGE_NS = 0.0;
    parameter int  PATTERN = 0;
    parameter int  SYMBOLS = 60;

    localparam real T = 62.5;

    logic lclk = 0, pd = 1, ready = 0;
    logic sign_in, slice_in;
    logic [19:0] wsel, rsel;
    logic integ, irst, trk, slc, az, dout, dclk, lock;
    logic [4:0] trim;
    int errors = 0, decisions = 0, lock_symbol = -1;

    batrel_logic dut (.*);
    batrel_channel #(.CARRIER_DEG(CARRIER_DEG), .EDGE_NS(EDGE_NS), .PATTERN(PATTERN)) channel (.*);

    always #(T / 2) lclk = ~lclk;

    initial begin
        #(200) pd = 0;
        #(150) ready = 1;
    end

    always @(posedge lock) begin
        lock_symbol = int'($floor(($realtime - EDGE_NS) / 1000.0));
        $display("lock at symbol %0d, window phase %0d", lock_symbol, dut.phase);
    end

    // compare each decision with the bit of the symbol that its window covered
    always @(posedge dclk) begin
        int symbol;
        symbol = int'($floor(($realtime - EDGE_NS) / 1000.0)) - 1;
        decisions++;
        if (symbol >= 2 && dout !== channel.sent(symbol)) begin
            errors++;
            $display("bit error at symbol %0d: dout %0b, sent %0b, lock %0b", symbol, dout, channel.sent(symbol), lock);
        end
    end

    initial begin
        #(SYMBOLS * 1000.0);
        $display("summary: decisions %0d errors %0d lock %0b lock_symbol %0d phase %0d",
                 decisions, errors, lock, lock_symbol, dut.phase);
        $finish;
    end
endmodule
