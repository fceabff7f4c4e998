// =============================================================================
// godet_cal_cosim.sv -- godet_cal behind one vector each way for d_cosim
// =============================================================================

`timescale 1ns / 1ps

module godet_cal_cosim (
    input  logic [3:0]  in_bits,
    output logic [29:0] out_bits
);

    // in_bits  = {CLK32K, RST_N, EN, CMP_OUT}
    // out_bits = {TRIM[19:0], SEL[3:0], REP_RST, REP_CHG, REP_HALF,
    //             CMP_CLK, CMP_EN, CAL_DONE}
    godet_cal cal (
        .CLK32K   (in_bits[3]),
        .RST_N    (in_bits[2]),
        .EN       (in_bits[1]),
        .CMP_OUT  (in_bits[0]),
        .TRIM     (out_bits[29:10]),
        .SEL      (out_bits[9:6]),
        .REP_RST  (out_bits[5]),
        .REP_CHG  (out_bits[4]),
        .REP_HALF (out_bits[3]),
        .CMP_CLK  (out_bits[2]),
        .CMP_EN   (out_bits[1]),
        .CAL_DONE (out_bits[0])
    );

endmodule
