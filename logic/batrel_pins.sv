// Batrel logic pin wrapper

`timescale 1ns/1ps

module batrel_pins (
    input  logic [4:0]  in_bits,        // slice, sign, ready, pd, lclk
    output logic [52:0] out_bits        // active low, each into one inverting driver
);

    logic [19:0] wsel, rsel;
    logic integ, irst, trk, slc, az, dout, dclk, lock;
    logic [4:0] trim;

    batrel_logic core (
        .lclk(in_bits[0]), .pd(in_bits[1]), .ready(in_bits[2]),
        .sign_in(in_bits[3]), .slice_in(in_bits[4]),
        .wsel, .rsel, .integ, .irst, .trk, .slc, .az, .trim,
        .dout, .dclk, .lock
    );

    // drivers invert, so the pins carry complements
    assign out_bits = ~{lock, dclk, dout, trim, az, slc, trk, irst, integ, rsel, wsel};

endmodule
