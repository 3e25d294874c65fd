Design review
=============

The plan was reviewed before design work against the specification and the locked
limits, and again after the first cut showed that no gate in this kit toggles at
8 GHz at the slow corner. The tables keep each finding, what was changed, and the
test or run that now covers it. A run named "pending" is listed in
``signoff/pending`` with its reason.

First review
------------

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
     - Superseded by DR11. No gate toggles at the carrier rate any more. Every tap,
       taper and stack gate makes one forward transition a burst, and the carrier
       forms only at the output node.
     - ``make blocks`` at the three corners (``doc/blocks.rst``). The sweep and
       slots benches count the cycles at ``ant``.
   * - DR2
     - A fan-out 4 driver at slow_cold reaches half the rail per carrier cycle.
     - serious
     - Superseded by DR11. Each taper passes one edge a burst, skewed for it, and
       its edge time is printed.
     - The swing row at slow_cold (sweep), and the gate edge times of
       ``make blocks`` at the three corners.
   * - DR3
     - A 2 pF coupling capacitor lets the step lump near 0.24 GHz win the FFT.
     - serious
     - The burst is now bipolar around the mid-rail node, so the step that made the
       lump is gone, and the 3 pF coupling capacitor follows DR16. Swing is the
       median per-cycle swing of cycles 4 to 9. The sweep prints the largest bin
       below 2 GHz against the carrier for every code.
     - ``tests/test_burst.py`` (227 MHz and 1.5 GHz high-pass cases), and
       ``lump_max_db`` of the sweep.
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
       The seqbench changes strobe in the clk edge's own time step, with the
       clock gate's lag given by an SDF. flow_hold times the gate's own check on
       strobe with inputs 0.1 to 8 ns after the clk edge.
   * - DR7
     - Collapsing the bias every slot costs about 7.7 pJ and cannot settle in 32 ns.
     - serious
     - Idle cuts every branch and holds the gate nodes. pd parks them at the rails.
       The sequencer holds the bias on from pd release until the first slot's c3.
     - The slots bench (bias_startup at every corner, first slot after pd).
       The 30-sample code8 run.
   * - DR8
     - A top code aimed at 8.8 GHz at typ lands at 7 to 7.6 GHz at slow_cold.
     - serious
     - The design starts from the band edges (DR20). The first run of the new line
       was its top code at slow_cold (``doc/design_notes.rst``).
     - The sweep at slow_cold (tuning_gap). Crossings are pending.
   * - DR9
     - The clock gate on the free-running clock costs 1.4 pJ a slot, not 0.5.
     - minor
     - Budget raised to 2.6 pJ, taken from the margin.
     - The power bench prints the sequencer's share of the slot energy.
   * - DR10
     - The plan's CPU figures add up to 27 minutes on 8 cores.
     - minor
     - One isolated burst is about 10 s of CPU. On the extracted core it is about
       26 s at trtol 1 (some 1,050 PSP devices), 19 s at trtol 7 where only fc is read,
       and KLU is set for every run (DR38).
     - The wall time of each configuration in the CI log; the CPU of each bench in
       ``doc/design_notes.rst`` (CI time).

Second review of the first cut
------------------------------

Four further cases were worked from the first cut's plan alone.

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
     - The bias nodes settle from the held value to the new code within the 32 ns
       from c0 to the launch, so no pd pulse is needed.
     - ``benches/change.sp`` (code 15 to 0 and back, range 1 to 0), recorded in
       ``doc/design_notes.rst``.
   * - R2.2
     - The combiner's and driver's inner nets carried no wire estimate.
     - serious
     - Every net between blocks carries a wire capacitor in ``putpulse.sp``, and
       the levels carry one on each inner net they own.
     - Every bench includes those levels.
   * - R2.3
     - The first burst after pd left W cycles late, and no row saw it.
     - serious
     - ``bias_en`` rises when pd falls and stays high until the first slot's c3, so
       every slot keeps two cycles from c0 to the launch. The first strobe comes at
       least 200 ns after pd falls.
     - The slots bench sends a one in the first slot and prints ``cycles_first``
       and ``settle_first_pct``.
   * - R2.4
     - bias_startup is measured one slot after a full start-up, before the held
       error builds up over many slots.
     - serious
     - No change needed. Twelve one-bit slots in a row reach their periodic state
       in the second slot, and the held error stays at 0.40, 0.22 and 0.96% (typ,
       slow_cold, fast_hot), within 0.05% of the slots bench's held slot.
     - ``make steady`` at the three corners, recorded once in
       ``doc/design_notes.rst`` (Many slots in a row).

