// Reset testbench of the SAR logic, which counts output bits found unknown during and after reset.

`timescale 1ns / 1ps

module sar10_logic_reset_tb;

    localparam real Period   = 62.5;    // 16 MHz
    localparam real CmpDelay = 10.0;    // cmp after the falling edge, slow corner
    localparam int  Runs     = 4;
    localparam int  Edges    = 130;     // rising edges in a run
    localparam int  Outputs  = 31;

    // RESET PLAN
    // Every run powers up with rst_n unknown. The SR latch powers up low (run 0), high (run 1) or
    // unknown (runs 2 and 3), and holds that state until the comparator first evaluates. The first
    // reset is asserted 1 ns after a rising edge. Runs 2 and 3 are reset again in the middle of a
    // conversion (cycles 8 and 7), run 2 in a low half and run 3 just after a rising edge. Every
    // release comes 15 ns into a low half. One byte a run, run 3 first, and a second reset at edge 0
    // means none.
    localparam logic [8*Runs-1:0] AssertEdge    = {8'd3, 8'd2, 8'd2, 8'd2};
    localparam logic [8*Runs-1:0] ReleaseEdge   = {8'd8, 8'd8, 8'd7, 8'd7};
    localparam logic [8*Runs-1:0] SecondAssert  = {8'd80, 8'd65, 8'd0, 8'd0};
    localparam logic [8*Runs-1:0] SecondDelay   = {8'd1, 8'd40, 8'd0, 8'd0};    // ns after the edge
    localparam logic [8*Runs-1:0] SecondRelease = {8'd87, 8'd71, 8'd0, 8'd0};

    logic clk = 1'b0;
    always #(Period / 2) clk = ~clk;

    int unknown_bits = 0;
    int done_runs    = 0;
    int broken_runs  = 0;

    for (genvar run = 0; run < Runs; run++) begin : g_run
        logic        rst_n;
        logic        cmp;
        logic        sample;
        logic        clkc_en;
        logic [8:0]  dp;
        logic [8:0]  dn;
        logic [9:0]  code;
        logic        valid;
        logic        checking = 1'b0;
        logic [15:0] pattern  = 16'hace1 + 16'(run);
        int          checks      = 0;
        int          conversions = 0;

        sar10_logic dut (
            .clk     (clk),
            .rst_n   (rst_n),
            .cmp     (cmp),
            .sample  (sample),
            .clkc_en (clkc_en),
            .dp      (dp),
            .dn      (dn),
            .code    (code),
            .valid   (valid)
        );

        // OUTPUT CHECK
        task automatic check(input string where);
            logic [Outputs-1:0] bits;
            int found = 0;
            bits = {sample, clkc_en, dp, dn, code, valid};
            for (int i = 0; i < Outputs; i++)
                if (bits[i] !== 1'b0 && bits[i] !== 1'b1)
                    found++;
            checks++;
            if (found != 0) begin
                unknown_bits += found;
                $display("run %0d, %s at %0.3f ns: %0d unknown, sample %b clkc_en %b dp %b dn %b code %b valid %b",
                         run, where, $realtime, found, sample, clkc_en, dp, dn, code, valid);
            end
        endtask

        // Outputs are read 1 ns after and 1 ns before every rising and falling edge.
        always @(clk) begin
            if (checking) begin
                #1.0 check(clk ? "after rising edge" : "after falling edge");
                #(Period / 2 - 2.0) check(clk ? "before falling edge" : "before rising edge");
            end
        end

        // COMPARATOR AND SR LATCH
        initial begin
            case (run)
                0:       cmp = 1'b0;
                1:       cmp = 1'b1;
                default: cmp = 1'bx;
            endcase
        end

        always @(negedge clk) begin
            if (clkc_en === 1'b1 && rst_n === 1'b1) begin
                pattern = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
                cmp <= #(CmpDelay) pattern[0];
            end
        end

        // CONVERSIONS AFTER THE LAST RELEASE
        // clkc_en falls at cycle 14 of every conversion, and also when reset is asserted.
        always @(negedge clkc_en)
            if (rst_n === 1'b1)
                conversions++;

        always @(negedge rst_n)
            conversions = 0;

        // RESET SEQUENCE
        initial begin
            rst_n = 1'bx;
            for (int edge_count = 0; edge_count < Edges; edge_count++) begin
                @(posedge clk);
                if (edge_count == AssertEdge[8*run +: 8]) begin
                    #1.0 rst_n = 1'b0;
                    #1.0 checking = 1'b1;
                    check("1 ns after reset");
                end
                if (edge_count == SecondAssert[8*run +: 8] && SecondAssert[8*run +: 8] != 0) begin
                    #(SecondDelay[8*run +: 8]) rst_n = 1'b0;
                    #1.0 check("1 ns after reset");
                end
                if (edge_count == ReleaseEdge[8*run +: 8] || (edge_count == SecondRelease[8*run +: 8] && SecondRelease[8*run +: 8] != 0))
                    #(Period / 2 + 15.0) rst_n = 1'b1;
            end

            // A run that saw fewer than two whole conversions after release, or missed checks, cannot count.
            if (conversions < 2 || checks < 4 * (Edges - AssertEdge[8*run +: 8] - 2)) begin
                $display("run %0d: %0d conversions after release and %0d checks, too few", run, conversions, checks);
                broken_runs++;
            end else begin
                $display("run %0d: %0d checks, %0d conversions after the last release", run, checks, conversions);
            end
            done_runs++;
        end
    end

    // RESULT
    initial begin
        wait (done_runs == Runs);
        if (broken_runs != 0)
            $fatal(1, "%0d of %0d runs ended early", broken_runs, Runs);
        $display("reset_unknown_outputs = %0d", unknown_bits);
        $finish;
    end

    initial begin
        #(Period * (Edges + 4));
        $fatal(1, "the reset testbench did not finish in time");
    end

endmodule
