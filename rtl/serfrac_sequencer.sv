module serfrac_sequencer #(
    parameter int BIAS_CYCLES,
    parameter int BIAS_FORCE_CYCLES,
    parameter int SETTLE_CYCLES,
    parameter int COUNT_CYCLES,
    parameter int FAST_CYCLES,
    parameter int RECAL_LIMIT,
    parameter int REACH_Q8,
    parameter logic [39:0] STEP_Q8
) (
    input  logic       clk_logic,
    input  logic       rst_logic_n,
    input  logic       enable_next,
    input  logic       auto_recal_next,
    input  logic       band_force_next,
    input  logic [2:0] forced_band_next,
    input  logic       restart,
    input  logic       word_write,
    input  logic [5:0] word,
    input  logic [9:0] count,
    input  logic       window_lock,
    input  logic       window_miss,
    input  logic       stall_event,
    output logic       search_start,
    output logic       search_end,
    output logic       acquire_entry,
    output logic       run_next,
    output logic       miss,
    output logic [2:0] state_code,
    output logic [2:0] band,
    output logic       bias_en,
    output logic       hold,
    output logic       run,
    output logic       fast,
    output logic       locked,
    output logic       cal_fail
);
    typedef enum logic [2:0] {
        STATE_RESET   = 3'd0,
        STATE_BIAS    = 3'd1,
        STATE_SEARCH  = 3'd2,
        STATE_ACQUIRE = 3'd3,
        STATE_LOCKED  = 3'd4,
        STATE_FAIL    = 3'd5
    } state_t;

    localparam int LONGEST = BIAS_CYCLES > COUNT_CYCLES
        ? (BIAS_CYCLES > SETTLE_CYCLES ? BIAS_CYCLES : SETTLE_CYCLES)
        : (COUNT_CYCLES > SETTLE_CYCLES ? COUNT_CYCLES : SETTLE_CYCLES);
    localparam int TIMER_BITS = $clog2(LONGEST);
    localparam logic [TIMER_BITS-1:0] BIAS_LAST = TIMER_BITS'(BIAS_CYCLES - 1);
    localparam logic [TIMER_BITS-1:0] FORCE_EXTRA_LAST = TIMER_BITS'(BIAS_FORCE_CYCLES - BIAS_CYCLES - 1);
    localparam logic [TIMER_BITS-1:0] SETTLE_LAST = TIMER_BITS'(SETTLE_CYCLES - 1);
    localparam logic [TIMER_BITS-1:0] COUNT_LAST = TIMER_BITS'(COUNT_CYCLES - 1);
    localparam int FAST_BITS = $clog2(FAST_CYCLES + 2);
    localparam logic [FAST_BITS-1:0] FAST_LOAD = FAST_BITS'(FAST_CYCLES);
    localparam int RECAL_BITS = $clog2(RECAL_LIMIT + 1);
    localparam logic [RECAL_BITS-1:0] RECAL_LAST = RECAL_BITS'(RECAL_LIMIT);
    localparam logic [17:0] REACH = 18'(REACH_Q8);

    state_t state;
    state_t state_next;
    logic [TIMER_BITS-1:0] timer;
    logic [TIMER_BITS-1:0] timer_next;
    logic       timer_done;
    logic       counting;
    logic       counting_next;
    logic       bias_extended;
    logic       bias_extended_next;
    logic [2:0] bits;
    logic [2:0] bits_next;
    logic [2:0] trial;
    logic [2:0] trial_next;
    logic [9:0] best;
    logic [9:0] best_next;
    logic [RECAL_BITS-1:0] recal_count;
    logic [RECAL_BITS-1:0] recal_next;
    logic [FAST_BITS-1:0] fast_left;
    logic [FAST_BITS-1:0] fast_left_next;
    logic [2:0] band_next;
    logic       start_search;
    logic       start_acquire;

    // keep the trial bit unless the target lies nearer the centre of the band below
    logic [2:0]  trial_band;
    logic [4:0]  step;
    logic [21:0] keep_left;
    logic [21:0] keep_right;
    logic        keep;
    logic [2:0]  search_bits;
    logic [9:0]  search_best;

    assign timer_done = timer == '0;
    assign trial_band = bits | trial;
    assign step = STEP_Q8[5 * trial_band +: 5];
    // below the midpoint of the two centres, 4W (1 + s) / (2 + s)
    assign keep_left = 22'(count) * (22'd512 + 22'(step));
    assign keep_right = 22'(word) * (22'd1024 + 22'(step) * 22'd4);
    assign keep = trial != 3'd0 && keep_left < keep_right;
    assign search_bits = keep ? trial_band : bits;
    assign search_best = keep || trial == 3'd0 ? count : best;

    // reach of the found band
    logic [9:0]  target;
    logic [9:0]  distance;
    logic [17:0] distance_q8;
    logic [17:0] reach_limit;
    logic        far;

    assign target = {3'd0, word, 1'b0};
    assign distance = search_best >= target ? search_best - target : target - search_best;
    assign distance_q8 = {distance, 8'd0};
    assign reach_limit = 18'(target) * REACH;
    assign far = distance_q8 > reach_limit;

    always_comb begin
        state_next = state;
        timer_next = timer_done ? timer : timer - 1'b1;
        counting_next = counting;
        bias_extended_next = bias_extended;
        bits_next = bits;
        trial_next = trial;
        best_next = best;
        recal_next = recal_count;
        search_start = 1'b0;
        search_end = 1'b0;
        miss = 1'b0;
        start_search = 1'b0;
        start_acquire = 1'b0;

        if (!enable_next) begin
            state_next = STATE_RESET;
            timer_next = '0;
            counting_next = 1'b0;
            bits_next = 3'd0;
            trial_next = 3'd0;
            best_next = 10'd0;
            recal_next = '0;
        end else if (state == STATE_RESET) begin
            state_next = STATE_BIAS;
            timer_next = BIAS_LAST;
            bias_extended_next = 1'b0;
        // a restart in BIAS is dropped, because the ring may not run yet
        end else if (restart && state != STATE_BIAS) begin
            recal_next = '0;
            start_search = !band_force_next;
            start_acquire = band_force_next;
        end else if (word_write && state != STATE_BIAS) begin
            case (state)
                STATE_ACQUIRE, STATE_LOCKED: start_acquire = 1'b1;
                STATE_FAIL: begin
                    recal_next = '0;
                    start_search = 1'b1;
                end
                default: start_search = 1'b1;
            endcase
        end else begin
            case (state)
                // A stall restarts the bias wait. A forced band skips the search, so
                // BIAS waits on for the control common mode before hold falls, and
                // never ends on a word write, whose k and n5 would change as run rises.
                STATE_BIAS: begin
                    if (stall_event) begin
                        timer_next = BIAS_LAST;
                        bias_extended_next = 1'b0;
                    end else if (timer_done && !word_write) begin
                        if (band_force_next && !bias_extended) begin
                            timer_next = FORCE_EXTRA_LAST;
                            bias_extended_next = 1'b1;
                        end else begin
                            start_search = !band_force_next;
                            start_acquire = band_force_next;
                        end
                    end
                end

                STATE_SEARCH: begin
                    if (stall_event) begin
                        start_search = 1'b1;
                    end else if (timer_done && !counting) begin
                        counting_next = 1'b1;
                        timer_next = COUNT_LAST;
                        search_start = 1'b1;
                    end else if (timer_done) begin
                        search_end = 1'b1;
                        bits_next = search_bits;
                        best_next = search_best;
                        counting_next = 1'b0;
                        timer_next = SETTLE_LAST;
                        trial_next = trial >> 1;

                        // the last trial kept nothing, so band 0 is counted for the reach check
                        if (trial == 3'b001 && search_bits == 3'd0) begin
                            trial_next = 3'd0;
                        end else if (trial == 3'b001 || trial == 3'd0) begin
                            trial_next = 3'd0;

                            // with auto_recal a far band counts as one more search
                            if (far && auto_recal_next && recal_count != RECAL_LAST) begin
                                recal_next = recal_count + 1'b1;
                                start_search = 1'b1;
                            end else if (far) begin
                                state_next = STATE_FAIL;
                            end else begin
                                start_acquire = 1'b1;
                            end
                        end
                    end
                end

                // without auto_recal a miss in ACQUIRE goes on to the next window,
                // and one in LOCKED acquires again with fast mode and blanking
                STATE_ACQUIRE, STATE_LOCKED: begin
                    if (window_miss || stall_event) begin
                        miss = 1'b1;
                        if (auto_recal_next && recal_count == RECAL_LAST) begin
                            state_next = STATE_FAIL;
                        end else if (auto_recal_next) begin
                            recal_next = recal_count + 1'b1;
                            start_search = 1'b1;
                        end else if (state == STATE_LOCKED) begin
                            start_acquire = 1'b1;
                        end
                    end else if (window_lock && state == STATE_ACQUIRE) begin
                        state_next = STATE_LOCKED;
                        recal_next = '0;
                    end
                end

                default: begin
                end
            endcase
        end

        if (start_search) begin
            state_next = STATE_SEARCH;
            timer_next = SETTLE_LAST;
            counting_next = 1'b0;
            bits_next = 3'd0;
            trial_next = 3'b100;
        end
        if (start_acquire) state_next = STATE_ACQUIRE;
    end

    assign acquire_entry = start_acquire;
    assign run_next = state_next == STATE_ACQUIRE || state_next == STATE_LOCKED;

    // band and fast mode
    always_comb begin
        case (state_next)
            STATE_RESET: band_next = 3'd0;
            STATE_SEARCH: band_next = bits_next | trial_next;
            STATE_ACQUIRE, STATE_LOCKED: band_next = band_force_next ? forced_band_next : bits_next;
            default: band_next = bits_next;
        endcase

        if (!run_next) fast_left_next = '0;
        else if (start_acquire) fast_left_next = FAST_LOAD;
        else if (fast_left != '0) fast_left_next = fast_left - 1'b1;
        else fast_left_next = '0;
    end

    always_ff @(posedge clk_logic or negedge rst_logic_n) begin
        if (!rst_logic_n) begin
            state <= STATE_RESET;
            timer <= '0;
            counting <= 1'b0;
            bias_extended <= 1'b0;
            bits <= 3'd0;
            trial <= 3'd0;
            best <= 10'd0;
            recal_count <= '0;
            fast_left <= '0;
            band <= 3'd0;
            bias_en <= 1'b0;
            hold <= 1'b1;
            run <= 1'b0;
            fast <= 1'b0;
            locked <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            state <= state_next;
            timer <= timer_next;
            counting <= counting_next;
            bias_extended <= bias_extended_next;
            bits <= bits_next;
            trial <= trial_next;
            best <= best_next;
            recal_count <= recal_next;
            fast_left <= fast_left_next;
            band <= band_next;
            bias_en <= state_next != STATE_RESET;
            hold <= !run_next;
            run <= run_next;
            fast <= fast_left_next != '0;
            locked <= state_next == STATE_LOCKED;
            cal_fail <= state_next == STATE_FAIL;
        end
    end

    assign state_code = state;
endmodule
