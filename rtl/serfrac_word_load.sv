module serfrac_word_load (
    input  logic       clk_logic,
    input  logic       rst_logic_n,
    input  logic       word_write,
    input  logic [5:0] word_data,
    input  logic       run_next,
    output logic [5:0] word,
    output logic [5:0] word_readback,
    output logic       load
);
    typedef enum logic [1:0] {
        PHASE_IDLE  = 2'd0,
        PHASE_ARM   = 2'd1,
        PHASE_LOAD  = 2'd2,
        PHASE_GUARD = 2'd3
    } phase_t;

    phase_t     phase;
    phase_t     phase_next;
    logic [5:0] word_next;
    logic [5:0] pending_word;
    logic [5:0] pending_word_next;
    logic       pending;
    logic       pending_next;
    logic       free;

    // k and n5 change only when idle or at the end of the cycle after load
    assign free = phase == PHASE_IDLE || phase == PHASE_GUARD;

    always_comb begin
        word_next = word;
        pending_word_next = pending_word;
        pending_next = pending;
        phase_next = phase;

        case (phase)
            PHASE_ARM: begin
                if (run_next) phase_next = PHASE_LOAD;
                else phase_next = PHASE_IDLE;
            end
            PHASE_LOAD: phase_next = PHASE_GUARD;
            default: phase_next = PHASE_IDLE;
        endcase

        // a newer write replaces a pending one
        if (free && word_write) begin
            word_next = word_data;
            pending_next = 1'b0;
        end else if (free && pending) begin
            word_next = pending_word;
            pending_next = 1'b0;
        end else if (word_write) begin
            pending_word_next = word_data;
            pending_next = 1'b1;
        end

        // without run the analog word register is transparent and takes no load
        if (free && (word_write || pending) && run_next) phase_next = PHASE_ARM;
    end

    always_ff @(posedge clk_logic or negedge rst_logic_n) begin
        if (!rst_logic_n) begin
            phase <= PHASE_IDLE;
            word <= 6'd40;
            pending_word <= 6'd40;
            pending <= 1'b0;
            load <= 1'b0;
        end else begin
            phase <= phase_next;
            word <= word_next;
            pending_word <= pending_word_next;
            pending <= pending_next;
            load <= phase_next == PHASE_LOAD;
        end
    end

    assign word_readback = pending ? pending_word : word;
endmodule
