// Batrel logic pin wrapper

`timescale 1ns/1ps

module batrel_pins (
    input  logic [4:0]  in_bits,        // slice, sign, ready, pd, lclk
    output logic [20:0] out_high,       // active low, each into one inverting driver
    output logic [31:0] out_low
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

    // Split the outputs because d_cosim on Verilator drops bits above 31 in a wider vector.
    assign {out_high, out_low} = ~{lock, dclk, dout, trim, az, slc, trk, irst, integ, rsel, wsel};

endmodule
