# Sign-off run with the core extracted

Made by `signoff run signoff/charm.toml -j 8` at commit ebdd86b, on 8 cores. `charm_core` is simulated from its drawn and extracted layout in every row; the other blocks are simulated from their SPICE netlists, which is why signoff labels each row 'on the schematic'. The log below is as signoff printed it, and the table is its `spec/table.md`.

```
signoff 1.6c: charm (models, sky130); logs in build/signoff/charm
N/A   logic        no Liberty is given, and [[spec]] rows judge the model: an analog hard macro: its rows judge the transistors, and it has no timing arcs to characterise
N/A   reference    no Liberty is given, and [[spec]] rows judge the model: an analog hard macro: its rows judge the transistors, and it has no timing arcs to characterise
N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: an analog hard macro: its rows judge the transistors, and it has no timing arcs to characterise
N/A   rebuilt      no [[rebuilt]] view is listed
N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: an analog hard macro: its rows judge the transistors, and it has no timing arcs to characterise
PASS  lock         2 of 2 items passed, 0 s
OPEN  spec         20 of 27 items passed, 722 s
        fail model_vref: there is no [[bench]] named model yet [open: the model and its bench are not built yet]
        fail sequencer_bench: there is no [[bench]] named sequencer yet [open: the sequencer and its logic bench are not built yet; the bench must include a 50 ns OK dip (design review, READY falling late)]
        fail sequencer_reset: there is no [[bench]] named sequencer yet [open: the sequencer and its logic bench are not built yet]
        fail sequencer_setup_slack: there is no [[bench]] named flow yet [open: the sequencer's flow script is not built yet]
        fail sequencer_hold_slack: there is no [[bench]] named flow yet [open: the sequencer's flow script is not built yet]
        fail sequencer_route: there is no [[bench]] named flow yet [open: the sequencer's flow script is not built yet]
        fail brownout_ok_high: 5.7395 us (at most 1) at slow_cold; 3 values from 3.3472 to 5.7395, 3 outside [open: 5.74 us at slow_cold against 1 us (4.83 us at tt, 3.35 us at fast_hot), on the 100 us to 1 ms ramps and the dip to 2.2 V. Dips to 1.8 V or less drop OK within 0.4 us. The rest is the lockout comparator's delay, which three recorded attempts cut from 12.7 us but not to 1 us; a fast supply-drop path is needed (design notes)]
        note: vref_typical: the whole macro settled at typical alone; every corner has its own row
        note: charm_lvlup, charm_bias, charm_ea, charm_out, charm_uvlo and 1 more: simulated from the SPICE netlist, with no layout extracted
        note: stretch row psrr_100k, met on the schematic: 51.8625 dB (at least 25) at slow_cold; 3 values from 51.862 to 62.641
        note: charm_bias, charm_ea, charm_out: simulated from the SPICE netlist, with no layout extracted
        note: stretch row vref_3sigma, met on the schematic: -1.131899 % (at least -1.5, at most 1.5) at tt, 3sigma of 30 samples; 2 values from -1.1319 to 1.0124
        note: stretch row supply_disturbance, missed on the schematic: 9.96561 mV (at most 5) at slow_cold; 3 values from 4.5157 to 9.9656, 2 outside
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
N/A   goals        no [[goal]] has a bound
PASS  faults       1 of 1 items passed, 310 s
SIGNOFF OPEN charm (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF against its setting after wake-up, every setting | at least -1, at most 1 | 0.001 | % | tt | 0.0008 | 0.001 | met on the schematic |
| VREF against its setting after wake-up, every setting, untrimmed | at least -2, at most 2 | -0.6919 | % | fast_hot | -0.6919 | 0.001 | met on the schematic |
| VREF at the end of the window against the correct state, from power-down release, every setting | at most 1 | 0.0066 | % | slow_cold sample 1 | 0 | 0.0066 | met on the schematic |
| VREF at the end of the window against the correct state, from a 10 us supply ramp, every setting | at most 1 | 0.001 | % | slow_cold sample 7 | 0 | 0.001 | met on the schematic |
| power-down release to VREF within 1% of final, 10 pF load, every setting | at most 100 | 64.031 | us | slow_cold | 15.379 | 64.031 | met on the schematic |
| normal-state copy above the threshold | at least 50 | 166.28 | mV | fast_hot temp=-40 sample 6 | 166.28 | 453.79 | met on the schematic |
| threshold above the fault-state copy | at least 50 | 148.87 | mV | slow_cold temp=-40 sample 25 | 148.87 | 224.84 | met on the schematic |
| bias generator current after enable and after a supply ramp, against its operating point | at most 1 | 0.00010464 | % | fast_hot | 2.2205e-14 | 0.00010464 | met on the schematic |
| box method, -40 to 125 C, 1.2 V setting | at most 60 | 37.526 | ppm/C | slow_cold | 37.074 | 37.526 | met on the schematic |
| psrr_dc | at least 45 | 73.915 | dB | slow_cold | 73.915 | 96.278 | met on the schematic |
| design target | at least 25 | 51.862 | dB | slow_cold | 51.862 | 62.641 | met on the schematic (stretch) |
| error-amplifier loop | at least 50 | 65.339 | deg | fast_hot | 65.339 | 74.084 | met on the schematic |
| untrimmed, 1.2 V setting, mean and 3 sigma | at least -1.5, at most 1.5 | -1.1319 | % | tt, 3sigma of 30 samples | -1.1319 | 1.0124 | met on the schematic (stretch) |
| 200 mV, 10 MHz square wave on VDD with 1 ns edges | at most 5 | 9.9656 | mV | slow_cold | 4.5157 | 9.9656 | missed on the schematic (stretch) |
| supply_current | at most 50 | 32.893 | uA | tt | 32.893 | 32.893 | met on the schematic |
| powerdown_current | at most 0.5 | 0.010299 | uA | fast_hot | 0.010299 | 0.010299 | met on the schematic |
| model against transistors, VREF over -40 to 125 C | at most 2 |  | mV |  |  |  | not measured |
| sequencer_bench | at least 0, at most 0 |  |  |  |  |  | not measured |
| sequencer_reset | at least 0, at most 0 |  |  |  |  |  | not measured |
| sequencer_setup_slack | at least 0 |  | ns |  |  |  | not measured |
| sequencer_hold_slack | at least 0 |  | ns |  |  |  | not measured |
| sequencer_route | at least 0, at most 0 |  |  |  |  |  | not measured |
| EN to ENA and ENB, both edges, 0.1 pF of the next stage on each output | at most 1000 | 8.0138 | ns | slow_cold | 0.97925 | 8.0138 | met on the schematic |
| EN to ENA and ENB, both edges, where the VDDL-driven NMOS must overpower the VDD PMOS | at most 1000 | 5.8269 | ns | slow_cold vdd=3.6 | 1.6981 | 5.8269 | met on the schematic |
| OK edges after settling under the 200 mV, 10 MHz supply square wave; any dip clears READY | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| buffer trip above the comparator output with VM at the fault-state copy (design review, buffer clearance) | at least 300 | 608.75 | mV | fast_hot | 608.75 | 929.93 | met on the schematic |
| comparator output in the normal state above the buffer trip (design review, buffer clearance) | at least 300 | 1419.2 | mV | slow_cold | 1419.2 | 1682.9 | met on the schematic |
| lockout rising trip on a 1 mV/us VDD sweep, lockout and bias alone | at least 2.3, at most 2.55 | 2.5361 | V | tt sample 24 | 2.4226 | 2.5361 | met on the schematic |
| lockout rising less falling trip on the same sweep | at least 50 | 111.02 | mV | tt sample 8 | 111.02 | 118.38 | met on the schematic |
| longest time OK is high while VDD is below the lockout's falling trip, over ramps of 10 us to 10 ms and dips to 2.2, 1.8, 1.0 and 0 V of 2 and 50 us, nominal sample | at most 1 | 5.7395 | us | slow_cold | 3.3472 | 5.7395 | missed on the schematic |
