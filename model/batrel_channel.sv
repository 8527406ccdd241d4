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
    parameter int  PATTERN = 0,         // 0 alternating, 1 PRBS7, 2 pairs 0011
    parameter int  STEP_SYMBOL = -1,    // first symbol after a timing step, none below 0
    parameter int  STEP_SAMPLES = 0     // timing step in sample periods, later when positive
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

    // symbol in flight at time t
    // The step moves every edge from STEP_SYMBOL on, so symbol STEP_SYMBOL - 1 is longer or
    // shorter by the step. The carrier stays continuous across it.
    function automatic int symbol_at(input real t);
        int unstepped, stepped;
        if (t < EDGE_NS) return 0;
        unstepped = int'($floor((t - EDGE_NS) / 1000.0));
        if (STEP_SYMBOL < 0) return unstepped;
        stepped = int'($floor((t - EDGE_NS - STEP_SAMPLES * 62.5) / 1000.0));
        if (stepped >= STEP_SYMBOL) return stepped;
        return (unstepped < STEP_SYMBOL - 1) ? unstepped : STEP_SYMBOL - 1;
    endfunction

    function automatic real sample_at(input real t);
        int symbol;
        real carrier;
        symbol = symbol_at(t);
        carrier = 2.0 * PI * 0.020 * (t - EDGE_NS) + CARRIER_DEG * PI / 180.0 + (phase_state[symbol] ? PI : 0.0);
        return DATA_MV * $sin(carrier) + INTERFERER * DATA_MV * $sin(2.0 * PI * 0.001 * t + 1.0);
    endfunction

    function automatic bit sent(input int symbol);
        return bits[symbol];
    endfunction

    // reset the integrator just after the falling clock edge too
    // irst can fall at a rising edge after a move to an earlier phase, so a reset that starts at
    // a falling edge is seen here and not only at the next rising edge.
    always @(negedge lclk) begin
        #1;
        if (irst) integrator = 0.0;
    end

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
        if (irst) integrator = 0.0;
        else if (integ_now) integrator += (difference < 0.0 ? -difference : difference) * GAIN;
        if (slc_now) slice_in = (held > THRESHOLD_MV);
    end

endmodule
