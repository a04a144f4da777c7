# Sign-off run with the curvature-compensated mode

Made by `.ci/run` on a clean clone (`git clone /work/main /tmp/ci`) of commit e294209 with an empty HOME and CI=true, on 8 cores, on 2026-12-25 from 21:44:35 to 22:03:32 UTC (read from `date` before and after), under `/usr/bin/time -v`: 18 min 57 s of wall time and 137.3 CPU minutes (8083.8 s user and 153.3 s system), exit status 0. `make test` ran pytest (305 passed), drew the core, compiled the sequencer, and ran `signoff run signoff/charm.toml -j 8` and `signoff run signoff/charm_core.toml -j 8`. `charm_core` is simulated from its drawn and extracted layout in every row of the macro; the other blocks, `charm_curv` among them, from their SPICE netlists, which is why signoff labels each row 'on the schematic'. Every bench runs with CURV high, and `tc` also sweeps with CURV low. `signoff/pending` held one row, `tc_compensated_samples`, so the macro's last line is SIGNOFF OPEN. Every figure that the benches printed is in `runs/figures_e294209.txt`, written from this run's folder by `make figures-record`. A `signoff run signoff/charm.toml -j 8` of the working tree just before that commit, with the same circuit, benches and configuration and `signoff/pending` still empty, gave the same `values.csv` and `table.md`, line for line (19 min 48 s and 143.1 CPU minutes for that command alone, with other work on the machine).

What `make test` printed after pytest:

```
== open items (signoff/pending)
charm:spec:tc_compensated_samples  28.3 ppm/C worst (fast_hot sample 5) against 20; 7 of 30 samples over, 5.9 ppm/C least. One design attempt so far. The spread is the core's own PTAT-weight mismatch (the plain TC spreads as much, sigma about 7 ppm/C at tt), which a lift that depends only on temperature cannot take out; it needs a PTAT trim or about four times the mirror and R1 area (design notes, mismatch spreads the compensated TC).
== signoff run signoff/charm.toml
signoff 1.6c: charm (models, sky130); logs in build/signoff/charm
N/A   logic        no Liberty is given, and [[spec]] rows judge the model: an analog hard macro: its rows judge the transistors, and it has no timing arcs to characterise
N/A   reference    no Liberty is given, and [[spec]] rows judge the model: an analog hard macro: its rows judge the transistors, and it has no timing arcs to characterise
N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: an analog hard macro: its rows judge the transistors, and it has no timing arcs to characterise
N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: an analog hard macro: its rows judge the transistors, and it has no timing arcs to characterise
N/A   lock         there is no ../shared/lock, so nothing was compared
N/A   rebuilt      no [[rebuilt]] view is listed
OPEN  spec         37 of 38 items passed, 1023 s
        fail tc_compensated_samples: 28.309 ppm/C (at most 20) at fast_hot sample 5; 30 values from 5.8527 to 28.309, 7 outside [open: 28.3 ppm/C worst (fast_hot sample 5) against 20; 7 of 30 samples over, 5.9 ppm/C least. One design attempt so far. The spread is the core's own PTAT-weight mismatch (the plain TC spreads as much, sigma about 7 ppm/C at tt), which a lift that depends only on temperature cannot take out; it needs a PTAT trim or about four times the mirror and R1 area (design notes, mismatch spreads the compensated TC).]
        note: vref_typical: the whole macro settled at typical alone; every corner has its own row
        note: charm_lvlup, charm_lvldn, charm_bias, charm_ea, charm_out and 2 more: simulated from the SPICE netlist, with no layout extracted
        note: charm_lvlup, charm_bias, charm_ea, charm_out, charm_curv and 2 more: simulated from the SPICE netlist, with no layout extracted
        note: stretch row psrr_100k, met on the schematic: 51.7835 dB (at least 25) at slow_cold; 3 values from 51.783 to 68.457
        note: charm_bias, charm_ea, charm_out, charm_curv: simulated from the SPICE netlist, with no layout extracted
        note: stretch row vref_3sigma, met on the schematic: -1.02402 % (at least -1.5, at most 1.5) at tt, 3sigma of 30 samples; 2 values from -1.024 to 1.0163
        note: stretch row supply_disturbance, missed on the schematic: 10.1465 mV (at most 5) at slow_cold; 3 values from 4.7826 to 10.146, 2 outside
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
        note: sequencer_ready_fall: the flow script times its own slow and fast corners
        note: commands that simulate no corner: sequencer (logic simulation in Icarus, which has no process, supply or temperature), flow (the flow script times its own slow and fast Liberty corners)
        note: the project's own commands, whose figures are taken as printed: enable, ramp, model, sequencer, flow, brownout
N/A   goals        no [[goal]] has a bound
PASS  faults       3 of 3 items passed, 99 s
SIGNOFF OPEN charm (not signed off): 1 passed; open: spec; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals
== signoff run signoff/charm_core.toml
signoff 1.6c: charm_core (analog, sky130); logs in build/signoff/charm_core
N/A   rebuilt      no [[rebuilt]] view is listed
N/A   lef          no block is handed over with a LEF
N/A   lock         there is no ../shared/lock, so nothing was compared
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
figures: charm_core.area_um2=44950
SIGNOFF PASS charm_core: 5 passed; not applicable: lock, lef, rebuilt, goals
```

