# kick: the receiver's clocked latch on VHOLD (design-review finding J)

Bench benches/kick.py, row `kick` (signoff/tdac.toml: kick_err_lsb <= 0.25 LSB at tt, ss_cold,
ff_hot). Each run is `signoff sim signoff/tdac.toml kick --corner C --samples 0 --out build/DIR`
under `/usr/bin/time -v`, 2026-12-23, on a machine shared with two other workers; the view is the
drawn array extracted (`make layout`), every other block its schematic, no mismatch.

What it runs: after the tester's replay, PHI high from 1 ns at code 0, then updates of 200 ns
from 40 ns with codes 255, 0, 128 and a last hold of 128 (740 ns). Two StrongARM latches (NMOS
input for the top of the range, PMOS input for 0-0.5 V) on VHOLD and RX, each with inverters and
an SR latch after it, clocked at 201 MHz (4.97 ns, 0.5 ns edges, 1 kOhm and a two-inverter
buffer). RX: a fixed-seed pattern, 40-80 mV either side of the held code's ideal level, from
50 Ohm. The same session runs the transient twice: clock running, then clock held low (latches
in reset). kick_err_lsb is the worst |VHOLD(on) - VHOLD(off)| at the 79 rising-edge starts in the
hold phases (the latch is in reset at those instants in both runs); kick_q_fc the worst integral
of the current from VHOLD into the latches (through a 0 V source, Vkick) over one evaluation
half-period in the hold phases; kick_c_pf that charge over VHOLD's step across the same decision.

## Figures

### On main's S/H (C_H 12.5 x 12.5 um with its feed capacitor, commit 475f62b = merge of main 4041130)

| Corner | kick_err_lsb | per hold: 0a / 255 / 0b / 128 | kick_q_fc | kick_step_lsb | kick_c_pf | decisions high / low | trim | Wall | CPU | Peak memory |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.815 | 1.815 / 1.568 / 1.064 / 0.447 | 4.53 | 3.49 | 0.344 | 27 / 33 | 8 | 5 min 24 s | 323 s | 693 MB |
| ss_cold | 1.338 | 0.936 / 1.338 / 0.627 / 0.282 | 3.15 | 2.15 | 0.387 | 22 / 31 | 3 | 3 min 48 s | 227 s | 693 MB |
| ff_hot | 2.928 | 2.928 / 1.387 / 1.507 / 0.423 | 5.61 | 5.05 | 0.288 | 26 / 24 | 14 | 4 min 33 s | 272 s | 693 MB |

tt and ff_hot ran side by side, ss_cold alone after them. The row misses at every corner, by 5-12
times (1.34-2.93 LSB). kick_q_sign is -1 everywhere: the worst decision puts charge on VHOLD (it
rises while the latches decide); the PMOS latch near code 0 is the larger kick.

### On the earlier S/H (C_H 15 x 15 um, 0.46 pF; commit ba4b434, the per-bit array merged)

| Corner | kick_err_lsb | per hold: 0a / 255 / 0b / 128 | kick_q_fc | kick_step_lsb | kick_c_pf | Wall | CPU | Peak memory |
|---|---|---|---|---|---|---|---|---|
| tt | 1.189 | 1.189 / 1.120 / 1.010 / 0.452 | 4.48 | 2.50 | 0.458 | 9 min 28 s | 566 s | 949 MB |
| ss_cold | 0.852 | 0.518 / 0.852 / 0.540 / 0.306 | 3.18 | 1.55 | 0.544 | 7 min 19 s | 437 s | 949 MB |
| ff_hot (RX 20-60 mV, judged from 15 mV) | 1.824 | 1.824 / 0.948 / 1.299 / 0.344 | 5.63 | 3.59 | 0.404 | 9 min 34 s | 574 s | 949 MB |

