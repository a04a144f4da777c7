Design review findings
======================

The plan was reviewed twice by reading only, which gave findings DR1 to DR8 and two more cases (S1 and S2). The first-cut circuit was then reviewed with simulations (DR9 to DR15), and the plan revised for it was read once more (DR16 to DR20). The built macro was reviewed with simulations again (DR21 to DR29), and the plan's steps beyond the specification by reading (CR1 to CR5). The table keeps, for each finding, the failing case as found, its severity, the fix that went into the plan or the circuit, and the bench or run that covers it now. Figures for DR1 to DR8, S1 and S2 are from the first cut's schematic ``signoff run signoff/charm.toml`` in ``runs/signoff_first_cut.md``. Figures for DR9 to DR20 are from ``signoff run signoff/charm.toml`` at commit ebdd86b with ``charm_core`` extracted from its layout (``runs/signoff_extracted.md``), unless another run is named. Figures for DR21 onwards are from the clean-clone run at commit e294209 (``runs/signoff_curvature.md``, every bench figure in ``runs/figures_e294209.txt``), with the core extracted, unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With EN low the comparator reads "fault", so the injector would source microamps in power-down at fast and hot, far over the 0.5 uA limit.
     - serious
     - A series switch opened by ENA in the injector path (``xis`` above ``xij`` in ``charm_core``).
     - ``current`` at fast_hot: 0.0112 uA in power-down, the whole macro with the injector's switch open (``ipd_ua``, ``powerdown_current``, commit e294209). The bench no longer prints the injector's own current, so the figure covers the switch only through the macro's total.
   * - DR2
     - The comparator's output swings only up to VCMP plus one VSG, so a plain inverter on VDD could not read it at fast and hot.
     - serious
     - A ratioed inverter buffer tripping near VTN + 0.1 V, with 0.3 V of clearance on each side.
     - ``margins`` prints both comparator levels and the buffer trip at every corner. The rows ``buffer_low_clearance`` (576 mV worst, fast_hot) and ``buffer_high_clearance`` (1459 mV worst, slow_cold) hold the 0.3 V. ``enable`` runs at fast_hot.
   * - DR3
     - With R4 equal to R2 every setting reads 2 to 4% high at typical.
     - serious
     - R2/R1 set to 9.8 from a ``tc`` sweep, then R4 set in whole units for 1.2 V.
     - ``enable`` (VREF error 0.0015% at tt, -1.04% worst over corners) and ``tc`` (36.4 ppm/C worst).
   * - DR4
     - Miller compensation to ground couples supply ripple into the mirrors. Under the 10 MHz square wave VM could fall through VCMP and OK toggle.
     - serious
     - Compensation from the mirror gates to VDD, cascode bias referred to VDD, and VM filtered by RM with a MIM capacitor (about 1.2 us).
     - ``psrr``: 100 kHz is met (37.7 dB worst), but DC missed at slow_cold in the first cut (33.4 dB against 45 dB), until DR10 was fixed. ``ripple``: 1.73 mV peak and no OK edge at any corner. ``loop``: 62.3 degrees worst. With the core extracted (DR9 onwards), the DC PSRR is 73.9 dB and the ripple peak 9.97 mV at slow_cold, so the stretch row on the disturbance is now missed, while OK still has no edge.
   * - DR5
     - The EA offset alone would use the 1.5% budget for 3 sigma at gain 11.
     - serious
     - Budget split at gain 11, large EA input pair, 80 dB EA gain.
     - ``dc`` with 30 samples at tt: 3 sigma reached -3.68% in the first cut. After DR9 it is -1.13%, inside the 1.5% stretch row. The EA's own share is 0.29% sigma against its 0.25% budget (``runs/mismatch_groups.md``, schematic), see DR9.
   * - DR6
     - OK passes a two-flop synchroniser, so READY falls late and a short OK dip can be missed.
     - minor
     - An asynchronous clear ahead of the synchroniser, READY falling within three cycles.
     - ``runs/signoff_sequenced.md``, ``sequencer_bench`` (``rtl/charm_seq_tb.sv``): a 50 ns and a 5 ns OK dip, EN toggling and a dip during the count, with READY checked in every cycle, 0 failures. The planted fault that leaves OK out of the clear gives 273 failures. In ``enable`` and ``ramp`` READY rises once, 66 cycles after OK and after VREF is within 1%, at every corner and sample, and in ``brownout`` it falls within a cycle of OK.
   * - DR7
     - The fault margin also shrinks when hot, so sizing VCMP from -40 C alone does not cover 125 C.
     - minor
     - VCMP sized with both margins at both temperature ends.
     - ``margins`` rows at -40 and 125 C with 30 samples a corner: 144 mV normal and 135 mV fault margin at worst.
   * - DR8
     - The CPU budget closes only if one start-up transient stays under 20 s.
     - minor
     - Time the first ``enable`` bench and the whole run.
     - ``make wakeup`` ran the three settings of ``enable`` at tt in 20 s of wall time, about 7 s a transient. The whole of CI, pytest and ``signoff run`` with its planted fault, took 9 min 35 s on 8 cores (``runs/signoff_first_cut.md``). With the core extracted from its layout, the lockout and the brown-out bench, ``.ci/run`` on a clean clone took 18 min 53 s on 8 cores at commit 80a4427 (spec rows 795 s, planted fault 321 s, the core's own configuration under a minute). With the sequencer in the transistor benches, the model and the flow, it took 21 min 16 s at commit d3f1521 (spec rows 1165 s, three planted faults 95 s, ``runs/signoff_sequenced.md``). The sequenced ``enable`` and ``ramp`` windows run to 160 us, against 102 us before, so that READY rises inside them, and the driven clock nearly doubles their time steps (15,500 against about 8,400 for the 1.2 V wake-up at tt). With the rebuilt lockout and its trip rows at three corners it took 24 min 44 s at commit 2a7991a (spec rows 1366 s, three planted faults 101 s, ``runs/signoff_lockout.md``), inside the plan's 30 minutes, and 28 min 52 s at commit d8cbedd with the same circuit and the same figure in every row (spec rows 1626 s, three planted faults 87 s). Three earlier clean-clone runs of the same design, at commits of a session that did not land, took 23 min 31 s to 33 min 2 s (``runs/ci_time.md``); that spread was not analysed.
   * - S1
     - The EN level shifter is never run at VDD 3.6 V with VDDL 1.62 V, slow and cold, where its VDDL-driven NMOS must overpower a PMOS with much more overdrive.
     - serious
     - The shifter was run there and needed no change. The point is kept as the row ``lvlup_worst_supplies``.
     - ``lvlup`` at slow_cold and 3.6 V: 5.8 ns. The kit's slow NMOS, fast PMOS models at -40 C: 4.6 ns (``runs/lvlup_crossings.md``).
   * - S2
     - No figure fails when OK or READY is wrong in the transistor runs, and the ripple bench reports only the VREF peak.
     - serious
     - The settling script scores a start as failed unless OK rises once, never falls and is high at the end. ``ripple`` counts OK edges under the square wave, judged by the gating row ``ripple_ok_edges``.
     - ``enable`` and ``ramp`` (start-up rows), ``ripple`` (0 edges at every corner). Since the sequencer was added, the same start-up rows fail a start unless READY rises once, after VREF is within 1% of its final value, and stays high, and ``brownout`` fails an event unless READY falls within three clock cycles of OK (``runs/signoff_lockout.md``).
   * - DR9
     - The X and Y mirror legs give 0.95% and the OUT leg 0.62% of the 1.13% sigma at VREF (tt, 30 samples), against a budget that left X and Y out.
     - serious
     - About 0.5 V of ``res_high_po`` degeneration under every mirror unit with three times the gate area, and the VDD-referred cascode bias from a replica leg.
     - ``runs/mismatch_groups.md`` (``make mismatch-groups``, commit 2a7991a, schematic, tt, 30 seeds a group): X and Y legs 0.162% from degeneration and 0.122% from the units (0.20% together, on budget), OUT leg 0.11% (budget 0.15%), the whole EA 0.29% against its 0.25% budget, 0.339% with every group at once. The two EA changes that were tried are in the design notes, and neither holds the EA budget. ``dc``: ``vref_3sigma`` -1.13% at tt, met as a stretch row.
   * - DR10
     - Impact ionisation in the l = 2 um mirror cascodes cuts the DC PSRR to 33.4 dB at slow_cold and makes VREF 1% low there.
     - serious
     - Cascodes at l = 4 um, cascode-bias diode at l = 6 um.
     - ``psrr``: ``psrr_dc`` 73.9 dB worst (slow_cold), 91.4 dB at tt and 96.3 dB at fast_hot; its pending row is removed. ``vref_corners`` -0.69% worst (fast_hot). Crossings (``runs/crossings.md``, schematic): 65.7 dB worst (sf_hot).
   * - DR11
     - At fast_hot the EA output cascode ``xpcb`` has 26 mV across it and the loop gain falls to 62.5 dB.
     - serious
     - EA loads two stacked w = 12, l = 20 devices a side, compensation capacitor 45 by 45 um.
     - ``runs/headroom.md`` (``make headroom``, schematic): least margin 238 mV at fast_hot (``xpca``) and 165 mV at slow_cold at 2.7 V. ``loop`` prints the gain beside the phase margin: 85.8 dB at tt and 87.0 dB at fast_hot, but 75.5 dB at slow_cold, where the degenerated mirror's lower gm costs loop gain. So the 80 dB is not held at slow_cold, no row judges it, and its DC cost is inside ``vref_corners``. Phase margin 65.3 degrees worst (fast_hot).
   * - DR12
     - OK reads high with the core off near VDD 1 V at slow_cold, rises long before VREF is within 1% at tt, and stays high through a dip to 1 V.
     - serious
     - The lockout ``charm_uvlo`` (bandgap comparator with hysteresis, filtered on rising) gates OK in ``charm_lvldn``, whose VDD-side AND is read only above a level detector at 1.9 to 2.2 V with an always-on weak pull-up on VDDL.
     - ``runs/signoff_lockout.md`` (commit 2a7991a): ``uvlo`` rows, rising trip 2.36 to 2.49 V and hysteresis 76 mV or more over 30 samples at each corner. ``brownout`` at the three corners: OK is high for at most 0.33 us below the falling trip (slow_cold, the dip to 1 V, where OK falls through the level detector) and at most 0.07 us on every ramp and on the dip to 2.2 V, against 1 us; READY follows within 0.99 us. The first lockout, which compared two branch currents off a loaded divider, left OK high for up to 5.65 us (``runs/signoff_sequenced.md``); five attempts on it and the sixth design, a divider against a bandgap of the lockout's own, are in the design notes. ``ripple_ok_edges``: 0 at every corner. ``runs/brownout_campaign.md`` (30 samples a corner, the 1 ms ramp and the 2 us dip to 0 V) is described in the README.
   * - DR13
     - The fault copy used a fixed R2/R1 ratio, so a sample's own resistor mismatch never entered it.
     - minor
     - ``margins`` takes both currents of the ratio from the same sample, by forcing X through the X port with the macro powered down.
     - ``margins`` rows: normal margin 166 mV and fault margin 149 mV worst over 30 samples a corner at both temperature ends. ``runs/weak_state_probe.md`` (``make weak-state``, schematic): in an offset-held weak state VM is 251 mV or more under the bound at every corner.
   * - DR14
     - ``loop`` printed without checking the state, ``current`` left out the VDDL share, and ``settle`` dropped a failing wake-up figure.
     - minor
     - Each bench checks its state and prints a failing figure when the state is wrong.
     - The benches themselves, with their pytest cases (``tests/test_settle.py`` and the others). ``current`` counts VDDL: 39.9 uA at tt (``runs/signoff_lockout.md``).
   * - DR15
     - The 1.2 V setting overshoots by about 14% at tt in the wake-up plot.
     - minor
     - A 50 by 50 um MIM capacitor on IOUT at the top of the output string.
     - ``enable`` prints ``overshoot_pct`` for each setting: at tt 16.7%, 8.9% and 1.5% for the 0.4, 0.8 and 1.2 V settings, and 18.0%, 12.3% and 6.5% at slow_cold. No row judges it, and the README gives it.
   * - DR16
     - Neither degeneration nor a low gm/Id alone fits the mirror's headroom at 2.7 V, slow_cold.
     - serious
     - Both levers combined, as in DR9.
     - ``runs/headroom.md``: every mirror and cascode device keeps 165 mV or more above its saturation edge at 2.7 V on slow_cold. Crossings: 152 mV least (sf_cold).
   * - DR17
     - A VBE-derived lockout threshold spreads from 1.56 to 3.0 V over temperature.
     - serious
     - First a comparator of two pnp branches off a VDD divider, then (sixth lockout design) an unloaded VDD divider against a tap of a bandgap shunt loop of the lockout's own, whose D is 1.212 to 1.223 V from -40 to 125 C at the three corners.
     - ``uvlo_rise`` with 30 samples at every corner: 2.36 to 2.49 V, 55 mV inside the top of the window and 58 mV inside the bottom at the worst samples (``runs/signoff_lockout.md``). Crossings (``runs/crossings.md``, schematic, commit 2a7991a): 2.41 to 2.44 V at the nominal sample, hysteresis 77 mV or more.
   * - DR18
     - The lockout would draw about 2 uA in power-down.
     - serious
     - A head switch opened by ENB on the divider, the comparator and its load fed from the bias that ENA gates, and ENB holding the filter and the second stage low.
     - ``powerdown_current`` 0.0101 uA at fast_hot with the rebuilt lockout (``runs/signoff_lockout.md``). A floating second stage in power-down, found by one ``margins`` sample, is in the design notes.
   * - DR19
     - A 1 us filter would leave OK high for about 1.6 us below the falling trip on a dip to 2.2 V.
     - serious
     - The filter acts on rising only. It charges from a copy of the comparator's load current and discharges through a wide NMOS.
     - ``brownout``: OK is high for at most 0.07 us below the falling trip on the dip to 2.2 V (DR12, ``runs/signoff_lockout.md``). ``ripple_ok_edges``: 0 at every corner; the highest falling trip over the samples is 2.40 V.
   * - DR20
     - Whole-macro slow ramps at the ``enable`` step would add about 66 CPU minutes.
     - serious
     - Trip points from the short ``uvlo`` bench with samples. ``brownout`` runs at the nominal sample with 2000 steps an event, and the many-sample ramps are the ``brownout-campaign`` make target. With the sequencer added, ``brownout`` runs it as gates on an event-driven clock, because a driven analog clock would cost over half an hour a corner on the 10 ms ramp (design notes).
     - ``runs/signoff_extracted.md``: the spec rows took 722 s and the planted fault 310 s on 8 cores before the sequencer. ``brownout`` with the sequencer took 2 min 13 s at tt on one core. The CI time is in DR8 and the README.
   * - DR21
     - With the macro enabled, VDDL and EN falling to 0 V leave ENA at VDD and the macro drawing 39.6 uA at tt and up to 60 uA at fast_hot.
     - serious
     - An always-on stack of eight long PMOS pulls the level-up's latch toward power-down, and only the VDDL-driven input holds it enabled (design notes).
     - ``vddl_loss`` at three corners, three events from the enabled operating point, each judged against 0.5 uA: ``vddl_off_current`` 0.0107 uA, ``vddl_step_current`` 0.0107 uA and ``no_vddl_current`` 0.0110 uA worst (fast_hot). The level-up as it was failed the first two events at every corner (39.6 uA at tt), in a scratch configuration.
   * - DR22
     - The lockout's bandgap shunt loop has no stability check, and its first form oscillated.
     - serious
     - ``bench/uvlo_loop.sp`` opens the loop at the shunt gate in a copy of the block that ``ip/gen_charm_uvlo.py`` types out, and checks that the copy holds the block's operating point and that the loop phase at 1 Hz is within 30 degrees of zero.
     - ``uvlo_loop_pm``: 96.8 degrees worst (slow_cold), loop gain 33.7 to 47.7 dB at 1 Hz. No change to the lockout was needed.
   * - DR23
     - ``count`` and ``ready`` sample a flop that OK, EN or ``rst_n`` clears asynchronously, and the constraints time that path as synchronous.
     - serious
     - The synchroniser's last flop clears ``count`` and ``ready`` asynchronously, so READY falls within gate delays, and the clears' release is timed as recovery and removal. The reset synchroniser was folded into the OK synchroniser.
     - ``sequencer_bench``: READY low 2 ns after every fall of OK, EN and ``rst_n``, dips of 5 and 50 ns at eleven clock phases, 0 failures; the planted fault gives failures again (``faults``, 3 of 3). ``flow``: setup 14.16 ns, hold 0.194 ns, and ``sequencer_ready_fall`` 3.81 ns. ``brownout``: READY high at most 0.39 us below the falling trip, against 0.989 us before.
   * - DR24
     - Figures in the documents had no committed record.
     - minor
     - ``python3 -m charm.figures`` (``make figures-record``) writes every figure that the benches of a sign-off run printed, by corner and sample, into ``runs/figures_COMMIT.txt``. The README and the datasheet now cite it or another record for each figure, and the cell count and other figures with no record were dropped.
     - ``runs/figures_e294209.txt``, read against the README and the datasheet when they were rewritten.
   * - DR25
     - The lockout takes 10.7 uA where 2 uA were planned, and no bench gives each block's share.
     - minor
     - ``current`` feeds each block's VDD through an ammeter of its own, and a test holds its wiring to that of ``charm``. The documents give the shares.
     - ``current`` at tt: core 18.7, lockout 10.7, amplifier 5.1, bias 4.2, curvature 0.78, level-down 0.79, level-up 0.19 uA, 40.8 uA in all (``runs/figures_e294209.txt``).
   * - DR26
     - The untrimmed spread is known at tt only, and the spread budget's lines that are over are not stated.
     - minor
     - ``make spread`` runs ``dc`` with 30 samples at slow_cold and fast_hot. The datasheet states the budget lines that are over.
     - ``runs/spread.md``. The mismatch split of ``runs/mismatch_groups.md`` (commit f17151a, plain core) was not rerun.
   * - DR27
     - ``loop`` and ``bias`` could pass from a wrong state, and the DR1 entry cited a figure that ``current`` no longer printed.
     - minor
     - ``loop`` fails unless its phase at 1 Hz is within 30 degrees of zero, and prints it; ``bias`` fails unless its operating point's drop is within 30 to 400 mV (75 to 191 mV over the corners). The DR1 entry cites ``ipd_ua``.
     - ``loop_phase_near_dc``: -15.0 to -6.5 degrees. ``bias_startup`` 0.0001% worst. Both guards were checked to fail by tightening them in scratch runs at tt.
   * - DR28
     - A setting change while enabled takes up to 21 us, and READY does not see it.
     - minor
     - The datasheet gives the settling time and says that READY does not cover a setting change.
     - ``sel_change`` at three corners, from the enabled operating point: ``sel_settle`` 21.3 us worst (slow_cold, 0.4 to 1.2 V) against 25 us, ``sel_ok_edges`` 0.
   * - DR29
     - The replica and copy mirror units sat half a pitch off the legs' centroid, and the R2 and R3 centroids one pitch apart.
     - minor
     - Mirror row ``D X Y O C B C O Y X D`` with the copy split into two halves of w = 7 um, and R2 and R3 in ABBA groups on the centroid of R1.
     - ``signoff run signoff/charm_core.toml``: DRC clean in both decks, LVS matched, ``core_margin_normal`` 193 mV worst. The layout script was read for the centroids.
   * - CR1
     - A lift that only adds, and only when hot, cannot reach 10 ppm/C if the plain curve is centred, nor with the plain weight, because the cold end stays low.
     - serious
     - The PTAT weight was lowered by 1.6% with a short trim unit in R1, and trim units in R4 give back VREF at 27 C; the lift is 0.75 mV at 27 C.
     - ``tc``: 5.96 to 7.27 ppm/C with CURV high at the three corners (``tc_compensated``), 55.0 ppm/C with CURV low (``tc_plain``); ``vref_typical`` -0.062%.
   * - CR2
     - The model would miss ``model_vref`` by the lift.
     - serious
     - The model adds the curvature current, fitted as A exp(-B/T) from a run of ``charm_curv`` at the corner.
     - ``model_vref``: 0.069 mV at tt with CURV high (0.046 and 0.071 mV at slow_cold and fast_hot, ``runs/model_records.md``, commit e294209).
   * - CR3
     - The lift's spread over process and mismatch was unmeasured.
     - serious
     - The exponential PMOS is referred to a matched PMOS on a common source, fed from the core, so its current does not follow the threshold corner.
     - ``tc`` with 10 samples a corner: the lift at 125 C spreads from 9.5 to 12.3 mV, and over the three corners from 10.5 to 11.0 mV at the nominal sample. The compensated TC reaches 28.3 ppm/C over the samples against the project's 20 ppm/C, because mismatch tilts the core's own curve (open in ``signoff/pending``). At the nine crossings the compensated TC is 6.3 to 7.9 ppm/C and the lift at 125 C 10.5 to 10.8 mV (``runs/tc_crossings.md``, nominal sample).
   * - CR4
     - An exponential device whose gate cannot follow VDD at 10 MHz rectifies the supply square wave.
     - serious
     - The exponential pair is referred to ground through the pnp and its divider, and the output mirror is cascoded with its gate held to VDD by a capacitor.
     - ``ripple``: 10.1 mV at slow_cold with the block on, against 10.4 mV before it, and no OK edge. ``psrr_dc`` 74.1 dB worst.
   * - CR5
     - The CPU baseline was the best run, and every added row and block costs CPU minutes.
     - serious
     - New supply-event benches start from the enabled operating point with short transients. ``enable`` and ``ramp`` run with a 100 ns step (20 ns before) and ``margins`` with 100 ns (50 ns before), after checking that their figures hold (design notes).
     - The clean-clone ``.ci/run`` at commit e294209 with ``/usr/bin/time -v`` (``runs/ci_time.md``). One ``enable`` run at tt took 97.8 s of CPU before the curvature block and 79 s after it with the new step. The clean-clone run took 18 min 57 s and 137.3 CPU minutes.
