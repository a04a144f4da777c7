# CHARM current-mode bandgap reference, SKY130

CHARM is a bandgap reference hard macro for SKY130, built only from 5 V devices. It gives VREF = 0.4, 0.8 or 1.2 V, chosen by two strap pins, from a 2.7 to 3.6 V supply over -40 to 125 C, with no trim. Its start-up circuit compares a copy of the core current with a threshold that tracks VBE, and injects current into the core for as long as the copy reports the zero-current or a weak state, so the macro starts into the correct state from power-down release and from a supply ramp. A third strap, CURV, adds a curvature-compensation current that lifts the hot end of the curve. An undervoltage lockout and the comparator drive the OK output, and the small sequencer `charm_seq` in the logic domain turns OK into READY after 64 clock cycles.

Every figure below names the run that made it. "Extracted" means the whole macro with the core (`charm_core`) extracted from its drawn layout and the other blocks from their SPICE netlists. "Model" figures come from `charm/model.py` with its parameters fitted from block runs at the same corner. Unless another run is named, figures are from `signoff run signoff/charm.toml -j 8` at commit e294209, run by `.ci/run` on a clean clone. `runs/signoff_curvature.md` keeps what that run printed and its table, and `runs/figures_e294209.txt` every figure that its benches printed, by corner and sample. Every bench runs with CURV high unless it says otherwise.

## Block diagram

```
 EN ──► lvlup ──ENA──► bias ──VBP, VBN──► ea ◄────── X, Y ──────┐
                         │                 │ GATE                │
                         ├──── VBP ──────► core ─────────────────┘
                         │                 │ IOUT           │ OKH
                         │  CURV ──► curv ─┤ (GATE, VBP)    │
                         │    SEL1:0 ──► out ──► VREF       │
                         └──── VBP ──────► uvlo ──UVOK──► lvldn ──► OK ──► charm_seq ──► READY
```

The core is a Banba cell with pnp devices at 1:8 and cascoded, source-degenerated PMOS mirrors. Each mirror leg carries VBE1/R2 + VT ln 8/R1, and one leg drives the tapped string R4, so VREF = (R4/R2)(VBE1 + (R2/R1) VT ln 8) at its top tap. The error amplifier is a PMOS-input folded cascode, and a beta multiplier biases it, the start-up comparator and the lockout.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VDD, VSS | supply | 2.7 to 3.6 V | analog supply and ground |
| VDDL | supply | 1.62 to 1.98 V | logic supply for EN and OK |
| EN | in | VDDL | 1 enables, 0 powers down |
| SEL1, SEL0 | in | VDD straps | 00 gives 0.4 V, 01 gives 0.8 V, 1x gives 1.2 V |
| CURV | in | VDD strap | 1 adds the curvature compensation, 0 gives the plain curve |
| VREF | out | analog | up to 10 pF, no DC load |
| OK | out | VDDL | 1 while the start-up comparator reports the normal state and VDD is above the lockout, 0 in power-down |

`charm_seq` (`rtl/charm_seq.sv`) sits in the logic domain.

| port | direction | function |
|---|---|---|
| clk | in | sequencer clock, 1 MHz in use, timing closed at 20 ns |
| rst_n | in | reset, asserted asynchronously and released through two flops |
| en | in | the EN that the logic drives into the macro |
| ok | in | the macro's OK |
| ready | out | 1 after COUNT consecutive cycles of synchronised OK with EN high |
| COUNT | parameter | 64 by default |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 2.7 | 3.3 | 3.6 | V |
| VDDL | 1.62 | 1.8 | 1.98 | V |
| junction temperature | -40 | 27 | 125 | C |
| load on VREF | | | 10 | pF |

The three signed-off corners are tt (3.3 V, 27 C), slow_cold (ss devices, 2.7 V, -40 C, high R and C) and fast_hot (ff devices, 3.6 V, 125 C, low R and C). In the table below, min and max are over those three corners and every mismatch sample that the row runs, and typ is tt at the nominal sample.

