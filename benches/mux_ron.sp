* mux_ron: tdac_mux on, R_on at levels 0..1.05 V in 0.05 V steps (row: <= 5 kOhm at ss_cold), as
* dV/dI of a 1 A small-signal (1 Hz AC) current into PAD; then off, the capacitance on IN at
* 0, 0.5 and 1.05 V (1 MHz; row: <= 20 fF) and the current out of IN with 1 V across both ways
* (row: <= 1 nA at ff_hot). Prints ron_max_kohm, ron_peak_v, cin_off_ff, leak_in1_na,
* leak_pad1_na and leak_max_na (worst magnitudes).
.option noinit
Vdd vdd 0 {vdd}
* EN from a logic cell, static, through 1 kOhm
Ven enr 0 {vdd}
Ren enr en 1k
* the DAC node's level, through 1 kOhm
Vlev lev 0 0 ac 0
Rs lev in 1k
Xmux vdd 0 in en pad tdac_mux
* next stage: pad 2 pF, cable 10 pF, tester 100 MOhm
Cpad pad 0 2p
Ccable pad 0 10p
Rtester pad 0 100meg
Iac 0 pad dc 0 ac 1
* forces PAD for the leakage runs only (1e12 Ohm until then)
Vpad padf 0 0
Rpad padf pad 1e12
.control
set num_threads=1
let ronmax = 0
let cmax = 0
let vpk = 0
let k = 0
while k le 21
  let lvl = k*0.05
  alter vlev dc = $&lvl
  ac lin 1 1 1
  let r = abs(v(pad)-v(in))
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
* off: EN low; IN capacitance at three levels, then leakage with 1 V across
alter ven dc = 0
alter @iac[acmag] = 0
alter @vlev[acmag] = 1
foreach lv 0 0.5 1.05
  alter vlev dc = $lv
  ac lin 1 1meg 1meg
  let c = abs(imag(i(vlev)/v(in)))/(2*3.14159265*1e6)*1e15
  echo "level $lv V: cin $&c fF"
  if c gt cmax
    let cmax = c
  end
end
alter rpad = 1k
alter vlev dc = 1
alter vpad dc = 0
op
let ia = abs(i(vlev))*1e9
set ia = "$&ia"
alter vlev dc = 0
alter vpad dc = 1
op
let ia = $ia
let ib = abs(i(vlev))*1e9
echo "cin_off_ff = $&cmax"
echo "leak_in1_na = $&ia"
echo "leak_pad1_na = $&ib"
let lm = ia
if ib gt ia
  let lm = ib
end
echo "leak_max_na = $&lm"
.endc
.end
