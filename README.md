# CHARM

CHARM is a current-mode bandgap reference hard macro in SKY130, built only from 5 V devices. A Banba core with pnp devices at 1:8 and cascoded, degenerated PMOS mirrors sums a PTAT and a CTAT current in every leg, and one leg drives a tapped resistor string, so VREF is 0.4, 0.8 or 1.2 V from the same core current. Its start-up uses a dynamic threshold. A copy of the core current, dropped across a matched resistor (VM), is compared with a threshold that tracks VBE (VCMP), and a PMOS injects current into the Q1 node for as long as the copy says that the core is in its zero-current or weak state. OK reports to the logic domain that the comparator sees the normal state and that VDD is above an undervoltage lockout.

```
 EN ──► lvlup ──ENA──► bias ──VBP, VBN──► ea ◄────── X, Y ──────┐
                         │                 │ GATE                │
                         ├──── VBP ──────► core ─────────────────┘
                         │                 │ IOUT           │ OKH
                         │    SEL1:0 ──► out ──► VREF       │
                         └──── VBP ──────► uvlo ──UVOK──► lvldn ──► OK ──► (sequencer) ──► READY
```

The core (`charm_core`) is drawn by a `klayout.db` script and every row below runs with it extracted from that layout. The other blocks are simulated from their SPICE netlists. The sequencer and the model are still to come (see the open items below).

## Results

All figures are from `signoff run signoff/charm.toml -j 8` at commit ebdd86b, recorded in `runs/signoff_extracted.md`. "Core extracted" means the whole macro with `charm_core` from its drawn layout and the other blocks from their netlists. The corner is the worst one of the run. Corners are tt (3.3 V, 27 C), slow_cold (ss, 2.7 V, -40 C, high R and C) and fast_hot (ff, 3.6 V, 125 C, low R and C). Start-up rows carry 10 mismatch samples a corner, margins and lockout trips 30 samples a corner, and margins run at -40 and 125 C. The margin is the distance from the worst figure to the limit.

| row | limit | figure | worst at | margin | netlist | status |
|---|---|---|---|---|---|---|
| VREF at typical, every setting | within 1% | 0.001% | tt | 0.999% | core extracted | met |
| VREF over corners, every setting | within 2% | -0.69% | fast_hot | 1.31% | core extracted | met |
| start-up from enable | 1% | 0.0066% | slow_cold, sample 1 | 0.993% | core extracted | met |
| start-up from a 10 us supply ramp | 1% | 0.001% | slow_cold, sample 7 | 0.999% | core extracted | met |
| wake-up to 1%, 10 pF | 100 us | 64.0 us | slow_cold | 36.0 us | core extracted | met |
| normal margin | 50 mV | 166 mV | fast_hot, -40 C, sample 6 | 116 mV | core extracted | met |
| fault margin | 50 mV | 149 mV | slow_cold, -40 C, sample 25 | 99 mV | core extracted | met |
| bias start-up | 1% | 0.0001% | fast_hot | 1.0% | core extracted | met |
| TC, box method, 1.2 V | 60 ppm/C | 37.5 ppm/C | slow_cold | 22.5 ppm/C | core extracted | met |
| PSRR at DC | 45 dB | 73.9 dB | slow_cold | 28.9 dB | core extracted | met |
| PSRR at 100 kHz (target) | 25 dB | 51.9 dB | slow_cold | 26.9 dB | core extracted | met |
| loop phase margin | 50 deg | 65.3 deg | fast_hot | 15.3 deg | core extracted | met |
| VREF 3 sigma, untrimmed (stretch) | within 1.5% | -1.13% | tt, 30 samples | 0.37% | core extracted | met |
| disturbance under 200 mV, 10 MHz on VDD (stretch) | 5 mV | 9.97 mV | slow_cold | -4.97 mV | core extracted | **not met** |
| OK edges under that square wave | 0 | 0 | every corner | 0 | core extracted | met |
| supply current, VDD and VDDL | 50 uA | 32.9 uA | tt | 17.1 uA | core extracted | met |
| power-down current | 0.5 uA | 0.0103 uA | fast_hot | 0.49 uA | core extracted | met |
| EN level shift, both edges | 1000 ns | 8.0 ns | slow_cold | 992 ns | level shifter alone | met |
| EN level shift, VDD 3.6 V against VDDL 1.62 V | 1000 ns | 5.8 ns | slow_cold | 994 ns | level shifter alone | met |
| buffer clearance, low side | 300 mV | 609 mV | fast_hot | 309 mV | core extracted | met |
| buffer clearance, high side | 300 mV | 1419 mV | slow_cold | 1119 mV | core extracted | met |
| lockout rising trip | 2.3 to 2.55 V | 2.536 V | tt, sample 24 | 14 mV | lockout and bias alone | met |
| lockout hysteresis | 50 mV | 111 mV | tt, sample 8 | 61 mV | lockout and bias alone | met |
| OK high below the lockout's falling trip | 1 us | 5.74 us | slow_cold | -4.74 us | core extracted | **not met** |

