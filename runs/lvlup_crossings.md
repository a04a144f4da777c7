# Level-up shifter at the corners and crossings

The EN shifter flips when its input NMOS, driven from VDDL, pulls one side of the cross-coupled pair below the other PMOS. The hardest case is slow NMOS at the lowest VDDL against fast PMOS at the highest VDD, because VDD and VDDL are independent supplies. The testbench is the `lvlup` bench, with EN driven through 1 kOhm with 1 ns edges and 100 fF on each of ENA and ENB. Each delay runs from EN at VDDL/2 to the output at VDD/2. A missing crossing prints 1e6 ns.

The shifter was not resized. The smallest margin against the 1000 ns row is over a factor of 100 (8.0 ns at slow and cold, 2.7 V). The slow edges are those that the weak PMOS loads pull up (EN rise to ENB, EN fall to ENA), and they are slowest at VDD 2.7 V. The contention itself is not close. At -40 C, with VDDL at 1.62 V and VDD at 3.6 V, the input NMOS carries about 10 times the current of the opposing PMOS on the slow NMOS, fast PMOS models, and about 15 times on the ss models.

## Results

Delays are in ns, in the order that the bench prints them.

| corner | models | temp (C) | VDD (V) | VDDL (V) | EN rise to ENA | EN rise to ENB | EN fall to ENA | EN fall to ENB | result | command |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt, nominal R and C | 27 | 3.3 | 1.8 | 1.36 | 5.24 | 5.16 | 1.21 | pass | `signoff sim signoff/charm.toml lvlup --corner tt --samples 0` |
| tt | tt, nominal R and C | 27 | 3.6 | 1.8 | 1.34 | 4.81 | 4.73 | 1.20 | pass | same run (the `at` point) |
| slow_cold | ss, high R and C | -40 | 2.7 | 1.62 | 1.91 | 8.01 | 8.01 | 1.75 | pass | `signoff sim signoff/charm.toml lvlup --corner slow_cold --samples 0` |
| slow_cold | ss, high R and C | -40 | 3.6 | 1.62 | 1.86 | 5.83 | 5.82 | 1.70 | pass | `signoff sim signoff/charm.toml lvlup --corner slow_cold --at vdd=3.6 --samples 0` |
| fast_hot | ff, low R and C | 125 | 3.6 | 1.98 | 1.13 | 4.72 | 4.59 | 0.98 | pass | `signoff sim signoff/charm.toml lvlup --corner fast_hot --samples 0` |
| slow N, fast P | kit `fs` | -40 | 3.6 | 1.62 | 1.65 | 4.58 | 4.42 | 1.38 | pass | `ngspice -b run.sp` (crossing deck) |
| fast N, slow P | kit `sf` | -40 | 3.6 | 1.62 | 1.63 | 4.46 | 4.55 | 1.62 | pass | `ngspice -b run.sp` (crossing deck) |
| slow N, fast P | kit `fs` | 27 | 2.7 | 1.62 | 1.73 | 7.05 | 6.86 | 1.41 | pass | `ngspice -b run.sp` (crossing deck) |
| fast N, slow P | kit `sf` | 27 | 2.7 | 1.62 | 1.69 | 6.90 | 6.91 | 1.62 | pass | `ngspice -b run.sp` (crossing deck) |
| slow N, fast P | kit `fs` | 27 | 3.6 | 1.62 | 1.71 | 5.22 | 5.01 | 1.39 | pass | `ngspice -b run.sp` (crossing deck) |
| fast N, slow P | kit `sf` | 27 | 3.6 | 1.62 | 1.61 | 5.00 | 5.01 | 1.55 | pass | `ngspice -b run.sp` (crossing deck) |
| ff | kit `ff` | 125 | 2.7 | 1.98 | 1.20 | 6.82 | 6.65 | 1.06 | pass | `ngspice -b run.sp` (crossing deck) |
| ff | kit `ff` | 125 | 2.7 | 1.62 | 1.52 | 7.06 | 6.91 | 1.31 | pass | `ngspice -b run.sp` (crossing deck) |

The `fast_hot` run also printed its `at` point (VDD 3.6 V), which is the corner's own supply and gave the same four values.

## Crossing decks

Each crossing deck is a copy of the `run.sp` that `signoff sim` leaves for the tt run, kept outside the repository. In the copy the `parameters_fet_tt` and `corners/tt` includes are replaced by those of the crossing's models, and `.temp`, `vdd` and `vddl` are set. R and C stay nominal. The copy of the tt run itself reproduced the signoff figures exactly.

Note that in this kit the file named `sf` makes the 5 V NMOS faster and the 5 V PMOS slower than tt, and the file named `fs` does the opposite. We checked this with drain currents at -40 C (NMOS 8/0.5 at 1.62 V gate, PMOS 1/2 at 3.6 V). The NMOS carries 705 uA at tt, 847 uA on `sf` and 566 uA on `fs`, and the PMOS carries 53.2 uA at tt, 49.9 uA on `sf` and 56.6 uA on `fs`. The slow NMOS, fast PMOS crossing is therefore the `fs` row, and both files were run.

## Failure check

To confirm that a shifter that never flips cannot pass, the tt crossing deck was also run with the gate of the NMOS that sets the latch tied to VSS and the gate of the one that resets it tied to VDD, so that the latch never moves. Every meas failed, and the bench printed `delay_ns = 1E+06` four times.
