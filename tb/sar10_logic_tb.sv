// Self-checking testbench of the SAR logic inside the ideal converter model.

module sar10_logic_tb;

    timeunit 1ns;
    timeprecision 1ps;

    localparam real Period = 62.5;           // ns
    localparam real Quarter = Period / 4;
    localparam real AssertDelay = 5.0;       // after a clock edge, clear of the checks
    localparam real ReleaseDelay = 23.0;     // after a falling edge, inside the low half
    localparam int  ResetCycles = 4;         // the shortest reset
    localparam real Lsb = 1.0 / 512;         // ideal parameter file, vref = 1.0 V
    localparam real CommonMode = 0.5;
    localparam int  Reported = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    real        vinp = CommonMode;
    real        vinn = CommonMode;
    logic [9:0] code;
    logic       valid;
    logic       sample;

    sar10_model #(
        .PARAMETERS ("tests/cases/model_ideal.params"),
        .NOISE      (1'b0)
    ) converter (
        .clk    (clk),
        .rst_n  (rst_n),
        .vinp   (vinp),
        .vinn   (vinn),
        .code   (code),
        .valid  (valid),
        .sample (sample)
    );

    // The logic's own ports, read through the model
    wire       cmp = converter.cmp;
    wire       logic_sample = converter.logic_core.sample;
    wire       clkc_en = converter.logic_core.clkc_en;
    wire [8:0] dp = converter.logic_core.dp;
    wire [8:0] dn = converter.logic_core.dn;
    wire [9:0] logic_code = converter.logic_core.code;
    wire       logic_valid = converter.logic_core.valid;

    int failures = 0;
    int checks = 0;
    int completed = 0;
    int releases = 0;

    task automatic fail(string message);
        failures++;
        if (failures <= Reported)
            $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    // INPUTS OF ONE RUN
    // Each run starts at a reset release. Conversion k of the run converts input k.
    real run_p [$];
    real run_n [$];

    function automatic logic [9:0] ideal_code(real p, real n);
        real level;
        level = $floor(512.0 + (p - n) / Lsb);
        return level < 0.0 ? 10'd0 : (level > 1023.0 ? 10'd1023 : 10'($rtoi(level)));
    endfunction

    task automatic add_code(int target);
        real difference;
        difference = (target - 512 + 0.5) * Lsb;
        run_p.push_back(CommonMode + difference / 2);
        run_n.push_back(CommonMode - difference / 2);
    endtask

    task automatic add_pair(real p, real n);
        run_p.push_back(p);
        run_n.push_back(n);
    endtask

    task automatic apply_input(int conversion);
        int index;
        index = conversion < run_p.size() ? conversion : run_p.size() - 1;
        vinp = run_p[index];
        vinn = run_n[index];
    endtask

    // REFERENCE SEQUENCE
    // edge_count is the number of rising edges since release less one, so cycle 0 of conversion 0 is edge 0.
    bit         running = 1'b0;
    int         edge_count = -1;
    bit [9:0]   decision;         // decision k in bit 10 - k, as the code holds it
    logic [9:0] finished_code = '0;
    bit         finished = 1'b0;

    function automatic int cycle_now();
        return edge_count % 16;
    endfunction

    function automatic int conversion_now();
        return edge_count / 16;
    endfunction

    // Decision k is the latch output at the rising edge that starts cycle 4 + k.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running = 1'b0;
            edge_count = -1;
            finished = 1'b0;
            finished_code = '0;
        end else begin
            running = 1'b1;
            edge_count++;
            if (cycle_now() >= 5 && cycle_now() <= 14)
                decision[14 - cycle_now()] = cmp;
            if (cycle_now() == 14) begin
                finished = 1'b1;
                finished_code = decision;
                completed++;
                if (decision != ideal_code(run_p[conversion_now()], run_n[conversion_now()]))
                    fail($sformatf("conversion %0d decided %0d for input %.4f V, expected %0d", conversion_now(),
                                   decision, run_p[conversion_now()] - run_n[conversion_now()],
                                   ideal_code(run_p[conversion_now()], run_n[conversion_now()])));
            end
        end
    end

    // CHECKS
    task automatic check_reset_state();
        checks++;
        if (logic_sample !== 1'b0) fail($sformatf("sample = %b in reset", logic_sample));
        if (clkc_en !== 1'b0)      fail($sformatf("clkc_en = %b in reset", clkc_en));
        if (dp !== 9'd0)           fail($sformatf("dp = %b in reset", dp));
        if (dn !== 9'd0)           fail($sformatf("dn = %b in reset", dn));
        if (logic_code !== 10'd0)  fail($sformatf("code = %0d in reset", logic_code));
        if (logic_valid !== 1'b0)  fail($sformatf("valid = %b in reset", logic_valid));
        if (code !== logic_code || valid !== logic_valid || sample !== logic_sample)
            fail("model ports differ from the logic's outputs");
    endtask

    task automatic check_sequence();
        int         cycle;
        logic [8:0] expected_dp;
        logic [8:0] expected_dn;
        cycle = cycle_now();
        checks++;
        if (logic_sample !== (cycle <= 3))
            fail($sformatf("sample = %b in cycle %0d", logic_sample, cycle));
        if (clkc_en !== (cycle >= 4 && cycle <= 13))
            fail($sformatf("clkc_en = %b in cycle %0d", clkc_en, cycle));
        expected_dp = '0;
        expected_dn = '0;
        for (int k = 1; k <= 9; k++)
            if (cycle >= 4 + k && cycle <= 14) begin
                expected_dp[9 - k] = decision[10 - k];
                expected_dn[9 - k] = !decision[10 - k];
            end
        if (dp !== expected_dp || dn !== expected_dn)
            fail($sformatf("dp = %b, dn = %b in cycle %0d, expected %b, %b", dp, dn, cycle, expected_dp, expected_dn));
        if (logic_valid !== finished)
            fail($sformatf("valid = %b in cycle %0d of conversion %0d", logic_valid, cycle, conversion_now()));
        if (logic_code !== finished_code)
            fail($sformatf("code = %0d in cycle %0d of conversion %0d, expected %0d", logic_code, cycle,
                           conversion_now(), finished_code));
        if (code !== logic_code || valid !== logic_valid || sample !== logic_sample)
            fail("model ports differ from the logic's outputs");
    endtask

    // The first conversion after release must end valid with the code of its own input.
    task automatic check_first_conversion();
        if (conversion_now() == 0 && cycle_now() == 14 &&
            (logic_valid !== 1'b1 || logic_code !== ideal_code(run_p[0], run_n[0])))
            fail($sformatf("first conversion after release: valid = %b, code = %0d, expected %0d", logic_valid,
                           logic_code, ideal_code(run_p[0], run_n[0])));
    endtask

    task automatic check_now();
        if (!rst_n)
            check_reset_state();
        else if (running) begin
            check_sequence();
            check_first_conversion();
        end
    endtask

    // CLOCK
    // Checks fall in the middle of each half, and the next input is set in the low half of cycle 14.
    initial begin
        #(Period / 2);
        forever begin
            clk = 1'b1;
            #Quarter;
            check_now();
            #Quarter;
            clk = 1'b0;
            #Quarter;
            check_now();
            if (rst_n && running && cycle_now() == 14)
                apply_input(conversion_now() + 1);
            #Quarter;
        end
    end

    // RESET AND RELEASE
    task automatic assert_reset();
        rst_n = 1'b0;
        #0.5;
        check_reset_state();
    endtask

    task automatic release_run();
        apply_input(0);
        repeat (ResetCycles) @(posedge clk);
        @(negedge clk);
        #ReleaseDelay;
        rst_n = 1'b1;
        releases++;
    endtask

    // Reset goes low in the high (half = 0) or low half of a cycle of a conversion.
    task automatic reset_in(int conversion, int cycle, int half);
        forever begin
            @(posedge clk);
            #1;
            if (running && conversion_now() == conversion && cycle_now() == cycle)
                break;
        end
        if (half == 0)
            #(AssertDelay - 1);
        else begin
            @(negedge clk);
            #AssertDelay;
        end
        assert_reset();
    endtask

    task automatic clear_run();
        run_p.delete();
        run_n.delete();
    endtask

    // STIMULUS
    initial begin
        int codes [$];
        int conversions;

        #1;
        assert_reset();

        // known codes: ends, mid-scale, every bit alone and every bit cleared alone
        codes = '{0, 1, 2, 511, 512, 513, 1021, 1022, 1023, 341, 682, 100, 923};
        for (int bit_number = 0; bit_number < 10; bit_number++) begin
            codes.push_back(1 << bit_number);
            codes.push_back(1023 - (1 << bit_number));
        end
        clear_run();
        foreach (codes[i])
            add_code(codes[i]);

        // over range at both ends, each followed by an ordinary input
        add_pair(CommonMode + 0.65, CommonMode - 0.65);
        add_code(700);
        add_pair(CommonMode - 0.65, CommonMode + 0.65);
        add_code(300);
        add_pair(1.25, -0.25);
        add_code(5);
        add_pair(-0.25, 1.25);
        add_code(1018);
        conversions = run_p.size();
        release_run();
        reset_in(conversions, 0, 0);
        if (completed != conversions)
            fail($sformatf("%0d of %0d known inputs converted", completed, conversions));

        // reset in every cycle and both halves of the second conversion of a run
        for (int cycle = 0; cycle < 16; cycle++)
            for (int half = 0; half < 2; half++) begin
                clear_run();
                add_code(37 * cycle + 400 * half + 11);
                add_code(1000 - 41 * cycle - 300 * half);
                release_run();
                reset_in(1, cycle, half);
            end

        // a last run, so the first conversion after the final reset is judged too
        clear_run();
        add_code(777);
        add_code(222);
        release_run();
        reset_in(2, 0, 0);
        repeat (ResetCycles) @(posedge clk);

        if (releases != 34)
            fail($sformatf("%0d releases, 34 planned", releases));
        $display("%0d checks over %0d conversions", checks, completed);
        $display("bench_failures = %0d", failures);
        $finish;
    end

endmodule
