# CHARM

CHARM is a current-mode bandgap reference hard macro in SKY130, built only from 5 V devices. A Banba core with pnp devices at 1:8 and cascoded, degenerated PMOS mirrors sums a PTAT and a CTAT current in every leg, and one leg drives a tapped resistor string, so VREF is 0.4, 0.8 or 1.2 V from the same core current. Its start-up uses a dynamic threshold. A copy of the core current, dropped across a matched resistor (VM), is compared with a threshold that tracks VBE (VCMP), and a PMOS injects current into the Q1 node for as long as the copy says that the core is in its zero-current or weak state. OK reports to the logic domain that the comparator sees the normal state and that VDD is above an undervoltage lockout. A strap, CURV, adds a current from a PMOS in weak inversion at the top of the string, which lifts the hot end of the curve and takes the box TC from 55 to about 7 ppm/C.

```
 EN ──► lvlup ──ENA──► bias ──VBP, VBN──► ea ◄────── X, Y ──────┐
                         │                 │ GATE                │
                         ├──── VBP ──────► core ─────────────────┘
                         │                 │ IOUT           │ OKH
                         │  CURV ──► curv ─┤ (GATE, VBP)    │
                         │    SEL1:0 ──► out ──► VREF       │
                         └──── VBP ──────► uvlo ──UVOK──► lvldn ──► OK ──► charm_seq ──► READY
```

The core (`charm_core`) is drawn by a `klayout.db` script and every row below runs with it extracted from that layout. The other blocks, the curvature block `charm_curv` among them, are simulated from their SPICE netlists. The sequencer `charm_seq` (`rtl/charm_seq.sv`) raises READY in the logic domain after 64 cycles of OK, and it runs in Icarus inside the transistor benches. A Python model (`charm/model.py`) follows VREF over temperature from block runs. The datasheet for an integrator is `doc/datasheet.md`.

## Results

All figures are from `signoff run signoff/charm.toml -j 8` at commit e294209, made by `.ci/run` on a clean clone. `runs/signoff_curvature.md` keeps what it printed and its table, and `runs/figures_e294209.txt` every figure that its benches printed, by corner and sample. "Core extracted" means the whole macro with `charm_core` from its drawn layout and the other blocks from their netlists. Every bench runs with CURV high unless the row says otherwise. The corner is the worst one of the run. Corners are tt (3.3 V, 27 C), slow_cold (ss, 2.7 V, -40 C, high R and C) and fast_hot (ff, 3.6 V, 125 C, low R and C). Start-up rows carry 10 mismatch samples a corner, margins and lockout trips 30 samples a corner, and margins run at -40 and 125 C. The margin is the distance from the worst figure to the limit. signoff's own table labels its rows "on the schematic" although the core ran extracted, so the netlist column here says what ran.

