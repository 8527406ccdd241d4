// Walking-one stand-in for the receiver logic

`timescale 1ns/1ps

module batrel_logic (
    input  logic        lclk,
    input  logic        pd,
    input  logic        ready,
    input  logic        sign_in,
    input  logic        slice_in,
    output logic [19:0] wsel,
    output logic [19:0] rsel,
    output logic        integ,
    output logic        irst,
    output logic        trk,
    output logic        slc,
    output logic        az,
    output logic [4:0]  trim,
    output logic        dout,
    output logic        dclk,
    output logic        lock
);

    logic [5:0] step;

    // count clock edges from the release of pd
    always_ff @(posedge lclk or posedge pd)
        if (pd) step <= 6'd63;
        else    step <= (step == 6'd63) ? 6'd0 : step + 6'd1;

    // raise one named output a step, by name and not by bit position
    always_comb begin
        wsel = '0;
        rsel = '0;
        trim = '0;
        {integ, irst, trk, slc, az, dout, dclk, lock} = '0;
        if (step < 6'd20)       wsel[step[4:0]] = 1'b1;
        else if (step < 6'd40)  rsel[5'(step - 6'd20)] = 1'b1;
        else if (step == 6'd40) integ = 1'b1;
        else if (step == 6'd41) irst = 1'b1;
        else if (step == 6'd42) trk = 1'b1;
        else if (step == 6'd43) slc = 1'b1;
        else if (step == 6'd44) az = 1'b1;
        else if (step < 6'd50)  trim[3'(step - 6'd45)] = 1'b1;
        else if (step == 6'd50) dout = 1'b1;
        else if (step == 6'd51) dclk = 1'b1;
        else if (step == 6'd52) lock = 1'b1;
    end

endmodule
