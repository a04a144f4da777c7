# Design notes

Failures met while building the first-cut macro, each with what was seen, its cause and the change that fixed it. Figures are schematic runs of `signoff sim` at the corner named.

## EA loop oscillated after enable

The first `enable` runs at tt showed VREF ringing at a few hundred kHz that never settled, and `loop` gave a phase margin well under the 50 degree row with a 32 by 32 um compensation capacitor. The EA input pair is large (about 7200 um2 of gate) for its offset budget, and its gate capacitance on the Y node puts a pole near 560 kHz, ahead of the positive feedback path through X. We raised the compensation capacitor from the mirror gates to VDD to 90 by 90 um, which moves the unity-gain frequency down to 111 kHz. The loop then has 64.8 degrees at tt, 67.4 at slow_cold and 62.3 at fast_hot (`signoff sim signoff/charm.toml loop`, each corner). The price is slew: the EA takes about 20 us to pull the mirror gates down after enable, which sets most of the 36 to 40 us wake-up at tt.

## EA DC gain is low at fast and hot

The same `loop` runs give 98.7 dB of loop gain at tt but only 62.5 dB at fast_hot, against the 80 dB of the plan's budget. The cause has not been analysed yet. The `dc` and `vref_corners` rows are the ones that would show its cost. It is not fixed in this first cut and is kept open with the corner work.

## OK glitched high at the EN edge

OK pulsed high briefly just after enable, before the core had started. In power-down the ratioed buffer's pull-up was off and its output floated low, so the level shifter read "normal" for as long as the comparator took to settle. The buffer output is now held at VDD in power-down by a small PMOS gated by ENA (`xbr` in `charm_core`), so OK leaves power-down reading "fault". `enable` at tt then shows exactly one OK rise and no fall for every setting.

## Setting tags read as numbers

The first `enable` deck named its output files after the setting with `set setting=0p8`, and ngspice read `0p8` as the number zero, so all three settings wrote the same files. The tags now start with a letter (`v0p4`, `v0p8`, `v1p2`), and the post script reads those names.

## DC sweep of VDD did not converge

A `dc` sweep of VDD from 0 V through the start-up region did not converge through the start-up region. The `ramp` bench therefore runs a transient with VDD rising from 0 to its corner value in 10 us, which is also what the start-up row asks for.

## OK pulsed during the supply ramp below 2.7 V

In the first `ramp` run at tt, OK went high for about 1.3 us while VDD was between 1.1 and 1.6 V, then fell and rose again once the core started, and the post script scored it as a failed start. Below about 1.6 V the ratioed buffer's long pull-up cannot hold its output against the comparator, and OKH reads as "normal" while nothing is biased. The specification's operating range starts at 2.7 V, so the post script judges OK only from the time VDD first reaches 2.7 V, with OK already high at that point counted as its one rise. The straps SEL1 and SEL0 now follow VDD through the ramp instead of sitting at the final supply. The early pulse is still a real output of the macro. The sequencer's count of 64 cycles filters it, and this will be checked when the sequencer is built.

## Level-up shifter at the widest supply gap

A second review of the plan pointed out that VDD 3.6 V with VDDL 1.62 V at slow and cold is the hardest case for the shifter and was not among the corners. The `lvlup` bench at that point, and on the kit's slow NMOS, fast PMOS models, flips with margin (5.8 ns at slow_cold, 3.6 V). The table of crossings is in `runs/lvlup_crossings.md`. The point is kept as its own row (`lvlup_worst_supplies`). No resizing was needed.

## Kit multiplier does not scale the bias current

An early bias generator used `mult` on the kit's MOSFET subcircuits to set mirror ratios, and in ngspice the currents did not scale with it, so the ratios came out wrong. Every ratio is now made of whole devices or of widths, and no `m=` or `mult` is used on our own subcircuits.

## Mirror legs set the untrimmed spread

