# Sign-off run with the rebuilt lockout

Made by `.ci/run` on a clean clone of commit 2a7991a with an empty HOME, on 8 cores, on 2026-12-25: `make test` ran pytest (274 passed), drew the core, compiled the sequencer, and ran `signoff run signoff/charm.toml -j 8` and `signoff run signoff/charm_core.toml -j 8`. The whole of `.ci/run` took 24 min 44 s (12:45:23 to 13:10:07 UTC, read from `date` before and after) and exited 0. `charm_core` is simulated from its drawn and extracted layout in every row of the macro; the other blocks are simulated from their SPICE netlists, which is why signoff labels each row 'on the schematic'. In `enable` and `ramp` the sequencer runs in Icarus through `d_cosim`, and in `brownout` as its gate netlist in XSPICE primitives. `signoff/pending` was empty. The lockout rows carry 30 samples at each of tt, slow_cold and fast_hot.

What `signoff run signoff/charm.toml -j 8` printed:

```
signoff 1.6c: charm (models, sky130); logs in build/signoff/charm
N/A   reference    no Liberty is given, and [[spec]] rows judge the model: an analog hard macro: its rows judge the transistors, and it has no timing arcs to characterise
N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: an analog hard macro: its rows judge the transistors, and it has no timing arcs to characterise
N/A   logic        no Liberty is given, and [[spec]] rows judge the model: an analog hard macro: its rows judge the transistors, and it has no timing arcs to characterise
N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: an analog hard macro: its rows judge the transistors, and it has no timing arcs to characterise
N/A   lock         there is no ../shared/lock, so nothing was compared
N/A   rebuilt      no [[rebuilt]] view is listed
PASS  spec         27 of 27 items passed, 1366 s
        note: vref_typical: the whole macro settled at typical alone; every corner has its own row
        note: charm_lvlup, charm_lvldn, charm_bias, charm_ea, charm_out and 1 more: simulated from the SPICE netlist, with no layout extracted
        note: startup_enable is 0 in every sample
        note: startup_ramp is 0 in every sample
        note: charm_lvlup, charm_bias, charm_ea, charm_out, charm_uvlo and 1 more: simulated from the SPICE netlist, with no layout extracted
        note: stretch row psrr_100k, met on the schematic: 52.1153 dB (at least 25) at slow_cold; 3 values from 52.115 to 65.685
        note: charm_bias, charm_ea, charm_out: simulated from the SPICE netlist, with no layout extracted
        note: stretch row vref_3sigma, met on the schematic: -1.131899 % (at least -1.5, at most 1.5) at tt, 3sigma of 30 samples; 2 values from -1.1319 to 1.0124
        note: stretch row supply_disturbance, missed on the schematic: 10.4082 mV (at most 5) at slow_cold; 3 values from 4.818 to 10.408, 2 outside
        note: supply_current: the specification gives it at typical, 3.3 V and 27 C
        note: powerdown_current: the specification gives it at the fast corner and 125 C
        note: model_vref: the specification gives the model's agreement at typical
        note: sequencer_bench: the logic bench runs once
        note: sequencer_reset: the logic bench runs once
        note: sequencer_setup_slack: the flow script times its own slow and fast corners
        note: sequencer_hold_slack: the flow script times its own slow and fast corners
        note: sequencer_route: the flow runs once
        note: charm_lvlup: simulated from the SPICE netlist, with no layout extracted
        note: lvlup_worst_supplies: the widest gap between the supplies: VDD 3.6 V against VDDL 1.62 V with slow devices at -40 C
        note: charm_bias, charm_uvlo: simulated from the SPICE netlist, with no layout extracted
        note: commands that simulate no corner: sequencer (logic simulation in Icarus, which has no process, supply or temperature), flow (the flow script times its own slow and fast Liberty corners)
        note: the project's own commands, whose figures are taken as printed: enable, ramp, model, sequencer, flow, brownout
N/A   goals        no [[goal]] has a bound
PASS  faults       3 of 3 items passed, 101 s
SIGNOFF PASS charm: 2 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals
```

