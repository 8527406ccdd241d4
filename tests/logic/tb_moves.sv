// Window moves in the middle of data

`timescale 1ns/1ps

module move_case #(
    parameter NAME = "",
    parameter real EDGE_NS = 0.0,
    parameter int  PATTERN = 1,
    parameter real CARRIER_DEG = 0.0,
    parameter int  STEP_SYMBOL = -1,
    parameter int  STEP_SAMPLES = 0,
    parameter int  MOVE = 0,            // claimed move in samples, later when positive
    parameter bit  BY_LOCK = 1'b1,      // claimed move by the lock decision, else by tracking
    parameter bit  LISTED_MISS = 1'b0,
    parameter int  SYMBOLS = 60,
    parameter int  FIRST = 2            // first counted symbol
) ();

    localparam real T = 62.5;

    logic lclk = 0, pd = 1, ready = 0;
    logic sign_in, slice_in;
    logic [19:0] wsel, rsel;
    logic integ, irst, trk, slc, az, dout, dclk, lock;
    logic [4:0] trim;

    batrel_logic dut (.*);
    batrel_channel #(.EDGE_NS(EDGE_NS), .PATTERN(PATTERN), .CARRIER_DEG(CARRIER_DEG),
                     .STEP_SYMBOL(STEP_SYMBOL), .STEP_SAMPLES(STEP_SAMPLES)) channel (.*);

    always #(T / 2) lclk = ~lclk;

    initial begin
        #(200) pd = 0;
        #(150) ready = 1;
    end

    int lock_symbol = -1, lock_distance = 0, lock_moved = 0, settle_moved = 0, track_moved = 0;
    logic [3:0] chosen_phase;
    bit settled = 1'b0;
    int moves = 0, reads = 0, lost = 0, given_up = 0, repeated = 0, wrong = 0, faults = 0;
    bit last_locked = 1'b0;
    int first_symbol = -1, last_symbol = -1;
    string move_list = "", read_list = "", sent_list = "", error_list = "";
    bit done = 1'b0, passed = 1'b0, missed = 1'b0;

    function automatic int signed_distance(input logic [3:0] from, input logic [3:0] to);
        logic [3:0] step;
        step = to - from;
        return (step > 4'd8) ? int'(step) - 16 : int'(step);
    endfunction

    // record the lock decision and every window move
    always @(posedge lclk) begin
        logic [3:0] phase_before, best_before;
        logic lock_before;
        int symbol, distance;
        phase_before = dut.phase;
        best_before = dut.best_phase;
        lock_before = dut.locked;
        #1;
        symbol = channel.symbol_at($realtime);
        if (dut.locked && !lock_before) begin
            lock_symbol = symbol;
            lock_distance = signed_distance(phase_before, best_before);
            chosen_phase = best_before;
            settled = (best_before == phase_before);
            $display("%s: lock at symbol %0d, window phase %0d, chosen phase %0d (%0d samples)",
                     NAME, symbol, phase_before, best_before, lock_distance);
        end
        if (dut.phase != phase_before) begin
            distance = signed_distance(phase_before, dut.phase);
            moves++;
            if (lock_symbol >= 0 && !settled) begin
                lock_moved += distance;
                settled = (dut.phase == chosen_phase);
            end else if (STEP_SYMBOL >= 0 && symbol >= STEP_SYMBOL) begin
                track_moved += distance;
            end else begin
                settle_moved += distance;
            end
            move_list = {move_list, $sformatf(" %0d->%0d@%0d", phase_before, dut.phase, symbol)};
            $display("%s: window moved from phase %0d to %0d (%0d samples) at symbol %0d",
                     NAME, phase_before, dut.phase, distance, symbol);
        end
    end

    // follow the integrator's inputs at the channel's instants
    int integrated = 0, captured = 0, decisions = 0;
    always @(posedge lclk) begin
        logic integ_now, trk_now, slc_now;
        bit counted;
        #1;
        counted = channel.symbol_at($realtime) >= FIRST;
        integ_now = integ;
        trk_now = trk;
        slc_now = slc;
        if (irst) integrated = 0;

        #14;
        if (trk_now) captured = integrated;

        // The transfer runs from the strobe, about 5 ns before the falling edge, to the end of ph2.
        #12;
        if (integ_now && irst && counted) begin
            faults++;
            error_list = {error_list, $sformatf(" reset-in-transfer@%0d", channel.symbol_at($realtime))};
        end

        #5.25;
        if (irst) begin
            if (integ_now && counted) begin
                faults++;
                error_list = {error_list, $sformatf(" reset-in-transfer@%0d", channel.symbol_at($realtime))};
            end
            integrated = 0;
        end

        #15.75;
        if (integ_now && irst && counted) begin
            faults++;
            error_list = {error_list, $sformatf(" reset-in-transfer@%0d", channel.symbol_at($realtime))};
        end
        if (integ_now && !irst) integrated++;
        if (slc_now) begin
            decisions++;
            if (captured != 14 && counted) begin
                faults++;
                error_list = {error_list, $sformatf(" slice-of-%0d@%0d", captured, channel.symbol_at($realtime))};
            end
        end
    end

    // read each bit on dclk as a user does and align it by time with the symbol sent
    always @(posedge dclk) begin
        int symbol;
        symbol = channel.symbol_at($realtime) - 1;
        if (symbol >= FIRST && $realtime < SYMBOLS * 1000.0 - 100.0) begin
            reads++;
            if (decisions != 1) begin
                faults++;
                error_list = {error_list, $sformatf(" %0d-decisions@%0d", decisions, symbol)};
            end
            if (last_symbol >= FIRST && symbol <= last_symbol) begin
                repeated++;
                error_list = {error_list, $sformatf(" repeated@%0d", symbol)};
            end else if (last_symbol >= FIRST && symbol > last_symbol + 1 && !last_locked) begin
                given_up += symbol - last_symbol - 1;
            end else if (last_symbol >= FIRST && symbol > last_symbol + 1) begin
                lost += symbol - last_symbol - 1;
                error_list = {error_list, $sformatf(" lost@%0d", last_symbol + 1)};
            end
            last_locked = lock;
            if (dout !== channel.sent(symbol)) begin
                wrong++;
                error_list = {error_list, $sformatf(" wrong@%0d", symbol)};
            end
            if (first_symbol < 0) first_symbol = symbol;
            read_list = {read_list, $sformatf("%0b", dout)};
            sent_list = {sent_list, $sformatf("%0b", channel.sent(symbol))};
            last_symbol = symbol;
        end else if (decisions == 0) begin
            faults++;
            error_list = {error_list, $sformatf(" undecided-bit@%0d", symbol)};
        end
        decisions = 0;
    end

    // judge the case
    initial begin
        int claimed_moved;
        bit move_seen, clean;
        string claim;
        #(SYMBOLS * 1000.0);
        claimed_moved = BY_LOCK ? lock_moved : track_moved;
        move_seen = (MOVE != 0) && (claimed_moved == MOVE) && (!BY_LOCK || lock_distance == MOVE);
        clean = lost == 0 && repeated == 0 && wrong == 0 && faults == 0
                && first_symbol == FIRST && last_symbol >= SYMBOLS - 3;
        passed = move_seen && clean;
        missed = !move_seen && clean;
        if (moves == 0) move_list = " none";
        $display("%s: moves%s", NAME, move_list);
        if (BY_LOCK) claim = "the lock decision";
        else claim = $sformatf("tracking after the step at symbol %0d", STEP_SYMBOL);
        $display("%s: claimed %0d samples by %s, moved %0d by the lock decision, %0d by tracking before the step and %0d after it",
                 NAME, MOVE, claim, lock_moved, settle_moved, track_moved);
        $display("%s: bits read %s", NAME, read_list);
        $display("%s: bits sent %s", NAME, sent_list);
        $display("%s: reads %0d, symbols %0d to %0d, lost %0d, given up before lock %0d, repeated %0d, wrong %0d, window faults %0d%s",
                 NAME, reads, first_symbol, last_symbol, lost, given_up, repeated, wrong, faults, error_list);
        if (!move_seen)
            $display("%s: the claimed move was not seen", NAME);
        if (passed && LISTED_MISS)
            $display("%s: FAILED, passes but is listed as a miss", NAME);
        else if (passed)
            $display("%s: passed", NAME);
        else if (missed && LISTED_MISS)
            $display("%s: listed miss, the claimed move is known not to happen", NAME);
        else
            $display("%s: FAILED", NAME);
        done = 1'b1;
    end
endmodule

module tb_moves;
    localparam real T = 62.5;
    localparam int CASES = 12;

    // moves by the lock decision, from edges placed against the first window
    move_case #(.NAME("lock +1"), .EDGE_NS(4 * T), .MOVE(1)) lock_later_1 ();
    move_case #(.NAME("lock +2, alternating"), .EDGE_NS(5 * T), .PATTERN(0), .MOVE(2)) lock_later_2 ();
    move_case #(.NAME("lock +2"), .EDGE_NS(5 * T), .MOVE(2)) lock_later_2_prbs ();
    move_case #(.NAME("lock +5"), .EDGE_NS(8 * T), .MOVE(5)) lock_later_5 ();
    move_case #(.NAME("lock -1"), .EDGE_NS(2 * T), .MOVE(-1)) lock_earlier_1 ();
    move_case #(.NAME("lock -2"), .EDGE_NS(1 * T), .MOVE(-2)) lock_earlier_2 ();
    // The search moves 3 samples earlier from this edge, and every bit is still read.
    move_case #(.NAME("lock -4"), .EDGE_NS(0 * T), .MOVE(-4), .LISTED_MISS(1'b1)) lock_earlier_4 ();

    // moves by tracking, from a step of the symbol timing after lock
    // Tracking ends these runs one sample away from the claimed move. The lean settles one sample
    // earlier than the lock decision places the window, steps the window back and forth by one
    // sample around the edge, and every bit is still read.
    move_case #(.NAME("track +1 twice"), .EDGE_NS(3 * T), .STEP_SYMBOL(25), .STEP_SAMPLES(2),
                .MOVE(2), .BY_LOCK(1'b0), .SYMBOLS(160), .LISTED_MISS(1'b1)) track_later_2 ();
    move_case #(.NAME("track -1 twice"), .EDGE_NS(3 * T), .STEP_SYMBOL(25), .STEP_SAMPLES(-2),
                .MOVE(-2), .BY_LOCK(1'b0), .SYMBOLS(160), .LISTED_MISS(1'b1)) track_earlier_2 ();
    move_case #(.NAME("track +1"), .EDGE_NS(3 * T), .STEP_SYMBOL(25), .STEP_SAMPLES(1),
                .MOVE(1), .BY_LOCK(1'b0), .SYMBOLS(160), .LISTED_MISS(1'b1)) track_later_1 ();
    move_case #(.NAME("track -1, alternating at 45 degrees"), .EDGE_NS(3 * T), .PATTERN(0),
                .CARRIER_DEG(45.0), .STEP_SYMBOL(25), .STEP_SAMPLES(-2),
                .MOVE(-1), .BY_LOCK(1'b0), .SYMBOLS(160), .LISTED_MISS(1'b1)) track_earlier_1 ();
    move_case #(.NAME("track -1 after a step of one sample"), .EDGE_NS(3 * T), .STEP_SYMBOL(25),
                .STEP_SAMPLES(-1), .MOVE(-1), .BY_LOCK(1'b0), .SYMBOLS(160),
                .LISTED_MISS(1'b1)) track_earlier_1_miss ();

    // count the verdicts
    int passed = 0, failed = 0, misses = 0;

    `define VERDICT(c) \
        if (!c.done) failed++; \
        else if (c.passed && !c.LISTED_MISS) passed++; \
        else if (c.missed && c.LISTED_MISS) misses++; \
        else failed++;

    initial begin
        #(160 * 1000.0 + 10.0);
        `VERDICT(lock_later_1)
        `VERDICT(lock_later_2)
        `VERDICT(lock_later_2_prbs)
        `VERDICT(lock_later_5)
        `VERDICT(lock_earlier_1)
        `VERDICT(lock_earlier_2)
        `VERDICT(lock_earlier_4)
        `VERDICT(track_later_1)
        `VERDICT(track_later_2)
        `VERDICT(track_earlier_1)
        `VERDICT(track_earlier_1_miss)
        `VERDICT(track_earlier_2)
        if (passed + failed + misses != CASES) failed++;
        $display("summary: cases %0d, passed %0d, failed %0d, listed misses %0d", CASES, passed, failed, misses);
        $finish;
    end
endmodule
