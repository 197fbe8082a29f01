module serfrac_gray_counter (
    input  logic       ring_div16,
    input  logic       rst_ring_n,
    output logic [9:0] gray
);
    logic [9:0] count;
    logic [9:0] count_next;

    assign count_next = count + 10'd1;

    // gray is a flop of its own, so the crossing never sees a decode glitch
    always_ff @(posedge ring_div16 or negedge rst_ring_n) begin
        if (!rst_ring_n) begin
            count <= 10'd0;
            gray <= 10'd0;
        end else begin
            count <= count_next;
            gray <= count_next ^ (count_next >> 1);
        end
    end
endmodule