A group-at-a-time split of the `dc` spread at tt showed the X and Y legs giving 0.95% and the OUT leg 0.62% of the 1.13% sigma at VREF. The mirror units ran near 4.7 /V of gm/Id, and neither lever fitted the headroom alone. We put about 0.5 V of `res_high_po` degeneration under each mirror unit, tripled the gate area, and biased the cascodes from a replica leg, so the VDD-referred cascode bias follows the drop. The split (`runs/mismatch_groups.md`, made at commit f17151a and again at 2a7991a with the same figures) gives the X and Y legs 0.162% from degeneration and 0.122% from the units (0.20% together), the OUT leg 0.11%, and 0.339% for everything at once. The least saturation margin at 2.7 V on slow_cold is 165 mV (`runs/headroom.md`).

## Short cascodes cut the DC PSRR

With l = 2 um mirror cascodes, `psrr` gave 33.4 dB at slow_cold while X and Y held within 1 uV over VDD. The cascodes carried an impact-ionisation substrate current that grew with their drain voltage, and the X and Y cascodes see 0.4 V more than the OUT one, so the loop trimmed every leg and IOUT fell with VDD. The cascodes are now l = 4 um, and the cascode-bias diode l = 6 um to balance the headroom between slow_cold and the hot 2.7 V crossings.

## EA output cascode starved at fast and hot

The stacked w = 3, l = 20 EA loads needed 1.17 V, which left 26 mV across the output cascode `xpcb` at fast_hot and 62.5 dB of loop gain. The loads are now two stacked w = 12, l = 20 devices a side. The compensation capacitor is 45 by 45 um, down from 90 by 90, because the degenerated mirror has a quarter of the first cut's gm. The least margin at fast_hot is now 238 mV, on `xpca`.

## EA offset over its budget

The split gives the whole EA 0.29% against its budget of 0.25% (input pair 0.196%, folding sinks 0.168%, loads 0.130%). Two changes were tried. Nine stacked folding sinks would have cut their share, but left the EA output 198 mV short of saturation at fast_hot with 21 degrees of phase margin, so they were dropped. Three stacked w = 12, l = 20 loads gave 0.326% for the whole spread against 0.339%, and were not kept. The input pair is already about 7200 um2 of gate. The EA stays 0.04% over its budget. No row judges the budget itself, and the untrimmed 3 sigma row, a stretch row, is met at tt (-1.13%).

## Wake-up overshoot

The 1.2 V setting overshot by about 14% at tt in the wake-up plot, because the EA slews the mirror gates past the operating point while the output string's node is still charging. A 50 by 50 um MIM capacitor on IOUT, at the top of the output string, slows that node and cuts the overshoot. `enable` prints the overshoot of every setting as `overshoot_pct`.

## Lockout trip moved with the comparator's offset

This and the next note concern the lockout as first built, which the sixth design below replaced. The lockout compares two branches off a VDD divider, one into a single pnp and one through a PTAT resistor into eight, and the trip is where their currents cross. Near the trip the comparator sees only about a fiftieth of a change in VDD, because the branches load the divider's middle node, so each mV of offset moves the trip by about 30 mV, and a small pair would spread the trip far wider than the 2.3 to 2.55 V window. Six w = 10, l = 20 units a side and two w = 25, l = 20 load units bring it to 26 mV sigma. The strings were then set by scanning whole units at the three corners until the nominal trip was flat within 10 mV, and 30 samples a corner fall between 2.42 and 2.54 V.

## Lockout glitched high as its bias started

With a plain RC filter, UVOK went high for 2.4 us at VDD 2 V while the bias came up, because the comparator's output passed through the wrong state before the first stage had its current. The filter capacitor now charges only from a copy of the first stage's load current, so nothing charges it before that stage is biased and settled. It discharges through a wide NMOS, so a falling supply still drops UVOK at once.

## OK stayed high through a dip to 1 V at slow_cold

