// tdac_model_tb: the model through a list of codes at 5 MHz
`timescale 1ns/1ps
module tdac_model_tb;
    // the transistor runs' update (benches/tdac_bench.py): PHI falls at its start, the code
    // changes 5 ns later, PHI rises 100 ns after the start
    localparam real T_FIRST = 20.0, T_UPDATE = 200.0, T_CODE = 5.0, T_SETTLE = 100.0;
    // a code's held level: VHOLD 95 ns into the next update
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

    // +codes=FILE: update n's code on line n, 0..255; line 0 is a lead-in at 0, the code the
    // model starts at rest on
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
        // `held N CODE VOLTS` for updates 1 .. N-2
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