## Electrical characteristics

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| VREF error, every setting | after wake-up, nominal sample | -0.14 | -0.06 | -0.04 | % | extracted |
| VREF 3 sigma, untrimmed | 1.2 V setting, tt, mean and 3 sigma of 30 samples, which understate it (see Untrimmed spread) | -1.02 | | 1.02 | % | extracted |
| temperature coefficient, CURV high | box method, -40 to 125 C, 1.2 V setting, nominal sample | 5.96 | 6.72 | 7.27 | ppm/C | extracted |
| temperature coefficient, CURV high | same, 10 samples a corner | 5.85 | | 28.3 | ppm/C | extracted |
| temperature coefficient, CURV low | same, nominal sample | 54.8 | 55.0 | 55.0 | ppm/C | extracted |
| curvature lift at 125 C | VREF with CURV high less CURV low, nominal sample | 10.5 | 10.7 | 11.0 | mV | extracted |
| curvature lift at 27 C | same | 0.72 | 0.75 | 0.78 | mV | extracted |
| PSRR at DC | 1.2 V setting | 74.1 | 88.1 | 88.1 | dB | extracted |
| PSRR at 100 kHz | 1.2 V setting, 10 pF | 51.8 | 68.5 | 68.5 | dB | extracted |
| disturbance on VREF | 200 mV peak to peak, 10 MHz square wave on VDD, 1 ns edges, 10 pF, peak within 12 us of its start | 4.8 | 6.9 | 10.1 | mV peak | extracted |
| supply current, enabled | VDD and VDDL together | | 40.8 | 61.0 | uA | extracted (tt and fast_hot only) |
| supply current, powered down | EN low | | 0.0003 | 0.0112 | uA | extracted (tt and fast_hot only) |
| supply current with VDDL lost | three events, 40 to 50 us after each | | 0.0022 | 0.0110 | uA | extracted |
| error-amplifier loop phase margin | loop broken at the EA output | 65.2 | 69.9 | 73.9 | deg | extracted |
| error-amplifier loop gain | at 1 Hz | 75.8 | 86.0 | 87.1 | dB | extracted |
| lockout loop phase margin | lockout and bias alone | 96.8 | 98.9 | 100.8 | deg | schematic |
| settling after a setting change | 1.2 to 0.4 V / 0.4 to 1.2 V, to 1% | 8.3 | 9.5 / 19.0 | 21.3 | us | extracted |
| start-up margin, normal copy above threshold | -40 and 125 C, 30 samples a corner | 162 | | 451 | mV | extracted |
| start-up margin, threshold above fault copy | -40 and 125 C, 30 samples a corner | 142 | | 217 | mV | extracted |
| lockout rising trip | 1 mV/us VDD sweep, 30 samples a corner | 2.36 | | 2.49 | V | lockout and bias alone |
| lockout falling trip | same sweep | 2.28 | | 2.40 | V | lockout and bias alone |
| lockout hysteresis | same sweep | 76 | | 112 | mV | lockout and bias alone |
| OK high below the falling trip | ramps of 10 us to 10 ms, dips to 2.2, 1.8, 1.0 and 0 V, nominal sample | 0.036 | 0.055 | 0.333 | us | extracted, sequencer as gates |
| READY high below the falling trip | same events | 0.041 | 0.060 | 0.390 | us | extracted, sequencer as gates |
| model against transistors | VREF over -40 to 125 C, tt, CURV high | | 0.069 | | mV | model and extracted |

The stretch row on the supply disturbance (5 mV) is missed at every corner. VREF keeps shifting down after the bench's 12 us window, and further with no load on VREF, so the table's 4.8 to 10.1 mV understate it. The compensated TC is 7.3 ppm/C or less at every corner for the nominal sample, but mismatch tilts the whole curve, and over 10 samples a corner it reaches 28.3 ppm/C (fast_hot, sample 5), so the project's 20 ppm/C row on the samples is open. The specification bounds the enabled supply current at typical only, and the 61.0 uA at fast_hot (3.6 V, 125 C) is given for the user's budget. The lockout loop's margin comes from the `uvlo_loop` bench, whose copy of the lockout is a schematic by nature.

### Supply current by block

`current` feeds each block's VDD pin through its own ammeter and prints its share. The core's share includes the OUT leg, whose current flows into R4 in `charm_out`.

| block | tt | fast_hot | unit |
|---|---|---|---|
| `charm_core` | 18.72 | 21.84 | uA |
| `charm_uvlo` | 10.72 | 19.60 | uA |
| `charm_ea` | 5.12 | 9.42 | uA |
| `charm_bias` | 4.18 | 7.47 | uA |
| `charm_curv` | 0.78 | 0.89 | uA |
| `charm_lvldn` | 0.79 | 1.19 | uA |
| `charm_lvlup` | 0.19 | 0.22 | uA |
| `charm_out` | 0.0001 | 0.004 | uA |
| whole macro, VDD and VDDL | 40.75 | 61.02 | uA |

