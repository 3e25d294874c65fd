Design review
=============

The plan was reviewed before design work against the specification and the locked
limits. The table keeps each finding, what was changed, and the run that now covers
it. A run named "pending" is listed in ``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - DR1
     - A NAND4 and NOR3 tree stretches each 62 ps pulse past the 125 ps period at
       8 GHz, so the burst merges into one pulse.
     - serious
     - Two-input merges only, interleaved so that pulses stay 6T and 3T apart until
       the last two levels. Every merge NAND has a split stack, so a pulse sees the
       same devices on either input. An inverter follows each merge NAND instead of a
       NOR, and every tap has a two-stage buffer.
     - ``make blocks`` at the three corners (``doc/blocks.rst``). The sweep and
       slots benches count the cycles at ``ant``.
   * - DR2
     - A fan-out 4 driver at slow_cold reaches half the rail per carrier cycle.
     - serious
     - Six stages at fan-out 1.5, alternately skewed to restore the burst's duty.
     - The swing row at slow_cold (sweep bench), and the per-stage swing of
       ``make blocks`` at the three corners.
   * - DR3
     - A 2 pF coupling capacitor lets the step lump near 0.24 GHz win the FFT.
     - serious
     - 0.40 pF coupling capacitor. Swing is the median per-cycle swing of cycles 4
       to 9.
     - ``tests/test_burst.py`` (227 MHz and 1.5 GHz high-pass cases), and the sweep
       bench prints ``lump_max_db``.
   * - DR4
     - Counting maxima by their rise alone reads 13 cycles on an AC-coupled burst.
     - serious
     - A maximum counts only with a rise and a fall of a quarter of the
       peak-to-peak.
     - ``tests/test_burst.py`` (both idle polarities, a late glitch, 6 and 0
       cycles). The slots bench at every corner.
   * - DR5
     - A bench reference mirror wholly on the measured supply adds 10 uA.
     - serious
     - Only the mirror's output device hangs from the measured vdd.
     - The power and pd benches print ``iref_ua`` beside the supply figure.
   * - DR6
     - A flop on the gated clock misses a strobe that falls before its delayed edge.
     - serious
     - Only the clock-gate latch sees strobe, and the counter advances on every
       gated edge.
     - The slots bench launches strobe on the clk edge through identical buffers.
       The flow and the sequencer bench are pending.
   * - DR7
     - Collapsing the bias every slot costs about 7.7 pJ and cannot settle in 32 ns.
     - serious
     - Idle cuts every branch and holds the gate nodes. pd parks them at the rails.
       The sequencer holds the bias on from pd release until the first slot ends.
     - The slots bench (bias_startup at every corner, first slot after pd).
       The 30-sample code8 run.
   * - DR8
     - A top code aimed at 8.8 GHz at typ lands at 7 to 7.6 GHz at slow_cold.
     - serious
     - The first run of the design was the top code at slow_cold. The band is not
       closed yet, see ``doc/design_notes.rst``.
     - The sweep at slow_cold (tuning_gap, pending). Crossings are pending.
   * - DR9
     - The clock gate on the free-running clock costs 1.4 pJ a slot, not 0.5.
     - minor
     - Budget raised to 2.5 pJ, taken from the margin.
     - The power bench. Its sequencer share is not printed yet (pending).
   * - DR10
     - The plan's CPU figures add up to 27 minutes on 8 cores.
     - minor
     - One isolated burst is about 10 s of CPU.
     - The wall time of each configuration in the CI log.

Second review
-------------

Four further cases were worked from the plan alone.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - R2.1
     - After a code change the held bias still carries the old code, so the first
       burst leaves at the wrong frequency.
     - serious
     - The datasheet will require a pd pulse after any code change or strobe pause.
       No run changes code yet.
     - pending (``code_change``)
   * - R2.2
     - The combiner's and driver's inner nets carried no wire estimate.
     - serious
     - The gates and stages are now leaf cells, and ``pp_comb``, ``pp_driver`` and
       ``pp_line`` are levels with a wire capacitor on every inner net.
     - Every bench includes those levels.
   * - R2.3
     - The first burst after pd left W cycles late, and no row saw it.
     - serious
     - ``bias_en`` resets to 1 and pd overrides it in the bank, so start-up begins
       when pd falls and every slot keeps two cycles from bias on to launch. The wait from pd to
       the first strobe is 200 ns in the benches.
     - The slots bench sends a one in the first slot and prints ``cycles_first``
       and ``settle_first_pct``.
   * - R2.4
     - bias_startup is measured one slot after a full start-up, before the held
       error builds up over many slots.
     - serious
     - Not fixed. The bank's diodes are small, so the settling time constant is a
       few ns, but no run shows the steady state yet.
     - pending (``bias_steady_state``)
