# The logic's bench and flow: times and figures

Run 2026-12-22 on the shared machine (load average 3.5-4.8 on 8 cores, other workers' ngspice
runs beside), branch logic, with the model copied from the model worktree (its file of 13:59,
sha1 c23614af, uncommitted there) into model/ for the run.

`/usr/bin/time -v signoff sim signoff/tdac.toml logic flow -j 1 --out build/s1`: 2 min 02 s wall
for both, peak memory 592 MB (OpenROAD); the flow alone 70 s wall with 2 threads (flow/run.sh's
own count); the logic bench alone 51 s wall, peak 104 MB.

| Bench | Figure | Value | Row |
|---|---|---|---|
| logic | failures | 0 | logic_failures (<= 0) |
| logic | checks | 1213 | logic_checks (>= 256) |
| logic | reset_unknowns | 0 | logic_reset (<= 0) |
| flow | setup_slack_ns | 0.12 | flow_setup (>= 0) |
| flow | hold_slack_ns | 0.12 | flow_hold (>= 0) |
| flow | route_violations | 0 | flow_route (<= 0) |

The setup figure is the 2 ns budget from TEST_EN (10 ns after TCLK) to D[5] at the slow corner;
hold is a counter bit's own loop at the fast corner. The routed logic holds 33 timing-repair
buffers (6_report.json).

## The slow corner

The first run took ss 100 C 1.60 V as the slow Liberty. OpenSTA on its routed netlist (6_final.v,
6_final.spef, 6_final.sdc with the derate) at each kit Liberty near the specification's range
gave a setup slack of 0.09 ns at ss 100 C but -0.21 ns at ss -40 C 1.60 V: the cells are slower
cold at this supply. The slow corner is now ss -40 C 1.60 V (doc/failures.md, 37). The same
check on the run above (worst slack, ns):

| Liberty | setup | hold |
|---|---|---|
| ss -40 C 1.60 V (the flow's slow) | 0.12 | 0.97 |
| ss 100 C 1.60 V | 0.33 | 0.96 |
| tt 25 C 1.80 V | 1.07 | 0.35 |
| ff -40 C 1.95 V (the flow's fast) | 1.36 | 0.13 |
| ff 100 C 1.95 V | 1.40 | 0.16 |

This table is a one-off check by hand, not part of the bench: the bench prints the flow's own
figures for its two corners.
