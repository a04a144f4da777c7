# Clean-clone CI times

## The runs at e9321a7 and 2ab90fa, on a slower machine

Made by `.ci/run` on clean clones (`git clone /work/main`) with an empty HOME, on 8 cores (AMD EPYC), on 2026-12-26, with nothing else of the project's running on the machine, under `/usr/bin/time -v bash .ci/run`. Both commits change the README and the datasheet only, so every bench ran the circuit, benches and configuration of e294209.

| commit | CI | wall time | CPU minutes (user, system) | spec rows | planted faults | exit status |
|---|---|---|---|---|---|---|
| e9321a7 | unset | 31 min 20 s | 226.4 (13349.0 s, 235.8 s) | 37 of 38 in 1691 s | 3 of 3 in 159 s | 0 |
| 2ab90fa | `CI=true` | 31 min 16 s | 228.1 (13452.4 s, 236.6 s) | 37 of 38 in 1714 s | 3 of 3 in 137 s | 0 |

In both, pytest passed 305 cases, `signoff/charm.toml` ended SIGNOFF OPEN with the one failing row in `signoff/pending` (`tc_compensated_samples`), and `signoff/charm_core.toml` ended SIGNOFF PASS. `python3 -m charm.figures` on each run's `build/signoff/charm` gave every figure of `runs/figures_e294209.txt`, line for line, below its header.

Both runs are over the plan's 30 minutes of wall time and 180 CPU minutes, where the same work took 18 min 57 s and 137.3 CPU minutes at e294209. The spec rows took 1.65 to 1.68 times as long as at e294209 and the planted faults 1.4 to 1.6 times, with the same figures, so this machine is slower for each core; that was inferred from these ratios and not measured on its own. At 228 CPU minutes a 2-core machine would need about 114 minutes at full use, just inside CI's 120. Nothing was cut to bring it back under the budget.

## The run at e294209

Made by `.ci/run` on a clean clone of commit e294209 (the curvature-compensated mode and the review repairs) with an empty HOME and CI=true, on 8 cores, on 2026-12-25 from 21:44:35 to 22:03:32 UTC, with nothing else of the project's running on the machine, under `/usr/bin/time -v bash .ci/run`. It exited 0 in 18 min 57 s of wall time and took 137.3 CPU minutes (8083.8 s user, 153.3 s system), against the plan's 180. pytest: 305 passed. `signoff/charm.toml`: SIGNOFF OPEN, spec rows 37 of 38 in 1023 s with the one failing row in `signoff/pending`, planted faults 3 of 3 in 99 s. `signoff/charm_core.toml`: SIGNOFF PASS. Its output is in `runs/signoff_curvature.md`.

The same was run on a clean clone of commit e6db3bc (the records and documents of e294209, no change to the circuit, benches or configuration) from 22:21:11 to 22:39:29 UTC: exit status 0 in 18 min 18 s and 131.9 CPU minutes (7768.9 s user, 148.1 s system), pytest 305 passed, spec rows 37 of 38 in 987 s with the same open row, planted faults 3 of 3 in 98 s, `signoff/charm_core.toml` SIGNOFF PASS. Its `values.csv` is the same as that of the run at e294209, line for line.

After the review commit e09a4b6 (the `tc` post script reads each sweep once; an unused constant and a blank line removed from the model), the same was run on a clean clone of e09a4b6 from 22:42:34 to 23:00:41 UTC: exit status 0 in 18 min 7 s and 130.5 CPU minutes (7683.5 s user, 145.7 s system), pytest 305 passed, spec rows 37 of 38 in 971 s with the same open row, planted faults 3 of 3 in 101 s, `signoff/charm_core.toml` SIGNOFF PASS, and a `values.csv` the same as at e294209, line for line.

The run adds the `vddl_loss`, `uvlo_loop` and `sel_change` benches, ten samples a corner of `tc` with two sweeps each, and the curvature block in every whole-macro transient. It takes less CPU than the built macro's 157.5 minutes because `enable` and `ramp` now run with a 100 ns step (20 ns before) and `margins` with 100 ns (50 ns before), which the design notes describe. One `enable` run at tt, three settings, nominal sample, took 97.8 s of CPU at b3e727f, and 79 s with the curvature block and the new step, each timed with `/usr/bin/time` around its own `signoff sim`.

## The run at 2a7991a

