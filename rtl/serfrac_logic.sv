module serfrac_logic #(
    // fast-mode length in clk_logic cycles: 256 reference cycles, the longest
    // that the model bench chose over the three corners (192, 256 and 128)
    parameter int FAST_CYCLES = 64
) (
    input  logic       clk_logic,
    input  logic       reset_n,
    input  logic       ring_div16,
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [2:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    output logic       pready,
    output logic       pslverr,
    output logic       locked,
    output logic       lol,
    output logic       cal_fail,
    output logic [2:0] band,
    output logic [2:0] k,
    output logic       n5,
    output logic       load,
    output logic       hold,
    output logic       fast,
    output logic       run,
    output logic       bias_en
);
    // the ring is ready 21 cycles after the supply at the slow corner (cold-start bench)
    localparam BIAS_CYCLES = 24;
    // with a forced band hold falls at the end of BIAS, after the control common
    // mode has settled, 61 cycles after the supply at slow (cold-start bench)
    localparam BIAS_FORCE_CYCLES = 64;
    localparam SETTLE_CYCLES = 8;
    // a search window counts 2W at the word's frequency, a detector window 16W
    localparam COUNT_CYCLES = 64;
    localparam DETECT_CYCLES = 512;
    localparam BLANK_CYCLES = 128;
    localparam LOL_THRESHOLD = 2;
    // auto_recal searches allowed without a lock in between
    localparam RECAL_LIMIT = 3;
    // in ring_div16 cycles
    localparam WATCHDOG_CYCLES = 16;
    // least fine span of any band at the slow corner, 9.4 % in 1/256
    localparam REACH_Q8 = 24;
    // step from the band below in 1/256, band 7 first, from the ring bench's band centres at typical
    localparam logic [39:0] STEP_Q8 = {5'd28, 5'd28, 5'd24, 5'd25, 5'd21, 5'd21, 5'd18, 5'd0};

    logic       rst_logic_n;
    logic       rst_ring_n;
    logic       enable_next;
    logic       auto_recal_next;
    logic       band_force_next;
    logic [2:0] forced_band_next;
    logic       restart;
    logic       word_write;
    logic [5:0] word_data;
    logic [5:0] word;
    logic [5:0] word_readback;
    logic       run_next;
    logic       search_start;
    logic       search_end;
    logic       acquire_entry;
    logic       miss;
    logic [2:0] state_code;
    logic       locked_reg;
    logic       lol_reg;
    logic [9:0] count;
    logic [9:0] count_last;
    logic       window_lock;
    logic       window_miss;
    logic       stall_event;
    logic       stalled;
    logic       stalled_sync2;

    // reset release, one synchroniser a domain
    serfrac_reset_sync logic_reset (
        .clk(clk_logic),
        .reset_n(reset_n),
        .rst_n(rst_logic_n)
    );

    serfrac_reset_sync ring_reset (
        .clk(ring_div16),
        .reset_n(reset_n),
        .rst_n(rst_ring_n)
    );

    serfrac_regs regs (
        .clk_logic(clk_logic),
        .rst_logic_n(rst_logic_n),
        .reset_n(reset_n),
        .psel(psel),
        .penable(penable),
        .pwrite(pwrite),
        .paddr(paddr),
        .pwdata(pwdata),
        .prdata(prdata),
        .pready(pready),
        .pslverr(pslverr),
        .word_readback(word_readback),
        .band(band),
        .state_code(state_code),
        .locked(locked_reg),
        .cal_fail(cal_fail),
        .lol_set(miss),
        .count_last(count_last),
        .enable_next(enable_next),
        .auto_recal_next(auto_recal_next),
        .band_force_next(band_force_next),
        .forced_band_next(forced_band_next),
        .restart(restart),
        .word_write(word_write),
        .word_data(word_data),
        .lol(lol_reg)
    );

    serfrac_sequencer #(
        .BIAS_CYCLES(BIAS_CYCLES),
        .BIAS_FORCE_CYCLES(BIAS_FORCE_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .COUNT_CYCLES(COUNT_CYCLES),
        .FAST_CYCLES(FAST_CYCLES),
        .RECAL_LIMIT(RECAL_LIMIT),
        .REACH_Q8(REACH_Q8),
        .STEP_Q8(STEP_Q8)
    ) sequencer (
        .clk_logic(clk_logic),
        .rst_logic_n(rst_logic_n),
        .enable_next(enable_next),
        .auto_recal_next(auto_recal_next),
        .band_force_next(band_force_next),
        .forced_band_next(forced_band_next),
        .restart(restart),
        .word_write(word_write),
        .word(word),
        .count(count),
        .window_lock(window_lock),
        .window_miss(window_miss),
        .stall_event(stall_event),
        .search_start(search_start),
        .search_end(search_end),
        .acquire_entry(acquire_entry),
        .run_next(run_next),
        .miss(miss),
        .state_code(state_code),
        .band(band),
        .bias_en(bias_en),
        .hold(hold),
        .run(run),
        .fast(fast),
        .locked(locked_reg),
        .cal_fail(cal_fail)
    );

    serfrac_lock_detect #(
        .BLANK_CYCLES(BLANK_CYCLES),
        .DETECT_CYCLES(DETECT_CYCLES),
        .LOL_THRESHOLD(LOL_THRESHOLD),
        .WATCHDOG_CYCLES(WATCHDOG_CYCLES)
    ) lock_detect (
        .clk_logic(clk_logic),
        .rst_logic_n(rst_logic_n),
        .ring_div16(ring_div16),
        .rst_ring_n(rst_ring_n),
        .word(word),
        .search_start(search_start),
        .search_end(search_end),
        .acquire_entry(acquire_entry),
        .detect_on(run_next),
        .count(count),
        .count_last(count_last),
        .window_lock(window_lock),
        .window_miss(window_miss),
        .stall_event(stall_event),
        .stalled(stalled),
        .stalled_sync2(stalled_sync2)
    );

    serfrac_word_load word_load (
        .clk_logic(clk_logic),
        .rst_logic_n(rst_logic_n),
        .word_write(word_write),
        .word_data(word_data),
        .run_next(run_next),
        .word(word),
        .word_readback(word_readback),
        .load(load)
    );

    assign k = word[2:0];
    assign n5 = word[3];

    // status that holds while clk_logic is stopped. stalled_sync2 bridges the
    // cycles between the ring side clearing stalled and the sequencer taking
    // the miss, to avoid a locked pulse when the clock returns.
    assign locked = locked_reg && !stalled && !stalled_sync2;
    assign lol = lol_reg || stalled || stalled_sync2;
endmodule