The macro's table (`build/signoff/charm/spec/table.md`):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF against its setting after wake-up, every setting | at least -1, at most 1 | -0.062 | % | tt | -0.062 | -0.0616 | met on the schematic |
| VREF against its setting after wake-up, every setting, untrimmed | at least -2, at most 2 | -0.1441 | % | fast_hot | -0.1441 | -0.0366 | met on the schematic |
| VREF at the end of the window against the correct state, from power-down release, every setting | at most 1 | 0.0036 | % | slow_cold sample 5 | 0 | 0.0036 | met on the schematic |
| VREF at the end of the window against the correct state, from a 10 us supply ramp, every setting | at most 1 | 0.0036 | % | slow_cold sample 5 | 0 | 0.0036 | met on the schematic |
| power-down release to VREF within 1% of final, 10 pF load, every setting | at most 100 | 63.19 | us | slow_cold | 13.602 | 63.19 | met on the schematic |
| normal-state copy above the threshold | at least 50 | 161.55 | mV | fast_hot temp=-40 sample 17 | 161.55 | 451.2 | met on the schematic |
| threshold above the fault-state copy | at least 50 | 142.2 | mV | slow_cold temp=-40 sample 29 | 142.2 | 217.02 | met on the schematic |
| bias generator current after enable and after a supply ramp, against its operating point | at most 1 | 0.00010464 | % | fast_hot | 2.2205e-14 | 0.00010464 | met on the schematic |
| box method, -40 to 125 C, 1.2 V setting | at most 60 | 7.2734 | ppm/C | slow_cold | 5.9559 | 7.2734 | met on the schematic |
| psrr_dc | at least 45 | 74.145 | dB | slow_cold | 74.145 | 88.092 | met on the schematic |
| design target | at least 25 | 51.783 | dB | slow_cold | 51.783 | 68.457 | met on the schematic (stretch) |
| error-amplifier loop | at least 50 | 65.184 | deg | fast_hot | 65.184 | 73.934 | met on the schematic |
| untrimmed, 1.2 V setting, mean and 3 sigma | at least -1.5, at most 1.5 | -1.024 | % | tt, 3sigma of 30 samples | -1.024 | 1.0163 | met on the schematic (stretch) |
| 200 mV, 10 MHz square wave on VDD with 1 ns edges | at most 5 | 10.146 | mV | slow_cold | 4.7826 | 10.146 | missed on the schematic (stretch) |
| supply_current | at most 50 | 40.751 | uA | tt | 40.751 | 40.751 | met on the schematic |
| powerdown_current | at most 0.5 | 0.011152 | uA | fast_hot | 0.011152 | 0.011152 | met on the schematic |
| model against transistors, VREF over -40 to 125 C | at most 2 | 0.0692 | mV | tt | 0.0692 | 0.0692 | met on the schematic |
| sequencer_bench | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met |
| sequencer_reset | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met |
| sequencer_setup_slack | at least 0 | 14.158 | ns | tt | 14.158 | 14.158 | met |
| sequencer_hold_slack | at least 0 | 0.194 | ns | tt | 0.194 | 0.194 | met |
| sequencer_route | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met |
| EN to ENA and ENB, both edges, 0.1 pF of the next stage on each output | at most 1000 | 8.3457 | ns | slow_cold | 0.97968 | 8.3457 | met on the schematic |
| EN to ENA and ENB, both edges, where the VDDL-driven NMOS must overpower the VDD PMOS | at most 1000 | 6.0504 | ns | slow_cold vdd=3.6 | 1.6987 | 6.0504 | met on the schematic |
| OK edges after settling under the 200 mV, 10 MHz supply square wave; any dip clears READY | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| buffer trip above the comparator output with VM at the fault-state copy (design review, buffer clearance) | at least 300 | 608.28 | mV | fast_hot | 608.28 | 929.77 | met on the schematic |
| comparator output in the normal state above the buffer trip (design review, buffer clearance) | at least 300 | 1415.6 | mV | slow_cold | 1415.6 | 1676.3 | met on the schematic |
| lockout rising trip on a 1 mV/us VDD sweep, lockout and bias alone | at least 2.3, at most 2.55 | 2.4948 | V | slow_cold sample 19 | 2.3576 | 2.4948 | met on the schematic |
| lockout rising less falling trip on the same sweep | at least 50 | 75.926 | mV | fast_hot sample 24 | 75.926 | 111.5 | met on the schematic |
| longest time OK is high while VDD is below the lockout's falling trip, over ramps of 10 us to 10 ms and dips to 2.2, 1.8, 1.0 and 0 V of 2 and 50 us, nominal sample | at most 1 | 0.3332 | us | slow_cold | 0.0361 | 0.3332 | met on the schematic |
| box method, -40 to 125 C, 1.2 V setting, CURV high, nominal sample | at most 10 | 7.2734 | ppm/C | slow_cold | 5.9559 | 7.2734 | met on the schematic |
| box method, -40 to 125 C, 1.2 V setting, CURV high, every mismatch sample | at most 20 | 28.309 | ppm/C | fast_hot sample 5 | 5.8527 | 28.309 | missed on the schematic |
| box method, -40 to 125 C, 1.2 V setting, CURV low | at most 60 | 55.019 | ppm/C | tt | 54.755 | 55.019 | met on the schematic |
| error-amplifier loop phase at 1 Hz, negative feedback at DC | at least -30, at most 30 | -14.964 | deg | tt | -14.964 | -6.5494 | met on the schematic |
| SEL changed while enabled, 1.2 to 0.4 V and back, straps through 1 kOhm with 10 ns edges, VREF to 1% of its new value | at most 25 | 21.307 | us | slow_cold | 8.2741 | 21.307 | met on the schematic |
| OK edges while SEL changes, enabled; READY does not cover a setting change | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| EN, OK or rst_n falling to READY falling, routed, worst of both corners, through the asynchronous clear | at most 10 | 3.809 | ns | tt | 3.809 | 3.809 | met |
| VDD and VDDL current 40 to 50 us after VDDL and EN fall to 0 V in 1 us from the enabled state, held to the power-down limit (design review, VDDL loss) | at most 0.5 | 0.010691 | uA | fast_hot | 0.00056789 | 0.010691 | met on the schematic |
| VDD and VDDL current 40 to 50 us after VDDL alone steps to 0 V in 1 ns from the enabled state, EN driven from VDDL through 1 kOhm | at most 0.5 | 0.010682 | uA | fast_hot | 0.00056098 | 0.010682 | met on the schematic |
| VDD and VDDL current 30 to 40 us after a 10 us VDD ramp from 0 V, with VDDL and EN at 0 V | at most 0.5 | 0.011027 | uA | fast_hot | 0.00045996 | 0.011027 | met on the schematic |
| lockout reference shunt loop, broken at the shunt gate, lockout and bias alone (design review, lockout loop) | at least 45 | 96.766 | deg | slow_cold | 96.766 | 100.83 | met on the schematic |