The first `brownout` run over the three corners (`signoff run signoff/charm.toml` at commit b555ad0) held OK high for the whole 50 us of the dip to 1 V at slow_cold. The level-down's pull-up PMOS is gated by the VDD-side AND, and with VDD at 1 V its gate sat too close to VDDL to turn it on at -40 C, while the detector was off and nothing else drove `ok_n`. A keeper gated by OK only held whichever state was there. The keeper is now an always-on weak PMOS from VDDL, and the detector's mirror is eight times its diode, so OK is high only while the detector outpulls it. On the level-down alone with its inputs tied to VDD, OK then falls at 2.19, 2.07 and 1.89 V at slow_cold, tt and fast_hot, under every falling trip of the lockout, and every dip to 1.8 V or less drops OK within 0.4 us of VDD passing the trip (`signoff sim signoff/charm.toml brownout`, three corners). The weak pull-up costs 0.13 to 0.38 uA from VDDL while OK is high, and nothing in power-down.

## OK stayed high too long below the falling trip

With the first lockout, the slow ramps and the shallow dip left OK high for several microseconds below the falling trip, which was the lockout comparator's own delay. Three changes were tried first, each with `brownout` at tt or `bench/uvlo_fall.sp` on the lockout alone.

1. The first comparator (0.5 uA tail) gave 12.7 us at tt, on the 50 us dip to 2.2 V. Its output o1 rested at 0.04 V with the w = 25, l = 20 loads in triode, whose channel hung about a picofarad on o1.
2. A clamp NMOS from VDD to o1, gated by the diode side, keeps the loads out of triode, and the tail went from 0.5 to 2 uA. This gave 4.39 us at tt. Tails of 4 and 8 uA on the lockout alone cut the dip delay only from 4.4 to 3.4 and 2.9 us at tt.
3. A divider of one fifth the resistance, to stiffen its middle node, left the ramp lag at 3.9 us and moved the dip delay from 4.41 to 4.07 us at tt, so it was not kept. Near the trip the comparator's input difference moves by about 5 mV for 190 mV of VDD whatever the divider, because it is set by the two branches.

The best figure is the second change with the weak pull-up above: 3.35 us at fast_hot, 4.83 us at tt and 5.74 us at slow_cold (the 100 us ramp), against 1 us. In the run with the sequencer, where each event starts after READY has risen, the same circuit gives 3.39, 4.46 and 5.65 us (`runs/signoff_sequenced.md`). The comparator's inputs take about 1.5 us to settle after a 100 ns step and at first move together by 0.2 V, so a faster first stage alone will not reach 1 us. A fourth attempt replaced the pair with a Brokaw comparator on the kit's npn (bases on a stiffer divider, a PMOS mirror on the collectors, and the same second stage and filter), on a copy of the generator that is not committed, with `signoff sim bench/records.toml uvlo_fall` and `signoff sim signoff/charm.toml uvlo`. With one Q1 and eight Q2 the dip delay fell to 0.26 to 0.48 us over the three corners and the ramp lag to 1.3 to 2.6 us, but the rising trip spread with 39 mV sigma and six of 90 samples left the window. Two Q1 and sixteen Q2 brought the sigma to 14 to 21 mV and put back the ramp lag (3.3 us at slow_cold), because Q1's collector capacitance sits on the slow node. So the Brokaw front end fixes the shallow dips but not the ramps, and it was not kept. A fifth attempt, once the rest of the specification was built, worked on the lockout alone (`signoff sim bench/records.toml uvlo_fall --corner tt,slow_cold,fast_hot --schematic`, against 3.91 us of ramp lag and 4.42 us of dip delay at tt as committed). Four times the tail current (8 uA) gave a ramp lag of 2.28, 2.78 and 1.64 us and a dip delay of 2.93, 3.53 and 2.17 us at tt, slow_cold and fast_hot, and moved the falling trip up by 14 mV, which would have taken the highest rising trip over the samples to the 2.55 V limit. A third of the input pair's gate area on top of that gave 2.09, 3.10 and 1.61 us of lag and 2.67, 5.08 and 1.51 us of dip delay, and would triple the trip's spread. A look at the dip at tt showed why neither is enough. E2P less E1 takes about 1.7 us after the 100 ns edge to cross zero, and it settles at only -4 mV for a VDD 160 mV under the trip, because the branches load the divider's middle node so that it moves 0.125 V a volt of VDD, and the two branches turn that into 0.25 V a volt. The first stage's output then needs another 1.2 us to slew 0.6 V up to the second stage's threshold. Neither change was kept. A next design needs more of VDD at the comparator's inputs (a divider that the branches do not load, or a comparator that compares the divider with a separate bandgap level) before it can spend less capacitance on the inputs and the first stage's output.

