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

## At its cause: one cascode and switch pair a bit (design-review finding I)

The residue after 0 -> 255 came from the DAC node's capacitance at full scale (every on unit put
its common node, cascode drain and switch channel on IOUT) and from the bias lines' tail, which
the common nodes' swing at a step sets. The array was rebuilt with the 255 unit sources kept as
separate instances and one cascode and switch pair a bit (spice/tdac_array.sp). Each line is one
`signoff sim` of the bench `settle` (err_lsb) and of a probe deck (the headroom of bit 7 at code
255, its common node c7 dumped and on, and C_node from an AC probe at 10 MHz) on the schematic
array, at the crossings of crossings/tdac_crossings.toml, 2026-12-23, no mismatch. Variants:
cascode fingers (2/1 as the replica, or 8/1), MOk's width per unit source (0.21 or 0.14 or 0.105
um), MDk's width as a fraction of MOk's.

| # | Cascode fingers | MOk per unit | MDk | Crossing | err_lsb | C_node 0 / 128 / 255 (pF) | bit 7: cascode margin on / dumped (V), c7 dumped / on (V), source margin (V) |
|---|---|---|---|---|---|---|---|
| a1 | 8/1 | 0.21 um | 1/4 | ss_hot_lowv | 0.202 | 0.048 / 0.089 / 0.480 | 0.116 / -, -, 0.180 |
| a2 | 8/1 | 0.105 um | 1/4 | ss_hot_lowv | 0.157 | 0.042 / 0.074 / 0.388 | 0.096 / -, -, 0.179 |
| a3 | 4/1 | 0.21 um | 1/8 | ss_hot_lowv | 0.191 | 0.048 / 0.090 / 0.523 | 0.100 / -, -, 0.195 |
| a4 | 8/1 | 0.14 um | 1/4 | ss_hot_lowv | 0.172 | 0.043 / 0.078 / 0.414 | 0.106 / -, -, 0.179 |
| a5 | 8/1 | 0.14 um | 1/8 | ss_hot_lowv | 0.121 | 0.043 / 0.078 / 0.414 | 0.106 / 0.221, 0.937 / 1.053, 0.179 |
| a5 | 8/1 | 0.14 um | 1/8 | tt | 0.072 | 0.041 / 0.067 / 0.333 | 0.375 / 0.464, 0.932 / 1.022, 0.139 |
| a5 | 8/1 | 0.14 um | 1/8 | ff_hot_lowv | 0.389 | 0.039 / 0.131 / 0.404 | 0.190 / 0.396, 0.837 / 1.045, 0.067 |
| a6 | 8/1 | 0.14 um | 1/8 | ss_cold | 0.023 | 0.043 / 0.053 / 0.313 | 0.205 / 0.185, 1.023 / 1.003, 0.199 |
| a7 | 8/1 | 0.14 um | 1/16 | ss_hot_lowv | 0.124 | 0.043 / 0.078 / 0.413 | 0.106 / 0.016, 1.146 / 1.053, 0.179 |
| a9 | 2/1 | 0.14 um | 1/4 | ff_hot_lowv | 0.443 | 0.039 / 0.129 / 0.450 | 0.151 / 0.518, 0.679 / 1.049, 0.098 |
| a8 | 2/1 | 0.14 um | 1/8 | ff_hot_lowv | 0.330 | 0.039 / 0.129 / 0.449 | 0.151 / 0.360, 0.838 / 1.049, 0.098 |
| b1 | 2/1 | 0.14 um | 1/12 | ff_hot_lowv | 0.230 | 0.039 / 0.128 / 0.449 | 0.151 / 0.243, 0.955 / 1.049, 0.098 |
| b1 | 2/1 | 0.14 um | 1/12 | ss_hot_lowv | 0.086 | 0.043 / 0.079 / 0.499 | 0.077 / 0.081, 1.049 / 1.053, 0.204 |
| b1 | 2/1 | 0.14 um | 1/12 | ss_cold | 0.075 | 0.043 / 0.053 / 0.328 | 0.184 / 0.074, 1.115 / 1.003, 0.218 |
| b2 | 2/1 | 0.21 um | 1/18 | ss_hot_lowv | 0.093 | 0.048 / 0.090 / 0.554 | 0.086 / 0.081, 1.049 / 1.043, 0.204 |
| b2 | 2/1 | 0.21 um | 1/18 | ff_hot_lowv | 0.211 | 0.043 / 0.158 / 0.511 | 0.160 / 0.243, 0.955 / 1.039, 0.099 |
| b2 | 2/1 | 0.21 um | 1/18 | tt | 0.032 | 0.045 / 0.074 / 0.404 | 0.354 / 0.331, 1.036 / 1.013, 0.166 |
| kept | b2 as written in spice/tdac_array.sp (MO fingers of 3.36 um) | | | ss_cold | 0.075 | 0.047 / 0.058 / 0.392 | 0.196 / 0.075, 1.114 / 0.991, 0.218 |
| kept | | | | ss_hot_lowv | 0.095 | 0.048 / 0.092 / 0.554 | 0.086 / 0.083, 1.047 / 1.044, 0.204 |
| kept | | | | ff_hot_lowv | 0.212 | 0.043 / 0.160 / 0.511 | 0.160 / 0.245, 0.954 / 1.039, 0.099 |

What they show: C_node at full scale fell from 0.88-1.06 pF to 0.31-0.55 pF, and the residue's RC
part with it (~0.06 LSB at the hot crossing by the restated formula); what is left is the bias
lines' tail, which follows the swing of the common node c7 between its dumped and its on level.
A weak dump switch holds c7 dumped near where the output switch holds it on at full scale (b1,
b2: within 0.01-0.1 V at every crossing), and the tail fell from 0.39 to 0.21 LSB at ff, 85 C,
1.62 V, where the sources have the least margin. Cascode fingers of 2/1, the replica's own
device, keep the replica's split of headroom between source and cascode; 8/1 fingers moved
~30 mV from the source to the cascode (the source margin 0.067 V at ff_hot_lowv). The output
switch at 0.21 um per unit source (b2) keeps the cascode 0.086 V above Vdsat at the hot crossing
(row headroom_hot_lowv >= 0.06 V; 0.077 with 0.14 um) at the price of 0.05 pF more on the node.
MDk is the same device in b1 and b2 (1/36 of 0.42 um per unit source: 1.5 um for bit 7, 0.75 um
for bit 6, the 0.42 um minimum below): dumped, it leaves bit 7's cascode 0.074-0.083 V above
Vdsat at the cold and the hot crossing; a weaker one (a7, 1/48) left 0.016 V.