Third review: the carrier at the output node
--------------------------------------------

The first cut's runs showed three faults of the plan itself (DR11 to DR13). The plan
was revised to form the carrier at the output node, and the revision was read twice
more by hand (DR14 to DR27).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - DR11
     - FO1 is 42 ps at slow_cold, so a NAND pulse tree and an inverter driver lose
       every pulse under 80 to 100 ps. The first cut's band ended at 5.3 GHz at typ
       and slow_cold sent no burst.
     - serious
     - One skewed taper a tap, 24 two-transistor window stacks on the output node
       and a 3 pF coupling capacitor. Nothing but the output node switches at the
       carrier rate.
     - The sweep at the three corners (swing, tuning_gap), and ``make blocks``
       (gate edge times, windows, node swing).
   * - DR12
     - A base of 12 units makes the first code step 7.7%, 500 to 600 MHz in band,
       and the first cut's fc at a fixed code moved 2.9 times over corners.
     - serious
     - Superseded by DR20.
     - The sweep at the three corners (tuning_gap, tuning_monotonic), and the cell
       delays of ``make blocks``.
   * - DR13
     - The cycle count's hysteresis is a quarter of the record's own peak-to-peak,
       so a flat held-bias slot read 33 cycles.
     - serious
     - A maximum counts only with a rise and fall of a quarter of the peak-to-peak
       and at least 5 mV.
     - ``tests/test_burst.py``: a flat record with microvolt noise and a 3 mV burst
       count 0, a 100 mV burst counts 12.
   * - DR14
     - The energy ledger's 3.8 pJ for line, tapers and stacks is short by about
       5 pJ at the trial sizes.
     - serious
     - The ledger is rebuilt from measured shares, and the power bench prints each
       block's share.
     - The power row at typ, with ``share_*_pj``.
   * - DR15
     - A 20 uA vbn diode at L = 0.13u is 0.18u wide and alone adds about 11% of fc
       sigma.
     - serious
     - Each bias diode is a series stack of 16 starver units, which matches at
       about 20 uA and tracks the starvers over corners. The arithmetic stands
       beside the sizes in ``pp_bank.sp``.
     - code8 with 30 samples at typ, and the power row.
   * - DR16
     - Width and coupling capacitance alone give about 100 mV at any width, and
       more width breaks the power row.
     - serious
     - Tapers skewed for the forward edge, eight fingers on the stacks and last
       taper stages, the window balance trimmed at the first taper stage, and a
       3 pF coupling capacitor. The swing at slow_cold is 70 mV, and the row stands
       pending.
     - The swing row at slow_cold, and ``make blocks`` (edge times, windows, node
       capacitance, node walk).
   * - DR17
     - When launch falls, the node-side stack gates swing back and couple a ghost
       burst into the node, and slow returns let neighbouring stacks overlap.
     - serious
     - The footer and header open at c3 on fire, and launch falls at c4, so the
       return passes with the node cut off. fire passes the OOK switch like launch.
       The pull-up stacks have their end gate next to the node to keep the node's
       load even along the burst, and their middle nodes dump charge on the
       isolated node during the return, so the target is not met yet.
     - The slots bench prints ``return_vpp_mv`` over each return edge at every
       corner (design target 5 mV, 3.2 to 8.4 mV measured on the extraction, pending
       as ``return_edge``). The seqbench checks that fire falls at c3, a cycle
       before launch, and the planted ``seq_fire_late`` must fail it.
   * - DR18
     - With the starvers on in pd the line leaks about 0.26 uA, the tapers about
       1.1 uA and a floating node about 0.4 uA.
     - minor
     - A footer or header on every taper stage's return device and on the stacks,
       all off in pd.
     - The pd row at fast_hot, with ``share_*_na`` by block.
   * - DR19
     - The CPU list left out code8 and the power run, about 70 minutes of CPU.
     - minor
     - Both are counted, and ``signoff run`` runs its benches side by side.
     - The wall time of each configuration in the CI log.
   * - DR20
     - A mirror of 3u-long diodes into 0.13u starvers drifted 2.1 times, and t0
       spreads like FO1, so fc at a fixed code moved 2.2 times over corners and
       neither corner covered the band.
     - serious
     - The ranges split the corners (high range at slow_cold, low range at
       fast_hot). The diodes are stacks of starver units, and the cells are skewed
       for their forward edge to bring t0 down.
     - ``benches/mirror.sp`` at the three corners and the fitted law in
       ``doc/design_notes.rst``. The sweep at the three corners.
   * - DR21
     - Skew assigned by cell index puts every forward edge through the weak device
       when x0 falls on the launch edge.
     - serious
     - Each cell is skewed by the direction of its own output on the launch edge.
     - ``make blocks`` prints the rising and falling cell delays at codes 0 and 15
       at the three corners.
   * - DR22
     - Two ratios (t0 and drift) do not secure the gap: 45 ps and 1.3 times can
       leave 321 MHz.
     - serious
     - The line and mirror are accepted by the worst gap of the first-order model
       from their own measured law at the three corners (at most 250 MHz).
     - ``tools/band_plan.py`` on the law of ``benches/law.sp``, recorded in
       ``doc/design_notes.rst`` (282 MHz, pending as ``band_plan``), and the sweep
       at the three corners.
   * - DR23
     - The output node's trunk and the coupling capacitor's plate were left out of
       the swing estimate.
     - serious
     - The node is a port of ``pp_comb``, with its trunk (20 fF) in ``putpulse.sp``
       and the plate's substrate capacitance (25 fF) on ``ant``.
     - The swing row at slow_cold, and the node capacitance of ``make blocks``.
   * - DR24
     - A range plate left at +0.35 V by the last return edge is still there 1 us
       later at slow_cold, while a bias-on burst starts from 0 V.
     - serious
     - In the high range the range switches also close from c0 to c1 (``clear``),
       so every launch starts with the plates at 0 V.
     - The slots bench (bias_startup), with the plate voltages at each launch
       recorded in ``doc/design_notes.rst``.
   * - DR25
     - The power ledger used a top code the law does not reach and a bias option
       not yet chosen.
     - minor
     - The ledger is rebased on the measured shares at the design's own top code.
     - The power row at typ.
   * - DR26
     - Skewed cells raise the line's power-down leakage, because each cell's
       strong device is the one that is off.
     - minor
     - The starvers are off in pd, and the weak unstarved devices hold every tap
       at its idle level.
     - The pd row at fast_hot with each block's share.
   * - DR27
     - The crossings paired ss with wcs caps and ff with bcs caps only.
     - minor
     - ss with bcs caps and ff with wcs caps join the crossings.
     - pending (``crossings``)

