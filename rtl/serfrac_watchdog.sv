module serfrac_watchdog #(
    parameter int WATCHDOG_CYCLES
) (
    input  logic clk_logic,
    input  logic rst_logic_n,
    input  logic ring_div16,
    input  logic rst_ring_n,
    input  logic acknowledge,
    output logic stalled
);
    localparam int IDLE_BITS = $clog2(WATCHDOG_CYCLES);
    localparam logic [IDLE_BITS-1:0] IDLE_LAST = IDLE_BITS'(WATCHDOG_CYCLES - 1);

    logic tick;
    logic [1:0] divide;
    logic tick_sync1;
    logic tick_sync2;
    logic tick_last;
    logic acknowledge_sync1;
    logic acknowledge_sync2;
    logic [IDLE_BITS-1:0] idle_count;

    // clk_logic side
    always_ff @(posedge clk_logic or negedge rst_logic_n) begin
        if (!rst_logic_n) begin
            divide <= 2'd0;
            tick <= 1'b0;
        end else begin
            divide <= divide + 1'b1;
            if (divide == 2'd3) tick <= !tick;
        end
    end

    // ring_div16 side
    always_ff @(posedge ring_div16 or negedge rst_ring_n) begin
        if (!rst_ring_n) begin
            tick_sync1 <= 1'b0;
            tick_sync2 <= 1'b0;
            tick_last <= 1'b0;
            acknowledge_sync1 <= 1'b0;
            acknowledge_sync2 <= 1'b0;
            idle_count <= '0;
            stalled <= 1'b0;
        end else begin
            tick_sync1 <= tick;
            tick_sync2 <= tick_sync1;
            tick_last <= tick_sync2;
            acknowledge_sync1 <= acknowledge;
            acknowledge_sync2 <= acknowledge_sync1;
            if (tick_sync2 != tick_last) idle_count <= '0;
            else if (idle_count != IDLE_LAST) idle_count <= idle_count + 1'b1;

            // held until the clk_logic side has seen it and the flag moves again
            if (!stalled && tick_sync2 == tick_last && idle_count == IDLE_LAST) stalled <= 1'b1;
            else if (stalled && acknowledge_sync2 && idle_count != IDLE_LAST) stalled <= 1'b0;
        end
    end
endmodule
