// =============================================================================
// godet_cal_reset_tb.sv -- godet_cal outputs known in and after reset
// =============================================================================

`timescale 1ns / 1ps

module godet_cal_reset_tb;

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    localparam realtime HALF_PERIOD  = 15258.789ns;
    localparam realtime SAMPLE_DELAY = 2ns;
    localparam realtime COMPARATOR   = 3us;

    logic        CLK32K  = 1'b0;
    logic        RST_N;
    logic        EN      = 1'b0;
    logic        CMP_OUT = 1'b0;
    logic [19:0] TRIM;
    logic [3:0]  SEL;
    logic        REP_RST, REP_CHG, REP_HALF, CMP_CLK, CMP_EN, CAL_DONE;

    integer      checks  = 0;
    integer      unknown = 0;
    integer      strobes = 0;

    godet_cal dut (.*);

    always #(HALF_PERIOD) CLK32K = ~CLK32K;

    // comparator that alternates its answer, so both branches are taken
    always @(posedge CMP_CLK) begin
        strobes = strobes + 1;
        #(COMPARATOR) CMP_OUT = ~CMP_OUT;
    end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    task automatic sample(input string phase);
        logic [30:0] outputs;
        integer      count;
        outputs = {TRIM, SEL, REP_RST, REP_CHG, REP_HALF, CMP_CLK, CMP_EN, CAL_DONE};
        count   = 0;
        for (int bit_index = 0; bit_index < 31; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                count++;
        checks  = checks + 1;
        unknown = unknown + count;
        if (count != 0)
            $display("unknown output bits %s at %0t ns: TRIM %b SEL %b controls %b",
                     phase, $time, TRIM, SEL, outputs[6:0]);
    endtask

    // Every sample is taken 2 ns after a clock edge, once the flops have settled.
    task automatic sample_periods(input string phase, input integer periods);
        repeat (2 * periods) begin
            sample(phase);
            #(HALF_PERIOD);
        end
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    // RST_N falls from x at 1 ns, so that the asynchronous reset sees an edge
    // in every simulator. A level set at time zero can race the flops' first wait.
    initial begin
        #1ns RST_N = 1'b0;
        #1ns sample("at reset");
        #(HALF_PERIOD);
        sample_periods("in reset", 4);

        @(negedge CLK32K) RST_N = 1'b1;
        #(SAMPLE_DELAY);
        sample_periods("after release", 10);

        @(negedge CLK32K) EN = 1'b1;
        #(SAMPLE_DELAY);
        sample_periods("after EN rose", 90);

        $display("reset checks = %0d", checks);
        $display("reset strobes = %0d", strobes);
        $display("reset unknown = %0d", unknown);
        $display("reset test done");
        $finish;
    end

endmodule
