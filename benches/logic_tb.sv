// logic_tb: self-checking bench of tdac_ctrl around the real-number model.
//
// Rows logic_failures, logic_checks, logic_reset (benches/logic.py runs it in Icarus). The model
// runs the ideal DAC of tests/cases/logic_model.params (+params=): the checks are on codes and
// phases, and on ATEST only as steps of about 1 LSB.
// Order: reset test (every input driven, the counter unknown, then RST_N low away from TCLK);
// normal mode (codes and both phases pass through, MUXEN low); test mode (PHI and MUXEN high, D
// steps every code on TCLK and wraps after 255, ATEST rises code by code and wraps down); RST_N
// mid-count, away from a TCLK edge; stray TCLK in normal mode (the count is kept).
// TCLK runs at 2 MHz, four times the tester's 500 kHz: the RTL has no delays, so the rate bears
// only on ATEST, which the ideal set's pad (3 kOhm, 12 pF: 36 ns) settles 11 time constants
// before it is read. The model steps every 1 ns here, not its 50 ps: each step is exact while the
// code and PHI stand, and the bench reads the logic's outputs and ATEST well after every edge.
// Prints, last: logic_tb: checks = N, failures = N, reset_unknowns = N (one line each).
`timescale 1ns / 1ps

module logic_tb;

    localparam real     TCLK_PERIOD = 500.0;    // ns
    localparam real     LSB = 1.0 / 256.0;      // V, the ideal DAC of the parameter file
    localparam int      SHOW = 20;              // failures printed in full

    logic [7:0] code_in = 8'h00;
    logic       sample_in = 1'b0;
    logic       test_en = 1'b0;
    logic       tclk = 1'b0;
    logic       rst_n = 1'b1;
    logic [7:0] d;
    logic       phi, muxen;
    real        vdac, vhold, atest;

    int checks = 0;
    int failures = 0;
    int reset_unknowns = 0;

    tdac_ctrl dut (.CODE_IN(code_in), .SAMPLE_IN(sample_in), .TEST_EN(test_en), .TCLK(tclk),
                   .RST_N(rst_n), .D(d), .PHI(phi), .MUXEN(muxen));

    tdac_model #(.STEP(1.0)) model (.D(d), .TRIM(4'd8), .PHI(phi), .MUXEN(muxen),
                                    .VDAC(vdac), .VHOLD(vhold), .ATEST(atest));

    // one check: 4-state equality, so x or z on an output fails
    task automatic check(input string what, input logic [7:0] got, input logic [7:0] want);
        checks++;
        if (got !== want) begin
            failures++;
            if (failures <= SHOW) $display("FAIL %0t: %s = %b, expected %b", $time, what, got, want);
        end
    endtask

    task automatic check_true(input string what, input bit ok);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= SHOW) $display("FAIL %0t: %s", $time, what);
        end
    endtask

    // reset test: each output bit alone (Icarus 13's $isunknown of a concatenation is wrong)
    task automatic count_unknown(input string what, input logic bit_value);
        if (bit_value === 1'bx || bit_value === 1'bz) begin
            reset_unknowns++;
            $display("UNKNOWN %0t: %s = %b after reset", $time, what, bit_value);
        end
    endtask

    task automatic reset_test(input string mode);
        for (int k = 0; k < 8; k++) count_unknown($sformatf("%s D[%0d]", mode, k), d[k]);
        count_unknown({mode, " PHI"}, phi);
        count_unknown({mode, " MUXEN"}, muxen);
    endtask

    // test mode: one TCLK period, rising edge at its start; checks 100 ns in, ATEST 100 ns before its end
    task automatic tclk_cycle(input logic [7:0] want, output real level);
        tclk = 1'b1;
        #100;
        check("test mode D", d, want);
        check("test mode PHI", {7'b0, phi}, 8'd1);
        check("test mode MUXEN", {7'b0, muxen}, 8'd1);
        #(TCLK_PERIOD / 2 - 100) tclk = 1'b0;
        #(TCLK_PERIOD / 2 - 100);
        level = atest;
        #100;
    endtask

    // ATEST after a step of the count: up by 1 LSB (+/- 0.5), or down to code 0 at the wrap
    task automatic check_atest(input logic [7:0] code, input real v_prev, input real v_now);
        if (code == 8'd0)
            check_true($sformatf("ATEST %.4f V at the wrap to code 0 (was %.4f V)", v_now, v_prev),
                       v_now < 0.5 * LSB && v_prev - v_now > 254.5 * LSB);
        else
            check_true($sformatf("ATEST step %.3f LSB into code %0d", (v_now - v_prev) / LSB, code),
                       v_now - v_prev > 0.5 * LSB && v_now - v_prev < 1.5 * LSB);
    endtask

    logic [7:0] expected;
    logic [7:0] kept;
    real level, last;
    logic [7:0] normal_codes[8] = '{8'h00, 8'hFF, 8'hA5, 8'h5A, 8'h01, 8'h80, 8'h7F, 8'hFE};

    initial begin
        $timeformat(-9, 0, " ns", 0);
        // --- reset test: every input driven, the counter still unknown, test mode on ---
        code_in = 8'hA5; sample_in = 1'b0; test_en = 1'b1; tclk = 1'b0; rst_n = 1'b1;
        #500;
        rst_n = 1'b0;                 // away from any TCLK edge: the clear must be asynchronous
        #100;
        reset_test("test mode");
        test_en = 1'b0;
        #100;
        reset_test("normal mode");
        check("D after reset, test mode off", d, 8'hA5);
        #300 rst_n = 1'b1;
        #500;

        // --- normal mode: straight through, both phases, MUXEN low ---
        foreach (normal_codes[i]) begin
            for (int s = 0; s < 2; s++) begin
                code_in = normal_codes[i];
                sample_in = s[0];
                #50;
                check("normal mode D", d, normal_codes[i]);
                check("normal mode PHI", {7'b0, phi}, {7'b0, s[0]});
                check("normal mode MUXEN", {7'b0, muxen}, 8'd0);
            end
        end
        sample_in = 1'b0;
        code_in = 8'h3C;

        // --- test mode: from the reset count 0, every code on TCLK, then the wrap ---
        #500 test_en = 1'b1;
        #100;
        check("test mode D before the first TCLK", d, 8'd0);
        check("test mode PHI", {7'b0, phi}, 8'd1);
        check("test mode MUXEN", {7'b0, muxen}, 8'd1);
        #(TCLK_PERIOD - 200);
        last = atest;
        #100;
        expected = 8'd0;
        for (int n = 1; n <= 258; n++) begin    // codes 1..255, 0, 1, 2
            expected = expected + 8'd1;
            tclk_cycle(expected, level);
            check_atest(expected, last, level);
            last = level;
        end

        // --- RST_N mid-count, with TCLK low, 100 ns after its falling edge ---
        repeat (34) begin
            expected = expected + 8'd1;
            tclk_cycle(expected, level);
        end
        check("count before the mid-count reset", d, 8'd36);
        tclk = 1'b1;
        #(TCLK_PERIOD / 2) tclk = 1'b0;
        #100;
        check("count before the mid-count reset, TCLK low", d, 8'd37);
        rst_n = 1'b0;
        #20;
        check("D at once after RST_N falls, no TCLK edge", d, 8'd0);
        #30 rst_n = 1'b1;
        #50;
        check("D held at 0 after RST_N rises", d, 8'd0);
        #(TCLK_PERIOD / 2 - 200);
        expected = 8'd0;
        repeat (3) begin
            expected = expected + 8'd1;
            tclk_cycle(expected, level);
        end

        // --- stray TCLK in normal mode: D follows CODE_IN and the count is kept ---
        kept = expected;
        #100 test_en = 1'b0;
        code_in = 8'hC3;
        repeat (5) begin
            tclk = 1'b1;
            #100;
            check("D in normal mode under a stray TCLK", d, 8'hC3);
            check("MUXEN in normal mode under a stray TCLK", {7'b0, muxen}, 8'd0);
            #(TCLK_PERIOD / 2 - 100) tclk = 1'b0;
            #(TCLK_PERIOD / 2);
        end
        test_en = 1'b1;
        #100;
        check("count kept over stray TCLK in normal mode", d, kept);
        #(TCLK_PERIOD - 100);
        expected = kept + 8'd1;
        tclk_cycle(expected, level);

        $display("logic_tb: checks = %0d", checks);
        $display("logic_tb: failures = %0d", failures);
        $display("logic_tb: reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

    // watchdog: the sequence takes ~0.16 ms
    initial begin
        #2_000_000;  // 2 ms
        $fatal(1, "logic_tb: the sequence did not finish");
    end

endmodule
