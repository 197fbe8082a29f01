module serfrac_lock_detect #(
    parameter int BLANK_CYCLES,
    parameter int DETECT_CYCLES,
    parameter int LOL_THRESHOLD,
    parameter int WATCHDOG_CYCLES
) (
    input  logic       clk_logic,
    input  logic       rst_logic_n,
    input  logic       ring_div16,
    input  logic       rst_ring_n,
    input  logic [5:0] word,
    input  logic       search_start,
    input  logic       search_end,
    input  logic       acquire_entry,
    input  logic       detect_on,
    output logic [9:0] count,
    output logic [9:0] count_last,
    output logic       window_lock,
    output logic       window_miss,
    output logic       stall_event,
    output logic       stalled,
    output logic       stalled_sync2
);
    localparam int TIMER_BITS = $clog2(BLANK_CYCLES > DETECT_CYCLES ? BLANK_CYCLES : DETECT_CYCLES);
    localparam logic [TIMER_BITS-1:0] BLANK_LAST = TIMER_BITS'(BLANK_CYCLES - 1);
    localparam logic [TIMER_BITS-1:0] DETECT_LAST = TIMER_BITS'(DETECT_CYCLES - 1);
    localparam logic [9:0] THRESHOLD = 10'(LOL_THRESHOLD);

    logic [9:0] gray;
    logic [9:0] gray_sync1;
    logic [9:0] gray_sync2;
    logic [9:0] ring_count;
    logic [9:0] start_sample;
    logic       stalled_sync1;
    logic       stalled_last;
    logic       detect_active;
    logic       blanking;
    logic [TIMER_BITS-1:0] timer;
    logic       timer_done;
    logic       window_end;
    logic [9:0] target;
    logic [9:0] error;

    // ring_div16 domain
    serfrac_gray_counter gray_counter (
        .ring_div16(ring_div16),
        .rst_ring_n(rst_ring_n),
        .gray(gray)
    );

    serfrac_watchdog #(
        .WATCHDOG_CYCLES(WATCHDOG_CYCLES)
    ) watchdog (
        .clk_logic(clk_logic),
        .rst_logic_n(rst_logic_n),
        .ring_div16(ring_div16),
        .rst_ring_n(rst_ring_n),
        .acknowledge(stalled_sync2),
        .stalled(stalled)
    );

    // crossings into clk_logic
    always_ff @(posedge clk_logic or negedge rst_logic_n) begin
        if (!rst_logic_n) begin
            gray_sync1 <= 10'd0;
            gray_sync2 <= 10'd0;
            stalled_sync1 <= 1'b0;
            stalled_sync2 <= 1'b0;
            stalled_last <= 1'b0;
        end else begin
            gray_sync1 <= gray;
            gray_sync2 <= gray_sync1;
            stalled_sync1 <= stalled;
            stalled_sync2 <= stalled_sync1;
            stalled_last <= stalled_sync2;
        end
    end

    assign stall_event = stalled_sync2 && !stalled_last;

    // gray to binary
    always_comb begin
        for (int bit_index = 0; bit_index < 10; bit_index++) begin
            ring_count[bit_index] = ^(gray_sync2 >> bit_index);
        end
    end

    assign count = ring_count - start_sample;

    // detector windows
    assign timer_done = timer == '0;
    assign window_end = detect_active && !blanking && timer_done;
    assign target = {word, 4'd0};
    assign error = count >= target ? count - target : target - count;
    assign window_lock = window_end && error <= 10'd1;
    assign window_miss = window_end && error >= THRESHOLD;

    always_ff @(posedge clk_logic or negedge rst_logic_n) begin
        if (!rst_logic_n) begin
            detect_active <= 1'b0;
            blanking <= 1'b0;
            timer <= '0;
        end else if (acquire_entry) begin
            detect_active <= 1'b1;
            blanking <= 1'b1;
            timer <= BLANK_LAST;
        end else if (!detect_on) begin
            detect_active <= 1'b0;
            blanking <= 1'b0;
            timer <= '0;
        end else if (detect_active) begin
            if (timer_done) begin
                blanking <= 1'b0;
                timer <= DETECT_LAST;
            end else begin
                timer <= timer - 1'b1;
            end
        end
    end

    // window samples, shared by the search and the detector
    always_ff @(posedge clk_logic or negedge rst_logic_n) begin
        if (!rst_logic_n) begin
            start_sample <= 10'd0;
            count_last <= 10'd0;
        end else begin
            if (search_start || (detect_active && timer_done)) start_sample <= ring_count;
            if (search_end || window_end) count_last <= count;
        end
    end
endmodule
