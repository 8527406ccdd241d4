// Batrel receiver logic

`timescale 1ns/1ps

module batrel_logic #(
    parameter int INIT_PHASE = 6,       // window start, in sample counts
    parameter int CORRECTION = 2,       // score peak to symbol edge, in samples
    parameter int TRACK_CORRECTION = 1, // single-change score peak to symbol edge, in samples
    parameter int LOCK_SCORE = 200,     // least best sum of five neighbouring scores to assert lock
    parameter int LOCK_MARGIN = 60,     // best sum over every sum centred more than FAR samples away
    parameter int FAR = 3,              // least distance of a far sum from the best, in samples
    parameter int LOCK_CHANGES = 3,     // bit changes seen at the best phase before lock
    parameter int STEP_CHANGES = 4,     // bit changes between tracking steps
    parameter int LEAN_LIMIT = 64,      // early less late neighbour score that steps the window
    parameter int LEAN_LEAK = 5,        // lean leak, a 2^-LEAN_LEAK share a symbol
    parameter int TRIM_SLOT = 7,        // window slot of the slicer's trim check in each symbol
    parameter bit AZ_CLEAR_ON = 1'b1    // slicer output that clears a trial trim bit
) (
    input  logic        lclk,           // logic clock, mid-phase
    input  logic        pd,
    input  logic        ready,
    input  logic        sign_in,        // sign comparator, last decision
    input  logic        slice_in,       // slicer, last decision
    output logic [19:0] wsel,           // units written in the next ph1
    output logic [19:0] rsel,           // units read in this ph2
    output logic        integ,          // chopper integrates in this ph2, else dumps
    output logic        irst,           // integrator reset
    output logic        trk,            // slicer tracks in the next ph1
    output logic        slc,            // slicer compares in this ph2
    output logic        az,             // slicer auto-zero in this ph2
    output logic [4:0]  trim,
    output logic        dout,
    output logic        dclk,
    output logic        lock
);

    // reset synchroniser
    logic rst_async, rst_meta, rst_sync;
    assign rst_async = pd | ~ready;

    always_ff @(posedge lclk or posedge rst_async)
        if (rst_async) {rst_sync, rst_meta} <= 2'b11;
        else           {rst_sync, rst_meta} <= {rst_meta, 1'b0};

    typedef enum logic [1:0] {IDLE, AUTOZERO, RUN} state_t;
    state_t state;
    logic [2:0] az_bit;
    logic       check_seen, check_last; // last trim check while running

    // period counters
    logic [4:0] unit;                   // keep unit of this period, 0 to 17
    logic [3:0] sample;                 // free sample count
    logic [3:0] phase;                  // window start in sample counts
    logic [3:0] slot, slot_next;        // place in the window
    logic [5:0] valid_count;            // periods since array writes began

    assign slot = sample - phase;
    assign slot_next = slot + 4'd1;

    function automatic logic [4:0] wrap18(input logic [5:0] value);
        return (value >= 6'd18) ? 5'(value - 6'd18) : 5'(value);
    endfunction

    // sign changes m[n] = s[n] xor s[n-2], and runs r[n] = m[n] and m[n-2], newest in bit 0
    // A lone change comes as often from noise on a zero crossing as from the data, so the scores
    // count runs, which noise makes only a quarter of the time. The lean keeps single changes,
    // which mark the edge a sample sooner.
    logic [1:0]  sign_delay;
    logic        change_now, run_now;
    logic [31:0] changes, runs;
    logic [4:0]  change_new, change_old;  // m over the last window and the one before
    logic [4:0]  count_new, count_old;    // r over the last window and the one before
    logic signed [5:0] change_step, count_step;
    logic [7:0]  change_increment;
    logic [9:0]  score [16];
    logic [3:0]  lock_changes, step_changes;
    logic        scoring;
    logic [7:0]  increment;
    logic signed [11:0] lean;          // window's early neighbour over its late one, once locked

    assign change_now = sign_in ^ sign_delay[1];
    assign run_now = change_now & changes[1];
    assign change_step = $signed({1'b0, change_new}) - $signed({1'b0, change_old});
    assign count_step = $signed({1'b0, count_new}) - $signed({1'b0, count_old});
    assign scoring = (valid_count >= 6'd51);
    assign change_increment = 8'((change_step * change_step) >> 2);
    assign increment = 8'((count_step * count_step) >> 2);

    // add a quarter of the squared count step, saturating, with a leak once locked
    function automatic logic [9:0] scored_value(input logic [9:0] old, input logic locked);
        logic [11:0] sum;
        sum = 12'(old) + 12'(increment) - (locked ? 12'(old >> 4) : 12'd0);
        return (sum > 12'h3ff) ? 10'h3ff : 10'(sum);
    endfunction

    // scan one phase a period for the highest plateau of the sum of five neighbouring scores
    // The sum follows the plateau of the run scores, which is about four samples wide.
    logic [11:0] scan_top, scan_value, best_score;
    logic [3:0]  scan_start, scan_length, scan_distance, best_phase;
    logic        scan_in_run, scan_far_ok, far_ok, scan_extends;

    assign scan_value = 12'(score[sample - 4'd2]) + 12'(score[sample - 4'd1]) + 12'(score[sample])
                        + 12'(score[sample + 4'd1]) + 12'(score[sample + 4'd2]);
    assign scan_distance = sample - best_phase - 4'(CORRECTION);
    assign scan_extends = (scan_value == scan_top) && scan_in_run;

    always_ff @(posedge lclk or posedge rst_async) begin
        if (rst_async) begin
            scan_top <= '0;
            scan_start <= '0;
            scan_length <= '0;
            scan_in_run <= 1'b0;
            scan_far_ok <= 1'b1;
            far_ok <= 1'b0;
            best_phase <= '0;
            best_score <= '0;
        end else if (state == RUN) begin
            if (sample == 4'd0 || scan_value > scan_top) begin
                scan_top <= scan_value;
                scan_start <= sample;
                scan_length <= 4'd1;
                scan_in_run <= 1'b1;
            end else if (scan_extends) begin
                scan_length <= scan_length + 4'd1;
            end else begin
                scan_in_run <= 1'b0;
            end

            // far phases against the last scan's best
            if (scan_distance > 4'(FAR) && scan_distance < 4'(16 - FAR)
                && 13'(scan_value) + 13'(LOCK_MARGIN) > 13'(best_score))
                scan_far_ok <= 1'b0;
            else if (sample == 4'd0)
                scan_far_ok <= 1'b1;

            if (sample == 4'd15) begin
                if (scan_value > scan_top) begin
                    best_score <= scan_value;
                    best_phase <= 4'd15 - 4'(CORRECTION);
                end else begin
                    best_score <= scan_top;
                    best_phase <= scan_start + (scan_length - 4'(!scan_extends)) / 2 - 4'(CORRECTION);
                end
                far_ok <= scan_far_ok;
            end
        end
    end

    // window moves, decided at a window start
    // A move to a later phase idles the slots up to the new window's own slot 0, with the
    // integrator held in reset. A move to an earlier phase goes one sample a window, so that the
    // old window's slot 15 becomes the new window's slot 0 and both windows keep every sample.
    // The lock decision jumps to a target two or more samples earlier as if it were later, so that
    // lock does not wait for the steps, and gives up the one bit before lock that the idle slots
    // would have held.
    logic [3:0] target, goal, distance, phase_coming, slot_coming;
    logic       window_start, lock_now, track_now, later, earlier, jump;
    logic       waiting, waiting_coming, cut;
    logic       irst_hold, window_full, bit_ready;
    logic       locked, window_locked, bit_locked;

    assign window_start = (slot_next == 4'd0);

    always_comb begin
        goal = phase;
        lock_now = 1'b0;
        track_now = 1'b0;
        if (window_start && scoring) begin
            if (!locked) begin
                if (best_score >= 12'(LOCK_SCORE) && lock_changes >= 4'(LOCK_CHANGES) && far_ok) begin
                    lock_now = 1'b1;
                    goal = best_phase;
                end
            end else if (target != phase) begin
                goal = target;
            end else if (step_changes >= 4'(STEP_CHANGES)) begin
                if (lean > $signed(12'(LEAN_LIMIT))) begin
                    track_now = 1'b1;
                    goal = phase - 4'd1;
                end else if (lean < -$signed(12'(LEAN_LIMIT))) begin
                    track_now = 1'b1;
                    goal = phase + 4'd1;
                end
            end
        end

        distance = goal - phase;
        jump = lock_now && (distance > 4'd8) && (distance != 4'd15);
        later = (distance != 4'd0) && (distance <= 4'd8 || jump);
        earlier = (distance > 4'd8) && !jump;
        phase_coming = later ? goal : (earlier ? phase - 4'd1 : phase);
        slot_coming = sample + 4'd1 - phase_coming;
        waiting_coming = later || (waiting && !window_start);
    end

    // sequencer, auto-zero, search and data
    always_ff @(posedge lclk or posedge rst_async) begin
        if (rst_async) begin
            state <= IDLE;
            az_bit <= 3'd4;
            check_seen <= 1'b0;
            check_last <= 1'b0;
            trim <= 5'b10000;
            az <= 1'b0;
            unit <= '0;
            sample <= '0;
            phase <= 4'(INIT_PHASE);
            target <= 4'(INIT_PHASE);
            waiting <= 1'b0;
            cut <= 1'b0;
            window_full <= 1'b0;
            bit_ready <= 1'b0;
            valid_count <= '0;
            rsel <= '0;
            integ <= 1'b0;
            slc <= 1'b0;
            changes <= '0;
            change_new <= '0;
            change_old <= '0;
            runs <= '0;
            sign_delay <= '0;
            count_new <= '0;
            count_old <= '0;
            for (int p = 0; p < 16; p++) score[p] <= '0;
            locked <= 1'b0;
            lock <= 1'b0;
            window_locked <= 1'b0;
            bit_locked <= 1'b0;
            lock_changes <= '0;
            step_changes <= '0;
            lean <= '0;
            dout <= 1'b0;
            dclk <= 1'b0;
        end else if (rst_sync) begin
            state <= IDLE;
        end else begin
            case (state)
                IDLE: begin
                    state <= AUTOZERO;
                    az <= 1'b1;
                    trim <= 5'b10000;
                end

                AUTOZERO: begin
                    // successive approximation, one trim bit a period
                    logic [4:0] kept;
                    kept = (slice_in == AZ_CLEAR_ON) ? (trim & ~(5'b00001 << az_bit)) : trim;
                    if (az_bit == 3'd0) begin
                        trim <= kept;
                        az <= 1'b0;
                        state <= RUN;
                    end else begin
                        trim <= kept | (5'b00001 << (az_bit - 3'd1));
                        az_bit <= az_bit - 3'd1;
                    end
                end

                RUN: begin
                    // array pointers from the one unit counter
                    unit <= wrap18(6'(unit) + 6'd1);
                    sample <= sample + 4'd1;
                    if (valid_count != 6'h3f) valid_count <= valid_count + 6'd1;
                    rsel <= '0;
                    if (valid_count >= 6'd16) begin
                        rsel[wrap18(6'(unit) + 6'd3)] <= 1'b1;
                        rsel[18 + ((unit + 5'd1) & 5'd1)] <= 1'b1;
                    end

                    // guard samples 0 and 15 are compared but dumped
                    integ <= (slot_coming >= 4'd1) && (slot_coming <= 4'd14) && (valid_count >= 6'd16)
                             && !waiting_coming;

                    // slice only a window that integrated from its slot 1
                    if (slot_coming == 4'd1) begin
                        window_full <= (valid_count >= 6'd16) && !waiting_coming;
                        window_locked <= locked && (phase_coming == target);
                    end
                    slc <= (slot_coming == 4'd15) && trk && window_full && !waiting_coming;

                    // check the slicer trim once a symbol, in a ph2 that neither tracks nor slices
                    // The trim steps by one code after two checks that agree. It then follows a
                    // supply that was still rising at the first search, and at its flip point it
                    // moves between two neighbouring codes, one step every two symbols.
                    az <= (slot_coming == 4'(TRIM_SLOT));
                    if (az) begin
                        check_seen <= 1'b1;
                        check_last <= slice_in;
                        if (check_seen && slice_in == check_last) begin
                            check_seen <= 1'b0;
                            if (slice_in == AZ_CLEAR_ON) begin
                                if (trim != 5'd0) trim <= trim - 5'd1;
                            end else if (trim != 5'd31) begin
                                trim <= trim + 5'd1;
                            end
                        end
                    end

                    // a new sign for every compared sample
                    if (valid_count >= 6'd17) begin
                        sign_delay <= {sign_delay[0], sign_in};
                        changes <= {changes[30:0], change_now};
                        change_new <= change_new + 5'(change_now) - 5'(changes[15]);
                        change_old <= change_old + 5'(changes[15]) - 5'(changes[31]);
                        runs <= {runs[30:0], run_now};
                        count_new <= count_new + 5'(run_now) - 5'(runs[15]);
                        count_old <= count_old + 5'(runs[15]) - 5'(runs[31]);
                    end

                    // score the window that ended two samples ago, which started at this sample count
                    // The lean compares the single-change windows one sample either side of their
                    // peak that the window sits on. They share 14 samples, so their difference keeps
                    // little of the noise that each holds. The early side weighs 9/8, because
                    // unweighted the window settled half a sample after the symbol edge on the model.
                    if (scoring) begin
                        score[sample] <= scored_value(score[sample], locked);
                        if (locked && sample == phase + 4'(TRACK_CORRECTION) - 4'd1)
                            lean <= lean + $signed({4'd0, change_increment})
                                    + $signed({7'd0, change_increment[7:3]}) - (lean >>> LEAN_LEAK);
                        else if (locked && sample == phase + 4'(TRACK_CORRECTION) + 4'd1)
                            lean <= lean - $signed({4'd0, change_increment});

                        // count bit changes at the best phase for lock, and at the window for tracking
                        if (sample == best_phase + 4'(CORRECTION) && count_step * count_step >= 16
                            && lock_changes != 4'hf)
                            lock_changes <= lock_changes + 4'd1;
                        if (sample == phase && change_step * change_step >= 16 && step_changes != 4'hf)
                            step_changes <= step_changes + 4'd1;
                    end

                    // move the window
                    if (lock_now) locked <= 1'b1;
                    if (lock_now || track_now) target <= goal;
                    if (lock_now || later || earlier) begin
                        step_changes <= '0;
                        lean <= '0;
                    end
                    phase <= phase_coming;
                    waiting <= waiting_coming;
                    cut <= earlier;

                    // bit out, bit clock once for each bit in the middle of the next window
                    // The lock pin rises with the bit of the first window that began integrating on
                    // its target after the lock decision, so that no bit read with lock high comes
                    // from a window placed before it.
                    if (slc) begin
                        dout <= slice_in;
                        dclk <= 1'b0;
                        bit_ready <= 1'b1;
                        bit_locked <= window_locked;
                    end else if (slot_coming == 4'd8 && !waiting_coming && bit_ready) begin
                        dclk <= 1'b1;
                        bit_ready <= 1'b0;
                        if (bit_locked) lock <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // ph1 selects, moved in the middle of ph2
    always_ff @(negedge lclk or posedge rst_async) begin
        if (rst_async) begin
            wsel <= '0;
            trk <= 1'b0;
            irst_hold <= 1'b1;
        end else begin
            wsel <= '0;
            trk <= 1'b0;
            irst_hold <= 1'b1;
            if (state == RUN) begin
                wsel[wrap18(6'(unit) + 6'd1)] <= 1'b1;
                wsel[18 + ((unit + 5'd1) & 5'd1)] <= 1'b1;
                trk <= (slot_next == 4'd15) && (valid_count >= 6'd16) && !waiting;
                irst_hold <= (slot == 4'd15) || (valid_count < 6'd17) || waiting;
            end
        end
    end

    // end the reset at the rising edge after a move to an earlier phase
    // The new window integrates its slot 1 in the ph2 that follows, before the next falling edge.
    assign irst = irst_hold && !cut;

endmodule
