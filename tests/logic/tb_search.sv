// Edge search bench on a sampled-signal model

`timescale 1ns/1ps

module tb_search;
    parameter real DATA_MV = 116.0;         // sampled data amplitude
    parameter real INTERFERER = 0.8;        // at the sampler, relative to the data
    parameter real CARRIER_DEG = 0.0;       // carrier phase at the first sample of a symbol
    parameter real EDGE_NS = 0.0;           // symbol edge against the first run period
    parameter int  PATTERN = 0;             // 0 alternating, 1 PRBS7, 2 pairs 0011
    parameter int  SYMBOLS = 60;
    parameter int  INIT_PHASE = 0;

    localparam real T = 62.5;
    localparam real PI = 3.14159265358979;

    logic lclk = 0, pd = 1, ready = 0, sign_in = 0, slice_in = 0;
    logic [19:0] wsel, rsel;
    logic integ, irst, trk, slc, az, dout, dclk, lock;
    logic [4:0] trim;

    batrel_logic #(.INIT_PHASE(INIT_PHASE)) dut (.*);

    always #(T / 2) lclk = ~lclk;

    // data bits and their differential phase
    bit bits [0:255];
    bit phase_state [0:255];
    initial begin
        logic [6:0] prbs = 7'h5a;
        for (int k = 0; k < 256; k++) begin
            case (PATTERN)
                0: bits[k] = k[0];
                1: begin bits[k] = prbs[6] ^ prbs[5]; prbs = {prbs[5:0], bits[k]}; end
                default: bits[k] = k[1];
            endcase
            phase_state[k] = (k == 0) ? 1'b0 : phase_state[k - 1] ^ bits[k];
        end
    end

    real run_start = -1.0;
    function automatic real sample_at(input real t);
        int symbol;
        real carrier;
        symbol = (t - EDGE_NS < 0) ? 0 : int'($floor((t - EDGE_NS) / 1000.0));
        carrier = 2.0 * PI * 0.020 * (t - EDGE_NS) + CARRIER_DEG * PI / 180.0 + (phase_state[symbol] ? PI : 0.0);
        return DATA_MV * $sin(carrier) + INTERFERER * DATA_MV * $sin(2.0 * PI * 0.001 * t + 1.0);
    endfunction

    // sampled pairs, integrator and slicer
    real history [0:15];
    real difference, integrator, held;
    int errors = 0, decisions = 0, lock_symbol = -1;
    initial begin
        for (int k = 0; k < 16; k++) history[k] = 0.0;
        integrator = 0.0;
        #(200) pd = 0;
        #(150) ready = 1;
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
        sign_in = (difference + 1.0 > 0.0);
        if (integ_now) integrator += (difference < 0 ? -difference : difference) * 0.125 * 0.9;
        if (slc_now) slice_in = (held > 112.0);
    end

    always @(posedge lock) begin
        lock_symbol = int'($floor(($realtime - EDGE_NS) / 1000.0));
        $display("lock at symbol %0d, window phase %0d, sample count %0d", lock_symbol, dut.phase, dut.sample);
    end

    // compare each decision with the bit of the symbol that the window covered
    always @(posedge dclk) begin
        int symbol;
        symbol = int'($floor(($realtime - EDGE_NS) / 1000.0)) - 1;
        decisions++;
        if (symbol >= 2 && dout !== bits[symbol]) errors++;
        if (symbol >= 2 && dout !== bits[symbol])
            $display("bit error at symbol %0d: dout %0b, sent %0b, lock %0b", symbol, dout, bits[symbol], lock);
    end

    initial begin
        #(SYMBOLS * 1000.0);
        $display("summary: decisions %0d errors %0d lock %0b lock_symbol %0d phase %0d trim %0d",
                 decisions, errors, lock, lock_symbol, dut.phase, trim);
        $finish;
    end
endmodule
