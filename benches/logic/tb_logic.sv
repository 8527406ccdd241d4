// Batrel logic bench on the real-number model

`timescale 1ns/1ps

module tb_logic;

    localparam real T = 62.5;
    localparam int OUTPUT_BITS = 53;

    logic clk16 = 1'b0, pd = 1'b1;
    logic lclk, ready, sign_in, slice_in;
    logic [19:0] wsel, rsel;
    logic integ, irst, trk, slc, az, dout, dclk, lock;
    logic [4:0] trim;

    batrel_logic dut (.*);
    batrel_model analog (.*);

    // checks by kind
    localparam int KINDS = 8;
    typedef enum int {BIT, WINDOW, WRITE, READ, DCLK, IDLE, LOCK, RESET} kind_t;
    int checks [KINDS];
    int failures [KINDS];
    int shown;

    function automatic string kind_name(input int kind);
        case (kind)
            BIT: return "bit";
            WINDOW: return "window";
            WRITE: return "write";
            READ: return "read";
            DCLK: return "dclk";
            IDLE: return "idle";
            LOCK: return "lock";
            default: return "reset";
        endcase
    endfunction

    initial for (int k = 0; k < KINDS; k++) begin
        checks[k] = 0;
        failures[k] = 0;
    end

    function automatic void check(input kind_t kind, input bit good, input string what);
        checks[kind]++;
        if (!good) begin
            failures[kind]++;
            if (shown < 20) $display("tb: FAIL %s at %0.1f ns: %s", kind_name(kind), $realtime, what);
            shown++;
        end
    endfunction

    function automatic real number(input string name, input real default_value);
        real value;
        if ($value$plusargs({name, "=%f"}, value)) return value;
        return default_value;
    endfunction

    real pd_ns, ready_low_ns, ready_low_length_ns, lock_by_symbols, lock_ns, data_start_ns;
    int  count_bits, counted, previous_symbol, idle_from, idle_to;
    bit  lock_may_fall;

    // clock and enable as at the pins
    initial begin
        pd_ns = number("pd_ns", 1.0);
        ready_low_ns = number("ready_low_ns", -1.0);
        ready_low_length_ns = number("ready_low_length_ns", 500.0);
        lock_by_symbols = number("lock_by_symbols", 24.0);
        count_bits = int'(number("bits", 200.0));
        idle_from = int'(number("idle_from", -1.0));
        idle_to = int'(number("idle_to", -1.0));
        lock_ns = -1.0;
        counted = 0;
        previous_symbol = -1;
        shown = 0;
        if (pd_ns > 0.0) #(pd_ns) pd = 1'b0;
        else pd = 1'b0;
    end

    initial begin
        #(number("clock_start_ns", 12.5));
        forever begin
            clk16 = 1'b1;
            #(T / 2) clk16 = 1'b0;
            #(T / 2);
        end
    end

    // pull ready low for a while in the middle of a run, as a bias brown-out would
    initial begin
        #0;
        if (ready_low_ns > 0.0) begin
            #(ready_low_ns);
            force ready = 1'b0;
            $display("tb: ready forced low at %0.1f ns for %0.1f ns", $realtime, ready_low_length_ns);
            #(ready_low_length_ns);
            release ready;
            $display("tb: ready released at %0.1f ns", $realtime);
        end
    end

    // outputs unknown once reset has been asserted
    logic [OUTPUT_BITS-1:0] outputs, unknown_seen;
    bit reset_seen = 1'b0;
    assign outputs = {wsel, rsel, integ, irst, trk, slc, az, trim, dout, dclk, lock};

    // Reset takes hold at a rising rst_async or, with rst_async high from time zero, at the first
    // lclk rise, so the outputs are looked at from 1 ns later and then at every change.
    initial begin
        wait (dut.rst_async === 1'b1);
        @(posedge lclk or posedge dut.rst_async);
        #1;
        reset_seen = 1'b1;
        look_for_unknown();
    end

    initial unknown_seen = '0;
    always @(outputs) if (reset_seen) look_for_unknown();

    function automatic void look_for_unknown();
        for (int k = 0; k < OUTPUT_BITS; k++)
            if ($isunknown(outputs[k])) unknown_seen[k] = 1'b1;
    endfunction

    // outputs held at rest while the logic is in reset
    always @(negedge lclk) if (dut.rst_async || dut.rst_sync) begin
        check(RESET, wsel == '0 && rsel == '0 && !integ && irst && !trk && !slc && !dclk && !lock,
              $sformatf("outputs not at rest in reset: wsel %h rsel %h integ %b irst %b trk %b slc %b dclk %b lock %b",
                        wsel, rsel, integ, irst, trk, slc, dclk, lock));
    end

    // a lock that falls must fall with a reset
    always @(negedge lock) if (!(dut.rst_async || dut.rst_sync)) check(LOCK, 1'b0, "lock fell outside reset");

    always @(posedge lock) begin
        lock_ns = $realtime;
        $display("tb: lock at %0.1f ns, symbol %0d, window phase %0d", $realtime,
                 analog.preamp.source.symbol_at($realtime), dut.phase);
    end

    // array pointers: each ph1 writes one keep unit and one compare unit, each compare reads the keep
    // unit written 16 samples before the compare unit
    int written_at [20];
    initial for (int k = 0; k < 20; k++) written_at[k] = -100;

    // The selects for a ph1 are set on the lclk fall before it, from the state at that fall.
    bit selects_in_run = 1'b0;
    int last_keep = -1, last_compare = -1;

    always @(negedge lclk) selects_in_run = (dut.state == dut.RUN);

    always @(analog.samples_taken) begin
        int keeps, compares, keep, compare;
        keeps = 0;
        compares = 0;
        for (int k = 0; k < 18; k++) if (wsel[k]) begin keeps++; keep = k; written_at[k] = analog.samples_taken; end
        for (int k = 18; k < 20; k++) if (wsel[k]) begin compares++; compare = k; written_at[k] = analog.samples_taken; end
        if (!selects_in_run) begin
            check(WRITE, keeps == 0 && compares == 0, $sformatf("wsel %b outside a run", wsel));
            last_keep = -1;
            last_compare = -1;
        end else if (keeps != 1 || compares != 1) begin
            check(WRITE, 1'b0, $sformatf("wsel %b", wsel));
        end else begin
            check(WRITE, (last_keep < 0 || keep == (last_keep + 1) % 18) && (last_compare < 0 || compare != last_compare),
                  $sformatf("keep unit %0d after %0d, compare unit %0d after %0d", keep, last_keep, compare, last_compare));
            last_keep = keep;
            last_compare = compare;
        end
    end

    always @(analog.units_compared) if (rsel != '0) begin
        int keep, compare, keeps, compares;
        keeps = 0;
        compares = 0;
        for (int k = 0; k < 18; k++) if (rsel[k]) begin keeps++; keep = k; end
        for (int k = 18; k < 20; k++) if (rsel[k]) begin compares++; compare = k; end
        if (keeps != 1 || compares != 1) check(READ, 1'b0, $sformatf("rsel %b", rsel));
        else check(READ, written_at[compare] - written_at[keep] == 16 && written_at[compare] == analog.samples_taken,
                   $sformatf("compare unit %0d from sample %0d against keep unit %0d from sample %0d, latest sample %0d",
                             compare, written_at[compare], keep, written_at[keep], analog.samples_taken));
    end

    // window against the symbol edge once lock is high
    // Zero when the first integrated sample is the first one after the edge.
    always @(analog.window_started) if (lock_ns >= 0.0) begin
        int symbol;
        real error;
        symbol = analog.preamp.source.symbol_at(analog.window_first_ns + 500.0);
        error = $ceil((analog.window_first_ns - analog.preamp.source.edge_at(symbol)) / T) - 1.0;
        check(WINDOW, error >= -1.0 && error <= 1.0,
              $sformatf("window of symbol %0d starts %0.0f samples from its edge", symbol, error));
    end

    // dout settled around the rising dclk, one rising dclk a bit
    real dout_changed_ns = -1e9, dclk_rose_ns = -1e9;
    bit dclk_seen = 1'b0;

    always @(dout) begin
        if (dclk_seen) check(DCLK, $realtime - dclk_rose_ns >= 4.0 * T,
                             $sformatf("dout changed %0.1f ns after dclk rose", $realtime - dclk_rose_ns));
        dout_changed_ns = $realtime;
    end

    always @(posedge dclk) begin
        check(DCLK, $realtime - dout_changed_ns >= 4.0 * T,
              $sformatf("dclk rose %0.1f ns after dout changed", $realtime - dout_changed_ns));
        if (lock && dclk_seen)
            check(DCLK, $realtime - dclk_rose_ns >= 15.0 * T - 1.0 && $realtime - dclk_rose_ns <= 17.0 * T + 1.0,
                  $sformatf("dclk period %0.1f ns", $realtime - dclk_rose_ns));
        dclk_rose_ns = $realtime;
        dclk_seen = !dut.rst_sync;
    end

    // every decision read with lock high against the sent bit, a lost or repeated bit as a failure
    always @(posedge dclk) if (lock) begin
        int symbol;
        symbol = analog.preamp.source.symbol_at($realtime) - 1;
        check(BIT, dout === analog.preamp.source.sent(symbol)
                     && (previous_symbol < 0 || symbol == previous_symbol + 1),
              $sformatf("symbol %0d read %0b, sent %0b, previous symbol %0d", symbol, dout,
                        analog.preamp.source.sent(symbol), previous_symbol));
        previous_symbol = symbol;
        counted++;
        if (counted == count_bits) finish();
    end

    // lock on an idle carrier, once a symbol
    initial begin
        #0;
        forever begin
            int symbol;
            #(analog.preamp.source.symbol_ns);
            symbol = analog.preamp.source.symbol_at($realtime - 1.0);
            if (symbol >= idle_from && symbol < idle_to)
                check(IDLE, !lock, $sformatf("lock high in idle symbol %0d", symbol));
        end
    end

    // lock within its time from enable, or from the end of the idle carrier, and again after a reset
    initial if (lock_by_symbols > 0.0) begin
        real deadline;
        #0;
        deadline = lock_by_symbols * 1000.0 + (idle_to > 0 ? analog.preamp.source.edge_at(idle_to) : pd_ns);
        if (ready_low_ns > 0.0) deadline = ready_low_ns + ready_low_length_ns + lock_by_symbols * 1000.0;
        #(deadline);
        check(LOCK, lock && (ready_low_ns <= 0.0 || lock_ns > ready_low_ns),
              $sformatf("no lock %0.0f symbols after the start", lock_by_symbols));
    end

    // stop at the end of the stimulus
    initial begin
        #1;
        #((analog.preamp.source.symbols + 1) * analog.preamp.source.symbol_ns);
        finish();
    end

    task automatic finish();
        int total_checks, total_failures, unknown;
        string kinds;
        total_checks = 0;
        total_failures = 0;
        kinds = "";
        for (int k = 0; k < KINDS; k++) begin
            total_checks += checks[k];
            total_failures += failures[k];
            kinds = {kinds, $sformatf(" %s %0d/%0d", kind_name(k), failures[k], checks[k])};
        end
        unknown = 0;
        for (int k = 0; k < OUTPUT_BITS; k++) if (unknown_seen[k]) unknown++;
        if (!reset_seen) unknown = OUTPUT_BITS;
        $display("tb: failures by kind (failed/checked):%s", kinds);
        $display("summary: checks %0d failures %0d unknown_outputs %0d bits %0d lock_ns %0.1f",
                 total_checks, total_failures, unknown, counted, lock_ns);
        $finish;
    endtask

endmodule
