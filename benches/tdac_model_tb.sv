// tdac_model_tb: the model through a list of codes at 5 MHz
//
// The transistor runs' timing (benches/tdac_bench.py): update n starts at 20 ns + n 200 ns;
// PHI falls there, the code changes 5 ns later, PHI rises 100 ns after the start. Line n of
// +codes=FILE is update n's code. The model starts at rest on code 0 with PHI high, so line 0 is
// 0, a lead-in. The held level of update n = 1 .. N-2 is VHOLD 95 ns into update n + 1, printed
// as `held N CODE VOLTS`. +params=FILE (the model's parameters) and +trim=K (the die's trim).
`timescale 1ns/1ps
module tdac_model_tb;
    localparam real T_FIRST = 20.0, T_UPDATE = 200.0, T_CODE = 5.0, T_SETTLE = 100.0;
    localparam real T_READ = T_SETTLE - 5.0;
    localparam int  MAX_UPDATES = 4096;

    logic [7:0] D = 8'd0;
    logic [3:0] TRIM;
    logic       PHI = 1'b1;
    logic       MUXEN = 1'b0;
    real        VDAC, VHOLD, ATEST;
    int         trim, n, fd, code, got, count;
    int         codes[MAX_UPDATES];
    string      file;

    tdac_model dut (.D(D), .TRIM(TRIM), .PHI(PHI), .MUXEN(MUXEN), .VDAC(VDAC), .VHOLD(VHOLD),
                    .ATEST(ATEST));

    // read the codes: one integer 0..255 a line, nothing else
    task automatic read_codes();
        string line, rest;
        if (!$value$plusargs("codes=%s", file))
            $fatal(1, "tdac_model_tb: no +codes=FILE");
        fd = $fopen(file, "r");
        if (fd == 0)
            $fatal(1, "tdac_model_tb: cannot open %s", file);
        count = 0;
        while ($fgets(line, fd) > 0) begin
            got = $sscanf(line, "%d %s", code, rest);
            if (got != 1 || code < 0 || code > 255 || count == MAX_UPDATES)
                $fatal(1, "tdac_model_tb: %s line %0d is not a code: %s", file, count, line);
            codes[count++] = code;
        end
        $fclose(fd);
        if (count < 3 || codes[0] != 0)
            $fatal(1, "tdac_model_tb: %s needs a lead-in 0 and at least two codes after it", file);
    endtask

    initial begin
        if (!$value$plusargs("trim=%d", trim) || trim < 0 || trim > 15)
            $fatal(1, "tdac_model_tb: no +trim=K (0..15)");
        TRIM = trim[3:0];
        read_codes();
        #(T_FIRST);
        for (n = 0; n < count; n++) begin
            PHI = 1'b0;
            #(T_CODE) D = codes[n];
            #(T_READ - T_CODE);
            if (n >= 2) $display("held %0d %0d %.9e", n - 1, codes[n - 1], VHOLD);
            #(T_SETTLE - T_READ) PHI = 1'b1;
            #(T_UPDATE - T_SETTLE);
        end
        $finish;
    end
endmodule