Third review: the drawn core
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - DR28
     - A falling cell's range switch was an NMOS to vss, so its floating plate was
       pulled below vss on every falling edge and clamped by the junction, which
       raised the largest bin below 2 GHz to -3.2 dB of the carrier in the high
       range at fast_hot.
     - serious
     - The falling cells' switch is a PMOS to vdd, driven by the inverse of the
       range signal, so no plate leaves the rails.
     - ``lump_max_db`` of the sweep at fast_hot (from -3.2 dB to about -11 dB).
   * - DR29
     - In the drawn line the vbn and vbp trunks ran beside the range-switch trunks
       (23 fF), which ``clear`` moves in every high-range slot.
     - serious
     - A vss line and a vdd line sit between each bias trunk and its switch trunk.
     - ``signoff run signoff/core.toml`` (pex) and bias_startup in the slots bench on
       the extraction.
   * - DR30
     - In the drawn bank the diode drains ``dc`` and ``dn`` ran beside the vbn and vbp
       tracks (about 10 fF each).
     - minor
     - vbn and vbp run between the code tracks. It did not change the held-bias slot
       (2.469% and 1.321%, slots at slow_cold and fast_hot), so it was not the cause.
     - The slots bench on the extraction.
   * - DR31
     - On the extraction the held-bias slot ran 2.47% slow at slow_cold and 1.33% at
       fast_hot: the drawn drains of the bank diode and the units carry 66 to 81 fF,
       float to vdd in idle, and kick vpb at c0 harder than its loop recovers in the
       32 ns before launch.
     - serious
     - The units and the bank diode are 1u long in place of 2u, which halves vpb's
       gate and speeds its loop at no power. Wider switches, earlier current and
       shields were tried in a scratch deck and made it worse.
     - bias_startup (slots) at the three corners on the extraction; the scratch deck
       table in ``doc/design_notes.rst``.
   * - DR32
     - At ss with 1.32 V and wcs caps the two ranges leave a 410 MHz hole in the band
       (crossings, schematic, before the drawn core).
     - serious
     - None needed on the drawn core: ``make crossings`` on the extraction leaves
       20 MHz there. The misses left at the crossings (top code 7.79 GHz and swing
       85 mV at ss, 1.08 V, bcs caps, return edge) are those of slow_cold and
       fast_hot.
     - ``doc/crossings.rst``, pending (``crossings``).
   * - DR33
     - Slow taper returns let neighbouring stacks conduct together and join the
       floating node to the head and foot rails, which put 7.6 to 25 mV on ant at the
       return edge.
     - minor
     - ``pp_rail_tie`` pulls foot and head to the node while fire is low. It stays on
       in pd and costs about 177 nA there at fast_hot, because ``pp_comb`` has no pd
       pin.
     - ``return_vpp_mv`` of the slots bench (pending as ``return_edge``) and the pd
       row at fast_hot.
   * - DR34
     - A CI run reported that the planted ``bank_select_crossed`` turned no item of
       core_monotonic from pass to fail, while the same fault run alone on a clean
       clone caught it with 2 reversals at each corner. The CI run's fault folder was
       not kept, so the cause was not found.
     - minor
     - The fault's build remakes the GDS unconditionally (``make -B layout``), so the
       copy cannot simulate a drawing older than its patched script.
     - The faults check of ``signoff run signoff/core.toml`` in CI.

