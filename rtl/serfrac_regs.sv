module serfrac_regs (
    input  logic       clk_logic,
    input  logic       rst_logic_n,
    input  logic       reset_n,
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [2:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    output logic       pready,
    output logic       pslverr,
    input  logic [5:0] word_readback,
    input  logic [2:0] band,
    input  logic [2:0] state_code,
    input  logic       locked,
    input  logic       cal_fail,
    input  logic       lol_set,
    input  logic [9:0] count_last,
    output logic       enable_next,
    output logic       auto_recal_next,
    output logic       band_force_next,
    output logic [2:0] forced_band_next,
    output logic       restart,
    output logic       word_write,
    output logic [5:0] word_data,
    output logic       lol
);
    localparam logic [2:0] ADDR_CTRL = 3'd0;
    localparam logic [2:0] ADDR_WORD = 3'd1;
    localparam logic [2:0] ADDR_BAND = 3'd2;
    localparam logic [2:0] ADDR_STATUS = 3'd3;
    localparam logic [2:0] ADDR_COUNT_LO = 3'd4;
    localparam logic [2:0] ADDR_COUNT_HI = 3'd5;

    logic       enable;
    logic       auto_recal;
    logic       band_force;
    logic [2:0] forced_band;
    logic       busy;
    logic       refused;
    logic       write_accepted;
    logic       read_phase;
    logic [7:0] read_value;
    logic [7:0] count_low;
    logic [7:0] count_high;

    // the access is refused, by address and for writes by data
    always_comb begin
        case (paddr)
            ADDR_CTRL, ADDR_BAND: refused = 1'b0;
            ADDR_WORD: refused = pwrite && (pwdata < 8'd32 || pwdata > 8'd40);
            ADDR_STATUS: refused = pwrite && (pwdata & 8'hfd) != 8'd0;
            ADDR_COUNT_LO, ADDR_COUNT_HI: refused = pwrite;
            default: refused = 1'b1;
        endcase
    end

    // While reset_n is low the bus is ignored, so x on it gives 0 here. An
    // access in the two cycles that the reset synchroniser still holds is
    // refused rather than dropped.
    assign pready = 1'b1;
    assign pslverr = psel && penable && (rst_logic_n ? refused : reset_n);
    assign write_accepted = rst_logic_n && psel && penable && pwrite && !refused;
    assign read_phase = rst_logic_n && psel && !pwrite;

    // write strobes and the values registers take at this edge
    assign enable_next = write_accepted && paddr == ADDR_CTRL ? pwdata[0] : enable;
    assign restart = write_accepted && paddr == ADDR_CTRL && pwdata[1];
    assign auto_recal_next = write_accepted && paddr == ADDR_CTRL ? pwdata[2] : auto_recal;
    assign band_force_next = write_accepted && paddr == ADDR_CTRL ? pwdata[3] : band_force;
    assign forced_band_next = write_accepted && paddr == ADDR_BAND ? pwdata[2:0] : forced_band;
    assign word_write = write_accepted && paddr == ADDR_WORD;
    assign word_data = pwdata[5:0];

    always_ff @(posedge clk_logic or negedge rst_logic_n) begin
        if (!rst_logic_n) begin
            enable <= 1'b0;
            auto_recal <= 1'b1;
            band_force <= 1'b0;
            forced_band <= 3'd0;
            lol <= 1'b0;
        end else begin
            enable <= enable_next;
            auto_recal <= auto_recal_next;
            band_force <= band_force_next;
            forced_band <= forced_band_next;
            if (lol_set) lol <= 1'b1;
            else if (write_accepted && paddr == ADDR_STATUS && pwdata[1]) lol <= 1'b0;
        end
    end

    // read back
    assign busy = state_code == 3'd1 || state_code == 3'd2 || state_code == 3'd3;
    assign count_low = count_last[7:0];
    assign count_high = {6'd0, count_last[9:8]};

    always_comb begin
        case (paddr)
            ADDR_CTRL: read_value = {4'd0, band_force, auto_recal, 1'b0, enable};
            ADDR_WORD: read_value = {2'd0, word_readback};
            ADDR_BAND: read_value = {5'd0, band};
            ADDR_STATUS: read_value = {1'b0, state_code, busy, cal_fail, lol, locked};
            ADDR_COUNT_LO: read_value = count_low;
            ADDR_COUNT_HI: read_value = count_high;
            default: read_value = 8'd0;
        endcase
    end

    assign prdata = read_phase ? read_value : 8'd0;
endmodule
