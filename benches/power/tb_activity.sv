// Gate-level activity of the synthesised logic

`timescale 1ns/1ps

module tb_activity;
    parameter real RUN_NS = 2600.0;

    localparam real T = 62.5;

    logic lclk = 0, pd = 1, ready = 0;
    logic sign_in, slice_in;
    logic [52:0] out_bits;
    logic integ, irst, trk, slc;

    batrel_pins dut (
        .in_bits({slice_in, sign_in, ready, pd, lclk}),
        .out_high(out_bits[52:32]),
        .out_low(out_bits[31:0])
    );
    batrel_channel channel (.lclk, .integ, .irst, .trk, .slc, .sign_in, .slice_in);

    // decode the active-low pins that the channel needs
    assign integ = ~out_bits[40];
    assign irst = ~out_bits[41];
    assign trk = ~out_bits[42];
    assign slc = ~out_bits[43];

    // place the logic clock inside ph1, as the clock generator does
    initial begin
        #(T / 4);
        forever #(T / 2) lclk = ~lclk;
    end

    // enable at t = 0, bias ready after its start-up
    initial begin
        #1 pd = 0;
        #60 ready = 1;
    end

    initial begin
        $dumpfile("activity.vcd");
        $dumpvars(0, dut);
        $display("activity: running %0.0f ns", RUN_NS);
        #(RUN_NS);
        $display("activity: done, dout %b lock %b", ~out_bits[50], ~out_bits[52]);
        $finish;
    end
endmodule
