// tdac_model_tb: the model bench's 256 codes at 5 MHz (benches/model.py)
//
// The transistor run's timing (benches/tdac_bench.py): update n starts at 20 ns + n 200 ns;
// PHI falls there, the code changes 5 ns later, PHI rises 100 ns after the start. The model
// starts at rest on code 0 with PHI high; updates 1..256 carry codes 0..255 and update 257
// code 255 again. Each code's held level is VHOLD 95 ns into the next update, printed as
// `held CODE VOLTS`. +params=FILE (the model's parameters) and +trim=K (the die's trim) are needed.
`timescale 1ns/1ps
module tdac_model_tb;
    localparam real T_FIRST = 20.0, T_UPDATE = 200.0, T_CODE = 5.0, T_SETTLE = 100.0;
    localparam real T_READ = T_SETTLE - 5.0;

    logic [7:0] D = 8'd0;
    logic [3:0] TRIM;
    logic       PHI = 1'b1;
    logic       MUXEN = 1'b0;
    real        VDAC, VHOLD, ATEST;
    int         trim, n;

    tdac_model dut (.D(D), .TRIM(TRIM), .PHI(PHI), .MUXEN(MUXEN), .VDAC(VDAC), .VHOLD(VHOLD),
                    .ATEST(ATEST));

    function automatic int code_of(input int update);   // the code update n carries
        if (update == 0) return 0;
        if (update <= 256) return update - 1;
        return 255;
    endfunction

    initial begin
        if (!$value$plusargs("trim=%d", trim) || trim < 0 || trim > 15)
            $fatal(1, "tdac_model_tb: no +trim=K (0..15)");
        TRIM = trim[3:0];
        #(T_FIRST);
        for (n = 0; n <= 257; n++) begin
            PHI = 1'b0;
            #(T_CODE) D = code_of(n);
            #(T_READ - T_CODE);
            if (n >= 2) $display("held %0d %.9e", code_of(n - 1), VHOLD);
            #(T_SETTLE - T_READ) PHI = 1'b1;
            #(T_UPDATE - T_SETTLE);
        end
        $finish;
    end
endmodule
