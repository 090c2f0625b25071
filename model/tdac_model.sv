// tdac_model: real-number model of tdac's analog core
//
// Equations (parameters from block runs: benches/model.py writes them, one `name value` a line):
//   bit current     I_k(V) = s (i_bitk - g_bitk (V - v_ref)),  s = gain_trim[TRIM] / gain_trim[trim_code]
//   node capacitance C_node(n) = c_node<n> at n = 0, 32, 64, ..., 224, 255 units on, linear in n
//                   between them; n = sum_on 2^k
//   DAC node        C_node dV/dt = sum_on I_k(V) - V / r_load  [- (V - VHOLD) / r_on while PHI]
//                   target: V = r_load sum_on I_k(V), closed form (the law is linear in V)
//   sample (PHI=1)  c_h dVHOLD/dt = (VDAC - VHOLD) / r_on
//   PHI falls       VHOLD += ped_a + ped_b VHOLD
//   hold (PHI=0)    c_h dVHOLD/dt = leak_a + leak_b (VDAC - VHOLD)
//   test mux        c_pad dATEST/dt = (VDAC - ATEST) / r_mux while MUXEN, else ATEST holds
// Fixed steps of STEP ns, each exact for the linear network of that step: while PHI the node and
// C_H together (their two modes), else the node alone.
`timescale 1ns/1ps
module tdac_model (
    input  logic [7:0] D,      // code at the bit drivers (tdac_core's D0..D7)
    input  logic [3:0] TRIM,   // trim pins T3..T0
    input  logic       PHI,    // 1 = sample switch closed (tracking)
    input  logic       MUXEN,  // 1 = test mux on
    output real        VDAC,   // DAC node IOUT (V)
    output real        VHOLD,  // held level on C_H (V)
    output real        ATEST   // test pad (V): VDAC through the mux when MUXEN = 1
);
    // 50 ps: each update is exact while the code and PHI stand, so the step only sets how
    // finely their edges and the pedestal's instant are placed
    parameter real STEP = 0.05;
    localparam real DT = STEP * 1e-9;   // s

    // --- parameters (SI units) ---
    // the node's knots: the units on where its capacitance is measured, every 32 and 255
    localparam int KNOTS = 9;
    function automatic int knot_n(input int j);
        return (j < KNOTS - 1) ? 32 * j : 255;
    endfunction
    real i_bit[8], g_bit[8], gain_trim[16], c_knot[KNOTS];
    real v_ref, r_load, c_h, r_on, ped_a, ped_b, leak_a, leak_b, trim_code, r_mux, c_pad;
    bit  seen_i[8], seen_g[8], seen_gain[16], seen_knot[KNOTS];
    bit  [10:0] seen;
    bit  ready = 0;

    // one `name value` pair; 0 for a name the model does not know
    function automatic bit set_param(input string name, input real v);
        int k;
        set_param = 1;
        if      (name == "v_ref")     begin v_ref = v;     seen[0] = 1; end
        else if (name == "r_load")    begin r_load = v;    seen[1] = 1; end
        else if (name == "c_h")       begin c_h = v;       seen[2] = 1; end
        else if (name == "r_on")      begin r_on = v;      seen[3] = 1; end
        else if (name == "ped_a")     begin ped_a = v;     seen[4] = 1; end
        else if (name == "ped_b")     begin ped_b = v;     seen[5] = 1; end
        else if (name == "leak_a")    begin leak_a = v;    seen[6] = 1; end
        else if (name == "leak_b")    begin leak_b = v;    seen[7] = 1; end
        else if (name == "trim_code") begin trim_code = v; seen[8] = 1; end
        else if (name == "r_mux")     begin r_mux = v;     seen[9] = 1; end
        else if (name == "c_pad")     begin c_pad = v;     seen[10] = 1; end
        else begin
            set_param = 0;
            for (k = 0; k < 16; k++) begin
                if (k < KNOTS && name == $sformatf("c_node%0d", knot_n(k))) begin
                    c_knot[k] = v; seen_knot[k] = 1; set_param = 1;
                end
                if (k < 8 && name == $sformatf("i_bit%0d", k)) begin
                    i_bit[k] = v; seen_i[k] = 1; set_param = 1;
                end
                if (k < 8 && name == $sformatf("g_bit%0d", k)) begin
                    g_bit[k] = v; seen_g[k] = 1; set_param = 1;
                end
                if (name == $sformatf("gain_trim%0d", k)) begin
                    gain_trim[k] = v; seen_gain[k] = 1; set_param = 1;
                end
            end
        end
    endfunction

    task automatic read_params();
        string file, line, name, rest;
        int fd, n, lineno, i, k;
        real v;
        bit blank;
        if (!$value$plusargs("params=%s", file))
            $fatal(1, "tdac_model: no +params=FILE");
        fd = $fopen(file, "r");
        if (fd == 0)
            $fatal(1, "tdac_model: cannot open %s", file);
        lineno = 0;
        while ($fgets(line, fd) > 0) begin
            lineno++;
            for (i = 0; i < line.len(); i++)          // '#' starts a comment
                if (line[i] == "#") begin
                    if (i == 0) line = "";
                    else line = line.substr(0, i - 1);
                    break;
                end
            blank = 1;
            for (i = 0; i < line.len(); i++)
                if (line[i] != " " && line[i] != "\t" && line[i] != "\n" && line[i] != "\r")
                    blank = 0;
            if (blank) continue;
            n = $sscanf(line, "%s %f %s", name, v, rest);
            if (n != 2 || !set_param(name, v))
                $fatal(1, "tdac_model: %s line %0d not parsed: %s", file, lineno, line);
        end
        $fclose(fd);
        if (seen != '1)
            $fatal(1, "tdac_model: %s lacks a parameter (seen mask %b)", file, seen);
        for (k = 0; k < 16; k++)
            if ((k < 8 && !(seen_i[k] && seen_g[k])) || !seen_gain[k]
                || (k < KNOTS && !seen_knot[k]))
                $fatal(1, "tdac_model: %s lacks a bit's, trim code's or knot's parameter (%0d)",
                       file, k);
        for (k = 0; k < KNOTS; k++)
            if (c_knot[k] <= 0)
                $fatal(1, "tdac_model: %s has a non-physical node capacitance (c_node%0d)", file,
                       knot_n(k));
        if (r_load <= 0 || c_h <= 0 || r_on <= 0 || r_mux <= 0 || c_pad <= 0
            || trim_code < 0 || trim_code > 15 || gain_trim[int'(trim_code)] <= 0)
            $fatal(1, "tdac_model: %s has a non-physical value", file);
    endtask

    // --- the DAC node's law at the present code and trim: sum_on I_k(V) = i0 - g V on c_node ---
    real i0, g, c_node;
    task automatic node_law();
        real s;
        int k, n, j;
        s = gain_trim[TRIM] / gain_trim[int'(trim_code)];
        i0 = 0;
        g = 0;
        n = 0;
        for (k = 0; k < 8; k++)
            if (D[k] === 1'b1) begin
                i0 += s * (i_bit[k] + g_bit[k] * v_ref);
                g  += s * g_bit[k];
                n  += 1 << k;
            end
        j = (n / 32 < KNOTS - 2) ? n / 32 : KNOTS - 2;      // n lies in knot_n(j) .. knot_n(j + 1)
        c_node = c_knot[j] + (c_knot[j + 1] - c_knot[j]) * (n - knot_n(j))
                             / (knot_n(j + 1) - knot_n(j));
    endtask

    // --- one step while sampling: x = (VDAC, VHOLD) - v_fin follows dx/dt = A x, advanced by
    // exp(A DT) = (e^(lf DT) (A - ls) - e^(ls DT) (A - lf)) / (lf - ls), A's modes lf < ls < 0 ---
    task automatic sample_step();
        real gl, gs, a11, a12, a21, a22, tr, det, lf, ls, ef, es, v_fin, x1, x2;
        gl = 1.0 / r_load + g;
        gs = 1.0 / r_on;
        a11 = -(gl + gs) / c_node;
        a12 = gs / c_node;
        a21 = gs / c_h;
        a22 = -gs / c_h;
        tr = a11 + a22;
        det = a11 * a22 - a12 * a21;                  // gl gs / (c_node c_h) > 0
        lf = tr / 2 - $sqrt(tr * tr / 4 - det);       // the fast mode: C_H and the node share
        ls = det / lf;                                // the slow one: both recover through r_load
        ef = $exp(lf * DT);
        es = $exp(ls * DT);
        v_fin = i0 / gl;
        x1 = VDAC - v_fin;
        x2 = VHOLD - v_fin;
        VDAC  = v_fin + (ef * ((a11 - ls) * x1 + a12 * x2) - es * ((a11 - lf) * x1 + a12 * x2))
                        / (lf - ls);
        VHOLD = v_fin + (ef * (a21 * x1 + (a22 - ls) * x2) - es * (a21 * x1 + (a22 - lf) * x2))
                        / (lf - ls);
    endtask

    real v_inf, g_node;
    bit  phi_was;
    initial begin
        read_params();
        node_law();
        VDAC = r_load * i0 / (1 + r_load * g);    // at rest at the code it starts on
        VHOLD = VDAC;
        ATEST = (MUXEN === 1'b1) ? VDAC : 0.0;
        phi_was = (PHI === 1'b1);
        ready = 1;
    end

    always #(STEP) if (ready) begin
        node_law();
        if (PHI === 1'b1)
            sample_step();
        else begin
            // DAC node alone, towards its target
            g_node = 1.0 / r_load + g;
            v_inf = i0 / g_node;
            VDAC = v_inf + (VDAC - v_inf) * $exp(-DT * g_node / c_node);
            // held level
            if (phi_was)                                    // the switch just opened
                VHOLD = VHOLD + ped_a + ped_b * VHOLD;
            VHOLD = VHOLD + DT * (leak_a + leak_b * (VDAC - VHOLD)) / c_h;  // a pA drift: Euler
        end
        phi_was = (PHI === 1'b1);
        // test pad
        if (MUXEN === 1'b1)
            ATEST = VDAC + (ATEST - VDAC) * $exp(-DT / (r_mux * c_pad));
    end
endmodule