Made by `.ci/run` on a clean clone (`git clone /work/main /tmp/ci`) of commit 2a7991a with an empty HOME, on 8 cores, on 2026-12-25, with nothing else running on the machine. The whole of `.ci/run` took 24 min 44 s (12:45:23 to 13:10:07 UTC, read from `date` before and after), and it exited 0. The last line is SIGNOFF PASS for both configurations. The macro's spec rows took 1366 s and its three planted faults 101 s.

The span of each bench's run folders in this run, first to last file written, from the start of the first (`enable`), with benches running side by side under `-j 8`:

| bench | starts at | ends at | span |
|---|---|---|---|
| enable | 0 s | 534 s | 533 s |
| ramp | 431 s | 849 s | 418 s |
| margins | 746 s | 1221 s | 475 s |
| bias | 1156 s | 1181 s | 25 s |
| tc | 1165 s | 1189 s | 24 s |
| psrr | 1167 s | 1170 s | 3 s |
| loop | 1170 s | 1173 s | 3 s |
| dc | 1172 s | 1185 s | 13 s |
| current | 1184 s | 1207 s | 22 s |
| ripple | 1184 s | 1225 s | 41 s |
| model | 1186 s | 1285 s | 99 s |
| flow | 1188 s | 1250 s | 62 s |
| sequencer | 1188 s | 1188 s | 0 s |
| lvlup | 1189 s | 1192 s | 3 s |
| uvlo | 1207 s | 1257 s | 50 s |
| brownout | 1254 s | 1364 s | 110 s |

The three transient benches with mismatch samples, `enable`, `ramp` and `margins`, run one after the other and take 1221 s of the 1366 s; the other benches fill the last two and a half minutes.

## The run at d8cbedd

Made the same way on a clean clone of commit d8cbedd, whose circuit, benches and sign-off configuration are those of 2a7991a (the commits between change records and documentation only), on 2026-12-25 from 16:19:04 UTC, with nothing else running on the machine. `.ci/run` exited 0 in 28 min 52 s (read from `time`). pytest: 274 passed. `signoff/charm.toml`: SIGNOFF PASS, spec rows 27 of 27 in 1626 s, planted faults 3 of 3 in 87 s. `signoff/charm_core.toml`: SIGNOFF PASS. Its `spec/table.md` has the same 31 lines, figure for figure, as the table in `runs/signoff_lockout.md` (compared line by line by a short script). Each bench's span was not taken for this run, and why its spec rows took 260 s longer than at 2a7991a was not analysed.

## Earlier clean-clone runs of the same design

Three earlier clean-clone runs were made by a session whose commits did not land: it was cut off while its hand-in was checked, and its work was recovered as uncommitted changes and committed again as 2a7991a (design) and the documentation commits after it. Their commits, 920ff5f, 8c6fff8 and fb5f7ef, are not in this repository. Their times were written down in that session:

| commit (not in this repository) | `.ci/run` | macro spec rows | macro faults |
|---|---|---|---|
| 920ff5f | 23 min 31 s | 1304 s | 93 s |
| 8c6fff8 | 29 min 40 s | 1659 s | 102 s |
| fb5f7ef | 33 min 2 s | 1837 s | 122 s |

At 920ff5f the lockout rows named no corners and ran 30 samples at tt only; from 8c6fff8 on they ran 30 samples at each of three corners, as at 2a7991a. The run at 2a7991a gives the same figure for every row as the runs of that session and the same brown-out notes (below) as the run at fb5f7ef, in 24 min 44 s against 33 min 2 s there. The spread of these times on the same benches was not analysed; the fb5f7ef run had per-bench spans of 678 s for `margins`, 632 s for `enable` and 564 s for `ramp`, against 475, 533 and 418 s here.

## The output of `make test` at 2a7991a

pytest: 274 passed.

