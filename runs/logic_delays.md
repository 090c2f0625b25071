# The logic's delays on the core's loads, both edges, ss_cold

The datasheet's "Timing" section cites this run as [R3]. No row and no bench: two scratch decks,
written by the script below and run with ngspice 45 in batch mode (signoff's .spiceinit lines:
one thread, the kit's HSPICE mode), 2026-12-23, on commit 879af5e's logic and blocks.

**Circuit.** tdac_ctrl as `make logic` writes it (build/logic/tdac_ctrl.spice), on the kit's plain
cell netlists (sky130_fd_sc_hd.spice: no layout parasitics), at ss_cold (the header that
`signoff sim signoff/tdac.toml settle --corner ss_cold --samples 0` wrote: ss, 1.62 V, -40 C).
Every input through 1 kOhm with 0.5 ns edges, as in ctrl_smoke: CODE_IN 0xA5 -> 0x5A at 20 ns and
back at 60 ns, SAMPLE_IN falling at 20 ns and rising at 60 ns, TEST_EN rising at 100 ns and
falling at 300 ns, TCLK rising every 20 ns from 115 ns (test mode: D0 rises at 115 ns, falls at
135 ns). Two sets of loads:
- "core": what spice/tdac_core.sp hangs on each output: tdac_drv on D0..D7 (its switch-gate outputs
  on the core's 20 fF wires, no array), tdac_sh and the core's 20 fF on PHI, tdac_mux and 20 fF
  on MUXEN (their analog side on a 0.5 V source through 10 kOhm with 0.4 pF, the mux's pad 12 pF);
- "10 fF": ctrl_smoke's 10 fF on each output.

**Reading.** From the pin (behind its 1 kOhm) to the output, both at half the supply.

| Path, edge | core loads (ns) | 10 fF (ns) |
|---|---|---|
| CODE_IN0 to D0, falling | 0.255 | 0.345 |
| CODE_IN0 to D0, rising (the o21ai_0's series PMOS) | 0.417 | 0.746 |
| CODE_IN1 to D1, rising | 0.261 | 0.353 |
| CODE_IN1 to D1, falling | 0.448 | 0.505 |
| SAMPLE_IN to PHI, falling | 0.558 | 0.462 |
| SAMPLE_IN to PHI, rising | 0.692 | 0.387 |
| TEST_EN to MUXEN, rising | 0.391 | 0.278 |
| TEST_EN to MUXEN, falling | 0.410 | 0.364 |
| TCLK rising to D0 rising | 0.738 | 0.892 |
| TCLK rising to D0 falling | 0.726 | 0.817 |

The 10 fF column's edges that ctrl_smoke measures (D0 and PHI falling, D1 and MUXEN rising, TCLK
to D0 rising) agree to 0.03 ns with ctrl_smoke itself at ss_cold (`signoff sim signoff/tdac.toml
ctrl_smoke --corner ss_cold --samples 0`, the same day: D0 0.323, D1 0.345, PHI 0.462, MUXEN
0.270, TCLK 0.900 ns; these decks step at most 0.05 ns). D is faster on the core's loads than
on 10 fF (tdac_drv's input was not measured as a capacitance); PHI and MUXEN are slower, and
SAMPLE_IN to PHI exceeds half a nanosecond on both edges.

**What was not run:** tt and ff_hot, the cells with layout parasitics, the array's coupling into
the switch gates.

The script (build/pu/delays/gen.py; `python3 gen.py`, then `ngspice -b delays_core.sp` and
`ngspice -b delays_small.sp` in its folder, with the .spiceinit lines of benches/session.py):

```python
# Writes two decks: the logic's outputs on the core's loads, and on ctrl_smoke's 10 fF.
import os, sys
ROOT = "/work/main"
H = f"{ROOT}/build/pu/settle_ss_cold/spec/settle/ss_cold/header.spice"
CELLS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
VDD = 1.62
def pwl(pts):
    return "PWL(" + " ".join(f"{t}n {v*VDD:g}" for t, v in pts) + ")"
def edge(t0, a, b):
    return [(t0, a), (t0 + 0.5, b)]
hdr = [f"* tdac_ctrl delays at ss_cold on {{}} loads", f".include {H}", f".include {CELLS}",
       f".include {ROOT}/build/logic/tdac_ctrl.spice"]
common = ["VDD vdd 0 1.62",
          "xdut vdd 0 code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 code_in6 code_in7 sample_in test_en tclk rst_n d0 d1 d2 d3 d4 d5 d6 d7 phi muxen tdac_ctrl"]
a5 = 0xA5
for k in range(8):
    b = (a5 >> k) & 1
    common += [f"VC{k} s_c{k} 0 " + pwl([(0, b)] + edge(20, b, 1 - b) + edge(60, 1 - b, b)),
               f"RC{k} s_c{k} code_in{k} 1k"]
common += ["VS s_s 0 " + pwl([(0, 1)] + edge(20, 1, 0) + edge(60, 0, 1)), "RS s_s sample_in 1k",
           "VT s_t 0 " + pwl([(0, 0)] + edge(100, 0, 1) + edge(300, 1, 0)), "RT s_t test_en 1k",
           "VK s_k 0 PULSE(0 1.62 115n 0.5n 0.5n 9.5n 20n)", "RK s_k tclk 1k",
           "VR s_r 0 " + pwl([(0, 0)] + edge(5, 0, 1)), "RR s_r rst_n 1k"]
core = [f".include {ROOT}/spice/tdac_drv.sp", f".include {ROOT}/spice/tdac_sh.sp",
        f".include {ROOT}/spice/tdac_mux.sp",
        "* the core's loads (spice/tdac_core.sp): tdac_drv on D, tdac_sh on PHI, tdac_mux on MUXEN, their wires",
        "Xdrv vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 sw0 sw1 sw2 sw3 sw4 sw5 sw6 sw7 swb0 swb1 swb2 swb3 swb4 swb5 swb6 swb7 tdac_drv"]
core += [f"CW{n}{k} {n}{k} 0 20f" for n in ("sw", "swb") for k in range(8)]
core += ["Vin vin 0 0.5", "Rin vin iout 10k", "Cin iout 0 0.4p",
         "Xsh vdd 0 iout phi vhold tdac_sh", "CWVHOLD vhold 0 10f", "CWPHI phi 0 20f",
         "Xmux vdd 0 iout muxen atest tdac_mux", "CWMUXEN muxen 0 20f",
         "Cpad atest 0 12p", "Rtst atest 0 100meg"]
small = ["* ctrl_smoke's loads: 10 fF on each output"] + [f"C{n} {n} 0 10f" for n in
         ["d%d" % k for k in range(8)] + ["phi", "muxen"]]
ctl = """.save v(vdd) v(code_in0) v(code_in1) v(sample_in) v(test_en) v(tclk) v(d0) v(d1) v(phi) v(muxen)
.options klu
.control
tran 0.01n 330n 0 0.05n
let vh = v(vdd)[0]/2
meas tran d0_fall trig v(code_in0) val=$&vh fall=1 targ v(d0) val=$&vh fall=1
meas tran d0_rise trig v(code_in0) val=$&vh rise=1 targ v(d0) val=$&vh rise=1
meas tran d1_rise trig v(code_in1) val=$&vh rise=1 targ v(d1) val=$&vh rise=1
meas tran d1_fall trig v(code_in1) val=$&vh fall=1 targ v(d1) val=$&vh fall=1
meas tran phi_fall trig v(sample_in) val=$&vh fall=1 targ v(phi) val=$&vh fall=1
meas tran phi_rise trig v(sample_in) val=$&vh rise=1 targ v(phi) val=$&vh rise=1
meas tran mux_rise trig v(test_en) val=$&vh rise=1 targ v(muxen) val=$&vh rise=1
meas tran mux_fall trig v(test_en) val=$&vh fall=1 targ v(muxen) val=$&vh fall=1
meas tran clk_d0_rise trig v(tclk) val=$&vh td=110n rise=1 targ v(d0) val=$&vh td=110n rise=1
meas tran clk_d0_fall trig v(tclk) val=$&vh td=130n rise=1 targ v(d0) val=$&vh td=130n fall=1
print d0_fall d0_rise d1_rise d1_fall phi_fall phi_rise mux_rise mux_fall clk_d0_rise clk_d0_fall
.endc
.end
"""
for name, loads in (("core", core), ("small", small)):
    with open(f"delays_{name}.sp", "w") as f:
        f.write("\n".join([hdr[0].format(name)] + hdr[1:] + common + loads) + "\n" + ctl)
```