For the next design we worked out what the ramps need. On a ramp the comparator's output node integrates a difference current that grows with time, so its lag in VDD grows as the square root of the ramp rate. To keep the 1 ms ramp within 1 us of the 10 ms ramp, the first stage must turn each volt of VDD into about 57 uA of difference current for every 200 fF and 1 V of swing at its output, where this comparator gives under 1 uA/V (125 nA for the 160 mV dip below the trip). A Brokaw comparator on the kit's npn (two devices at 1:8 with their bases on the divider) gives the same transconductance per microamp, so it needs either about 10 uA or a low-impedance first stage that feeds a second gain stage with a small swing. The row stayed open in `signoff/pending` through these five attempts.

A sixth design, the first to meet the row, separates precision from speed. It is described in the next note.

## Lockout rebuilt as a divider against its own bandgap

The row needs more of VDD at the comparator's inputs, which a comparison of branch currents cannot give. The lockout now compares an unloaded VDD divider (DF, 0.275 of VDD) with a tap (VRT, 0.65 V) of a bandgap level D of its own, which is slow and precise, in a comparator with a small pair, which is fast. Each mV at the comparator's input is then only 3.6 mV of VDD, so its pair can be small and quick, and the offset that the bandgap loop multiplies by ten sits where speed does not matter. D is a shunt loop: a PMOS source of three bias units feeds D, the two pnp branches (21 units each, one into a single pnp and one through two PTAT units into eight) take their share, and a shunt NMOS driven by a large PMOS pair (four w = 10, l = 20 units a side) takes the rest, with Miller compensation from D to the pair's output. D is 1.212 to 1.223 V from -40 to 125 C at the three corners. UVOK is held low until the shunt takes current, which it does only with D in regulation. On the lockout alone (`signoff sim bench/records.toml uvlo_fall --corner tt,slow_cold,fast_hot --schematic`), the dip to 2.2 V now drops UVOK 0.01 to 0.06 us after VDD passes the trip, against 2.9 to 6.2 us before, and the 1 ms ramp trips 1.2 to 2.8 mV before the 10 ms ramp, where it tripped 11 to 13 mV after it. The lockout draws about 9 uA at tt where the plan budgeted 2 uA, and the macro 39.9 uA against the specification's 50 uA. The failures met on the way:

