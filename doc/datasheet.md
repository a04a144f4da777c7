# CHARM current-mode bandgap reference, SKY130

CHARM is a bandgap reference hard macro for SKY130, built only from 5 V devices. It gives VREF = 0.4, 0.8 or 1.2 V, chosen by two strap pins, from a 2.7 to 3.6 V supply over -40 to 125 C, with no trim. Its start-up circuit compares a copy of the core current with a threshold that tracks VBE, and injects current into the core for as long as the copy reports the zero-current or a weak state, so the macro starts into the correct state from power-down release and from a supply ramp. An undervoltage lockout and the comparator drive the OK output, and the small sequencer `charm_seq` in the logic domain turns OK into READY after 64 clock cycles.

Every figure below names the run that made it. "Extracted" means the whole macro with the core (`charm_core`) extracted from its drawn layout and the other blocks from their SPICE netlists. "Model" figures come from `charm/model.py` with its parameters fitted from block runs at the same corner. Unless another run is named, figures are from `signoff run signoff/charm.toml -j 8` at commit 2a7991a, run by `.ci/run` on a clean clone and recorded in `runs/signoff_lockout.md`.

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
| VREF error, every setting | after wake-up, nominal sample | -0.69 | 0.001 | 0.001 | % | extracted |
| VREF 3 sigma, untrimmed | 1.2 V setting, tt, 30 samples, mean and 3 sigma | -1.13 | | 1.01 | % | extracted |
| temperature coefficient | box method, -40 to 125 C, 1.2 V setting | 37.1 | 37.5 | 37.5 | ppm/C | extracted |
| PSRR at DC | 1.2 V setting | 73.9 | 91.4 | 96.3 | dB | extracted |
| PSRR at 100 kHz | 1.2 V setting, 10 pF | 52.1 | 65.7 | 65.7 | dB | extracted |
| disturbance on VREF | 200 mV, 10 MHz square wave on VDD, 1 ns edges | 4.8 | 7.0 | 10.4 | mV peak | extracted |
| supply current, enabled | VDD and VDDL together | | 39.9 | 60.1 | uA | extracted (tt and fast_hot only) |
| supply current, powered down | EN low | | 0.0003 | 0.0101 | uA | extracted (tt and fast_hot only) |
| error-amplifier loop phase margin | loop broken at the EA output | 65.3 | 70.0 | 74.1 | deg | extracted |
| error-amplifier loop gain | at DC | 75.5 | 85.8 | 87.0 | dB | extracted |
| start-up margin, normal copy above threshold | -40 and 125 C, 30 samples a corner | 166 | | 454 | mV | extracted |
| start-up margin, threshold above fault copy | -40 and 125 C, 30 samples a corner | 149 | | 225 | mV | extracted |
| lockout rising trip | 1 mV/us VDD sweep, 30 samples a corner | 2.36 | 2.43 | 2.49 | V | lockout and bias alone, `runs/signoff_lockout.md` |
| lockout falling trip | same sweep | 2.28 | 2.34 | 2.40 | V | lockout and bias alone, `runs/signoff_lockout.md` |
| lockout hysteresis | same sweep | 76 | 84 | 112 | mV | lockout and bias alone, `runs/signoff_lockout.md` |
| OK high below the falling trip | ramps of 10 us to 10 ms, dips to 2.2, 1.8, 1.0 and 0 V, nominal sample | 0.04 | 0.06 | 0.33 | us | extracted, sequencer as gates |
| model against transistors | VREF over -40 to 125 C, tt | | 0.057 | | mV | model and extracted |

The stretch row on the supply disturbance is missed at slow_cold (10.4 mV against 5 mV). The specification bounds the enabled supply current at typical only; the 60.1 uA at fast_hot (3.6 V, 125 C) is given for the user's budget. It is `idd_ua` in the `current` bench's fast_hot run log of the same sign-off run; no row judges it and no committed record keeps it. The 3 sigma row is met as a stretch row (1.5%).

## Start-up and READY timing

EN is released after at least 2 us of power-down, with 10 pF on VREF.

| figure | tt | slow_cold | fast_hot | unit | source |
|---|---|---|---|---|---|
| VREF within 1% of final, 0.4 / 0.8 / 1.2 V | 43.6 / 45.3 / 40.4 | 59.5 / 62.2 / 63.1 | 18.8 / 15.0 / 25.2 | us | extracted |
| overshoot above final, 0.4 / 0.8 / 1.2 V | 16.7 / 8.9 / 1.5 | 18.0 / 12.3 / 6.5 | 15.4 / 1.2 / 0.0 | % | extracted |
| READY after the EN edge | 95.5 | 107.5 | 74.5 | us | extracted, sequencer in Icarus |
| READY after the start of a 10 us supply ramp, sample 1 | 86.5 | 103.5 | 79.5 | us | extracted, sequencer in Icarus |

Every start, from enable and from the 10 us supply ramp, ends within 1% of the correct state at every corner, setting and sample (10 samples a corner), and READY rises once, after VREF is within 1% of its final value, and stays high. Over those samples READY rises 74.5 to 112.5 us after the EN edge, and at most 103.5 us after the start of the ramp. OK rises when the comparator sees the normal state and the lockout sees VDD above its trip, and READY follows 66 clock cycles later (two for the synchroniser and COUNT = 64). A start-up campaign of 100 samples a corner from enable and from the ramp, 1.2 V setting, had no failure in 600 runs, READY included (`runs/startup_campaign.md`, commit dd449ef, whose circuit is that of commit 2a7991a): over those runs READY rises 74.5 to 115.5 us after the EN edge and 78.5 to 105.5 us after the start of the ramp.