| row | limit | figure | worst at | margin | netlist | status |
|---|---|---|---|---|---|---|
| VREF at typical, every setting | within 1% | -0.062% | tt | 0.94% | core extracted | met |
| VREF over corners, every setting | within 2% | -0.144% | fast_hot | 1.86% | core extracted | met |
| start-up from enable, with READY | 1% | 0.0036% | slow_cold, sample 5 | 0.996% | core extracted, sequencer in Icarus | met |
| start-up from a 10 us supply ramp, with READY | 1% | 0.0036% | slow_cold, sample 5 | 0.996% | core extracted, sequencer in Icarus | met |
| wake-up to 1%, 10 pF | 100 us | 63.2 us | slow_cold | 36.8 us | core extracted | met |
| normal margin | 50 mV | 162 mV | fast_hot, -40 C, sample 17 | 112 mV | core extracted | met |
| fault margin | 50 mV | 142 mV | slow_cold, -40 C, sample 29 | 92 mV | core extracted | met |
| bias start-up | 1% | 0.0001% | fast_hot | 1.0% | core extracted | met |
| TC, box method, 1.2 V, CURV high | 60 ppm/C | 7.27 ppm/C | slow_cold | 52.7 ppm/C | core extracted | met |
| TC, CURV high (project) | 10 ppm/C | 7.27 ppm/C | slow_cold | 2.7 ppm/C | core extracted | met |
| TC, CURV high, 10 samples a corner (project) | 20 ppm/C | 28.3 ppm/C | fast_hot, sample 5 | -8.3 ppm/C | core extracted | **not met**, pending |
| TC, CURV low (project) | 60 ppm/C | 55.0 ppm/C | tt | 5.0 ppm/C | core extracted | met |
| PSRR at DC | 45 dB | 74.1 dB | slow_cold | 29.1 dB | core extracted | met |
| PSRR at 100 kHz (target) | 25 dB | 51.8 dB | slow_cold | 26.8 dB | core extracted | met |
| loop phase margin | 50 deg | 65.2 deg | fast_hot | 15.2 deg | core extracted | met |
| loop phase at 1 Hz (project) | within 30 deg | -15.0 deg | tt | 15.0 deg | core extracted | met |
| VREF 3 sigma, untrimmed (stretch) | within 1.5% | -1.02% | tt, 30 samples, which understate it (datasheet, untrimmed spread) | not given | core extracted | met |
| disturbance under 200 mV, 10 MHz on VDD (stretch) | 5 mV | 10.1 mV | slow_cold, peak within the bench's 12 us window, which understates it | -5.1 mV | core extracted | **not met** at every corner |
| supply current, VDD and VDDL | 50 uA | 40.8 uA | tt | 9.2 uA | core extracted | met |
| power-down current | 0.5 uA | 0.0112 uA | fast_hot | 0.49 uA | core extracted | met |
| current with VDDL and EN falling (project) | 0.5 uA | 0.0107 uA | fast_hot | 0.49 uA | core extracted | met |
| current with VDDL stepping to 0 V (project) | 0.5 uA | 0.0107 uA | fast_hot | 0.49 uA | core extracted | met |
| current with VDD rising and no VDDL (project) | 0.5 uA | 0.0110 uA | fast_hot | 0.49 uA | core extracted | met |
| setting change, VREF to 1% (project) | 25 us | 21.3 us | slow_cold | 3.7 us | core extracted | met |
| OK edges during a setting change (project) | 0 | 0 | every corner | 0 | core extracted | met |
| model against transistors, VREF over -40 to 125 C, CURV high | 2 mV | 0.069 mV | tt | 1.93 mV | model against core extracted | met |
| sequencer bench failures | 0 | 0 | one run | 0 | RTL in Icarus | met |
| sequencer unknown outputs after reset | 0 | 0 | one run | 0 | RTL in Icarus | met |
| sequencer setup slack, 20 ns clock, 5% derate | 0 ns | 14.16 ns | slow Liberty | 14.16 ns | routed, sky130hd | met |
| sequencer hold slack, 5% derate | 0 ns | 0.194 ns | fast Liberty | 0.194 ns | routed, sky130hd | met |
| sequencer route violations | 0 | 0 | one run | 0 | routed, sky130hd | met |
| READY falling after EN, OK or rst_n (project) | 10 ns | 3.81 ns | slow Liberty | 6.19 ns | routed, sky130hd | met |
| EN level shift, both edges | 1000 ns | 8.3 ns | slow_cold | 992 ns | level shifter alone | met |
| EN level shift, VDD 3.6 V against VDDL 1.62 V | 1000 ns | 6.1 ns | slow_cold | 994 ns | level shifter alone | met |
| OK edges under the 200 mV square wave | 0 | 0 | every corner | 0 | core extracted | met |
| buffer clearance, low side | 300 mV | 608 mV | fast_hot | 308 mV | core extracted | met |
| buffer clearance, high side | 300 mV | 1416 mV | slow_cold | 1116 mV | core extracted | met |
| lockout rising trip | 2.3 to 2.55 V | 2.495 V | slow_cold, sample 19 | 55 mV | lockout and bias alone | met |
| lockout hysteresis | 50 mV | 75.9 mV | fast_hot, sample 24 | 25.9 mV | lockout and bias alone | met |
| lockout loop phase margin (project) | 45 deg | 96.8 deg | slow_cold | 51.8 deg | lockout and bias alone | met |
| OK high below the lockout's falling trip | 1 us | 0.333 us | slow_cold | 0.667 us | core extracted, sequencer as gates | met |

The rows marked project, and the level-shift, OK-edge, buffer-clearance and lockout rows, are the project's own (from the design review). The start-up rows fail a start unless VREF ends within 1% of its operating point, OK rises exactly once, and READY rises exactly once, after VREF is within 1% of its final value, and stays high. The row on the compensated TC over samples is open in `signoff/pending`, so the last line of `signoff run signoff/charm.toml` is SIGNOFF OPEN.

The wake-up at typical, from `make wakeup` at commit e294209 (bench `enable`, tt, core extracted, sequencer in Icarus, CURV high):

![wake-up at typical](doc/wakeup.png)