1. The first loop drove the PMOS source through a mirror from the amplifier's output. Its two high-impedance nodes, the amplifier's output and D, each set a pole below about 200 kHz by a hand estimate, and D oscillated through the slow sweep at tt and fast_hot. A shunt driven by the amplifier, with a Miller capacitor from D back to the amplifier's output, splits the two poles.
2. With the branches off, both amplifier inputs sit at D, the amplifier reads no difference, and it can hold the shunt on with D near 0 V. In a scratch deck with the `uvlo` bench's supply profile at slow_cold, D stayed at 0.11 V until VDD reached 2.15 V, and UVOK rose there, below the trip. A diode-connected NMOS in series with the shunt keeps the shunt off until D is high enough for the pnps to conduct, where the amplifier has a difference to read. A current limit in the shunt's place was tried first, but at fast_hot the shunt needs more than the limit that keeps the zero state away at slow_cold.
3. The amplifier's NMOS loads, two w = 25, l = 20 units a side, took about 5 us to charge their own diode node after enable, and until then the output node rose whatever the inputs said, so D rang between 0.7 and 1.7 V for 15 us. One w = 12.5, l = 20 load a side charges within a microsecond. By the kit's mismatch figures the smaller loads add about 0.5 mV of input offset, and the rising trip spreads by 25 to 27 mV sigma over 30 samples a corner, against 26 mV for the first lockout.
4. On the 1 ms ramp the trip came 1.2 to 1.7 us later than on the 10 ms ramp at tt and slow_cold, on the lockout alone. At slow_cold DF crossed VRT 2.6 mV of VDD later on the faster ramp, partly because D sank by 0.4 mV while VDD fell at 2.7 mV/us, and the comparator added 0.45 us after the crossing. Two 2 pF capacitors across the divider's two strings now give DF half of a fast VDD step against 0.275 of a slow one, so a falling supply reaches the comparator early, and the 1 ms ramp trips about 2 mV before the 10 ms ramp. The 10 MHz ripple then reaches DF at 100 mV peak to peak, which still leaves about 45 mV at DF between the trough at 2.6 V and the trip at slow_cold, and `ripple_ok_edges` stays 0.
5. The trips were first centred high, at 2.38 to 2.52 V over 30 samples a corner. The tap takes 19 of 36 units now, which puts them at 2.36 to 2.49 V.
6. Thirty samples at slow_cold gave four runs in which UVOK never rose, with the shunt nearly out of current, while the same decks passed when run by hand. By hand they ran without the kit's `spinit`, which signoff copies into each run folder and which sets ngspice's HSPICE compatibility. Run with it, the same sample failed. The source went from two to three bias units, which leaves the shunt about 1 uA at slow_cold. Scratch decks are now run with the kit's `spinit` beside them. Items 1 to 3 above were seen in scratch decks run before this was found, without it; the design as committed was checked with signoff's own runs.

The brown-out bench runs its 10 ms ramp with steps of about 10 us, and its falling trip, against which every event is judged, comes earlier there than with fine steps. In one iteration of this design at tt, the bench's 10 ms ramp tripped at 2.3740 V, and the lockout alone at 2.3721 V with 1 us steps and at 2.3733 V with 5 us steps. This makes the bench's figure longer than the circuit's, by about 0.5 us at tt on the 1 ms ramp in that iteration. The bench was left as it is.

## Lockout output stage floated in power-down

One `margins` sample (tt, -40 C, sample 20) of the run at commit 125545d stopped with R2 taking 1.08 of the X leg. Its power-down operating point, reached only by ngspice's transient fallback, drew 25 uA from VDD. The lockout's second-stage output o2 has only bias-fed and input-gated devices on it, so with the bias off it floated, here at 1.47 V, with the next inverter half on. An NMOS gated by ENB now holds o2 low in power-down, and the same operating point then draws 0.3 nA and gives a share of 0.66 like its neighbours.

## Planted threshold fault lost its target on the extracted core

The planted fault that put the threshold source's gate on VBN patched only the schematic. Once every row ran on the extracted core, the layout no longer matched the patched schematic, the core's inner nets lost their names, and all 180 `margins` runs of the fault failed to read them, which is a crash and not a catch. A fault on the core must be made in the layout script as well. VBN has no lane in the channel beside the threshold source, so the planted slip now puts the gate on the cascode bias VBPC, which runs there, in both the schematic and the layout script. On its own at tt it gives a normal margin of -927 mV.

## The sequencer's Icarus run served only one analysis

