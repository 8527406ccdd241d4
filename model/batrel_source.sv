// Batrel pin stimulus

`timescale 1ns/1ps

// DPSK data on the carrier and the power-link interferer, differential at rf_p - rf_n, with
// seeded white noise. Data is a pattern or the bits given in +sent, one character a symbol.
// Symbol 0 is the phase reference, and symbol k >= 1 starts at
// edge_ns + k * symbol period. The transmitter runs ppm fast against clk16, carrier,
// interferer and symbols alike.
module batrel_source;

    localparam real PI = 3.14159265358979;

    real data_v, interferer_v, interferer_rad, carrier_rad, edge_ns, ppm;
    real symbol_ns, carrier_w, interferer_w, noise_density;
    int  symbols, preamble, idle, single_at;
    string data, sent_bits;
    bit  bits [];
    bit  state [];
    bit  carrier_from_crossing;
    real carrier_offset_rad;

    function automatic real number(input string name, input real default_value);
        real value;
        if ($value$plusargs({name, "=%f"}, value)) return value;
        return default_value;
    endfunction

    function automatic int whole(input string name, input int default_value);
        int value;
        if ($value$plusargs({name, "=%d"}, value)) return value;
        return default_value;
    endfunction

    // read the stimulus
    initial begin
        real ebn0_db;
        int  seed;
        logic [14:0] prbs;

        data_v = number("data_mv", 30.0) * 1e-3;
        interferer_v = data_v * $pow(10.0, number("interferer_db", 12.0) / 20.0);
        interferer_rad = number("interferer_deg", 0.0) * PI / 180.0;
        edge_ns = number("edge_ns", 0.0);
        ppm = number("ppm", 0.0);
        symbol_ns = 1000.0 / (1.0 + ppm * 1e-6);
        carrier_w = 2.0 * PI * 20e6 * (1.0 + ppm * 1e-6);
        interferer_w = 2.0 * PI * 1e6 * (1.0 + ppm * 1e-6);

        // carrier phase at the pins, or against samples on zero crossings
        carrier_from_crossing = !$test$plusargs("carrier_deg=");
        carrier_rad = number("carrier_deg", 0.0) * PI / 180.0;
        carrier_offset_rad = number("carrier_offset_deg", 0.0) * PI / 180.0;

        // one-sided density N0 of the differential noise, from Eb/N0 with Eb = A^2 T / 2
        noise_density = 0.0;
        if ($value$plusargs("ebn0_db=%f", ebn0_db))
            noise_density = data_v * data_v * symbol_ns * 1e-9 / 2.0 / $pow(10.0, ebn0_db / 10.0);

        // bits: alternating preamble, an idle carrier, then data
        symbols = whole("symbols", 60);
        preamble = whole("preamble", 0);
        idle = whole("idle", 0);
        single_at = whole("single_at", -1);
        if (!$value$plusargs("data=%s", data)) data = "prbs";
        if (!$value$plusargs("sent=%s", sent_bits)) sent_bits = "";
        seed = whole("seed", 1);
        prbs = 15'(seed) | 15'd1;
        bits = new[symbols + 1];
        state = new[symbols + 1];
        for (int k = 0; k <= symbols; k++) begin
            bit next;
            next = prbs[14] ^ prbs[13];
            prbs = {prbs[13:0], next};
            if (k == 0) bits[k] = 1'b0;
            else if (k <= preamble) bits[k] = k[0];
            else if (k <= preamble + idle) bits[k] = 1'b0;
            else if (data == "prbs") bits[k] = next;
            else if (data == "pairs") bits[k] = k[1];
            else if (data == "alternating") bits[k] = k[0];
            else if (data == "zeros") bits[k] = 1'b0;
            else if (data == "ones") bits[k] = 1'b1;
            else if (data == "single") bits[k] = (k == single_at);
            else if (data == "given") bits[k] = (k < sent_bits.len()) && (sent_bits[k] == "1");
            else begin
                $display("source: unknown data pattern %s", data);
                $fatal(1);
            end
            state[k] = (k == 0) ? 1'b0 : state[k - 1] ^ bits[k];
        end
        $display("source: %0.1f mV data, interferer %0.1f mV, edge at %0.2f ns, %0.0f ppm, %0d symbols, preamble %0d, idle %0d, data %s, seed %0d",
                 data_v * 1e3, interferer_v * 1e3, edge_ns, ppm, symbols, preamble, idle, data, seed);
        if (noise_density > 0.0)
            $display("source: white noise of %0.4g V^2/Hz one-sided at the pins", noise_density);
    end

    // symbol timing
    function automatic real edge_at(input int symbol);
        return edge_ns + symbol * symbol_ns;
    endfunction

    function automatic int symbol_at(input real t_ns);
        int symbol;
        symbol = int'($floor((t_ns - edge_ns) / symbol_ns));
        if (symbol < 0) return 0;
        if (symbol > symbols) return symbols;
        return symbol;
    endfunction

    function automatic bit sent(input int symbol);
        return bits[symbol];
    endfunction

    // carrier sign of a symbol, +1 or -1
    function automatic real carrier_sign(input int symbol);
        return state[symbol] ? -1.0 : 1.0;
    endfunction

endmodule
