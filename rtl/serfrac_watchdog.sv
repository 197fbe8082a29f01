module serfrac_watchdog #(
    parameter int WATCHDOG_CYCLES
) (
    input  logic clk_logic,
    input  logic rst_logic_n,
    input  logic ring_div16,
    input  logic rst_ring_n,
    output logic stalled
);
    localparam int IDLE_BITS = $clog2(WATCHDOG_CYCLES);
    localparam logic [IDLE_BITS-1:0] IDLE_LAST = IDLE_BITS'(WATCHDOG_CYCLES - 1);

    logic tick;
    logic tick_sync1;
    logic tick_sync2;
    logic tick_last;
    logic [IDLE_BITS-1:0] idle_count;

    // clk_logic side
    always_ff @(posedge clk_logic or negedge rst_logic_n) begin
        if (!rst_logic_n) tick <= 1'b0;
        else tick <= !tick;
    end

    // ring_div16 side
    always_ff @(posedge ring_div16 or negedge rst_ring_n) begin
        if (!rst_ring_n) begin
            tick_sync1 <= 1'b0;
            tick_sync2 <= 1'b0;
            tick_last <= 1'b0;
            idle_count <= '0;
            stalled <= 1'b0;
        end else begin
            tick_sync1 <= tick;
            tick_sync2 <= tick_sync1;
            tick_last <= tick_sync2;
            if (tick_sync2 != tick_last) begin
                idle_count <= '0;
                stalled <= 1'b0;
            end else if (idle_count == IDLE_LAST) begin
                stalled <= 1'b1;
            end else begin
                idle_count <= idle_count + 1'b1;
            end
        end
    end
endmodule