Its table (`build/signoff/charm/spec/table.md`):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF against its setting after wake-up, every setting | at least -1, at most 1 | 0.001 | % | tt | 0.0008 | 0.001 | met on the schematic |
| VREF against its setting after wake-up, every setting, untrimmed | at least -2, at most 2 | -0.6919 | % | fast_hot | -0.6919 | 0.001 | met on the schematic |
| VREF at the end of the window against the correct state, from power-down release, every setting | at most 1 | 0 | % | tt sample 1 | 0 | 0 | met on the schematic |
| VREF at the end of the window against the correct state, from a 10 us supply ramp, every setting | at most 1 | 0 | % | tt sample 1 | 0 | 0 | met on the schematic |
| power-down release to VREF within 1% of final, 10 pF load, every setting | at most 100 | 63.07 | us | slow_cold | 15.046 | 63.07 | met on the schematic |
| normal-state copy above the threshold | at least 50 | 166.28 | mV | fast_hot temp=-40 sample 6 | 166.28 | 453.79 | met on the schematic |
| threshold above the fault-state copy | at least 50 | 148.87 | mV | slow_cold temp=-40 sample 25 | 148.87 | 224.84 | met on the schematic |
| bias generator current after enable and after a supply ramp, against its operating point | at most 1 | 0.00010464 | % | fast_hot | 2.2205e-14 | 0.00010464 | met on the schematic |
| box method, -40 to 125 C, 1.2 V setting | at most 60 | 37.526 | ppm/C | slow_cold | 37.074 | 37.526 | met on the schematic |
| psrr_dc | at least 45 | 73.915 | dB | slow_cold | 73.915 | 96.277 | met on the schematic |
| design target | at least 25 | 52.115 | dB | slow_cold | 52.115 | 65.685 | met on the schematic (stretch) |
| error-amplifier loop | at least 50 | 65.339 | deg | fast_hot | 65.339 | 74.084 | met on the schematic |
| untrimmed, 1.2 V setting, mean and 3 sigma | at least -1.5, at most 1.5 | -1.1319 | % | tt, 3sigma of 30 samples | -1.1319 | 1.0124 | met on the schematic (stretch) |
| 200 mV, 10 MHz square wave on VDD with 1 ns edges | at most 5 | 10.408 | mV | slow_cold | 4.818 | 10.408 | missed on the schematic (stretch) |
| supply_current | at most 50 | 39.894 | uA | tt | 39.894 | 39.894 | met on the schematic |
| powerdown_current | at most 0.5 | 0.010094 | uA | fast_hot | 0.010094 | 0.010094 | met on the schematic |
| model against transistors, VREF over -40 to 125 C | at most 2 | 0.0573 | mV | tt | 0.0573 | 0.0573 | met on the schematic |
| sequencer_bench | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met |
| sequencer_reset | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met |
| sequencer_setup_slack | at least 0 | 14.148 | ns | tt | 14.148 | 14.148 | met |
| sequencer_hold_slack | at least 0 | 0.205 | ns | tt | 0.205 | 0.205 | met |
| sequencer_route | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met |
| EN to ENA and ENB, both edges, 0.1 pF of the next stage on each output | at most 1000 | 8.0138 | ns | slow_cold | 0.97925 | 8.0138 | met on the schematic |
| EN to ENA and ENB, both edges, where the VDDL-driven NMOS must overpower the VDD PMOS | at most 1000 | 5.8269 | ns | slow_cold vdd=3.6 | 1.6981 | 5.8269 | met on the schematic |
| OK edges after settling under the 200 mV, 10 MHz supply square wave; any dip clears READY | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| buffer trip above the comparator output with VM at the fault-state copy (design review, buffer clearance) | at least 300 | 608.73 | mV | fast_hot | 608.73 | 929.94 | met on the schematic |
| comparator output in the normal state above the buffer trip (design review, buffer clearance) | at least 300 | 1419.2 | mV | slow_cold | 1419.2 | 1682.9 | met on the schematic |
| lockout rising trip on a 1 mV/us VDD sweep, lockout and bias alone | at least 2.3, at most 2.55 | 2.4948 | V | slow_cold sample 19 | 2.3576 | 2.4948 | met on the schematic |
| lockout rising less falling trip on the same sweep | at least 50 | 75.926 | mV | fast_hot sample 24 | 75.926 | 111.5 | met on the schematic |
| longest time OK is high while VDD is below the lockout's falling trip, over ramps of 10 us to 10 ms and dips to 2.2, 1.8, 1.0 and 0 V of 2 and 50 us, nominal sample | at most 1 | 0.3332 | us | slow_cold | 0.0361 | 0.3332 | met on the schematic |

What `signoff run signoff/charm_core.toml -j 8` printed:

```
signoff 1.6c: charm_core (analog, sky130); logs in build/signoff/charm_core
N/A   rebuilt      no [[rebuilt]] view is listed
N/A   lock         there is no ../shared/lock, so nothing was compared
N/A   lef          no block is handed over with a LEF
PASS  pex          1 of 1 items passed, 2 s
        note: wire resistance is extracted only where parasitics = "rc"
PASS  lvs          1 of 1 items passed, 2 s
PASS  spec         2 of 2 items passed, 3 s
        note: decks with kit devices that are in no layout: core (75)
        note: mismatch was not simulated
PASS  drc          1 of 1 items passed, 6 s
        note: density rules run only on cells with density = true
        note: antenna rules are not run
N/A   goals        no [[goal]] has a bound
PASS  faults       1 of 1 items passed, 3 s
figures: charm_core.area_um2=41534
SIGNOFF PASS charm_core: 5 passed; not applicable: lock, lef, rebuilt, goals
```
