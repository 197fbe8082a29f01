module serfrac_reset_sync (
    input  logic clk,
    input  logic reset_n,
    output logic rst_n
);
    logic release_sync1;
    logic release_sync2;

    // asserted at once, released on the second edge of clk
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            release_sync1 <= 1'b0;
            release_sync2 <= 1'b0;
        end else begin
            release_sync1 <= 1'b1;
            release_sync2 <= release_sync1;
        end
    end

    assign rst_n = release_sync2;
endmodule