```
== open items (signoff/pending)
== signoff run signoff/charm.toml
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
== signoff run signoff/charm_core.toml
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

## Per-event notes of the `brownout` bench in this run

The notes that the `brownout` command printed for each event, copied from `build/signoff/charm/spec/brownout/CORNER/command.log` of this run at 2a7991a (nominal sample, core extracted, sequencer as gates). signoff's row judges the longest OK time of each corner. No row bounds the READY times; the bench's own rule fails an event where READY is still high three clock cycles (3 us) after OK fell.

tt:

```
note: ramp_10us: OK high for 0.000 us and READY for 0.105 us below the trip, VREF back within +0.005%
note: ramp_100us: OK high for 0.000 us and READY for 0.000 us below the trip, VREF back within +0.007%
note: ramp_1ms: OK high for 0.000 us and READY for 0.287 us below the trip, VREF back within +0.003%
note: ramp_10ms: OK high for 0.001 us and READY for 0.862 us below the trip, VREF back within +0.000%
note: dip_2v2_2us: OK high for 0.026 us and READY for 0.915 us below the trip, VREF back within +0.003%
note: dip_2v2_50us: OK high for 0.026 us and READY for 0.915 us below the trip, VREF back within +0.003%
note: dip_1v8_2us: OK high for 0.034 us and READY for 0.938 us below the trip, VREF back within +0.003%
note: dip_1v8_50us: OK high for 0.034 us and READY for 0.938 us below the trip, VREF back within +0.003%
note: dip_1v0_2us: OK high for 0.053 us and READY for 0.960 us below the trip, VREF back within +0.003%
note: dip_1v0_50us: OK high for 0.053 us and READY for 0.960 us below the trip, VREF back within +0.003%
note: dip_0v0_2us: OK high for 0.055 us and READY for 0.973 us below the trip, VREF back within +0.003%
note: dip_0v0_50us: OK high for 0.055 us and READY for 0.973 us below the trip, VREF back within +0.002%
```

slow_cold:

```
note: ramp_10us: OK high for 0.000 us and READY for 0.687 us below the trip, VREF back within +0.003%
note: ramp_100us: OK high for 0.000 us and READY for 0.000 us below the trip, VREF back within +0.008%
note: ramp_1ms: OK high for 0.000 us and READY for 0.474 us below the trip, VREF back within +0.007%
note: ramp_10ms: OK high for 0.000 us and READY for 0.726 us below the trip, VREF back within +0.002%
note: dip_2v2_2us: OK high for 0.062 us and READY for 0.931 us below the trip, VREF back within +0.002%
note: dip_2v2_50us: OK high for 0.062 us and READY for 0.931 us below the trip, VREF back within +0.002%
note: dip_1v8_2us: OK high for 0.067 us and READY for 0.962 us below the trip, VREF back within +0.002%
note: dip_1v8_50us: OK high for 0.067 us and READY for 0.962 us below the trip, VREF back within +0.002%
note: dip_1v0_2us: OK high for 0.333 us and READY for 0.981 us below the trip, VREF back within +0.002%
note: dip_1v0_50us: OK high for 0.333 us and READY for 0.981 us below the trip, VREF back within +0.002%
note: dip_0v0_2us: OK high for 0.105 us and READY for 0.989 us below the trip, VREF back within +0.002%
note: dip_0v0_50us: OK high for 0.105 us and READY for 0.989 us below the trip, VREF back within +0.002%
```

fast_hot:

```
note: ramp_10us: OK high for 0.000 us and READY for 0.000 us below the trip, VREF back within +0.005%
note: ramp_100us: OK high for 0.000 us and READY for 0.000 us below the trip, VREF back within +0.008%
note: ramp_1ms: OK high for 0.000 us and READY for 0.180 us below the trip, VREF back within +0.003%
note: ramp_10ms: OK high for 0.001 us and READY for 0.793 us below the trip, VREF back within +0.000%
note: dip_2v2_2us: OK high for 0.012 us and READY for 0.911 us below the trip, VREF back within +0.003%
note: dip_2v2_50us: OK high for 0.012 us and READY for 0.911 us below the trip, VREF back within +0.004%
note: dip_1v8_2us: OK high for 0.018 us and READY for 0.931 us below the trip, VREF back within +0.003%
note: dip_1v8_50us: OK high for 0.018 us and READY for 0.931 us below the trip, VREF back within +0.002%
note: dip_1v0_2us: OK high for 0.025 us and READY for 0.953 us below the trip, VREF back within +0.002%
note: dip_1v0_50us: OK high for 0.025 us and READY for 0.953 us below the trip, VREF back within +0.002%
note: dip_0v0_2us: OK high for 0.036 us and READY for 0.967 us below the trip, VREF back within +0.002%
note: dip_0v0_50us: OK high for 0.036 us and READY for 0.967 us below the trip, VREF back within +0.003%
```
