# First-cut sign-off run

`.ci/run` on a clean clone of main (commit 3bb7a62), with an empty HOME, on 8 cores, 2026-12-24. It ran pytest (104 passed) and `signoff run signoff/charm.toml -j 8`. Wall time of the whole `.ci/run` was 9 min 35 s (73 min of CPU). Every block was simulated from its schematic. The clone has no locked files beside it, so the lock check was not applicable there, and it passed in the working checkout.

Last line: SIGNOFF OPEN (only rows listed in `signoff/pending` fail).

## Output of signoff run

```
signoff 1.6c: charm (models, sky130); logs in build/signoff/charm
N/A   reference    no Liberty is given, and [[spec]] rows judge the model: an analog hard macro: its rows judge the transistors, and it has no timing arcs to characterise
N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: an analog hard macro: its rows judge the transistors, and it has no timing arcs to characterise
N/A   lock         there is no ../shared/lock, so nothing was compared
N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: an analog hard macro: its rows judge the transistors, and it has no timing arcs to characterise
N/A   logic        no Liberty is given, and [[spec]] rows judge the model: an analog hard macro: its rows judge the transistors, and it has no timing arcs to characterise
N/A   rebuilt      no [[rebuilt]] view is listed
OPEN  spec         17 of 24 items passed, 418 s
        fail psrr_dc: 33.3666 dB (at least 45) at slow_cold; 3 values from 33.367 to 99.563, 1 outside [open: 33.4 dB at slow_cold (2.7 V, -40 C) against 45 dB; 99.6 dB at tt and met at fast_hot. The loop bench gives 96.5 dB of loop gain at slow_cold, so the supply reaches VREF by a path the loop does not correct; cause not found yet, left for the corner work]
        fail model_vref: there is no [[bench]] named model yet [open: the model and its bench are not built yet]
        fail sequencer_bench: there is no [[bench]] named sequencer yet [open: the sequencer and its logic bench are not built yet; the bench must include a 50 ns OK dip (design review, READY falling late)]
        fail sequencer_reset: there is no [[bench]] named sequencer yet [open: the sequencer and its logic bench are not built yet]
        fail sequencer_setup_slack: there is no [[bench]] named flow yet [open: the sequencer's flow script is not built yet]
        fail sequencer_hold_slack: there is no [[bench]] named flow yet [open: the sequencer's flow script is not built yet]
        fail sequencer_route: there is no [[bench]] named flow yet [open: the sequencer's flow script is not built yet]
        note: vref_typical: the whole macro settled at typical alone; every corner has its own row
        note: stretch row psrr_100k, met on the schematic: 37.6795 dB (at least 25) at slow_cold; 3 values from 37.679 to 55.761
        note: stretch row vref_3sigma, missed on the schematic: -3.678229 % (at least -1.5, at most 1.5) at tt, 3sigma of 30 samples; 2 values from -3.6782 to 3.2045, 2 outside
        note: stretch row supply_disturbance, met on the schematic: 1.72735 mV (at most 5) at slow_cold; 3 values from 0.91781 to 1.7273
        note: supply_current: the specification gives it at typical, 3.3 V and 27 C
        note: powerdown_current: the specification gives it at the fast corner and 125 C
        note: model_vref: the specification gives the model's agreement at typical
        note: sequencer_bench: the logic bench runs once
        note: sequencer_reset: the logic bench runs once
        note: sequencer_setup_slack: the flow script times its own slow and fast corners
        note: sequencer_hold_slack: the flow script times its own slow and fast corners
        note: sequencer_route: the flow runs once
        note: lvlup_worst_supplies: the widest gap between the supplies: VDD 3.6 V against VDDL 1.62 V with slow devices at -40 C
N/A   goals        no [[goal]] has a bound
PASS  faults       1 of 1 items passed, 153 s
SIGNOFF OPEN charm (not signed off): 1 passed; open: spec; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals
```

## Every row, passed ones too

Printed from the run's `build/signoff/charm/report.json` with
`python3 -c 'import json; [print(i["name"] + ":", i["status"] + ",", i["text"]) for i in json.load(open("build/signoff/charm/report.json"))["checks"]["spec"]["items"]]'`.

```
vref_typical: pass, 0.0015 % (at least -1, at most 1) at tt; 3 values from 0.0013 to 0.0015
vref_corners: pass, -1.0429 % (at least -2, at most 2) at slow_cold; 9 values from -1.0429 to 0.0015
startup_enable: pass, 0.0064 % (at most 1) at slow_cold sample 1; 43 values from 0 to 0.0064
startup_ramp: pass, 0.0057 % (at most 1) at slow_cold sample 1; 45 values from 0 to 0.0057
wakeup: pass, 72.7977 us (at most 100) at slow_cold; 9 values from 17.973 to 72.798
margin_normal: pass, 144.3816 mV (at least 50) at fast_hot temp=-40 sample 5; 180 values from 144.38 to 470.1
margin_fault: pass, 135.316 mV (at least 50) at slow_cold temp=-40 sample 12; 180 values from 135.32 to 228.26
bias_startup: pass, 8.62567e-05 % (at most 1) at tt; 3 values from 5.2318e-05 to 8.6257e-05
tc: pass, 36.4199 ppm/C (at most 60) at tt; 3 values from 24.187 to 36.42
psrr_dc: fail, 33.3666 dB (at least 45) at slow_cold; 3 values from 33.367 to 99.563, 1 outside
phase_margin: pass, 62.2931 deg (at least 50) at fast_hot; 3 values from 62.293 to 67.366
supply_current: pass, 25.4526 uA (at most 50) at tt
powerdown_current: pass, 0.00963534 uA (at most 0.5) at fast_hot
model_vref: fail, there is no [[bench]] named model yet
sequencer_bench: fail, there is no [[bench]] named sequencer yet
sequencer_reset: fail, there is no [[bench]] named sequencer yet
sequencer_setup_slack: fail, there is no [[bench]] named flow yet
sequencer_hold_slack: fail, there is no [[bench]] named flow yet
sequencer_route: fail, there is no [[bench]] named flow yet
lvlup_delay: pass, 8.01382 ns (at most 1000) at slow_cold; 12 values from 0.97925 to 8.0138
lvlup_worst_supplies: pass, 5.8269 ns (at most 1000) at slow_cold vdd=3.6; 4 values from 1.6981 to 5.8269
ripple_ok_edges: pass, 0 (at least 0, at most 0) at tt; 3 values from 0 to 0
buffer_low_clearance: pass, 576.0595 mV (at least 300) at fast_hot; 3 values from 576.06 to 894.75
buffer_high_clearance: pass, 1459.233 mV (at least 300) at slow_cold; 3 values from 1459.2 to 1729
```
