// =============================================================================
// godet_cal.sv -- successive-approximation trim sequencer for four bands
// =============================================================================

`timescale 1ns / 1ps

module godet_cal (
    input  logic        CLK32K,
    input  logic        RST_N,
    input  logic        EN,
    input  logic        CMP_OUT,
    output logic [19:0] TRIM,
    output logic [3:0]  SEL,
    output logic        REP_RST,
    output logic        REP_CHG,
    output logic        REP_HALF,
    output logic        CMP_CLK,
    output logic        CMP_EN,
    output logic        CAL_DONE
);

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------

    localparam logic [4:0]  MID_CODE    = 5'd16;
    localparam logic [19:0] RESET_CODES = {4{MID_CODE}};
    localparam logic [4:0]  BIAS_WAIT   = 5'd31;   // 32 periods
    // The replica is held in reset for two periods after each code change,
    // so that the DAC's current has settled before the charge window opens
    localparam logic [4:0]  RESET_WAIT  = 5'd1;    // 2 periods

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        RESET,
        CHARGE,
        STROBE
    } phase_t;

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------

    logic        en_meta, en_sync, en_last;
    phase_t      phase, phase_next;
    logic [4:0]  count, count_next;
    logic [1:0]  band, band_next;
    logic [2:0]  bit_index, bit_index_next;
    logic [19:0] codes, codes_next;
    logic [19:0] saved_codes, saved_codes_next;
    logic        saved_done, saved_done_next;
    logic        done, done_next;
    logic        strobe_late;

    // Charge window of band b is 2^(3-b) periods, stored as count - 1
    function automatic logic [4:0] window_count(input logic [1:0] b);
        case (b)
            2'd0:    return 5'd7;
            2'd1:    return 5'd3;
            2'd2:    return 5'd1;
            default: return 5'd0;
        endcase
    endfunction

    function automatic logic [19:0] set_bit(input logic [19:0] value,
                                            input logic [1:0]  b,
                                            input logic [2:0]  index,
                                            input logic        level);
        logic [19:0] result;
        result = value;
        result[5 * b + index] = level;
        return result;
    endfunction

    function automatic logic [19:0] first_trial(input logic [19:0] value,
                                                input logic [1:0]  b);
        logic [19:0] result;
        result = value;
        result[5 * b +: 5] = 5'b10000;
        return result;
    endfunction

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    always_comb begin
        phase_next       = phase;
        count_next       = count;
        band_next        = band;
        bit_index_next   = bit_index;
        codes_next       = codes;
        saved_codes_next = saved_codes;
        saved_done_next  = saved_done;
        done_next        = done;

        if (!en_sync) begin
            // abort restores the codes held before the search began
            if (phase != IDLE) begin
                phase_next = IDLE;
                codes_next = saved_codes;
                done_next  = saved_done;
            end
        end else if (!en_last) begin
            phase_next       = SETTLE;
            count_next       = BIAS_WAIT;
            saved_codes_next = codes;
            saved_done_next  = done;
            done_next        = 1'b0;
        end else begin
            case (phase)
                SETTLE:
                    if (count == 5'd0) begin
                        phase_next     = RESET;
                        count_next     = RESET_WAIT;
                        band_next      = 2'd0;
                        bit_index_next = 3'd4;
                        codes_next     = first_trial(codes, 2'd0);
                    end else begin
                        count_next = count - 5'd1;
                    end

                RESET:
                    if (count == 5'd0) begin
                        phase_next = CHARGE;
                        count_next = window_count(band);
                    end else begin
                        count_next = count - 5'd1;
                    end

                CHARGE:
                    if (count == 5'd0)
                        phase_next = STROBE;
                    else
                        count_next = count - 5'd1;

                STROBE: begin
                    // replica above VPTAT: the trial code is too high
                    if (CMP_OUT)
                        codes_next = set_bit(codes, band, bit_index, 1'b0);

                    if (bit_index != 3'd0) begin
                        phase_next     = RESET;
                        count_next     = RESET_WAIT;
                        bit_index_next = bit_index - 3'd1;
                        codes_next     = set_bit(codes_next, band, bit_index - 3'd1, 1'b1);
                    end else if (band != 2'd3) begin
                        phase_next     = RESET;
                        count_next     = RESET_WAIT;
                        band_next      = band + 2'd1;
                        bit_index_next = 3'd4;
                        codes_next     = first_trial(codes_next, band + 2'd1);
                    end else begin
                        phase_next = IDLE;
                        done_next  = 1'b1;
                    end
                end

                default: ;
            endcase
        end
    end

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------

    always_ff @(posedge CLK32K or negedge RST_N) begin
        if (!RST_N) begin
            en_meta     <= 1'b0;
            en_sync     <= 1'b0;
            en_last     <= 1'b0;
            phase       <= IDLE;
            count       <= 5'd0;
            band        <= 2'd0;
            bit_index   <= 3'd0;
            codes       <= RESET_CODES;
            saved_codes <= RESET_CODES;
            saved_done  <= 1'b0;
            done        <= 1'b0;
            SEL         <= 4'b0000;
            REP_RST     <= 1'b0;
            REP_CHG     <= 1'b0;
            REP_HALF    <= 1'b0;
            CMP_EN      <= 1'b0;
        end else begin
            en_meta     <= EN;
            en_sync     <= en_meta;
            en_last     <= en_sync;
            phase       <= phase_next;
            count       <= count_next;
            band        <= band_next;
            bit_index   <= bit_index_next;
            codes       <= codes_next;
            saved_codes <= saved_codes_next;
            saved_done  <= saved_done_next;
            done        <= done_next;

            // analog controls straight from flops, so they never glitch
            SEL      <= (phase_next == RESET || phase_next == CHARGE || phase_next == STROBE)
                        ? (4'b0001 << band_next) : 4'b0000;
            REP_RST  <= (phase_next == RESET);
            REP_CHG  <= (phase_next == CHARGE);
            REP_HALF <= (phase_next == CHARGE);
            CMP_EN   <= (phase_next != IDLE);
        end
    end

    // The comparator is strobed half a period after the charge stops, so the
    // replica has settled, and is sampled on the rising edge that ends STROBE,
    // half a period after the latch fired. CMP_CLK falls half a period later.
    always_ff @(negedge CLK32K or negedge RST_N) begin
        if (!RST_N)
            strobe_late <= 1'b0;
        else
            strobe_late <= (phase == STROBE);
    end

    assign CMP_CLK  = strobe_late;
    assign TRIM     = codes;
    assign CAL_DONE = done;

endmodule