Fourth review: model, sequencer bench and flow
----------------------------------------------

The model bench, the sequencer's testbench and its flow were worked through against
the plan's Verification section once they ran, with these findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - DR35
     - The kit's Verilog of sg13g2_lgcp_1 has no delay, so in Icarus a flop that
       samples strobe on the gated clock still reads it at the clk edge, and DR6
       would pass unseen.
     - serious
     - ``benches/seq_tb.sdf`` gives the gate a 0.15 ns lag, and the bench checks the
       lag on every gated edge, so a missing SDF fails.
     - seqbench; ``tests/test_seqbench.py`` plants a strobe flop and needs failures.
   * - DR36
     - The flow keeps the hand-made clock gate with dont_touch, and global_connect
       skips such an instance, so its supply pins were left unconnected.
     - serious
     - ``flow/connect_clock_gate.tcl`` connects them after the grid, and the final
       checks fail on an unconnected pin of the gate.
     - The flow bench (flow_violations).
   * - DR37
     - The flow's KLayout deck reports every density rule on the bare 140 um block,
       and the kit's filler fills only inside a seal ring.
     - minor
     - ``flow/fill_gds.py`` fills a copy of the final GDS, and the deck runs on it with
       its default switches.
     - The flow bench counts all of the deck's rules (flow_violations).
   * - DR38
     - The model bench needs 32 transistor bursts of its own at each corner, about
       20 minutes of CPU, beside the same count in the sweep, and the planted range
       cap fault reruns the sweep at every corner, so CI runs over its 30 minutes.
     - minor
     - KLU on every run (14% a burst, same figures). The sweep and the model bench
       run their bursts in chunks side by side, and the fc-only bursts of the model
       bench and code8 run at trtol 7 (30% less CPU, fc within 3 MHz). CI took 45.8
       minutes on a clean clone of commit 2b6ce58, against about 70. Not fixed below
       30 minutes: the run needs some 255 CPU-minutes alone, two thirds of it extracted
       bursts whose swing needs trtol 1 (pending ``ci_time``).
     - The wall time of each configuration in the CI log.
   * - DR39
     - A range cap drawn at half its value moves the fitted law and the transistor
       bursts alike, so the model row still agrees (0.90% at typ) and cannot catch it.
     - minor
     - The planted ``range_cap_halved`` fault names tuning_gap, which it fails at
       fast_hot, where the low range's lowest code moves above 8.0 GHz.
     - The faults check of putpulse.toml.

Fifth review: timing rules for the system
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - DR40
     - A strobe pause with pd low leaks the held bias, slowing or losing the next
       burst.
     - serious
     - Every slot needs a strobe, and longer pauses go through pd.
     - No bench pauses the strobe. ``make wake`` covers pd.
