// Receiver on the real-number model

`timescale 1ns/1ps

module tb_model;

    localparam real T = 62.5;

    logic clk16 = 1'b0, pd = 1'b1;
    logic lclk, ready, sign_in, slice_in;
    logic [19:0] wsel, rsel;
    logic integ, irst, trk, slc, az, dout, dclk, lock;
    logic [4:0] trim;

    batrel_logic dut (.*);
    batrel_model analog (.*);

    real clock_start_ns, pd_ns, lock_ns, window_error_low, window_error_high;
    int  count_bits, counted, errors, lost, decisions, previous_symbol, windows_after_lock;
    int  first_symbol, last_symbol, early_errors;

    function automatic real number(input string name, input real default_value);
        real value;
        if ($value$plusargs({name, "=%f"}, value)) return value;
        return default_value;
    endfunction

    // clock and enable as at the pins
    initial begin
        clock_start_ns = number("clock_start_ns", 12.5);
        pd_ns = number("pd_ns", 1.0);
        count_bits = int'(number("bits", 1000.0));
        first_symbol = int'(number("first_symbol", -1.0));
        last_symbol = int'(number("last_symbol", -1.0));
        lock_ns = -1.0;
        counted = 0;
        errors = 0;
        lost = 0;
        decisions = 0;
        early_errors = 0;
        previous_symbol = -1;
        windows_after_lock = 0;
        window_error_low = 1e9;
        window_error_high = -1e9;
        #(pd_ns) pd = 1'b0;
    end

    initial begin
        #(number("clock_start_ns", 12.5));
        forever begin
            clk16 = 1'b1;
            #(T / 2) clk16 = 1'b0;
            #(T / 2);
        end
    end

    // lock from enable, in symbol periods
    always @(posedge lock) if (lock_ns < 0.0) begin
        lock_ns = $realtime - pd_ns;
        $display("tb: lock at %0.1f ns, %0.2f symbols after enable, window phase %0d", $realtime, lock_ns / 1000.0, dut.phase);
    end

    // window against the symbol edge nearest its first integrated sample, after lock
    // Zero when the first integrated sample is the first one after the edge, -1 a sample early.
    always @(analog.window_started) if (lock_ns >= 0.0 && $realtime > lock_ns + pd_ns + 1000.0) begin
        int symbol;
        real edge_ns, error;
        symbol = analog.preamp.source.symbol_at(analog.window_first_ns + 500.0);
        edge_ns = analog.preamp.source.edge_at(symbol);
        error = $ceil((analog.window_first_ns - edge_ns) / T) - 1.0;
        windows_after_lock++;
        if (analog.trace) $display("tb: window from the sample at %0.2f ns, symbol %0d edge %0.2f ns, error %0.0f",
                                   analog.window_first_ns, symbol, edge_ns, error);
        if (error < window_error_low) window_error_low = error;
        if (error > window_error_high) window_error_high = error;
    end

    // bits read on dclk as a user does, a lost or repeated one counted as an error
    always @(posedge dclk) begin
        int symbol;
        bit wrong;
        symbol = analog.preamp.source.symbol_at($realtime) - 1;
        decisions++;
        if (first_symbol >= 0 && symbol >= first_symbol && symbol <= last_symbol
            && dout !== analog.preamp.source.sent(symbol)) begin
            early_errors++;
            $display("tb: symbol %0d read %0b, sent %0b", symbol, dout, analog.preamp.source.sent(symbol));
        end
        if (lock_ns >= 0.0 && counted < count_bits) begin
            wrong = (dout !== analog.preamp.source.sent(symbol))
                    || (previous_symbol >= 0 && symbol != previous_symbol + 1);
            if (previous_symbol >= 0 && symbol != previous_symbol + 1) lost++;
            if (wrong) begin
                errors++;
                if (errors <= 10) $display("tb: bit error at symbol %0d after lock: read %0b, sent %0b", symbol, dout, analog.preamp.source.sent(symbol));
            end
            counted++;
            previous_symbol = symbol;
            if (counted == count_bits) finish();
        end
    end

    // stop at the end of the stimulus
    initial begin
        #1;
        #((analog.preamp.source.symbols + 1) * analog.preamp.source.symbol_ns);
        finish();
    end

    task automatic finish();
        $display("summary: lock_symbols %0.3f counted %0d errors %0d lost %0d correct %0d window_low %0.0f window_high %0.0f windows %0d early_errors %0d decisions %0d trim %0d",
                 lock_ns < 0.0 ? -1.0 : lock_ns / 1000.0, counted, errors, lost, counted - errors,
                 windows_after_lock > 0 ? window_error_low : 99.0, windows_after_lock > 0 ? window_error_high : 99.0,
                 windows_after_lock, early_errors, decisions, trim);
        $finish;
    endtask

endmodule
