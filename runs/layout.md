# The drawn array (layout/tdac_array.py): runs

The drawing for the schematic with one cascode and switch pair a bit (spice/tdac_array.sp at
29c64c5): 255 unit sources (MS alone) and a ring of dummies, eight bit cells under the array.
All runs on 2026-12-23, in the worktree of branch `array`, after `rm -rf build/gds && make layout`.

## DRC and LVS

| Commit | Run | Result |
|---|---|---|
| 32f1144 | `signoff run signoff/tdac_array.toml --only drc` | pass: KLayout deck and Magic drc(full), no violation |
| 32f1144 | `signoff run signoff/tdac_array.toml --only lvs` | pass: 279 devices and 21 ports match (dummies dropped as shorted) |
| 32f1144 + fault | the same, `--only lvs`, tests/faults/drain_to_dump.patch applied | fail as meant: pfet_01v8_lvt 25 in the layout, 24 in the schematic; c7 unmatched |
| 66d5d75 | `--only drc,lvs` | pass, both |

signoff's DRC and LVS met no error on the new drawing; the drawing broke nsd.5a at the array's ends
all the same (last section). The unit's top part (MS, its VBP contact, the VDD tap strip and the li
shield) is the old unit's, moved, and the bit cells' finger rows were drawn to the rules the old
unit's fixes had found (poly contacts 0.24 um from p-diffusion, failures item 31; contacts on shared
strips symmetric, item 29; a tap within 15 um, item 30; dummies with every terminal on VDD, item
28).

## Wiring capacitance (extraction)

`signoff extract signoff/tdac_array.toml tdac_array`, then each net's total summed over the
capacitors that name it in build/extracted/tdac_array.spice (coupling to every other net and to
ground; the devices' own junctions and overlaps are not in it):

    awk -v n=NET '/^C/ { if ($2==n || $3==n) { v=$4; m=1; if (v ~ /f$/) {m=1e-15; sub(/f$/,"",v)}; s+=v*m } } END { print s }' build/extracted/tdac_array.spice

| Commit | Drawing | IOUT | c7 | c7's largest parts | all wiring (CELL.wiring_fF) |
|---|---|---|---|---|---|
| 32f1144 | every strip on a full-length metal-1 strip, cascode straps 0.53 um apart | 23.1 fF | 69.3 fF | x7 34.0, VBC 20.3, VDD 7.3, IOUT 4.1 | 6253 fF |
| (trial) | metal 1 only at each strip's via | 16.9 fF | 48.9 fF | x7 19.8, VBC 15.8 | 6199 fF |
| (trial) | and cascode straps ~1 um apart | 16.9 fF | 45.6 fF | x7 16.3, VBC 15.3 | |
| 66d5d75 | and the switch rows' ck strap over the switches alone, dump strap higher | 15.4 fF | 43.7 fF | x7 16.3, VBC 15.3, VDD 7.7, IOUT 1.8 | 6191 fF |

Of the ~6.2 pF, 2.0 pF is VBP to VDD (the li shields over the sources' gates) and most of the
rest is on the drain lines xk (x7: 463 fF, mostly to VDD and to x6), which sit behind the
cascodes. The old drawing (a cascode and switch pair a unit) had 167 fF of wiring on IOUT.

## Sign-off and settling with the extracted array

| Commit | Run | Figure |
|---|---|---|
| 32f1144 + 9245e99 | `signoff run signoff/tdac_array.toml` | SIGNOFF PASS; array_dnl 0.0020 LSB worst (ff_hot; three corners 0.00043-0.0020), area 28741 um2 |
| 32f1144 | `signoff sim signoff/tdac.toml settle --corner ss_cold --samples 0 --at temp=85 --out build/settle_hot` | err_lsb 0.163 (0 -> 255), trim 3 |
| 32f1144 | `signoff sim signoff/tdac.toml settle --corner ss_cold --samples 0 --out build/settle_cold` | err_lsb 0.078 (0 -> 228; 0 -> 255 0.048), trim 3 |
| 66d5d75 | `signoff run signoff/tdac_array.toml` | SIGNOFF PASS; array_dnl tt 0.0069, ss_cold 0.0043, ff_hot 0.0053 LSB (INL 0.023, 0.013, 0.053; static_check_uv 1.0, 0.2, 4.0); area 28741 um2; wiring 6191 fF; fault drain_to_dump caught by lvs |
| 66d5d75 | `signoff sim signoff/tdac.toml settle --corner ss_cold --samples 0 --at temp=85 --out build/settle_hot` | err_lsb 0.150 (0 -> 255), trim 3 |
| 66d5d75 | `signoff sim signoff/tdac.toml settle --corner ss_cold --samples 0 --out build/settle_cold` | err_lsb 0.077 (0 -> 228; 0 -> 255 0.049), trim 3; this run also ran the temp=85 point: 0.150 |

The schematic array gives 0.095 LSB at the hot crossing (brief); targets 0.4 (hot) and 0.3 (ss_cold).

## The n-tap strips' implant at the array's ends (nsd.5a)

2026-12-24, `make layout` on the commit that draws nsdm 0.125 um past both ends of each unit-row
tap strip, and on its parent for comparison (doc/failures.md, item 57).

| Run | Parent | With the fix |
|---|---|---|
| one-off KLayout script (not committed): tap and diffusion under each implant, outside that implant shrunk by 0.125 um | nsdm 18 places, at x = 0 and 88.2 on the nine shared strips; psdm 0 | nsdm 0, psdm 0 |
| the kit's KLayout deck (sky130A_mr.drc, feol, beol and offgrid on) | 0 items | 0 items |
| `signoff extract signoff/tdac_array.toml` | | the netlist byte-identical to the parent's |
| `signoff run signoff/tdac_array.toml --only drc,lvs` | | pass, both |
| doc/tdac_array.png rewritten (`layout/tdac_array.py --png`) | | byte-identical |

The first fix (2be0e40) drew the extension as one nsdm box a strip in the array's cell; the
commit after it draws the unit's own nsdm 0.125 um past the unit's frame instead. The two GDS,
merged layer by layer (nsdm, psdm, tap, diffusion, n-well), are equal; the extracted netlist is
byte-identical to the parent's again; the enclosure script gives 0 and 0; `--only drc,lvs` passes.
doc/tdac_array.png was rewritten by `layout/tdac_array.py --png`; 31,734 of its 504,000 pixels
differ from 2be0e40's picture (the cause in the renderer was not looked into).