The last row is the project's own (from the design review), as are the level-shift, buffer-clearance and lockout rows. The model and sequencer rows have no figure yet and are listed in `signoff/pending`.

The wake-up at typical, from `make wakeup` (bench `enable`, tt, core extracted):

![wake-up at typical](doc/wakeup.png)

The injector turns on when EN rises at 2 us, holds a few microamps while VM is below VCMP, and turns off for good when VM crosses VCMP. VREF is within 1% of its final value 41 to 46 us after EN at tt, depending on the setting. Most of that time goes into the error amplifier slewing its compensation capacitor. For every setting `enable` also prints `overshoot_pct` (figures here from the same sign-off run at ebdd86b, core extracted), the highest VREF after the EN edge above its operating-point value, in percent of that value. No row judges it. At tt it is 16.7%, 8.9% and 1.5% for the 0.4, 0.8 and 1.2 V settings, and at slow_cold 18.0%, 12.3% and 6.5%.

## Lockout

OK is high only while the core reports the normal state, EN is high and the lockout `charm_uvlo` sees VDD above its trip. The lockout compares the currents of two pnp branches off a VDD divider, so it trips where the divider's middle node is a bandgap voltage. UVOK rises at 2.42 to 2.54 V over 30 samples at each corner, after a filter of some microseconds, and falls about 110 mV lower without a filter. It is low while its bias is missing and in power-down. The level-down `charm_lvldn` passes the VDD-side AND of OKH, UVOK and ENA to OK only while VDD is above a level detector at 1.9 to 2.2 V (slow_cold to fast_hot, from an ngspice deck on the level-down alone with its inputs tied to VDD, described in the design notes), so OK is low for every VDD below that, down to 0 V, even where the VDD-side logic has lost its supply.

The `brownout` bench runs the whole macro through supply ramps of 10 us to 10 ms and dips to 2.2, 1.8, 1.0 and 0 V. In the sign-off run at ebdd86b (three corners, core extracted), every dip to 1.8 V or less drops OK within 0.4 us of VDD passing the falling trip. The slower ramps and the dip to 2.2 V are left to the lockout's comparator, whose delay of 3 to 6 us misses the 1 us row. The design notes keep the four attempts.

## Core layout

`layout/charm_core.py` draws the core with `klayout.db` into `build/gds/charm_core.gds`, which is never committed. The pnps are a 3 by 3 common-centroid array with Q1 in the centre and a ring of dummies, the resistors are interdigitated units with dummies at both ends, the mirror legs are interdigitated and the comparator pair is common-centroid. `signoff run signoff/charm_core.toml` checks it in the KLayout and Magic DRC decks and in LVS, and runs one row on the core alone.

![charm_core as drawn](doc/core_layout.png)

## Ports

| port | direction | domain | function |
|---|---|---|---|
| VDD, VSS | supply | 2.7 to 3.6 V | analog supply and ground |
| VDDL | supply | 1.62 to 1.98 V | logic supply for EN and OK |
| EN | in | VDDL | 1 enables, 0 powers down |
| SEL1, SEL0 | in | VDD straps | 00 gives 0.4 V, 01 gives 0.8 V, 1x gives 1.2 V |
| VREF | out | analog | up to 10 pF, no DC load |
| OK | out | VDDL | 1 while the start-up comparator reports the normal state and VDD is above the lockout, 0 in power-down |

## Repository

