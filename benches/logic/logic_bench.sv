// The logic with its outputs gathered into one vector, so that the testbench
// reads them all in one access a cycle.
module logic_bench (
    input  logic        clk_logic,
    input  logic        reset_n,
    input  logic        ring_div16,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [2:0]  paddr,
    input  logic [7:0]  pwdata,
    output logic [24:0] outputs
);
    logic [7:0] prdata;
    logic       pready, pslverr, locked, lol, cal_fail;
    logic [2:0] band, k;
    logic       n5, load, hold, fast, run, bias_en;

    serfrac_logic logic_core (
        .clk_logic(clk_logic), .reset_n(reset_n), .ring_div16(ring_div16),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .locked(locked), .lol(lol), .cal_fail(cal_fail), .band(band), .k(k), .n5(n5),
        .load(load), .hold(hold), .fast(fast), .run(run), .bias_en(bias_en)
    );

    assign outputs = {prdata, pready, pslverr, locked, lol, cal_fail, band, k, n5, load, hold, fast, run, bias_en};

    // Edges of locked and lol are counted as well, because the watchdog drives
    // both without clk_logic and a pulse can fall between two samples.
    logic [15:0] locked_rises = '0;
    logic [15:0] locked_falls = '0;
    logic [15:0] lol_rises = '0;

    always @(posedge locked) locked_rises <= locked_rises + 1'b1;
    always @(negedge locked) locked_falls <= locked_falls + 1'b1;
    always @(posedge lol) lol_rises <= lol_rises + 1'b1;
endmodule
