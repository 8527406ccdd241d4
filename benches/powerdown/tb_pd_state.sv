// The routed logic held in power-down, for the level of every net
// The pins take the levels that the receiver gives them with pd high (the power-down deck prints
// and checks them): lclk low, pd high, ready low, sign high, slice low. pd resets every register
// at once through the reset synchroniser's asynchronous set, so no clock edge is needed. The nets of
// the netlist's top scope are dumped after 100 ns, when the unit delays have long settled.

`timescale 1ns/1ps

module tb_pd_state;
    logic [52:0] out_bits;

    batrel_pins dut (
        .in_bits({1'b0, 1'b1, 1'b0, 1'b1, 1'b0}),   // slice, sign, ready, pd, lclk
        .out_high(out_bits[52:32]),
        .out_low(out_bits[31:0])
    );

    initial begin
        #100;
        $dumpfile("pd_state.vcd");
        $dumpvars(1, dut);
        #1 $finish;
    end
endmodule
