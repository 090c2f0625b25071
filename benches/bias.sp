bias: the reference and bit 7 at code 255, trim 8 (design review R2)
* Prints vout (the DAC node), vbp, vbc, viref, the supply current, and for bit 7 a unit
* source's and the bit's cascode's Vsd and Vsd - Vdsat (src_margin, cas_margin) and the switch's common
* node over IOUT. No row: run it at a corner and supply (make bench B=bias C=ss_cold, or signoff
* sim ... --at vdd=1.62) to see headroom; vout at 1.62 V against 1.98 V is the supply
* sensitivity of full scale (budget 0.1%).
Vdd vdd 0 {vdd}
* IREF: 10 uA with 100 MOhm to VSS
Iref vdd iref 10u
Rref iref 0 100meg
* trim 8, through 1 kOhm
Vt3 t3s 0 {vdd}
Rt3 t3s t3 1k
Xref vdd 0 iref 0 0 0 t3 vbp vbc tdac_ref
* code 255: every SW low (output switch on), every SWB high, through 1 kOhm
Vsw sws 0 0
Rsw sws sw 1k
Vswb swbs 0 {vdd}
Rswb swbs swb 1k
Xarr vdd 0 vbp vbc sw sw sw sw sw sw sw sw swb swb swb swb swb swb swb swb iout tdac_array
Xl iout 0 tdac_load
.control
op
let ivdd = -i(vdd)
echo "vout = $&v(iout)"
echo "vbp = $&v(vbp)"
echo "vbc = $&v(vbc)"
echo "viref = $&v(iref)"
echo "ivdd_ua = $&ivdd"
let vsd_s = v(vdd)-v(xarr.x7)
let vdsat_s = @m.xarr.xs7.xa.xa.xa.xa.xa.xa.xa.xms.msky130_fd_pr__pfet_01v8[vdsat]
let vsd_c = v(xarr.x7)-v(xarr.c7)
let vdsat_c = @m.xarr.xmc7.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let cn = v(xarr.c7)-v(iout)
let ms = vsd_s-vdsat_s
let mc = vsd_c-vdsat_c
echo "src_vsd = $&vsd_s"
echo "src_margin = $&ms"
echo "cas_vsd = $&vsd_c"
echo "cas_margin = $&mc"
echo "common_minus_out = $&cn"
.endc
.end