The injector turns on when EN rises at 2 us, holds a few microamps while VM is below VCMP, and turns off for good when VM crosses VCMP. VREF is within 1% of its final value 40 to 45 us after EN at tt, depending on the setting. Most of that time goes into the error amplifier slewing its compensation capacitor. READY rises 66 clock cycles of 1 MHz after OK, 95.5 us after EN. For every setting `enable` also prints `overshoot_pct`, the highest VREF after the EN edge above its operating-point value, in percent of that value, and `ready_us`, READY's rise after the EN edge. No row judges them. At tt the overshoot is 16.6%, 8.7% and 1.3% for the 0.4, 0.8 and 1.2 V settings, and at slow_cold 17.9%, 12.3% and 6.4% (`runs/figures_e294209.txt`).

## Sequencer

`charm_seq` is two flops that synchronise OK, a counter and READY. Any low level on OK, EN or `rst_n` clears the synchroniser at once, and the synchroniser's last flop in turn clears the count and READY, so READY falls within a few gate delays (3.8 ns on the routed design) and an OK dip far shorter than a clock period still restarts the count. Every rise goes through the synchroniser on a clock edge. `rtl/charm_seq_tb.sv` checks READY in every cycle against the count of edges since EN, OK and `rst_n` were last all high, and 2 ns after every fall of each of them, for dips of 5 and 50 ns at eleven phases of the clock, for COUNT = 64 and 4, and prints `failures`. `rtl/charm_seq_reset_tb.sv` drives every input from time 0, resets in every state and counts any output that is X, Z or wrong after reset. `flow/run.sh` takes it through the stock OpenROAD flow for sky130hd, times the routed design at the slow and fast corners with a 5% derate, with the clears' release checked as recovery and removal against the clock, and prints the worst fall of READY after EN, OK or `rst_n`.

In `enable` and `ramp` the compiled RTL runs in ngspice's `d_cosim` under Icarus, clocked at 1 MHz by a driven clock with 2 ns edges through 200 Ohm. Icarus' engine runs once in a process, so `python3 -m charm.cosim` runs each operating point and each transient as a deck of its own. In `brownout` the same RTL runs as Yosys maps it to gates, in ngspice's digital primitives, on an event-driven clock, because the co-simulation cannot follow the rejected steps of the fast supply edges there. The design notes keep both findings.

## Model

`charm/model.py` solves the core from the design's unit counts (eight Q2 units, 5 units and a trim unit in R1, 49 in R2 and R3, 48 and three trim units in R4) and from laws fitted to block runs at the corner: one pnp unit and eight in parallel over current and temperature, and the resistor units over temperature. With CURV high it adds the curvature current at IOUT, fitted as A exp(-B/T) from a run of `charm_curv` at the corner. Offsets of the amplifier and the comparator come from their blocks with 12 mismatch seeds. The `model` bench compares its VREF over -40 to 125 C with the whole macro's transistors and prints the largest difference, 0.069 mV at tt. It also prints the two start-up margins with their sigma, and the output noise from `.noise` (estimates, 14.1 uV/sqrt(Hz) at 10 Hz and 95 uV rms from 0.1 to 10 Hz at tt, set mostly by the kit's pnp flicker model).

## Lockout

OK is high only while the core reports the normal state, EN is high and the lockout `charm_uvlo` sees VDD above its trip. The lockout compares an unloaded VDD divider (0.275 of VDD) with a 0.65 V tap of a bandgap level of its own. The bandgap is a shunt loop of two pnp branches (1 and 8 units) with a large input pair, slow and precise; the comparator has a small pair and is fast, and two capacitors across the divider's strings let a falling supply reach it at once. UVOK rises at 2.36 to 2.49 V over 30 samples at each corner, after a filter of some microseconds, and falls 76 to 112 mV lower without a filter. It is low while its bias is missing, until its bandgap is in regulation, and in power-down. The lockout draws 10.7 uA at tt (`current`, which prints each block's share), against the 2 uA first planned, and the macro 40.8 uA. Its own shunt loop has 96.8 degrees of phase margin or more (`uvlo_loop`). The level-down `charm_lvldn` passes the VDD-side AND of OKH, UVOK and ENA to OK only while VDD is above a level detector, which sits below every falling trip of the lockout (its level is in the design notes, from a scratch deck, and no record keeps it), so OK is low for every VDD below the trip, down to 0 V, even where the VDD-side logic has lost its supply. The dips to 1 V and 0 V of `brownout` cover that range.

The `brownout` bench runs the whole macro through supply ramps of 10 us to 10 ms and dips to 2.2, 1.8, 1.0 and 0 V, with the sequencer. Each event starts once READY is up. In the sign-off run, OK is high for at most 0.33 us below the falling trip (slow_cold), where VDD leaves the lockout's own supply range within 100 ns and OK falls through the level detector, and READY for at most 0.39 us, now that READY falls with OK. The first lockout, a comparison of two branch currents off a loaded divider, left OK high for up to 5.65 us; the design notes keep its five attempts and the sixth design's own failures.