With `charm_seq` in `d_cosim` under Icarus, `enable` stopped at its second analysis with "This VVP simulation has already run and can not be reused", because Icarus' libvvp runs once in a process. The decks looped an operating point and a transient for each setting. `python3 -m charm.cosim` now runs each operating point and each transient as an ngspice run of its own, on the deck in `bench/` with its parameters set, and `enable`, `ramp` and `brownout` became command benches. A single transient with the settings one after another was tried first, but its first window would not start from the powered-down operating point. After 2 us or even 60 us of power-down from the enabled state, about a hundred nodes (mirror sources, EA folding nodes, the lockout's first stage) were still more than 20 mV from their powered-down DC values, so that wake-up would not have been the one the specification means.

## Verilog saw two rising clock edges a period

The first `d_cosim` probe raised READY after 33 clock periods instead of 66. An `adc_bridge` with separate low and high thresholds passes through the unknown state on every edge, and Verilog takes both 0 to X and X to 1 as a rising edge. The bridges into the sequencer now have one threshold at VDDL/2.

## The brown-out bench could not carry the Icarus sequencer

In `brownout`, Icarus stopped with "time reversal in Icarus Shim VPI" at the first clock edge after OK fell on the 10 us ramp. The `d_cosim` model advances the co-simulation after each converged analog step, before the step's error check, and it cannot undo that, so a step that is rejected after a clock edge leaves Icarus ahead of ngspice. The supply edges of the brown-out events make such rejections common, and neither an event-driven clock (`d_osc` or `d_source`) nor a longer output delay on `d_cosim` stopped it. The driven analog clock of `enable` and `ramp` avoids it, because each clock edge is a breakpoint with short steps after it, but it costs about 0.1 s of CPU a clock cycle here (45 s at tt for the 395 us of the 10 us ramp event, which took 6.6 s at slow_cold without the sequencer), which would make the 10 ms ramp alone take over half an hour a corner. So `brownout` runs the sequencer as Yosys maps it to gates (`rtl/gen_xspice.py`), in ngspice's own digital primitives, which can back up with the analog step, on an event-driven 1 MHz clock. At tt the whole bench then takes 2 min 13 s.

## Losing VDDL left the macro enabled

With the macro enabled, VDDL and EN falling to 0 V in 1 us left ENA at VDD and the macro drawing 39.6 uA at tt, 28.2 uA at slow_cold and 60.3 uA at fast_hot (`vddl_loss`, the level-up as it was). Only `xmseton`, driven from VDDL, held the latch node `on_n` low while enabled, and nothing pulled it back up, so once VDDL went `en_l` drifted under threshold and the latch kept its state. An always-on stack of eight long PMOS (w = 0.42, l = 20 um) from VDD now pulls `on_n` up. `xmseton` overpowers it while VDDL is there, and without VDDL the latch falls into power-down and then holds itself. The stack draws 0.12 to 0.22 uA while enabled and nothing in power-down. The bench itself first showed the supply current swinging by 13 uA from point to point after ENA fell, with the default integration, for as long as the third copy's VDD ramp lasted. The deck now uses Gear integration.

## The curvature lift was too soft

The first `charm_curv` put the exponential device's gate 6/17 of a VBE above its reference's. At tt (`tc`, schematic) it lifted VREF by 16.6 mV at 125 C but also by 1.7 mV at 27 C, and the compensated curve rose 2.5 mV from 27 to 125 C. The step sets how steeply the current grows with temperature, so 7/17 was taken, which lifts 10.8 mV at 125 C and 0.7 mV at 27 C, with the same width ratio.

## A lift that only adds cannot reach 10 ppm/C on its own

