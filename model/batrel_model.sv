// Batrel analog path, real-number model

`timescale 1ns/1ps

// Every parameter comes from the block simulations of the same corner, as a plusarg.
package batrel_parameters;

    function automatic real need(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value)) begin
            $display("model: parameter +%s= is missing", name);
            $fatal(1);
        end
        return value;
    endfunction

endpackage


// Preamp and sampler
// H(s) = G (s/wh)/(1 + s/wh) 1/(1 + s/wl) exp(-s tau), from the pins to the held sample,
// split into two modes r1/(s + wh) + r2/(s + wl). Each tone drives every mode into its forced
// response r U e^(jwt)/(jw - p). A carrier flip leaves the mode's state continuous, so the
// jump of the forced response goes into a free part that decays as e^(p t). White noise at
// the pins drives the same modes, and its increments over each step are drawn exactly.
module batrel_preamp;
    import batrel_parameters::*;

    localparam real PI = 3.14159265358979;

    real gain, wh, wl, tau, clock_start_ns, sample_delay_ns;
    real pole [2], residue [2];
    real carrier_re [2], carrier_im [2], interferer_re [2], interferer_im [2];
    real free_part [2], noise_part [2];
    real last_s, noise_last_s;
    int  last_symbol;
    int  noise_seed;

    // forced response factor r / (jw - p), as real and imaginary parts
    task automatic forced_factor(input real r, input real p, input real w, output real re, output real im);
        real denominator;
        denominator = p * p + w * w;
        re = -r * p / denominator;
        im = -r * w / denominator;
    endtask

    // Re(F U e^(jwt)) for F = f_re + j f_im and U = u_re + j u_im
    function automatic real tone(input real f_re, input real f_im, input real u_re, input real u_im,
                                 input real w, input real t);
        real a_re, a_im;
        a_re = f_re * u_re - f_im * u_im;
        a_im = f_re * u_im + f_im * u_re;
        return a_re * $cos(w * t) - a_im * $sin(w * t);
    endfunction

    // carrier phasor of sin(wt + phi) times the symbol's sign: -j e^(j phi)
    function automatic real carrier_forced(input int k, input real sign, input real t);
        real u_re, u_im;
        u_re = sign * source.data_v * $sin(source.carrier_rad);
        u_im = -sign * source.data_v * $cos(source.carrier_rad);
        return tone(carrier_re[k], carrier_im[k], u_re, u_im, source.carrier_w, t);
    endfunction

    function automatic real interferer_forced(input int k, input real t);
        return tone(interferer_re[k], interferer_im[k],
                    source.interferer_v * $cos(source.interferer_rad), source.interferer_v * $sin(source.interferer_rad),
                    source.interferer_w, t);
    endfunction

    batrel_source source ();

    // unit normal draw
    function automatic real gaussian();
        return $dist_normal(noise_seed, 0, 1000000) * 1e-6;
    endfunction

    initial begin
        real phase_at_sample, h_re, h_im, w;
        gain = need("preamp_gain");
        wh = 2.0 * PI * need("preamp_highpass_hz");
        wl = 2.0 * PI * need("preamp_pole_hz");
        tau = need("preamp_delay_ns") * 1e-9;
        clock_start_ns = need("clock_start_ns");
        sample_delay_ns = need("sample_delay_ns");
        noise_seed = 7;
        void'($value$plusargs("noise_seed=%d", noise_seed));

        pole[0] = -wh;
        pole[1] = -wl;
        residue[0] = -gain * wl * wh / (wl - wh);
        residue[1] = gain * wl * wl / (wl - wh);

        // wait for the stimulus, then take its tones
        #0;
        for (int k = 0; k < 2; k++) begin
            forced_factor(residue[k], pole[k], source.carrier_w, carrier_re[k], carrier_im[k]);
            forced_factor(residue[k], pole[k], source.interferer_w, interferer_re[k], interferer_im[k]);
        end

        // put the samples on carrier zero crossings, then offset them
        if (source.carrier_from_crossing) begin
            w = source.carrier_w;
            h_re = carrier_re[0] + carrier_re[1];
            h_im = carrier_im[0] + carrier_im[1];
            phase_at_sample = w * ((clock_start_ns + sample_delay_ns) * 1e-9 - tau) + $atan2(h_im, h_re);
            source.carrier_rad = source.carrier_offset_rad - phase_at_sample;
            $display("model: carrier at %0.2f deg at the pins puts the samples %0.1f deg off the zero crossings",
                     source.carrier_rad * 180.0 / PI, source.carrier_offset_rad * 180.0 / PI);
        end

        // start from the forced response
        for (int k = 0; k < 2; k++) begin
            free_part[k] = 0.0;
            noise_part[k] = 0.0;
        end
        last_s = -tau;
        noise_last_s = 0.0;
        last_symbol = 0;
    end

    // let the free part decay to time t
    function automatic void decay(input real t);
        for (int k = 0; k < 2; k++) free_part[k] *= $exp(pole[k] * (t - last_s));
        last_s = t;
    endfunction

    // draw the noise increments of both modes over h seconds
    function automatic void add_noise(input real h);
        real q00, q01, q11, l00, l10, l11, n0, n1;
        for (int k = 0; k < 2; k++) noise_part[k] *= $exp(pole[k] * h);
        if (source.noise_density > 0.0) begin
            q00 = source.noise_density / 2.0 * residue[0] * residue[0] * (1.0 - $exp(2.0 * pole[0] * h)) / (-2.0 * pole[0]);
            q11 = source.noise_density / 2.0 * residue[1] * residue[1] * (1.0 - $exp(2.0 * pole[1] * h)) / (-2.0 * pole[1]);
            q01 = source.noise_density / 2.0 * residue[0] * residue[1] * (1.0 - $exp((pole[0] + pole[1]) * h)) / (-(pole[0] + pole[1]));
            l00 = $sqrt(q00);
            l10 = q01 / l00;
            l11 = $sqrt(q11 - l10 * l10 > 0.0 ? q11 - l10 * l10 : 0.0);
            n0 = gaussian();
            n1 = gaussian();
            noise_part[0] += l00 * n0;
            noise_part[1] += l10 * n0 + l11 * n1;
        end
    endfunction

    // held sample at time t_ns, in volts
    function automatic real sample(input real t_ns);
        real t, y;
        t = t_ns * 1e-9 - tau;

        // carrier flips since the last sample
        while (last_symbol < source.symbols && source.edge_at(last_symbol + 1) * 1e-9 <= t) begin
            real edge_s, old_sign;
            edge_s = source.edge_at(last_symbol + 1) * 1e-9;
            decay(edge_s);
            old_sign = source.carrier_sign(last_symbol);
            last_symbol++;
            if (source.carrier_sign(last_symbol) != old_sign)
                for (int k = 0; k < 2; k++) free_part[k] += 2.0 * carrier_forced(k, old_sign, edge_s);
        end
        decay(t);
        add_noise(t - noise_last_s);
        noise_last_s = t;

        y = 0.0;
        for (int k = 0; k < 2; k++)
            y += carrier_forced(k, source.carrier_sign(last_symbol), t) + interferer_forced(k, t)
                 + free_part[k] + noise_part[k];
        return y;
    endfunction

endmodule


// Analog path from clk16 and pd to the logic's inputs
module batrel_model (
    input  logic        clk16,
    input  logic        pd,
    input  logic [19:0] wsel,
    input  logic [19:0] rsel,
    input  logic        integ,
    input  logic        irst,
    input  logic        trk,
    input  logic        slc,
    input  logic        az,
    input  logic [4:0]  trim,
    output logic        lclk,
    output logic        ready,
    output logic        sign_in,
    output logic        slice_in
);
    import batrel_parameters::*;

    real ready_delay, lclk_delay, lclk_fall, sample_delay, strobe_delay;
    real sample_noise, share_gain, sign_offset, sign_noise;
    real integrator_gain, integrator_offset, array_residue, integrator_reset;
    real threshold, slicer_flip, slicer_trim, slicer_noise;
    int  seed;
    bit  trace;

    real unit_value [20];
    real integrator, held, bus, difference, step, last_sample, last_sample_ns;
    int  samples_taken;
    bit  integrating;
    event window_started, units_compared;
    real window_first_ns;

    batrel_preamp preamp ();

    // unit normal draw
    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) * 1e-6;
    endfunction

    initial begin
        ready_delay = need("ready_delay_ns");
        lclk_delay = need("lclk_delay_ns");
        lclk_fall = need("lclk_fall_ns");
        sample_delay = need("sample_delay_ns");
        strobe_delay = need("strobe_delay_ns");
        sample_noise = need("sample_noise_mv") * 1e-3;
        share_gain = need("share_gain");
        sign_offset = need("sign_offset_mv") * 1e-3;
        sign_noise = need("sign_noise_mv") * 1e-3;
        integrator_gain = need("integrator_gain");
        integrator_offset = need("integrator_offset_mv") * 1e-3;
        array_residue = need("array_residue_mv") * 1e-3;
        integrator_reset = need("integrator_reset_mv") * 1e-3;
        threshold = need("threshold_mv") * 1e-3;
        slicer_flip = need("slicer_flip_mv") * 1e-3;
        slicer_trim = need("slicer_trim_mv") * 1e-3;
        slicer_noise = need("slicer_noise_mv") * 1e-3;
        seed = 11;
        void'($value$plusargs("noise_seed=%d", seed));
        seed = seed + 1000;
        trace = $test$plusargs("trace");

        lclk = 1'b0;
        ready = 1'b0;
        sign_in = 1'b0;
        slice_in = 1'b0;
        integrator = integrator_reset;
        held = 0.0;
        samples_taken = 0;
        integrating = 1'b0;
        for (int k = 0; k < 20; k++) unit_value[k] = 0.0;
    end

    // bias: ready some time after pd falls, down at once with pd
    always @(pd) begin
        if (pd) ready = 1'b0;
        else fork
            begin
                #(ready_delay);
                if (!pd) ready = 1'b1;
            end
        join_none
    end

    // integrator reset switch
    always @(irst) if (irst) integrator = integrator_reset;

    // each clk16 period that the gate passes: logic clock, sample, compare and transfer
    always @(posedge clk16) if (!pd) fork
        begin
            #(lclk_delay) lclk = 1'b1;
        end
        begin
            #(lclk_fall) lclk = 1'b0;
        end
        begin
            #(sample_delay) take_sample();
        end
        begin
            #(strobe_delay) compare_and_transfer();
        end
    join_none

    // ph1e falls: the written units hold the sample, the slicer holds the integrator
    task automatic take_sample();
        last_sample = preamp.sample($realtime) + sample_noise * gaussian();
        last_sample_ns = $realtime;
        samples_taken++;
        for (int k = 0; k < 20; k++) if (wsel[k]) unit_value[k] = last_sample;
        if (trk) begin
            held = irst ? integrator_reset : integrator;
            if (trace) $display("model: held %0.3f mV at %0.2f ns", held * 1e3, $realtime);
        end
    endtask

    // shared units on bus P, the sign comparator, the chopper and the slicer
    // Units that share together average their charge. With no unit read, bus P sits at vcm.
    task automatic compare_and_transfer();
        real keep, compare, sign, flip;
        int  keeps, compares;
        keep = 0.0;
        compare = 0.0;
        keeps = 0;
        compares = 0;
        for (int k = 0; k < 18; k++) if (rsel[k]) begin keep += unit_value[k]; keeps++; end
        for (int k = 18; k < 20; k++) if (rsel[k]) begin compare += unit_value[k]; compares++; end
        difference = (compares > 0 ? compare / compares : 0.0) - (keeps > 0 ? keep / keeps : 0.0);
        bus = share_gain * difference;
        -> units_compared;

        // sign of bus P, and the chopper turned by it
        sign_in = (bus + sign_noise * gaussian() > sign_offset);
        sign = (sign_in ? 1.0 : -1.0) * (share_gain < 0.0 ? -1.0 : 1.0);
        if (integ && !irst) begin
            step = integrator_gain * sign * (difference + array_residue) + integrator_offset;
            integrator += step;
        end
        if (trace) $display("model: integrator %0.3f mV at %0.2f ns", (irst ? integrator_reset : integrator) * 1e3, $realtime);

        // mark the sample that a window integrates first
        if (integ && !integrating) begin
            window_first_ns = last_sample_ns;
            -> window_started;
        end
        integrating = integ;

        // slicer against its trimmed flip point, inputs equal in auto-zero
        flip = slicer_flip + slicer_trim * (int'(trim) - 16);
        if (slc) slice_in = (held - threshold + slicer_noise * gaussian() > flip);
        else if (az) slice_in = (slicer_noise * gaussian() > flip);
    endtask

endmodule