## Core layout

`layout/charm_core.py` draws the core with `klayout.db` into `build/gds/charm_core.gds`, which is never committed. The pnps are a 3 by 3 common-centroid array with Q1 in the centre and a ring of dummies, the resistors are interdigitated units with dummies at both ends, with R2 and R3 on one centroid, the mirror legs are interdigitated with the replica and the copy on their centroid, and the comparator pair is common-centroid. R1's short trim unit lies beyond the row's dummy, and the script refuses to draw it at another length than the schematic's. The core measures 214.4 by 209.7 um. `signoff run signoff/charm_core.toml` checks it in the KLayout and Magic DRC decks and in LVS, and runs one row on the core alone.

![charm_core as drawn](doc/core_layout.png)

## Ports

| port | direction | domain | function |
|---|---|---|---|
| VDD, VSS | supply | 2.7 to 3.6 V | analog supply and ground |
| VDDL | supply | 1.62 to 1.98 V | logic supply for EN and OK |
| EN | in | VDDL | 1 enables, 0 powers down |
| SEL1, SEL0 | in | VDD straps | 00 gives 0.4 V, 01 gives 0.8 V, 1x gives 1.2 V |
| CURV | in | VDD strap | 1 adds the curvature compensation, 0 gives the plain curve |
| VREF | out | analog | up to 10 pF, no DC load |
| OK | out | VDDL | 1 while the start-up comparator reports the normal state and VDD is above the lockout, 0 in power-down |

## Repository

| folder | contents |
|---|---|
| `ip/` | one SPICE subcircuit a block (`charm_bias`, `charm_ea`, `charm_core`, `charm_out`, `charm_curv`, `charm_uvlo`, `charm_lvlup`, `charm_lvldn`) and the top `charm`; `charm_out.spice` and `charm_uvlo.spice` are typed out by `gen_charm_out.py` and `gen_charm_uvlo.py`, which also types the lockout's copy in `bench/uvlo_loop.sp` |
| `bench/` | ngspice decks, one a bench, with `bench/model/` for the model's block runs; `records.toml` holds the benches and corners of the make targets that are not part of CI |
| `charm/` | Python measurement code (settling, TC, margins, headroom, brown-out, campaigns), the model and its bench, the command that runs the sequenced benches, and the plots |
| `rtl/` | the sequencer `charm_seq.sv`, its bench and reset test with the script that runs them, and `gen_xspice.py`, which writes the gate netlist as XSPICE primitives |
| `flow/` | the OpenROAD-flow-scripts configuration, constraints and script for the sequencer |
| `layout/` | the core's layout script and the script that draws its picture |
| `signoff/` | `charm.toml`, `charm_core.toml`, the copy of the locked limits, and `pending` |
| `tests/` | pytest cases, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | the datasheet, design notes, the design review table and plots |
| `runs/` | recorded results of long runs |

## Setting up and running

The project needs ngspice with XSPICE and its Icarus co-simulation library, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout's Python module, Magic and Netgen, the SKY130 PDK under `$PDK_ROOT`, Python 3 and `signoff`, the project's sign-off tool (`signoff help`). Two commands do all the set-up and runs on a fresh machine:

```
python3 -m pip install -r requirements.txt && make wakeup
make test
```

`make wakeup` draws the core, compiles the sequencer, simulates the macro waking up at typical for every setting and writes `doc/wakeup.png`. `make test` runs the pytest cases, draws the core, compiles the sequencer for the benches, and then runs `signoff run`, whole, on each configuration in `signoff/`. Only a last line of SIGNOFF PASS is signed off. A row left open in `signoff/pending` makes the last line SIGNOFF OPEN, which is not signed off either. Today `signoff/pending` holds one row, the compensated TC over mismatch samples, so the last line of `signoff/charm.toml` is SIGNOFF OPEN, and that of `signoff/charm_core.toml` is SIGNOFF PASS. CI (`.ci/run`) installs what it uses and calls `make test`. On a clean clone with an empty HOME, `/usr/bin/time -v bash .ci/run` took 18 min 57 s on 8 cores and 137.3 CPU minutes at commit e294209, of which the macro's spec rows take 17 min 3 s and its three planted faults 1 min 39 s (`runs/signoff_curvature.md`, `runs/ci_time.md`). The plan allows 180 CPU minutes, so that a machine with 2 cores still finishes inside CI's 120 minutes. On a slower machine, on 2026-12-26, the same work at commit 2ab90fa took 31 min 16 s and 228.1 CPU minutes with the same figures, over that budget (`runs/ci_time.md`). `runs/ci_time.md` also keeps the earlier clean-clone times. No sample count was cut.

