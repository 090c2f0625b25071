# Trim rows under mismatch: attempts 2 and 3

The rows trim_span_low (g(0) <= 0.82), trim_span_high (g(15) >= 1.18), trim_step (largest
g(k+1)/g(k) - 1 <= 2.5%) and trim_prediction (<= 0.25%) on 10 fixed-seed mismatch dies at tt
(doc/failures.md, item 23). Attempt 1 is item 23's (every NMOS unit at four times the area); it
was not re-run here.

## What was run

`make layout`, then, for each circuit, `signoff sim signoff/tdac.toml trim --corner tt
--samples 10 -j 2 --out build/aN`, 2026-12-22. tdac_array is the drawn array's extraction; the
other blocks are schematics. The same 10 seeds each time. Nominal dies (`--samples 0`):
build/a0nom, build/a3nom. Attempt 0 is the reference as committed (b7bd38e), run again so that
the three runs share their set-up; it gives the brief's figures exactly.

| Attempt | Change in spice/tdac_ref.sp | Run | g(0) | g(15) | Largest step | Prediction error | Dies meeting: span_low / span_high / step / prediction |
|---|---|---|---|---|---|---|---|
| 0 | none (as committed) | build/a0 | 0.8134-0.8220 | 1.1723-1.1867 | 2.484-2.573% | 0.032-0.085% | 7 / 7 / 1 / 10 |
| 1 | NMOS units four times the area (doc/failures.md item 23; run folder not kept) | - | 4 over 0.82 | 4 under 1.18 | 2.502-2.572% | not recorded | 6 / 6 / 0 / - |
| 2 | removable diode units (XR1..XR3) at 4.5 times the source area: tdac_ref_runit, two tdac_ref_rhalf (5.4/6.1 over 4/19) in parallel; bit 0's half (XR0) one tdac_ref_rhalf, about its old area | build/a2 | 0.8166-0.8244 | 1.1784-1.1896 | 2.497-2.544% | 0.027-0.093% | 7 / 7 / 2 / 10 |
| 3 | attempt 2 and every NMOS unit two 4/16 in series (the input's 2.6/16 part two 5.2/16) | build/a3 | 0.8141-0.8247 | 1.1743-1.1906 | 2.494-2.539% | 0.036-0.093% | 5 / 8 / 4 / 10 |

Neither attempt meets trim_step or the span rows on all 10 dies; trim_prediction holds on all.

## Each step's spread (sigma over the 10 dies, %)

Read from the 16 levels in each die's session.log (scratch script, not part of the project).

| Steps | What toggles | 0 | 2 | 3 | Nominal (a0nom / a3nom) |
|---|---|---|---|---|---|
| k even (0->1, 2->3, ..) | bit 0: 1 NMOS unit, half a diode unit | 0.013-0.014 | 0.012-0.014 | 0.010 | 2.461-2.488 / 2.466-2.490 |
| 1->2, 5->6, 9->10, 13->14 | carry into bit 1 | 0.023-0.024 | 0.019-0.020 | 0.015-0.016 | 2.476-2.487 / 2.466-2.484 |
| 3->4, 11->12 | carry into bit 2 | 0.054-0.059 | 0.048-0.053 | 0.035-0.036 | 2.480 / 2.469-2.475 |
| 7->8 | carry into bit 3 | 0.039 | 0.042 | 0.038 | 2.474 / 2.466 |
| full scale, g(8) | | 0.354 | 0.315 | 0.370 | 0.9962 / 0.9961 (g(8)) |

Nominal largest step: 2.488% (a0nom, step 0->1), 2.490% (a3nom, step 0->1); 2.491% for attempt 2
from a standalone deck of tdac_ref at tt (the unit current at VBP over the 16 codes, scratch; the
same deck gave 2.489% for attempt 0 against the bench's 2.488%). The paper law gives 2.490%.

What the parts' own spread is (scratch: 40 instances each, one mismatch op at tt, VBP and VBC
fixed at the k = 0 levels): diode unit (4/12) 0.885%, tdac_ref_runit 0.408%; tdac_ref_half 0.78%
of its current, tdac_ref_rhalf 0.75%; NMOS 2/16 1.44%, the 4/16 stack 0.71% (both at a low bias,
4 nA: the ratio is what counts). So the removable units' and the NMOS units' spread halved (bit
0's half did not change); the steps' spread fell by less: bit 0's steps from 0.014 to 0.010%, the
carries into bit 2 from 0.054-0.059 to 0.035-0.036%, into bit 3 not measurably (0.039 to 0.038%).

## A first cut of attempt 2 that was dropped

Removable units made of two tdac_ref_half (4/12 over 4.28/12) and bit 0 of two four-high stacks:
the stack's share of a unit falls as VBP moves with k (0.499 to 0.496 of a unit from k = 0 to 15),
and with 7.5 removable units made of it the steps tilted: step 0->1 went to 2.503% on the nominal
die (bench trim, samples 0; folder not kept). A wider single source (8/12) gives 0.86 of two 4/12
at this bias, and pfet_01v8 has no model beyond L = 20 um, so the kept form is a short wide source
over a long 4 um one, which tracks the unit within 0.03% over k.

## What meeting the rows would take

- **trim_step.** The nominal margins to 2.5% are 0.010% at step 0->1 and 0.016-0.034% at the
  carries (a3nom). To pass on 10 dies each step's sigma should be about a third of its margin:
  ~0.0035% at step 0->1 (0.010% now: ~8 times the area of attempt 3's NMOS units and bit 0's
  half), ~0.005% at the carries into bit 1, ~0.008% into bit 2 and ~0.011% into bit 3 (now 0.015,
  0.036, 0.038%: 9, 20 and 12 times the area of attempt 3's legs and removable parts). The NMOS
  units alone are 140 x 128 um2 = 18,000 um2 of gate in attempt 3 (4,500 um2 committed); 10-20
  times that is 0.18-0.36 mm2, 5-10 times the drawn array (107.8 x 311.8 um). Not a sizing answer.
- **trim_span_low and trim_span_high.** These do not depend on the steps' spread: a die's full
  scale moves g(0) and g(15) together, 0.32-0.37% sigma in all three runs (it did not fall with
  attempt 3's NMOS units). tdac_load alone spreads 0.35% under mismatch (scratch: 40 instances at
  tt), so the load's resistors set most of it; the fixed diode (37.5 units, ~0.15%) and the array
  (255 units, ~0.055%) follow. On the nominal die g(0) = 0.8191 and g(15) = 1.1817 (a3nom), 0.11%
  and 0.14% inside the limits: at 0.33% sigma a third of the dies miss each row, as seen. To pass
  on 10 dies the full scale would need ~0.05% sigma: the load ~50 times its area and the array's
  own 0.055% already too much. The other way, a wider span, needs g(15)/g(0) >= 1.439 x (1 + 2 x
  2.3 x 0.0033) = 1.461 on the nominal die, an average step of 2.56%, which trim_step forbids.
- **A law with steps nearer 2.46%** (the other candidate for attempt 3) gains the steps ~0.02% of
  margin but makes g(15)/g(0) = 1.0246^15 = 1.4398 against the 1.439 needed: 0.05% of room in all
  for the two span rows, which would then miss on about half the dies. It was not run.

So with 16 codes the three rows cannot all hold on 10 mismatch dies at these spreads; the step
row and the span rows pull the same 0.3% of span in opposite ways. What is left is a decision on
the rows (for example the span checked on the die's own g(15)/g(0), or on the nominal die, with
the mismatch spread counted in the full-scale budget), not on the sizes. Attempt 3 is the best of
the three on trim_step (4 of 10) at ~14,600 um2 more gate area; it is a separate commit.