The lockout takes 10.7 uA at tt, five times what was first planned for it, and the curvature block 0.78 uA against the 0.5 uA planned.

### Untrimmed spread

Over 30 mismatch samples of `dc` (1.2 V setting, CURV high), the mean minus and plus 3 sigma of the VREF error is -1.02 to +1.02% at tt (the sign-off run), -1.07 to +1.11% at slow_cold and -1.18 to +1.07% at fast_hot (`runs/spread.md`, `make spread` at commit e294209). All three are inside the stretch row's 1.5%. Thirty samples fix sigma only roughly, and these came out low. The device groups below add in quadrature to 0.407% sigma at tt, about 1.2% at 3 sigma, so the stretch row holds with less margin than these ranges show, and their sum is over the plan's spread budget of 0.39%. The split by device group, on the plain core at tt (`dc`, `runs/mismatch_groups.md`, commit 2a7991a, schematic, not rerun since), is over budget on four lines: the amplifier as a whole gives 0.29% sigma against 0.25%, the X and Y mirror legs with their degeneration 0.20% against 0.20% (0.203% before rounding), R1 0.107% against 0.10%, and R2, R3 and R4 together 0.115% against 0.10%.

## Curvature compensation

With CURV high, `charm_curv` adds a current to IOUT, the top of R4, so it reaches every tap with the same weight and never enters the core loop, the copy or the threshold. A PMOS in weak inversion and a reference PMOS of the same size share a source, fed by a tail that copies about a fifth of a core leg. The reference carries the tail, and the exponential device's gate sits 7/17 of a pnp VBE above the reference's. That step shrinks as the die warms, so the added current grows as exp(-B/T) with B near 3200 K, and being referred to a matched device it does not follow the threshold corner. It is mirrored out through a cascoded PMOS whose gate is held to VDD by a capacitor, so the 10 MHz supply square wave is not rectified by the exponential. With CURV low or in power-down the block is off.

The lift only adds, and only when hot, so the PTAT weight was lowered with it. A short trim unit in R1 takes 1.6% off the PTAT weight, and a trim unit in each R4 segment gives back the VREF that this takes at 27 C. The plain curve (CURV low) then peaks near -7 C, 0.9 mV above its value at -40 C and 10.9 mV above its value at 125 C, and the lift of 10.7 mV at 125 C and 0.75 mV at 27 C flattens it. The box TC is 6.0 to 7.3 ppm/C over the three corners with CURV high and 55 ppm/C with CURV low. At the nine crossings of the specification's ranges and the kit's sf and fs sections it is 6.3 to 7.9 ppm/C with CURV high and 53.2 to 55.9 ppm/C with CURV low, with a lift of 10.5 to 10.8 mV at 125 C (`runs/tc_crossings.md`, `make tc-crossings` at commit e294209, nominal sample).

Mismatch in the core tilts the curve in both modes: over 10 samples a corner the plain TC runs from 40 to 70 ppm/C and the compensated one from 5.9 to 28.3 ppm/C, while the lift itself varies only from 9.5 to 12.3 mV at 125 C. The plain TC of 70 ppm/C is a mismatch sample. The specification's 60 ppm/C applies to the 1.2 V setting at each corner, which the locked row judges with CURV high at the nominal sample.

## Start-up and READY timing

EN is released after at least 2 us of power-down, with 10 pF on VREF.

| figure | tt | slow_cold | fast_hot | unit | source |
|---|---|---|---|---|---|
| VREF within 1% of final, 0.4 / 0.8 / 1.2 V | 43.6 / 45.1 / 39.8 | 59.7 / 62.3 / 63.2 | 18.8 / 13.6 / 25.6 | us | extracted |
| overshoot above final, 0.4 / 0.8 / 1.2 V | 16.6 / 8.7 / 1.3 | 17.9 / 12.3 / 6.4 | 14.5 / 0.5 / 0.0 | % | extracted |
| READY after the EN edge | 95.5 | 107.5 | 75.5 | us | extracted, sequencer in Icarus |
| READY after the start of a 10 us supply ramp, sample 1 | 87.5 | 103.5 | 79.5 | us | extracted, sequencer in Icarus |

