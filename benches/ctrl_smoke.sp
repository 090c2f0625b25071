tdac_ctrl smoke: the synthesised test logic as the kit cells' transistors
* The netlist is built by make logic (rtl/synth.tcl). signoff supplies the models, the
* corner's temperature and vdd, and the kit cells that tdac_ctrl instantiates, from the kit's
* own SPICE (an .include of that file here would be read and dropped).
* Normal mode: two codes and SAMPLE_IN pass straight through, MUXEN low, and TCLK edges
* leave the counter alone. Test mode: PHI and MUXEN high, D counts 0, 1, 2, ... on TCLK,
* a reset pulse clears it mid-count, and it counts again from 0.
* Figures: ctrl_checks (output bits checked), ctrl_errors (bits off their level: a 1 must
* be above 0.8 vdd and a 0 below 0.2 vdd), ctrl_count_last, delays in ns, ctrl_iddq_na.

.include $ROOT/build/logic/tdac_ctrl.spice

VDD vdd 0 {vdd}
xdut vdd 0 code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 code_in6 code_in7
+ sample_in test_en tclk rst_n d0 d1 d2 d3 d4 d5 d6 d7 phi muxen tdac_ctrl

* Pins: each input through 1 kOhm (pad and ESD resistor), 0.5 ns edges.
* CODE_IN = 0xA5 until 20 ns, then 0x5A: every bit toggles.
VC0 s_c0 0 PWL(0 {vdd} 20n {vdd} 20.5n 0)
VC1 s_c1 0 PWL(0 0 20n 0 20.5n {vdd})
VC2 s_c2 0 PWL(0 {vdd} 20n {vdd} 20.5n 0)
VC3 s_c3 0 PWL(0 0 20n 0 20.5n {vdd})
VC4 s_c4 0 PWL(0 0 20n 0 20.5n {vdd})
VC5 s_c5 0 PWL(0 {vdd} 20n {vdd} 20.5n 0)
VC6 s_c6 0 PWL(0 0 20n 0 20.5n {vdd})
VC7 s_c7 0 PWL(0 {vdd} 20n {vdd} 20.5n 0)
RC0 s_c0 code_in0 1k
RC1 s_c1 code_in1 1k
RC2 s_c2 code_in2 1k
RC3 s_c3 code_in3 1k
RC4 s_c4 code_in4 1k
RC5 s_c5 code_in5 1k
RC6 s_c6 code_in6 1k
RC7 s_c7 code_in7 1k
* SAMPLE_IN 1 then 0 at 20 ns; TEST_EN rises at 45 ns.
VS s_s 0 PWL(0 {vdd} 20n {vdd} 20.5n 0)
RS s_s sample_in 1k
VT s_t 0 PWL(0 0 45n 0 45.5n {vdd})
RT s_t test_en 1k
* TCLK at 50 MHz, far above the 500 kHz test clock: rising at 15, 35, 55, ... 375 ns.
VK s_k 0 PULSE(0 {vdd} 15n 0.5n 0.5n 9.5n 20n)
RK s_k tclk 1k
* RST_N low from the start (a known counter for the operating point), released at 5 ns,
* then a reset pulse in test mode from 150 to 160 ns, across the TCLK edge at 155 ns.
VR s_r 0 PWL(0 0 5n 0 5.5n {vdd} 150n {vdd} 150.5n 0 160n 0 160.5n {vdd})
RR s_r rst_n 1k

* Loads: 10 fF on each output (a bit driver's gate and its wire).
CD0 d0 0 10f
CD1 d1 0 10f
CD2 d2 0 10f
CD3 d3 0 10f
CD4 d4 0 10f
CD5 d5 0 10f
CD6 d6 0 10f
CD7 d7 0 10f
CPHI phi 0 10f
CMUX muxen 0 10f

* Save only the figures' vectors (a transient keeps every node otherwise); KLU gives the same
* figures as the default solver in ~20% less time.
.save v(vdd) i(VDD) v(code_in0) v(code_in1) v(sample_in) v(test_en) v(tclk)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(phi) v(muxen)
.options klu

.control
tran 0.1n 390n
* Delays, pin (after the 1 kOhm) to output, at half the supply.
let vh = v(vdd)[0]/2
meas tran tpd_d0 trig v(code_in0) val=$&vh fall=1 targ v(d0) val=$&vh fall=1
meas tran tpd_d1 trig v(code_in1) val=$&vh rise=1 targ v(d1) val=$&vh rise=1
meas tran tpd_phi trig v(sample_in) val=$&vh fall=1 targ v(phi) val=$&vh fall=1
meas tran tpd_mux trig v(test_en) val=$&vh rise=1 targ v(muxen) val=$&vh rise=1
meas tran tpd_clk trig v(tclk) val=$&vh td=50n rise=1 targ v(d0) val=$&vh td=50n rise=1
* Quiet supply current, normal mode, between edges.
meas tran idd_q avg i(VDD) from=10n to=14n
let ctrl_d_tpd_ns = 1e9*(tpd_d0 + tpd_d1 + abs(tpd_d0 - tpd_d1))/2
let ctrl_phi_tpd_ns = 1e9*tpd_phi
let ctrl_muxen_tpd_ns = 1e9*tpd_mux
let ctrl_tclk_tpd_ns = 1e9*tpd_clk
let ctrl_iddq_na = -1e9*idd_q
print ctrl_d_tpd_ns ctrl_phi_tpd_ns ctrl_muxen_tpd_ns ctrl_tclk_tpd_ns ctrl_iddq_na

* The checks, on a 0.1 ns grid: times (ns, just before the next TCLK edge or input step)
* and the expected D, PHI and MUXEN.
linearize vdd d0 d1 d2 d3 d4 d5 d6 d7 phi muxen
compose tk values 13 33 43 53 73 93 113 133 148 158 173 193 213 233 253 273 293 313 333 353 373 383
compose want values 165 90 90 0 1 2 3 4 5 0 0 1 2 3 4 5 6 7 8 9 10 11
compose e_phi values 1 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
compose e_muxen values 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
let idx = tk*10
let ctrl_checks = 0
let ctrl_errors = 0
let got = 0*tk
foreach n 0 1 2 3 4 5 6 7
  let e_d$n = floor(want/2^$n) - 2*floor(want/2^($n+1))
end
foreach out d0 d1 d2 d3 d4 d5 d6 d7 phi muxen
  let ev = e_$out
  let vo = v($out)/v(vdd)
  let k = 0
  while k lt length(tk)
    let x = vo[idx[k]]
    let e = ev[k]
    let ctrl_errors = ctrl_errors + (e gt 0.5)*(x lt 0.8) + (e lt 0.5)*(x gt 0.2)
    let ctrl_checks = ctrl_checks + 1
    let k = k + 1
  end
end
foreach n 0 1 2 3 4 5 6 7
  let k = 0
  while k lt length(tk)
    let got[k] = got[k] + 2^$n*(v(d$n)[idx[k]] gt v(vdd)[idx[k]]/2)
    let k = k + 1
  end
end
echo "D at the checks:" $&got
let ctrl_count_last = got[length(tk)-1]
print ctrl_checks ctrl_errors ctrl_count_last
.endc
.end
