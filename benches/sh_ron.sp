* sh_ron: R_on of tdac_sh in the sample phase, levels 0..1.05 V in 0.05 V steps (row: R_on <= 5 kOhm
* at ss_cold). PHI held high; a 1 A small-signal (1 Hz AC) current into OUT gives R_on = dV/dI
* across the gate at each level's operating point. Prints ron_max_kohm (worst) and ron_peak_v.
Vdd vdd 0 {vdd}
* PHI from a logic cell, static high: through 1 kOhm
Vphi phir 0 {vdd}
Rphi phir phi 1k
* the DAC node's level, through 1 kOhm
Vlev lev 0 0
Rs lev in 1k
Xsh vdd 0 in phi out tdac_sh
* next stage: one side of the comparator's NMOS input pair (gate on OUT)
XMc d out tail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vd d 0 {vdd}
Vtail tail 0 0
Itest 0 out dc 0 ac 1
.control
set num_threads=1
let ronmax = 0
let vpk = 0
let k = 0
while k le 21
  let lvl = k*0.05
  alter vlev dc = $&lvl
  ac lin 1 1 1
  let r = abs(v(out)-v(in))
  echo "level $&lvl V: ron $&r Ohm"
  if r gt ronmax
    let ronmax = r
    let vpk = lvl
  end
  let k = k + 1
end
let ronk = ronmax/1000
echo "ron_max_kohm = $&ronk"
echo "ron_peak_v = $&vpk"
.endc
.end