With the lift alone the plain curve's cold end stays where it was, 2 mV under its peak, which is already 10 ppm/C of box. A fit of the measured lift to the plain curve at tt put the best PTAT weight 1.5 to 1.7% lower at the three corners, with the compensated TC near 6 ppm/C. R1 is five whole units, so a sixth, short unit (`xr1t`, l = 0.55 um, 558 Ohm at tt) raises it by 1.6%. Most of that unit is contact head, whose resistance does not follow the R corner, and this happens to move the best weight the same way the corners do. The lower PTAT weight took 0.7% off VREF at 27 C, so each R4 segment gained a trim unit of its own (l = 0.9 um), which gives it back at every tap. The plain curve is now 55 ppm/C at every corner, against the 60 ppm/C row, and the compensated one 6.0 to 7.3 ppm/C (`tc`, three corners, core extracted, before the sign-off run).

## LVS passed a drawn trim unit of the wrong length

While the trim was tuned, the layout script still drew R1's trim at l = 1.5 um when the schematic had 0.55 um, and LVS matched: R1 is merged in series and its 2.5% difference is within the tolerance. The model saw it first, 5.7 mV off on VREF. The layout script now refuses to draw when its trim length differs from the schematic's, and the model bench refuses a netlist whose trim lengths differ from the model's.

## The lift settled slowly at room temperature

With 0.8 pF on the output mirror's gate, VREF at the end of the 160 us `enable` window at tt still lacked the 0.7 mV of lift (start error 0.06%). At 27 C the mirror carries only a few nA, and its gate must first come down a VSG from VDD. The capacitor is now 0.2 pF, so the lift is in within the window at tt, and the disturbance under the 10 MHz square wave stayed at 10.1 mV at slow_cold (against 10.4 mV without the block).

## Mismatch spreads the compensated TC

Ten samples at tt (`tc`, schematic) gave a compensated TC from 6.7 to 26.0 ppm/C and a plain one from 36.5 to 59.0 ppm/C, with a sigma of about 7 ppm/C on both, while the lift itself spread by only 8% (9.3 to 11.9 mV at 125 C). The spread is the core's own PTAT-weight mismatch, from the X and Y mirror legs, R1 and the pnps, which tilts the whole curve, and no lift that depends only on temperature can take it out. About 0.2% of VREF of PTAT error moves the box by 7 ppm/C. The amplifier's offset, the largest line of the spread budget, is not the cause: in a scratch deck of the loop's blocks at tt, a 1 mV source in series with the amplifier's input moved VREF by 11.5 mV but tilted it by only 0.77 uV/K, against the 9 to 10 uV/K that 0.24% of PTAT error gives by a hand estimate. The X and Y legs (0.20% sigma with their degeneration), R1 (0.11%) and the pnps (0.06%) each scale the PTAT term, and together they make that 0.24%. Meeting 20 ppm/C in every sample needs a trim of the PTAT weight, or about four times the mirror and R1 area. The row stays open with its figure in `signoff/pending`.

## The curvature block cost CPU in every transient

One `enable` run at tt (three settings, nominal sample) took 97.8 s of CPU before the block and 105.6 s with it and the level-up's pull-up. The decks of `enable` and `ramp` ran with a print step of 20 ns, which ngspice also takes as the largest time step, and `margins` with 50 ns. At 100 ns, and with the 0.2 pF capacitor of the note above, the same `enable` run took 79 s, its settling times moved by at most 0.2 us and its READY times not at all. `ramp` at tt at 100 ns gave READY 86.5 us after the start of the ramp and a start error of 0, as the sign-off run at 2a7991a did at 20 ns. `margins` at tt went from 21.2 to 13.0 s with the same margins and a buffer trip 0.15 mV lower. All three now run at 100 ns.

## The sequencer bench passed with a broken case statement

A first version of the new sequencer bench switched on a string inside a task. Icarus printed "VVP ERROR: %cmp/u operand width mismatch" but kept running, exited 0, and the bench still printed `failures = 0`. The bench now switches on an integer. The constraints met a second trap: a false path from the ports to `all_registers -data_pins` also cut the recovery checks, because OpenSTA lists the asynchronous clear pins among them. Paths through a clear-to-output arc are now cut with `-through` instead, and the recovery and removal checks come out the same with OpenSTA's clear arcs on and off.