(tt and ss_cold side by side; ff_hot beside a tt run. ff_hot's row is the run before RX went to
40-80 mV; its decisions all passed the check at 15 mV; kick_step and kick_c recomputed from its
saved vectors after a fix of the step's window, the same code as the bench now.)

The error scales as 1/C on VHOLD: from 0.46 to 0.32 pF of C_H, tt 1.19 -> 1.82 LSB and ff_hot
1.82 -> 2.93 LSB (x1.5 and x1.6 for x1.33-1.40 less capacitance).

## What it would take

kick_err is about half of the charge over the capacitance (err / (q/C) = 0.48-0.62 over the six
runs: the four PHI falls land 0.3, 1.5, 2.7 and 3.9 ns after a rising edge, so the worst phase may
hold more). For 0.25 LSB:
- C_H, with this latch: C on VHOLD >= 0.288 pF x 2.93 / 0.25 = 3.4 pF at ff_hot (2.5 pF at tt),
  ten times main's C_H and far above what settling allows (tau ~ R_L (C_node + C_M + C_H)).
- The latch's charge, with main's C_H: at most 0.25 LSB x 0.288 pF = 0.28 fC per decision at
  ff_hot if a decision's whole charge may be held, 0.48 fC at the ratio measured there (0.58);
  the latches here put 3.2-5.6 fC (11-20 times more). A receiver needs a preamplifier or a buffer
  between VHOLD and its latch.

Datasheet sentence (proposed): "VHOLD is a held node of ~0.29 pF (ff_hot; 0.34 pF typical): the
receiver's comparator may put back at most 0.25 fC on it per decision, or the held level moves by
more than 0.25 LSB; a StrongARM latch with 4 um input pairs connected directly puts 3.2-5.6 fC and
moves it by 1.3-2.9 LSB (bench kick, extracted array, tt/ss_cold/ff_hot), so the receiver must
buffer VHOLD before its latch."

## Attempts and what they showed

1. First cut (PMOS latch 8 um pair behind an 8 um tail, SR latches straight on the latch outputs,
   RX through 1 kOhm, 248 MHz, tt, the earlier array): 12 min 2 s, 943 MB; failed its own check:
   the PMOS latch decided 5 high, 43 low, 14 wrong. Near 0 V its pair had 1.8 V of gate drive
   behind a switch-like tail, pulled both drains up before the inputs' difference counted, and the
   SR latch's state-dependent load decided. Standalone latch decks (tt, ss, ff at 0-1 V) with a
   1 um tail and an inverter on each output decided right near 0 V.
2. RX through 1 kOhm: the latch's own kick moved RX by ~17 mV in the first 0.2 ns of a decision
   (standalone deck, 0 V), and at ff the NMOS latch decided the wrong way for 5 of 8. RX now comes
   from a terminated 50 Ohm line.
3. Cost: ~10 ms a Newton iteration with the whole core; a 100 ns window of the clock-on run took
   6,086 iterations at trtol 7 (tt, first array). trtol 25 took 3,593 (half the time) and VHOLD
   stayed within 81 uV of a run at trtol 2 (trtol 7: 122 uV, so ~0.03 LSB is the floor), but on
   the whole bench the NMOS latch then decided 14 of its 15 decisions at code 255 the wrong way at
   ff_hot (standalone deck: none wrong at trtol 7, 14 of 17 at 25): not taken. `option bypass=1`:
   no faster, VHOLD moved 103-154 uV: not taken. RX as a behavioural source of time (no
   breakpoints) took the clock-off run from 5,485 points (the PWL's and the stopped clock's
   breakpoints) to ~640; RX changes at the clock's falling edge, whose breakpoints the clock already
   sets; the clock-off run's PULSE starts after the run. 201 MHz in place of 248 MHz: ~20% fewer
   edges.
4. With RX 20-60 mV and decisions judged from 15 mV, the PMOS latch decided two of 40 the wrong
   way at tt (at -24.9 and -24.1 mV: its own kick raises VHOLD ~10 mV while it decides). RX is now
   40-80 mV and every decision is judged.

Cost against the aim of 3 minutes a corner: 3.8-5.4 min on main's array (CPU 227-323 s), 693 MB;
not met. The clock-on transient is most of it (5,660-6,790 points for 740 ns against 640-790 for the
clock-off run); the codes 0 -> 255 -> 0 -> 128 and their 100 ns holds set its length.

## Attempt 3: C_H and C_M 20 x 20 um (0.82 pF nominal)

`signoff sim` of a copy of signoff/tdac.toml whose tdac_sh has both MiMs 20 x 20 um (everything
else as committed at a4e0da1, drawn array), 2026-12-23, no mismatch:

| Bench | Corner | Figure |
|---|---|---|
| kick | ff_hot | kick_err_lsb 1.110 (0a 1.110, 255 0.520, 0b 0.687, 128 0.206), kick_q_fc 5.67, kick_c_pf 0.699 |
| settle | ss_cold at 85 C (row settle_hot_lowv) | err_lsb 4.456 (0 -> 255), C_node with C_M 0.98 / 1.03 / 1.58 pF at codes 0 / 128 / 255 |

2.5 times the capacitance takes the kick from 2.93 to 1.11 LSB at ff_hot, still 4.4 times the
limit, and the held level then misses settling by 9 times its limit. The row stays listed
(signoff/pending) with the three attempts; the datasheet gives the charge a receiver's latch may
kick back.