Every start, from enable and from the 10 us supply ramp, ends within 1% of the correct state at every corner, setting and sample (10 samples a corner), and READY rises once, after VREF is within 1% of its final value, and stays high. Over those samples VREF is within 1% at most 70.5 us after the EN edge (slow_cold), READY rises 74.5 to 112.5 us after the EN edge, and 78.5 to 105.5 us after the start of the ramp. OK rises when the comparator sees the normal state and the lockout sees VDD above its trip, and READY follows 66 clock cycles later (two for the synchroniser and COUNT = 64). The start-up campaign in `runs/startup_campaign.md` (commit dd449ef, 600 runs, no failure) ran on the plain core before the curvature block and the trim units, and was not repeated.

READY falls as soon as OK, EN or `rst_n` goes low, without waiting for a clock edge. A low level on any of them clears the OK synchroniser, whose last flop clears the count and READY. On the routed sequencer READY is low at most 3.8 ns after the input falls (`flow`, slow Liberty corner, pin to pin), and even a dip far shorter than a clock period restarts the count. READY rises only on a clock edge, 66 cycles after the last of the three inputs rises.

### Setting change

SEL may change while the macro is enabled. VREF then settles to 1% of the new setting within 8.3 to 10.9 us going from 1.2 to 0.4 V and 17.0 to 21.3 us going back (`sel_change`, straps through 1 kOhm with 10 ns edges, three corners), and OK does not move. READY therefore does not cover a setting change, and a user who needs a settled VREF after changing SEL must wait 25 us.

## Power-down

With EN low every mirror gate is at VDD, the bias, amplifier, comparator, curvature block and lockout are off, the injector's series switch is open, VREF is pulled to VSS and OK is low. The macro then draws 0.3 nA at tt and 11.2 nA at fast_hot (3.6 V, 125 C), against 0.5 uA.

The macro also powers down when VDDL is lost, from any state. `vddl_loss` runs three copies of the macro from the enabled operating point: VDDL and EN falling to 0 V in 1 us, VDDL alone stepping to 0 V in 1 ns with EN following it through 1 kOhm, and VDD rising over 10 us from 0 V with VDDL and EN at 0 V. The current from VDD and VDDL 40 to 50 us after each event is at most 11.0 nA at fast_hot and 2.2 nA at tt. An always-on stack of long PMOS devices pulls the level-up's latch toward power-down, and only the VDDL-driven input holds it enabled. The stack draws 0.12 to 0.22 uA while enabled and nothing in power-down.

## Undervoltage lockout

The lockout `charm_uvlo` compares a VDD divider with a tap of a bandgap level of its own. The bandgap is a shunt loop, slow and precise, with 96.8 to 100.8 degrees of phase margin (`uvlo_loop`, three corners), and the comparator is fast, with capacitors across the divider so that a falling supply reaches it at once. UVOK rises at 2.36 to 2.49 V after a filter of some microseconds, and falls at 2.28 to 2.40 V without a filter, 76 to 112 mV lower, over 30 samples at each corner (`uvlo`, lockout and bias alone). UVOK is low while the lockout's bias is missing, until its bandgap is in regulation, and in power-down. A level detector, below every falling trip, keeps OK low for every VDD down to 0 V, where the VDD-side logic has lost its supply. Over ramps of 10 us to 10 ms and dips to 2.2, 1.8, 1.0 and 0 V (nominal sample, three corners), OK is high for at most 0.33 us after VDD passes the falling trip (slow_cold, where VDD falls below the lockout's own supply range within 100 ns and OK falls through the level detector), and READY for at most 0.39 us, because READY now falls with OK and no longer waits for a clock edge. On the bench's 10 ms ramp the lockout rises at 2.41 to 2.43 V and falls at 2.33 to 2.34 V at the nominal sample. The lockout draws 10.7 uA at tt and 19.6 uA at fast_hot.

## Noise

The noise figures are estimates from ngspice's `.noise` at IOUT (the 1.2 V tap) at tt, from the `model` bench. They are not measured in a transient, because the kit's devices are silent there.

| figure | value | unit |
|---|---|---|
| spot noise at 10 Hz | 14.1 | uV/sqrt(Hz) |
| spot noise at 1 kHz | 1.52 | uV/sqrt(Hz) |
| integrated, 0.1 to 10 Hz | 95 | uV rms |
| integrated, 10 Hz to 100 kHz | 168 | uV rms |

The flicker noise of the kit's pnp model dominates, with Q1 giving most of the power at 1 kHz. The poly resistors give 4.75% of the power at 1 kHz.