| folder | contents |
|---|---|
| `ip/` | one SPICE subcircuit a block (`charm_bias`, `charm_ea`, `charm_core`, `charm_out`, `charm_uvlo`, `charm_lvlup`, `charm_lvldn`) and the top `charm`; `charm_out.spice` and `charm_uvlo.spice` are typed out by `gen_charm_out.py` and `gen_charm_uvlo.py` |
| `bench/` | ngspice decks, one a bench; `records.toml` holds the benches and corners of the make targets that are not part of CI |
| `charm/` | Python measurement code (settling, TC, margins, headroom, brown-out, campaigns) and the plots |
| `layout/` | the core's layout script and the script that draws its picture |
| `signoff/` | `charm.toml`, `charm_core.toml`, the copy of the locked limits, and `pending` |
| `tests/` | pytest cases, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | design notes, the design review table and plots |
| `runs/` | recorded results of long runs |

## Setting up and running

The project needs ngspice, KLayout's Python module, Magic and Netgen, the SKY130 PDK under `$PDK_ROOT`, Python 3 and `signoff`, the project's sign-off tool (`signoff help`). Two commands do all the set-up and runs on a fresh machine:

```
python3 -m pip install -r requirements.txt && make wakeup
make test
```

`make wakeup` draws the core, simulates the macro waking up at typical for every setting and writes `doc/wakeup.png`. `make test` runs the pytest cases, draws the core, and then runs `signoff run`, whole, on each configuration in `signoff/`. Only a last line of SIGNOFF PASS is signed off. While rows stay open in `signoff/pending`, the last line of `signoff/charm.toml` is SIGNOFF OPEN, and today the last line of `signoff/charm_core.toml` is SIGNOFF PASS. CI (`.ci/run`) installs what it uses and calls `make test`. On a clean clone with an empty HOME, `.ci/run` took 18 min 53 s on 8 cores at commit 80a4427, of which the macro's spec rows take 13 min 15 s and its planted fault 5 min 21 s. Extracting the core did not lengthen it past the 30 minutes of the plan, and no sample count was cut.

One bench at one corner runs with `signoff sim signoff/charm.toml BENCH --corner tt`.

## Records

These make targets run outside CI and write their results, failures too, into `runs/`. Each record names the commit and command that made it.

| target | record | what it holds |
|---|---|---|
| `make headroom` | `runs/headroom.md` | saturation margin of every mirror, cascode and EA output device at slow_cold (2.7 V) and fast_hot (3.6 V), schematic |
| `make mismatch-groups` | `runs/mismatch_groups.md` | the VREF spread at tt split by device group, one group's mismatch at a time, schematic |
| `make crossings` | `runs/crossings.md` | each block's shortest bench at the crossings of the specification's ranges and the kit's sf and fs sections, schematic |
| `make startup-campaign` | `runs/startup_campaign.md` | 100 mismatch samples a corner from enable and from the 10 us ramp, 1.2 V setting, core extracted |
| `make brownout-campaign` | `runs/brownout_campaign.md` | 30 mismatch samples a corner through the 1 ms ramp and the 2 us dip to 0 V, core extracted |
| `make weak-state` | `runs/weak_state_probe.md` | the core held in an offset-held weak state, its copy against the fault-copy bound, schematic |
| `make core-picture` | `doc/core_layout.png` | the picture of the drawn core |

The start-up campaign has no failure in 600 runs. The brown-out campaign judges the lockout's trips on the 1 ms ramp itself, at 3.3 mV/us, where the rising filter's delay of some microseconds puts the rising trips at 2.45 to 2.60 V, against 2.42 to 2.54 V on the 1 mV/us sweep of the `uvlo` row. There 22 of the 90 runs rise above 2.55 V (2.60 V at worst), and the record lists them as failures. The specification's row is judged on the slow sweep, where every sample is inside the window.

`runs/signoff_first_cut.md` and `runs/lvlup_crossings.md` are the first cut's records, and `runs/signoff_extracted.md` the run behind the table above.

## Open items

`signoff/pending` lists every row that still fails and every part not built yet, and `make test` prints it. Today that is the time OK stays high below the lockout's falling trip (5.74 us against 1 us, four attempts recorded in `doc/notes.md`), the model, the sequencer with its bench and flow, READY in the enable bench, and the planted faults for the model and the logic. The stretch row on the supply disturbance is missed (9.97 mV against 5 mV at slow_cold), and as a stretch row it gates nothing. The EA's share of the VREF spread is 0.29% sigma against its 0.25% budget, which no row judges, and the loop gain is 75.5 dB at slow_cold against the 80 dB that the plan budgets.
