# CHARM

CHARM is a current-mode bandgap reference hard macro in SKY130, built only from 5 V devices. A Banba core with pnp devices at 1:8 and cascoded PMOS mirrors sums a PTAT and a CTAT current in every leg, and one leg drives a tapped resistor string, so VREF is 0.4, 0.8 or 1.2 V from the same core current. Its start-up uses a dynamic threshold. A copy of the core current, dropped across a matched resistor (VM), is compared with a threshold that tracks VBE (VCMP), and a PMOS injects current into the Q1 node for as long as the copy says that the core is in its zero-current or weak state. OK reports the comparator's state to the logic domain.

```
 EN ──► lvlup ──ENA──► bias ──VBP, VBN──► ea ◄────── X, Y ──────┐
                         │                 │ GATE                │
                         └──── VBP ──────► core ─────────────────┘
                                           │ IOUT           │ OKH
                              SEL1:0 ──► out ──► VREF     lvldn ──► OK ──► (sequencer) ──► READY
```

This is the first-cut transistor circuit, simulated from its schematics. The core is not drawn yet, and the sequencer, the model and the layout are still to come (see the open items below).

## Results

All figures are from `signoff run signoff/charm.toml` on the schematics (estimated wire loads, no extraction), recorded in `runs/signoff_first_cut.md`. The corner is the worst one of the run. Corners are tt (3.3 V, 27 C), slow_cold (ss, 2.7 V, -40 C, high R and C) and fast_hot (ff, 3.6 V, 125 C, low R and C). Start-up rows carry 10 mismatch samples a corner, margins 30 samples a corner at -40 and 125 C.

| row | limit | figure | worst at | status |
|---|---|---|---|---|
| VREF at typical, every setting | within 1% | 0.0015% | tt | met |
| VREF over corners, every setting | within 2% | -1.04% | slow_cold | met |
| start-up from enable | 1% | 0.0064% | slow_cold, sample 1 | met |
| start-up from a 10 us supply ramp | 1% | 0.0057% | slow_cold, sample 1 | met |
| wake-up to 1%, 10 pF | 100 us | 72.8 us | slow_cold | met |
| normal margin | 50 mV | 144 mV | fast_hot, -40 C | met |
| fault margin | 50 mV | 135 mV | slow_cold, -40 C | met |
| bias start-up | 1% | 0.0001% | tt | met |
| TC, box method, 1.2 V | 60 ppm/C | 36.4 ppm/C | tt | met |
| PSRR at DC | 45 dB | 33.4 dB | slow_cold | **not met** (99.6 dB at tt) |
| PSRR at 100 kHz (target) | 25 dB | 37.7 dB | slow_cold | met |
| loop phase margin | 50 deg | 62.3 deg | fast_hot | met |
| VREF 3 sigma, untrimmed (stretch) | within 1.5% | -3.68% | tt, 30 samples | **not met** |
| disturbance under 200 mV, 10 MHz on VDD (stretch) | 5 mV | 1.73 mV | slow_cold | met |
| OK edges under that square wave | 0 | 0 | every corner | met |
| supply current | 50 uA | 25.5 uA | tt | met |
| power-down current | 0.5 uA | 0.0096 uA | fast_hot | met |
| EN level shift, both edges | 1000 ns | 8.0 ns | slow_cold | met |
| EN level shift, VDD 3.6 V against VDDL 1.62 V | 1000 ns | 5.8 ns | slow_cold | met |
| buffer clearances, low and high side | 300 mV | 576 mV, 1459 mV | fast_hot, slow_cold | met |

The wake-up at typical, from `make wakeup` (bench `enable`, tt, schematic):

![wake-up at typical](doc/wakeup.png)

The injector turns on when EN rises at 2 us, holds about 6 uA while VM is below VCMP, and turns off for good when VM crosses VCMP near 29 us. VREF is within 1% of its final value 35 to 40 us after EN, depending on the setting. Most of that time goes into the error amplifier slewing its compensation capacitor. For every setting `enable` also prints `overshoot_pct`, the highest VREF after the EN edge above its operating-point value in percent of that value, which no row judges.

## Ports

| port | direction | domain | function |
|---|---|---|---|
| VDD, VSS | supply | 2.7 to 3.6 V | analog supply and ground |
| VDDL | supply | 1.62 to 1.98 V | logic supply for EN and OK |
| EN | in | VDDL | 1 enables, 0 powers down |
| SEL1, SEL0 | in | VDD straps | 00 gives 0.4 V, 01 gives 0.8 V, 1x gives 1.2 V |
| VREF | out | analog | up to 10 pF, no DC load |
| OK | out | VDDL | 1 while the start-up comparator reports the normal state, 0 in power-down |

## Repository

| folder | contents |
|---|---|
| `ip/` | one SPICE subcircuit a block (`charm_bias`, `charm_ea`, `charm_core`, `charm_out`, `charm_lvlup`, `charm_lvldn`) and the top `charm`; `charm_out.spice` is typed out by `gen_charm_out.py` |
| `bench/` | ngspice decks, one a bench |
| `charm/` | Python measurement code for settling, TC and margins, and the wake-up plot |
| `signoff/` | `charm.toml`, the copy of the locked limits, and `pending` |
| `tests/` | pytest cases, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | design notes, the design review table and plots |
| `runs/` | recorded results of long runs |

## Setting up and running

The project needs ngspice, the SKY130 PDK under `$PDK_ROOT`, Python 3 and `signoff`, the project's sign-off tool (`signoff help`). Two commands do all the set-up and runs on a fresh machine:

```
python3 -m pip install -r requirements.txt && make wakeup
make test
```

`make wakeup` simulates the macro waking up at typical for every setting and writes `doc/wakeup.png`. `make test` runs the pytest cases and then `signoff run`, whole, on each configuration in `signoff/`. Only a last line of SIGNOFF PASS is signed off. While rows stay open in `signoff/pending`, the last line is SIGNOFF OPEN. CI (`.ci/run`) installs what it uses and calls `make test`.

One bench at one corner runs with `signoff sim signoff/charm.toml BENCH --corner tt`.

## Open items

`signoff/pending` lists every row that still fails and every part not built yet, and `make test` prints it. Today that is the PSRR at DC at slow_cold, the model, the sequencer with its bench and flow, READY in the enable bench, the core's layout with its own configuration, and the planted faults for the model, the layout and the logic. The stretch row on VREF 3 sigma is missed (-3.68% against 1.5% at tt), and as a stretch row it gates nothing.
