* tdac_load: the DAC's 10 kOhm load, res_high_po, body to VSS.
* Ports: IOUT (the DAC node), VSS.
* Budget: 10 kOhm at tt (1 LSB = 0.3906 uA x 10 kOhm = 3.906 mV), width >= 1 um; its
* process spread (about -11%..+10% at the corners in signoff/tdac.limits.toml) is what the trim
* takes out. Shown by the sweep and fs benches (benches/sweep.py, benches/fs.py).
* Two equal segments in series, so the layout can fold them side by side as a matched pair.
* res_high_po_1p41 measured at tt: 230.3 Ohm/um plus 278 Ohm of ends per segment, so
* 2 x (278 + 230.3 x 20.5) = 10.00 kOhm.
.subckt tdac_load IOUT VSS
* 1.41 um wide (>= 1 um): wide enough that edge roughness and mismatch stay well below 0.1%
XR1 IOUT mid VSS sky130_fd_pr__res_high_po_1p41 l=20.5
XR2 mid VSS VSS sky130_fd_pr__res_high_po_1p41 l=20.5
.ends tdac_load
