// Sequencer and successive-approximation register of the 10-bit SAR ADC.

module sar10_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,      // 1: p-side top plate was higher
    output logic       sample,
    output logic       clkc_en,
    output logic [8:0] dp,
    output logic [8:0] dn,
    output logic [9:0] code,
    output logic       valid
);

    localparam logic [3:0] TrackEnd    = 4'd3;
    localparam logic [3:0] DecideStart = 4'd4;
    localparam logic [3:0] DecideEnd   = 4'd13;
    localparam logic [3:0] CodeUpdate  = 4'd14;
    localparam logic [3:0] PlatesReset = 4'd15;

    logic       running;
    logic [3:0] cycle;
    logic [3:0] next_cycle;
    logic [3:0] bit_index;

    // Release is taken directly by the state flops, with no synchroniser stage, so the first rising
    // edge that sees rst_n high starts cycle 0 and release costs no cycle. rst_n must therefore be
    // released in the low half of clk, clear of the rising edge, to keep the start deterministic.
    assign next_cycle = running ? cycle + 4'd1 : 4'd0;

    // Cycle 5 switches bit 8, cycle 13 switches bit 0
    assign bit_index = 4'd13 - next_cycle;

    // SEQUENCER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            cycle   <= 4'd0;
            sample  <= 1'b0;
            clkc_en <= 1'b0;
        end else begin
            running <= 1'b1;
            cycle   <= next_cycle;
            sample  <= (next_cycle <= TrackEnd);
            clkc_en <= (next_cycle >= DecideStart && next_cycle <= DecideEnd);
        end
    end

    // SAR REGISTER
    // dp holds decisions 1 to 9 as they arrive, so it also carries the upper nine bits of the code.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dp    <= '0;
            dn    <= '0;
            code  <= '0;
            valid <= 1'b0;
        end else begin
            if (next_cycle > DecideStart && next_cycle <= DecideEnd) begin
                if (cmp)
                    dp[bit_index] <= 1'b1;
                else
                    dn[bit_index] <= 1'b1;
            end

            if (next_cycle == CodeUpdate) begin
                code  <= {dp, cmp};
                valid <= 1'b1;
            end

            if (next_cycle == PlatesReset) begin
                dp <= '0;
                dn <= '0;
            end
        end
    end

endmodule
