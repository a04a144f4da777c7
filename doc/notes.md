# Design notes

Failures met while building the first-cut macro, each with what was seen, its cause and the change that fixed it. Figures are schematic runs of `signoff sim` at the corner named.

## EA loop oscillated after enable

The first `enable` runs at tt showed VREF ringing at a few hundred kHz that never settled, and `loop` gave a phase margin well under the 50 degree row with a 32 by 32 um compensation capacitor. The EA input pair is large (about 7200 um2 of gate) for its offset budget, and its gate capacitance on the Y node puts a pole near 560 kHz, ahead of the positive feedback path through X. We raised the compensation capacitor from the mirror gates to VDD to 90 by 90 um, which moves the unity-gain frequency down to 111 kHz. The loop then has 64.8 degrees at tt, 67.4 at slow_cold and 62.3 at fast_hot (`signoff sim signoff/charm.toml loop`, each corner). The price is slew: the EA takes about 20 us to pull the mirror gates down after enable, which sets most of the 36 to 40 us wake-up at tt.

## EA DC gain is low at fast and hot

The same `loop` runs give 98.7 dB of loop gain at tt but only 62.5 dB at fast_hot, against the 80 dB of the plan's budget. The cause has not been analysed yet. The `dc` and `vref_corners` rows are the ones that would show its cost. It is not fixed in this first cut and is kept open with the corner work.

## OK glitched high at the EN edge

OK pulsed high briefly just after enable, before the core had started. In power-down the ratioed buffer's pull-up was off and its output floated low, so the level shifter read "normal" for as long as the comparator took to settle. The buffer output is now held at VDD in power-down by a small PMOS gated by ENA (`xbr` in `charm_core`), so OK leaves power-down reading "fault". `enable` at tt then shows exactly one OK rise and no fall for every setting.

## Setting tags read as numbers

The first `enable` deck named its output files after the setting with `set setting=0p8`, and ngspice read `0p8` as the number zero, so all three settings wrote the same files. The tags now start with a letter (`v0p4`, `v0p8`, `v1p2`), and the post script reads those names.

## DC sweep of VDD did not converge

A `dc` sweep of VDD from 0 V through the start-up region did not converge through the start-up region. The `ramp` bench therefore runs a transient with VDD rising from 0 to its corner value in 10 us, which is also what the start-up row asks for.

## OK pulsed during the supply ramp below 2.7 V

In the first `ramp` run at tt, OK went high for about 1.3 us while VDD was between 1.1 and 1.6 V, then fell and rose again once the core started, and the post script scored it as a failed start. Below about 1.6 V the ratioed buffer's long pull-up cannot hold its output against the comparator, and OKH reads as "normal" while nothing is biased. The specification's operating range starts at 2.7 V, so the post script judges OK only from the time VDD first reaches 2.7 V, with OK already high at that point counted as its one rise. The straps SEL1 and SEL0 now follow VDD through the ramp instead of sitting at the final supply. The early pulse is still a real output of the macro. The sequencer's count of 64 cycles filters it, and this will be checked when the sequencer is built.

## Level-up shifter at the widest supply gap

A second review of the plan pointed out that VDD 3.6 V with VDDL 1.62 V at slow and cold is the hardest case for the shifter and was not among the corners. The `lvlup` bench at that point, and on the kit's slow NMOS, fast PMOS models, flips with margin (5.8 ns at slow_cold, 3.6 V). The table of crossings is in `runs/lvlup_crossings.md`. The point is kept as its own row (`lvlup_worst_supplies`). No resizing was needed.

## Kit multiplier does not scale the bias current

An early bias generator used `mult` on the kit's MOSFET subcircuits to set mirror ratios, and in ngspice the currents did not scale with it, so the ratios came out wrong. Every ratio is now made of whole devices or of widths, and no `m=` or `mult` is used on our own subcircuits.
