* sh_leak: leakage into the held node of tdac_sh in the hold phase, with 1 V across the open gate
* both ways (row: <= 1 nA at ff_hot): OUT forced to 0 V with IN at 1 V, then OUT at 1 V with IN
* at 0 V; the current of the source on OUT is all that leaks in (gate, dummies, C_H, comparator
* gate). Also the capacitance on OUT at 1 MHz in hold. Prints leak_hold0_na, leak_hold1_na,
* leak_max_na (worst magnitude) and cout_pf.
.option noinit
Vdd vdd 0 {vdd}
* PHI static low (hold), through 1 kOhm
Vphi phir 0 0
Rphi phir phi 1k
* the DAC node: level through 1 kOhm, with its 0.4 pF
Vlev lev 0 1
Rs lev in 1k
Cnode in 0 0.4p
Xsh vdd 0 in phi out tdac_sh
* next stage: one side of the comparator's NMOS input pair (gate on OUT)
XMc d out tail 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vd d 0 {vdd}
Vtail tail 0 0
* forces the held level (1 kOhm: 1 nA drops 1 uV)
Vout fo 0 0 ac 1
Rfo fo out 1k
.control
set num_threads=1
op
let ia = abs(i(vout))*1e9
set ia = "$&ia"
alter vlev dc = 0
alter vout dc = 1
op
let ia = $ia
let ib = abs(i(vout))*1e9
echo "leak_hold0_na = $&ia"
echo "leak_hold1_na = $&ib"
let lm = ia
if ib gt ia
  let lm = ib
end
echo "leak_max_na = $&lm"
alter vout dc = 0.5
alter vlev dc = 0.5
ac lin 1 1meg 1meg
let c = abs(imag(i(vout)))/(2*3.14159265*1e6)*1e12
echo "cout_pf = $&c"
.endc
.end