One bench at one corner runs with `signoff sim signoff/charm.toml BENCH --corner tt`.

## Planted faults

Each planted fault is a patch that `signoff run` applies to a copy of the project, and it must turn a passing row into a failing one. Each patch begins by saying that it is a deliberate test bug.

| patch | slip | caught by |
|---|---|---|
| `tests/faults/threshold_gate_vbpc.patch` | the threshold source's gate on the cascode bias VBPC, in the schematic and the layout script | `buffer_high_clearance`: the comparator reports a fault in the normal state |
| `tests/faults/q2_unit_dummy.patch` | one of the eight Q2 units drawn as a dummy, in the schematic and the layout script | `model_vref`: the transistors' VREF falls 35 mV at 27 C while the model keeps eight units |
| `tests/faults/core_r2_unit_dummy.patch` | one R2 unit typed as a dummy in the layout script | LVS in `signoff/charm_core.toml` |
| `tests/faults/seq_ok_clear_missing.patch` | OK left out of the sequencer's asynchronous clear and sampled as the synchroniser's data | `sequencer_bench`: READY stays high after OK falls, and dips between clock edges are missed |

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
| `make model-records` | `runs/model_records.md` | the model's start-up margins at 6 sigma at -40 and 125 C, and the VREF spread over 10,000 draws of the amplifier offset, three corners |
| `make datasheet-plots` | `doc/*.png` | the datasheet's plots from the folder of a recorded `signoff run` (`DATASHEET_RUN`, default `build/signoff/charm`) |
| `make core-picture` | `doc/core_layout.png` | the picture of the drawn core |
| `make spread` | `runs/spread.md` | `dc` with 30 mismatch samples at slow_cold and fast_hot, the untrimmed spread at the extreme corners, core extracted |
| `make tc-crossings` | `runs/tc_crossings.md` | `tc`, CURV high and low, at the crossings of the specification's ranges, core extracted |
| `make figures-record` | `runs/figures_COMMIT.txt` | every figure that the benches of the last `signoff run signoff/charm.toml` printed, by corner and sample |

The start-up campaign at commit dd449ef, whose circuit is that of commit 2a7991a, has no failure in 600 runs, with READY judged in each: READY rises 74.5 to 115.5 us after the EN edge and 78.5 to 105.5 us after the start of the ramp. The crossings at commit 2a7991a end with exit status 0 at every crossing, and the lockout rises at 2.41 to 2.44 V there. The brown-out campaign at commit 2a7991a has no failure in 90 runs: OK is high for at most 0.13 us below the trip found on the 1 ms ramp itself, and the rising trips on that ramp, where the rising filter's delay of some microseconds adds to them, are 2.36 to 2.54 V. With the first lockout, 22 of the 90 rising trips there were above 2.55 V.

The start-up campaign, the crossings of every block's bench and the brown-out campaign ran on the plain macro before the curvature block, the trim units, the level-up's fail-safe pull-up and the sequencer's new clear, and were not repeated.

`runs/signoff_first_cut.md` and `runs/lvlup_crossings.md` are the first cut's records, `runs/signoff_extracted.md` the first run with the core extracted, `runs/signoff_sequenced.md` the first run with the sequencer, `runs/signoff_lockout.md` the run with the rebuilt lockout, `runs/signoff_curvature.md` the run behind the table above, with its figures in `runs/figures_e294209.txt`, and `runs/ci_time.md` the clean-clone CI times.

## Open items

`signoff/pending` lists every row that still fails, and `make test` prints it. Today it holds one row. The project's row on the compensated TC over 10 mismatch samples a corner reads 28.3 ppm/C at worst (fast_hot, sample 5) against 20 ppm/C, with 7 of 30 samples over. Mismatch in the core's mirror legs, R1 and pnps tilts the whole curve, in both modes, and a lift that depends only on temperature cannot take that out (design notes). One design has been tried. Every part of the specification is built and every row of it is met. The stretch row on the supply disturbance is missed at every corner. VREF keeps shifting down after the bench's 12 us window, and further with no load on VREF, so the bench's 10.1 mV at slow_cold, against 5 mV, understates it. As a stretch row it gates nothing. The enabled supply current, which the specification bounds at typical only, is 61.0 uA at fast_hot (`current`, `runs/figures_e294209.txt`). The EA's share of the VREF spread is 0.29% sigma against its 0.25% budget (`runs/mismatch_groups.md`, plain core), which no row judges, and the loop gain is 75.8 dB at slow_cold against the 80 dB that the plan budgets.
