* sh_pedestal: pedestal of tdac_sh, the held level minus the level just before PHI falls, at
* IN = 0..1 V in 0.1 V steps (row: <= 0.5 mV at tt). IN is held still, so this is the charge
* injection and clock feedthrough left after the dummies. Prints ped_max_mv (worst magnitude)
* and ped_peak_v (its level).
.option reltol=1e-5 chgtol=1e-18 noinit
Vdd vdd 0 {vdd}
* PHI from a logic cell: 1 kOhm, 0.5 ns edges, high 5..105.5 ns
Vphi phir 0 pulse(0 {vdd} 5n 0.5n 0.5n 100n 200n)
Rphi phir phi 1k
* the DAC node: level through 1 kOhm, with its 0.4 pF (the pedestal depends on it)
Vlev lev 0 0
Rs lev in 1k
Cnode in 0 0.4p
Xsh vdd 0 in phi out tdac_sh
* next stage: one side of the comparator's NMOS input pair (gate on OUT)
XMc d out tail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vd d 0 {vdd}
Vtail tail 0 0
.control
set num_threads=1
let pmax = 0
let vpk = 0
let k = 0
while k le 10
  let lvl = k*0.1
  alter vlev dc = $&lvl
  tran 0.5n 130n 0 0.01n
  linearize v(out)
* on the 0.5 ns grid: 105 ns, just before PHI falls; 125 ns, held
  let vb = v(out)[210]
  let vh = v(out)[250]
  let p = (vh-vb)*1000
  echo "level $&lvl V: pedestal $&p mV"
  if abs(p) gt pmax
    let pmax = abs(p)
    let vpk = lvl
  end
  let k = k + 1
end
echo "ped_max_mv = $&pmax"
echo "ped_peak_v = $&vpk"
.endc
.end
