# Settling at ss_cold: attempts

Row settle (<= 0.5 LSB; aim <= 0.35 LSB on the extracted array). Each line is one run of the
settle circuit at ss_cold (ss, 1.62 V, -40 C, res and cap high), trim 3 as the replay picks,
0 -> 255, schematic, 2026-12-22. "bench" is `signoff sim signoff/tdac.toml settle --corner
ss_cold --samples 0`; "deck" is the bench's own session deck re-run with ngspice with one change,
the held level read at the end of update 1's sample phase against the operating point.

| # | Change | Run | err_lsb | Kept |
|---|---|---|---|---|
| 0 | first cut: C_H 16 x 16 um, replica lvt 0.42/2.05 | bench | 0.439 | was |
| 1 | C_H 15 x 15 um (0.46 pF) | deck, then bench | 0.345 | yes |
| 2 | 1 + unit and diode-unit cascodes 1/1 (node -0.11 pF) | deck | 0.319 | no |
| 3 | 1 + 40 pF from VBP to VDD (ideal capacitor, to size the effect) | deck | 0.308 | no |
| 4 | 1 + 40 pF from VBC to VDD (ideal capacitor, to size the effect) | deck | 0.332 | no |
| 5 | 1 + VBP and VBC held by 1 uF (to split RC from bias) | deck | 0.206 | analysis only |
| 6 | 1 + VBP held by 1 uF | deck | 0.211 | analysis only |
| 7 | 1 + cascodes 2/2 | deck | 0.331 | no |
| 8 | 1 + cascodes 2/1.5 | deck | 0.334 | no |
| 9 | 1 + replica = three 2/1 lvt diodes under 290 um of res_high_po 0.35 um | deck, then bench | 0.286 | yes |
| 10 | 1 + replica = one lvt 0.42/1.5 diode under 60 um of res_high_po 0.35 um | bench | 0.320 | no |

The replica's price is at ff_hot, where res low shrinks the resistor's drop: whole at ff_hot
(main_corners, <= 1.0 LSB; bench whole, schematic, no mismatch) reads 0.299 LSB with attempt 1,
0.342 with attempt 10 and 0.440 with attempt 9. Attempt 9 was kept: settle is the row at risk
once the array is extracted, main_corners keeps more than half its limit.

Effective DAC-node capacitance (AC probe on IOUT, switch open, ss_cold): 0.88 pF at code 255,
0.16 pF at code 0 (first cut), 0.77 pF at code 255 with attempt 2.
Operating points behind attempt 9 (code 255, trim 3 at ss; trim 8 tt; trim 12 ff), source /
cascode Vds - Vdsat in V, first cut -> attempt 9: ss_cold 0.16/0.26 -> 0.22/0.21; ss 85 C 1.62 V
0.22/0.077 -> 0.20/0.094; ff_hot 0.19/0.50 -> 0.11/0.57; ff 85 C 1.62 V 0.18/0.14 -> 0.11/0.22;
tt 0.18/0.35 -> 0.17/0.36.

## The hot crossing: ss, 85 C, 1.62 V, res and cap high (locked corner ss_cold moved to 85 C)

Found by the crossings (runs/crossings.md): settle 0.88 LSB on the first cut. Same method as
above (trim 3, 0 -> 255, schematic, 2026-12-22).

| # | Change | Run | err_lsb | Kept |
|---|---|---|---|---|
| 0 | first cut | crossings | 0.88 | was |
| 1 | C_H 15 x 15 um and the resistor replica (attempts 1 and 9 above) | bench, `--at temp=85` | 0.691 | yes |
| 2 | 1 + cascodes 1/1 in unit, diode units and replica | deck | 0.606 | no |
| 3 | 1 + 2 x 20/20 um nfet gate capacitor across the replica's resistor (rs to VSS) | deck | 0.684 | no |
| 4 | 2 + 3 | deck | 0.602 | no |
| 5 | 1 + cascodes 1/1.5 | deck | 0.756 | no |

Why hot is worse: the DAC node carries 1.06 pF at code 255 at 85 C (0.88 pF at -40 C), the load is
11.4 kOhm, C_H 0.54 pF (cap high): tau ~ 18.6 ns, and the RC part alone leaves ~1.8 mV after
100 ns; the common nodes swing 0.48 V at the step (0.25 V cold: the lvt dump switch's Vsg falls
when hot), the cascode's gain falls to ~47, and VBP takes a 0.09 mV kick (0.9 mV of bias error
in all). Attempt 2 also gives 0.229 LSB at ss_cold, but leaves the cascode 0.055 V above Vdsat
at ss, 85 C, 1.62 V (budget 0.06 V) and changes the drawn unit: not taken. The row stays unmet at
0.69 LSB (signoff/pending), with these attempts.