## Model

`charm/model.py` computes VREF from the design's unit counts (trim units included) and the pnp and resistor laws fitted from block runs at the corner, and the two start-up margins against the amplifier and comparator offsets. With CURV high the curvature current is added at IOUT. A short deck runs `charm_curv` with the bias, amplifier and core that set its GATE and VBP, IOUT held at 1.2 V, over -40 to 125 C, and the model fits I = A exp(-B/T) to it in log space, weighting the hot points most because that is where the lift counts. The fit stays within 14 uV of the run at VREF at tt, and the model follows the transistors within 0.069 mV over -40 to 125 C at tt. Records too long for CI come from it (`runs/model_records.md`, `make model-records` at commit e294209, 10,000 draws a corner with the offsets' sigma estimated from 12 mismatch seeds of the block runs).

| figure | tt | slow_cold | fast_hot | unit | source |
|---|---|---|---|---|---|
| normal margin at 6 sigma, -40 / 125 C | 133.5 / 360.6 | 142.7 / 377.2 | 124.7 / 341.8 | mV | model |
| fault margin at 6 sigma, -40 / 125 C | 118.4 / 131.7 | 109.5 / 115.1 | 127.3 / 151.2 | mV | model |
| VREF sigma from the amplifier offset alone, 27 C | 0.221 | 0.230 | 0.213 | % | model |
| model against transistors, VREF over -40 to 125 C, CURV high | 0.069 | 0.046 | 0.071 | mV | model and extracted |

Both margins stay above 100 mV at 6 sigma at every corner and both temperature ends. The VREF spread here holds only the amplifier's offset, because the model does not draw the mirror, resistor and pnp mismatch; the transistors' own 3 sigma is in the table above.

## Plots

VREF over temperature at the three corners, CURV high and low (`tc`, extracted):

![VREF over temperature](vref_temperature.png)

Wake-up at typical with OK and READY, 1.2 V setting (`make wakeup`, extracted):

![wake-up](wakeup.png)

PSRR over frequency at the three corners (`psrr`, extracted):

![PSRR](psrr.png)

Output noise at tt (`model`, estimate from `.noise`):

![output noise](noise.png)

Start-up margins over the three corners, -40 and 125 C, 30 samples each (`margins`, extracted):

![start-up margins](margins.png)

## Layout

The core is drawn by `layout/charm_core.py`. The pnps form a 3 by 3 common-centroid array with Q1 in the centre and a ring of dummies, the resistors are interdigitated units with dummies at both ends, the mirror legs are interdigitated and the comparator pair is common-centroid. The replica and the copy units of the mirror sit on the legs' centroid (the copy as two halves about the replica), and R2 and R3 share one centroid with R1. R1's trim unit lies beyond the row's dummy. The core measures 214.4 by 209.7 um. It is clean in the KLayout and Magic DRC decks and matches its schematic in LVS (`signoff run signoff/charm_core.toml`).

![charm_core](core_layout.png)

## Known limits

- Mismatch tilts the curve, and over 10 samples a corner the compensated TC reaches 28.3 ppm/C (fast_hot, sample 5), against the project's 20 ppm/C. The nominal sample gives 7.3 ppm/C or less at every corner.
- The stretch row on the disturbance under the 200 mV, 10 MHz supply square wave (5 mV) is missed at every corner. VREF keeps shifting down after the bench's 12 us window, and further with no load on VREF, so the bench's 4.8 to 10.1 mV understate it. OK does not move in that window.
- The enabled supply current is 61.0 uA at fast_hot (3.6 V, 125 C), where the specification bounds it only at typical (40.8 uA against 50 uA).
- The error-amplifier loop gain is 75.8 dB at slow_cold, under the 80 dB that the plan budgets, and the amplifier's share of the VREF spread is 0.29% sigma against its 0.25% budget (`runs/mismatch_groups.md`, an older record of the plain core). Both are inside every row of the specification.
- VREF overshoots by up to 17.9% at wake-up on the 0.4 V setting at slow_cold, with 10 pF at the nominal sample. Mismatch takes it to 18.9% (`enable`, extracted, slow_cold, sample 8 of 10, `runs/figures_e294209.txt`), and an unloaded VREF overshoots further. No row bounds it.
- After a setting change VREF takes up to 21.3 us to settle, and READY does not show it.
- The noise figures are `.noise` estimates and depend on the kit's pnp flicker model.
