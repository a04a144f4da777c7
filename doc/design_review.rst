Design review findings
======================

The plan was reviewed twice, by reading only. The first review gave findings DR1 to DR8, and a second one two more cases (S1 and S2). The table keeps, for each, the failing case as found, its severity, the fix that went into the plan or the circuit, and the bench or run that covers it now. Figures are from the schematic ``signoff run signoff/charm.toml`` recorded in ``runs/signoff_first_cut.md`` unless another run is named.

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
     - ``current`` at fast_hot: 0.0096 uA in power-down. The same bench prints the injector current in power-down (``injector_pd_na``).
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
     - ``psrr``: 100 kHz is met (37.7 dB worst), but DC misses at slow_cold (33.4 dB against 45 dB) and is listed in ``signoff/pending``. ``ripple``: 1.73 mV peak and no OK edge at any corner. ``loop``: 62.3 degrees worst.
   * - DR5
     - The EA offset alone would use the 1.5% budget for 3 sigma at gain 11.
     - serious
     - Budget split at gain 11, large EA input pair, 80 dB EA gain.
     - ``dc`` with 30 samples at tt: 3 sigma reaches -3.68%, so the stretch row is missed and the budget is not yet held. The EA's loop gain is 62.5 dB at fast_hot (``loop``), under the 80 dB of the budget. Both are open with the mismatch work.
   * - DR6
     - OK passes a two-flop synchroniser, so READY falls late and a short OK dip can be missed.
     - minor
     - An asynchronous clear ahead of the synchroniser, READY falling within three cycles.
     - Not run yet: the sequencer is not built. Its bench must include a 50 ns OK dip, and it is listed in ``signoff/pending``.
   * - DR7
     - The fault margin also shrinks when hot, so sizing VCMP from -40 C alone does not cover 125 C.
     - minor
     - VCMP sized with both margins at both temperature ends.
     - ``margins`` rows at -40 and 125 C with 30 samples a corner: 144 mV normal and 135 mV fault margin at worst.
   * - DR8
     - The CPU budget closes only if one start-up transient stays under 20 s.
     - minor
     - Time the first ``enable`` bench and the whole run.
     - ``make wakeup`` ran the three settings of ``enable`` at tt in 20 s of wall time, about 7 s a transient. The whole of CI, pytest and ``signoff run`` with its planted fault, took 9 min 35 s on 8 cores (``runs/signoff_first_cut.md``).
   * - S1
     - The EN level shifter is never run at VDD 3.6 V with VDDL 1.62 V, slow and cold, where its VDDL-driven NMOS must overpower a PMOS with much more overdrive.
     - serious
     - The shifter was run there and needed no change. The point is kept as the row ``lvlup_worst_supplies``.
     - ``lvlup`` at slow_cold and 3.6 V: 5.8 ns. The kit's slow NMOS, fast PMOS models at -40 C: 4.6 ns (``runs/lvlup_crossings.md``).
   * - S2
     - No figure fails when OK or READY is wrong in the transistor runs, and the ripple bench reports only the VREF peak.
     - serious
     - The settling script scores a start as failed unless OK rises once, never falls and is high at the end. ``ripple`` counts OK edges under the square wave, judged by the gating row ``ripple_ok_edges``.
     - ``enable`` and ``ramp`` (start-up rows), ``ripple`` (0 edges at every corner). The READY half waits for the sequencer and is listed in ``signoff/pending``.
