Design notes
============

These notes keep each design decision with the run that it rests on, and each
design failure met on the way with its cause and fix. Every figure comes from a
schematic run (ngspice, kit models, with junction areas and wire estimates) unless
it says otherwise. The bench named with a figure is a deck under ``benches/``, run
by ``signoff sim signoff/putpulse.toml BENCH --corner CORNER``.

@@NEW@@

First cut: the NAND combiner
----------------------------

The first cut built the burst in logic: NAND gates on adjacent taps, a tree of
two-input merges and a six-stage inverter driver into a 0.4 pF coupling capacitor.
Its failures are kept below. The combiner and driver are gone, and the carrier now
forms only at the output node, because no gate in this kit toggles at 8 GHz at the
slow corner.


First run, top code at slow_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first run of the design was the line and bank alone at range 1, code 15,
slow_cold (mirror ratio 1/36 at the time). It reached 5.0 GHz, against the 8.3 GHz
that the band plan asks for. At a fixed starving current the line is 1.65 times
faster at fast_hot than at slow_cold, because the starvers leave saturation during
an edge, so the current term does not stay corner-independent as the plan assumed.
The band is not closed. The sweep prints every code's fc at each corner.

Level-1 pulses too narrow from a sharp x0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first NAND pair saw x0 straight from the OOK buffer, a sharp edge, so cell 1
switched faster than the others and the first pulse was narrow. A front cell now
drives x0, so every tap sees a starved ramp.

Tap inverter skew
~~~~~~~~~~~~~~~~~

With a single tap inverter the window in which both taps of a pair are high was
43 ps at a 66 ps half period (typ, code 8), because the rising and falling tap
delays differ on the starved ramps. The tap is now a two-stage buffer whose first
stage sits near 1:1. Its ratio sets the level-1 width very steeply (+20% at
1.2u:1.2u, -23% at 1.4u:1.0u), so it is trimmed to 1.27u:1.13u.

Merges losing pulses
~~~~~~~~~~~~~~~~~~~~

Small NAND and NOR merges with split stacks had transitions as long as the 60 to
70 ps pulses, so each level shaved 15 to 20% off the width and the pulses died at
level 3. The merges are now NAND2 gates with 6u pull-ups and a split 2u stack,
each followed by an inverter, and the NORs are gone.

Combiner limit near 7 GHz
~~~~~~~~~~~~~~~~~~~~~~~~~

Even then, level-1 pulses stay near 75 ps wide whatever the carrier, so at code 8
of the high range (7.2 GHz at the first mirror ratio, typ) pulses merged at the
carrier-rate levels and the burst lost cycles. As a first cut the vbn and vbp
diodes were widened to 1/26 of a starver, which puts code 8 of the high range near
5.2 GHz at typ, where 12 full cycles reach ``ant``. The band is therefore below
6.5 to 8.0 GHz at typ for now, and the tuning rows stand in ``signoff/pending``.
Closing it needs level-1 pulses that track T/2, for example taps taken from both
edges of a cell, or a faster line with lighter tap loads.

Driver duty
~~~~~~~~~~~

With 75 ps pulses at a 195 ps period the burst has about 40% duty, and balanced
inverters shrink the narrow phase at every stage until the fifth stage stops
switching. The stages are now alternately skewed to a strong NMOS and a strong
PMOS, so each widens the narrow phase, and the sixth stage drives the coupling
capacitor. The code8 bench at typ then gave 12 cycles, 264 mV of swing and
fc = 5.13 GHz at code 8 of the high range.

Bank gate node drooping in idle
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first bank cut its PMOS units and their diode with source switches. In idle the
sources collapsed and the gate-source charge of the units dragged vpb from 0.64 V
to 0.11 V within one slot (slots bench, typ). The sources now stay on vdd, and idle
opens the steering switches on both sides (NAND-gated with the enable), so the
units' drains float up instead.

Held-bias slot sends no burst
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the slots bench at typ the first slot after pd sends 11 or 12 cycles (11 at the
default tolerances, 12 at reltol 1e-4), and the one-bit slot on held bias sends
none. On held bias the line runs about 4% fast at launch (x0 to x25 in 2313 ps
against 2400 ps), and the window in which the first tap pair is high shrinks from
89 ps to 71 ps, which the level-1 NAND no longer passes at full swing. Both the
combiner margin and the held-bias error are open.

The bank's PMOS units were then shortened to 1u and the bank diode carries the full
10 uA, so vpb now settles to within 0.1 mV of the first slot's value by the launch
(slots bench, typ). vbn matches within 0.1 mV and vbp within 1.3 mV, yet the line
on held bias still runs 4.5% fast (x0 to x25 in 2238 ps against 2344 ps), so the
bias is no longer the cause. A suspect not yet shown is the floating bottom plate of
each range cap in the high band, which the switch junction clamps on every edge,
so its charge can carry from one burst to the next. Moving the switch to the line
side of the cap left that plate without a DC path and the operating point failed.

Simulation settings
~~~~~~~~~~~~~~~~~~~

The whole-circuit benches took over 20 minutes at a 20 ps step limit, about 7 ms of
CPU a time point for some 800 PSP devices. With trtol = 1 the step limit can be
100 ps in those benches, and 20 ps in the burst benches, and a bias-on burst at
code 8 (high range, typ) reads the same fc within 0.04% and the same 12 cycles as at
a 10 ps limit. A 50 ps limit at the default trtol lost the first cycle, so the limit
is kept in every burst deck.
