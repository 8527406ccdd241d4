// Batrel sampled-signal channel

`timescale 1ns/1ps

module batrel_channel #(
    parameter real DATA_MV = 116.0,     // sampled data amplitude
    parameter real INTERFERER = 0.8,    // at the sampler, relative to the data
    parameter real CARRIER_DEG = 0.0,   // carrier phase at a symbol edge
    parameter real EDGE_NS = 0.0,       // first symbol edge
    parameter real OFFSET_MV = 1.0,     // sign comparator offset
    parameter real GAIN = 0.1125,       // Cs/Cf with the settling loss
    parameter real THRESHOLD_MV = 112.0,
    parameter int  PATTERN = 0          // 0 alternating, 1 PRBS7, 2 pairs 0011
) (
    input  logic lclk,
    input  logic integ,
    input  logic irst,
    input  logic trk,
    input  logic slc,
    output logic sign_in,
    output logic slice_in
);

    localparam real PI = 3.14159265358979;

    bit bits [0:1023];
    bit phase_state [0:1023];
    real history [0:15];
    real difference, integrator, held;

    // data bits and their differential phase
    initial begin
        logic [6:0] prbs;
        prbs = 7'h5a;
        for (int k = 0; k < 1024; k++) begin
            case (PATTERN)
                0: bits[k] = k[0];
                1: begin bits[k] = prbs[6] ^ prbs[5]; prbs = {prbs[5:0], bits[k]}; end
                default: bits[k] = k[1];
            endcase
            phase_state[k] = (k == 0) ? 1'b0 : phase_state[k - 1] ^ bits[k];
        end
        for (int k = 0; k < 16; k++) history[k] = 0.0;
        integrator = 0.0;
        held = 0.0;
        sign_in = 1'b0;
        slice_in = 1'b0;
    end

    function automatic real sample_at(input real t);
        int symbol;
        real carrier;
        symbol = (t < EDGE_NS) ? 0 : int'($floor((t - EDGE_NS) / 1000.0));
        carrier = 2.0 * PI * 0.020 * (t - EDGE_NS) + CARRIER_DEG * PI / 180.0 + (phase_state[symbol] ? PI : 0.0);
        return DATA_MV * $sin(carrier) + INTERFERER * DATA_MV * $sin(2.0 * PI * 0.001 * t + 1.0);
    endfunction

    function automatic bit sent(input int symbol);
        return bits[symbol];
    endfunction

    // phases around each logic clock edge, which sits in the middle of ph1
    always @(posedge lclk) begin
        real x;
        logic integ_now, slc_now, trk_now;
        #1;
        integ_now = integ;
        slc_now = slc;
        trk_now = trk;
        if (irst) integrator = 0.0;

        // sample at the end of ph1
        #14;
        x = sample_at($realtime);
        difference = x - history[15];
        for (int k = 15; k > 0; k--) history[k] = history[k - 1];
        history[0] = x;
        if (trk_now) held = integrator;

        // compare and transfer in the second half of ph2
        #33;
        sign_in = (difference + OFFSET_MV > 0.0);
        if (integ_now) integrator += (difference < 0.0 ? -difference : difference) * GAIN;
        if (slc_now) slice_in = (held > THRESHOLD_MV);
    end

endmodule