READY falls within one clock cycle of OK or EN falling, because a low level on either clears the synchroniser at once. The sequencer's own bench checks this for an OK dip of 50 ns and of 5 ns, shorter than a clock period.

## Power-down

With EN low every mirror gate is at VDD, the bias, amplifier, comparator and lockout are off, the injector's series switch is open, VREF is pulled to VSS and OK is low. The macro then draws 0.3 nA at tt and 10.1 nA at fast_hot (3.6 V, 125 C), against 0.5 uA. EN is level-shifted to VDD, and with VDDL absent the macro powers down.

## Undervoltage lockout

The lockout `charm_uvlo` compares a VDD divider with a tap of a bandgap level of its own. The bandgap is slow and precise, and the comparator is fast, with capacitors across the divider so that a falling supply reaches it at once. UVOK rises at 2.36 to 2.49 V (2.43 V at tt, nominal sample), after a filter of some microseconds, and falls 76 to 112 mV lower without a filter, over 30 samples at each corner. UVOK is low while the lockout's bias is missing, until its bandgap is in regulation, and in power-down. A level detector keeps OK low for every VDD under 1.9 to 2.2 V, down to 0 V. Over ramps of 10 us to 10 ms and dips to 2.2, 1.8, 1.0 and 0 V (nominal sample, three corners), OK is high for at most 0.33 us after VDD passes the falling trip (slow_cold, the dip to 1 V, where VDD falls below the lockout's own supply range within 100 ns and OK falls through the level detector), and at most 0.07 us on the ramps and on the dip to 2.2 V. READY is high for at most 0.989 us below the trip (slow_cold, the dip to 0 V). These per-event figures are the `brownout` bench's notes, kept in `runs/ci_time.md` from the same clean-clone run at 2a7991a. The lockout draws about 9 uA at tt, most of the macro's increase over the plan's budget.

## Noise

The noise figures are estimates from ngspice's `.noise` at IOUT (the 1.2 V tap) at tt, from the `model` bench. They are not measured in a transient, because the kit's devices are silent there.

| figure | value | unit |
|---|---|---|
| spot noise at 10 Hz | 14.1 | uV/sqrt(Hz) |
| spot noise at 1 kHz | 1.52 | uV/sqrt(Hz) |
| integrated, 0.1 to 10 Hz | 95 | uV rms |
| integrated, 10 Hz to 100 kHz | 168 | uV rms |

The flicker noise of the kit's pnp model dominates, with Q1 giving most of the power at 1 kHz. The poly resistors give 4.7% of the power at 1 kHz.

## Model

`charm/model.py` computes VREF from the design's unit counts and the pnp and resistor laws fitted from block runs at the corner, and the two start-up margins against the amplifier and comparator offsets. It follows the transistors within 0.057 mV over -40 to 125 C at tt (0.036 and 0.058 mV at slow_cold and fast_hot). Records too long for CI come from it (`runs/model_records.md`, `make model-records` at commit d3f1521, 10,000 draws a corner with the offsets' sigma estimated from 12 mismatch seeds of the block runs).

| figure | tt | slow_cold | fast_hot | unit | source |
|---|---|---|---|---|---|
| normal margin at 6 sigma, -40 / 125 C | 141.9 / 373.2 | 151.0 / 389.7 | 133.1 / 354.4 | mV | model |
| fault margin at 6 sigma, -40 / 125 C | 120.7 / 134.0 | 111.8 / 117.5 | 129.4 / 153.4 | mV | model |
| VREF sigma from the amplifier offset alone, 27 C | 0.222 | 0.231 | 0.215 | % | model |

Both margins stay above 100 mV at 6 sigma at every corner and both temperature ends. The VREF spread here holds only the amplifier's offset, because the model does not draw the mirror, resistor and pnp mismatch; the transistors' own 3 sigma is in the table above.

## Plots

VREF over temperature at the three corners (`tc`, extracted):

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

The core is drawn by `layout/charm_core.py`. The pnps form a 3 by 3 common-centroid array with Q1 in the centre and a ring of dummies, the resistors are interdigitated units with dummies at both ends, the mirror legs are interdigitated and the comparator pair is common-centroid. It is clean in the KLayout and Magic DRC decks and matches its schematic in LVS (`signoff run signoff/charm_core.toml`).

![charm_core](core_layout.png)

## Known limits

- The disturbance on VREF under the 200 mV, 10 MHz supply square wave is 10.4 mV at slow_cold, against the stretch target of 5 mV. OK does not move.
- The enabled supply current is 60.1 uA at fast_hot (3.6 V, 125 C), where the specification bounds it only at typical (39.9 uA against 50 uA).
- The error-amplifier loop gain is 75.5 dB at slow_cold, under the 80 dB that the plan budgets, and the amplifier's share of the VREF spread is 0.29% sigma against its 0.25% budget. Both are inside every row of the specification.
- VREF overshoots by up to 18% at wake-up on the 0.4 V setting at slow_cold. No row bounds it.
- The noise figures are `.noise` estimates and depend on the kit's pnp flicker model.
