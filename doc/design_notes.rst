Design notes
============

These notes keep each design decision with the run that it rests on, and each
design failure met on the way with its cause and fix. Every figure comes from a
schematic run (ngspice, kit models, with junction areas and wire estimates) unless
it says otherwise. The bench named with a figure is a deck under ``benches/``, run
by ``signoff sim signoff/putpulse.toml BENCH --corner CORNER``.

The carrier at the output node
------------------------------

The first cut formed the carrier in logic and lost every pulse under about 80 ps
(see the first cut's notes below). The design now forms the carrier only at the output
node. Every tap of the skewed line drives one three-stage taper, each taper opens one
window stack and closes its neighbour, and 24 two-transistor stacks pull the node down
and up in turn. The sections below keep the runs that each block's sizes rest on, in
the order the blocks were built.

First run of the new line, top code at slow_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first run of the new line was its top code (range 1, code 15) at slow_cold, line
and bank with the taper first stages and 2 fF of wire on every tap (``law`` bench).
The mean cell delay was 61.27 ps (rising cells 65.54 ps, falling cells 57.00 ps), so
fc = 8.16 GHz against the 8.1 GHz that the top of the band needs. With vbn at vdd and
vbp at vss (full starver drive) the same line gives t0 = 36.1 ps at slow_cold, under
the 45 ps that the band plan allows (scratch deck, not committed).

Each cell is skewed by the edge its own output takes at launch: x0 and every even tap
fall, so they have a 4u NMOS core on a 16u NMOS starver and a weak unstarved 1u PMOS,
and every odd tap rises on a 6u PMOS core and 24u starver with a weak 0.5u NMOS.

Mirror chain and its drift over corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The vbn diode is a series stack of 16 falling-cell starvers (16u x 0.13u each), a
second such stack copies its current into the vbp diode, a stack of 16 rising-cell
starvers. The ``mirror`` bench is a DC run of the whole chain from the bench reference
to one starver of each kind.

=====================  =========  =========  =========
starver current ratio  code 0     code 8     code 15
slow_cold to fast_hot
=====================  =========  =========  =========
NMOS starver           1.276      1.262      1.256
PMOS starver           1.141      1.151      1.160
=====================  =========  =========  =========

Both hold within the 1.3 times that the band plan needs. The diode current itself
moves 1.136 times. The iref pin takes 9.83 uA at slow_cold and 10.07 uA at fast_hot
from the bench reference (``mirror``), so most of that drift is the bank's own copy,
from the iref copy into the PMOS bank diode to the units.

Failures met on the way:

* The first bank had 40u and 80u single-finger PMOS devices at L = 2u, which in the
  kit's model carried no more current than a 4u finger, so code 0 gave 4.5 uA instead
  of about 20 uA. Every bank device now has fingers near 4u.
* With an 8u x 4u reference and copy the diode current drifted 1.21 times. A 16u x 8u
  pair brought it to 1.136. A 16u x 16u pair reached 1.09, but its vref settled too
  slowly, so the held-bias launch came out 1.2% slow. A 4u iref switch reached 1.12,
  but its charge injection made the held-bias launch 1.1% fast. Both were dropped.
* Bank units and diode at L = 4u instead of 2u moved the diode drift only from 1.136
  to 1.124 (``mirror``, three corners), so little of the drift comes from the units'
  drain voltage.
  The change was not kept, because it doubles the vpb capacitance that a held-bias
  slot must recover.

Fitted law and the band plan
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``law`` bench runs the line and bank with the bias on at codes 0, 3, 8, 12 and 15 of
both ranges and prints the rising and falling cell delays and the vbn diode current.
``tools/band_plan.py`` fits d = t0 + k/I to the high range at each corner, and its
first-order model (d = r (t0 + k/I), I = (B + n) u, fc = 1/(2 d), u set by the top code
at slow_cold) gives the worst gap between 6.5 and 8.0 GHz over the three corners.

==========  =======  ===========  ================================  ===========
corner      t0 (ps)  k (ps uA)    diode current against slow_cold   r (low/high)
==========  =======  ===========  ================================  ===========
slow_cold   33.78    510.5        1.000                             1.494
typ         25.00    423.0        1.081                             1.457
fast_hot    19.40    359.8        1.137                             1.417
==========  =======  ===========  ================================  ===========

The fit lies within 0.5% of every measured delay. The range cap (a 2.77 um cap_cmim
square, about 11.5 fF) and the base of B = 16 units of 0.596 uA (at slow_cold) were
chosen there. After the tapers' first stages were retrimmed (see below), the ``law``
bench was run again with the new first stages as tap loads, and ``tools/band_plan.py``
refitted it.

==========  =======  ===========  ================================  ===========
corner      t0 (ps)  k (ps uA)    diode current against slow_cold   r (low/high)
==========  =======  ===========  ================================  ===========
slow_cold   35.00    533.9        1.000                             1.479
typ         25.84    444.5        1.081                             1.441
fast_hot    19.89    383.4        1.137                             1.401
==========  =======  ===========  ================================  ===========

The heavier taps slowed the line by about 4%, and the top code at slow_cold fell from
8.16 to 7.84 GHz (``law``), under the 8.1 GHz that the band edge asked for. The band is
still covered there, because 7.84 to 8.0 GHz is inside the gap allowed.

=====================================================  ==  =========  ===============
model or run                                           B   r          worst gap (MHz)
=====================================================  ==  =========  ===============
model, best over B and r, first law                    16  1.42       257
model at the chosen B and r, first law                 16  1.46       287
real line (``law``, per range fit filled in to 16      16  measured   287 (179, 287,
codes), first law                                                     275 at slow_cold,
                                                                      typ, fast_hot)
model, best over B and r, refitted law                 16  1.41       256
model at the chosen B and r, refitted law              16  1.46       282
=====================================================  ==  =========  ===============

The acceptance of 250 MHz is not met. The model and the real line agree, so the gap
comes from the law itself, not from the choice of B and r. With no drift of the
diode current the same law gives 232 MHz (B = 20, r = 1.38), and with t0 10% lower at
every corner 243 MHz (B = 18, r = 1.42). The fixes are therefore a bank copy that
holds its ratio over corners, or stronger cells at more line and bias energy.

Mismatch
~~~~~~~~

``pp_bank.sp`` carries the Pelgrom arithmetic beside the sizes. The reference pair,
the bank diode against its units and the vbn stack are common to every cell, and
their 1.0% of current moves fc by about 0.55%. The copy and vbp stacks move only the
rising half-period, and each cell's own starver averages over 24 cells. In all this
gives about 0.7% of fc at code 8. A 30-sample mismatch run of the ``law`` bench at typ
gave a sigma of 0.85% (range 1) and 0.89% (range 0) at code 8, against the 2.5% target.

Held bias: why the first cut's line ran fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut's one-bit slot on held bias ran its line about 4% fast. Copies of its
slots bench that print the range-plate, vbn, vbp and vpb voltages 0.2 ns before each
launch (typ, range 1, code 8, the first cut's schematics) found the cause in the range
plates of the cells whose output falls on the launch edge. Before the first burst such
a plate sits at 0 V. The falling output drives it to -0.54 V, the switch's drain
junction clamps it, and the return edge then lifts it to +0.73 V, where it stays
behind the open switch (12 mV lost in 2 us at typ). At the held launch the plate only
swings down to -0.22 V, the junction hardly conducts, and the cell sees less load.

===================================  ===========  ==========  =============
at launch, typ                       first slot   held slot   bias-on burst
===================================  ===========  ==========  =============
plates of falling cells (V)          -0.0003      +0.7208     -0.0003
plates of rising cells (V)           0.0000       -0.0001     0.0000
vbn (V)                              0.69678      0.69688     0.69678
vbp (V)                              0.55897      0.55785     0.55897
line, x0 to x25 (ps)                 2329.1       2239.0      2329.3
same, plates cleared before launch   2350.6       2339.0      2350.6
===================================  ===========  ==========  =============

Closing the range switches for one clock cycle before each launch took the held-bias
error from -3.9% to -0.5% (and from -2.7% to -0.4% at slow_cold). The sequencer's
clear output now does exactly that from c0 to c1, and every launch starts with the
plates at the same voltage. The slots bench prints vbn, vbp and one plate of each cell
kind at each launch.

On the new line and bank, a scratch slot deck at typ (range 1, code 8) gave vbn
0.5829 V and 0.5835 V, vbp 0.5919 V and 0.5908 V, and every plate at -51.6 mV within
0.1 mV, at a bias-on and a held-bias launch. The plates sit below vss because the
switches inject charge when clear falls, the same in every slot. The held-bias burst
was 0.43%, 0.41% and 0.40% fast at codes 8, 15 and 0 (range 1), from the held bias
nodes' droop. The first cut's bank needed 1u x 2u units for this: with 2u x 4u units
vpb (about 3 pF) had not recovered its 50 mV kick from bias_en's fall 32 ns after c0,
and the held-bias launch came out 1.4% slow.

Sequencer
~~~~~~~~~

The sequencer is a three-bit Johnson counter behind the clock gate (20 kit cells after
``make seq``), so every output is one gate of two neighbouring counter bits and one bit
changes each step. Its two unused states step into the sequence on the next clk edge
(see "Power-up and wake-up" below). A scratch transistor bench of the synthesised netlist, with clk,
strobe and pd through sg13g2_buf_1 and strobe launched on the clk edge, gave the
output edges below, in ps after the rising edge of the clk source. At every corner
each output made exactly its table edges over three slots and nothing else, and a
strobe 8 ns after the clk edge at slow_cold gave the same edges within 3 ps.

==============================  =====  =========  ========
edge                            typ    slow_cold  fast_hot
==============================  =====  =========  ========
gated clk                       250    345        193
bias_en rise at c0              608    898        458
clear rise at c0                650    975        478
clear fall at c1                539    789        407
fire rise at c1                 582    858        436
launch rise at c2               579    851        433
bias_en fall at c3              614    884        466
fire fall at c3                 576    829        431
launch fall at c4               567    813        425
==============================  =====  =========  ========

The table and the 2.02 pJ a slot at typ come from the first counter (14 cells), which
left the unused states in a loop of their own, and were not rerun on the present 20
cells. With the present counter the ``power`` bench (``signoff sim signoff/putpulse.toml
power --corner typ --samples 0``) gave 18.58 uW, with 2.13 pJ a slot in the sequencer's
supply. The sequencer leaks 105 nA in pd at fast_hot (``signoff sim signoff/putpulse.toml
pd --corner fast_hot --samples 0``, 86 nA with the first counter), the largest single
share after the line, tapers and stacks.

OOK switch
~~~~~~~~~~

launch passes a 1u/2u transmission gate and two inverters to xin, which rises in
73 ps (10 to 90%) into the front cell at typ. fire passes a smaller gate straight to
the combiner's fire buffer, since its edges have nanoseconds to spare. A first
version with a buffered fire and a 0.6u data inverter leaked 9.0 nA at fast_hot, and
the present one 6.2 nA (scratch bench), most of it the 2u xin pull-up.

Tapers and combiner
~~~~~~~~~~~~~~~~~~~

The tapers, stacks, footer, header and keeper began from the plan's trial sizes and
were measured with a provisional line of the trial cells and the first cut's bank
(``blocks`` bench and scratch decks).

* Stacks of 20u/50u instead of 16u/40u raised the swing at slow_cold near 8.4 GHz by
  only 1.5% (86 to 87 mV) for 11% more driver and stack energy. A footer and header
  of twice the width gained 2.5%, last taper stages 1.5 times wider 4.5%. Together
  the wider stacks and last stages reached 96 mV, but at 10.6 pJ a burst at typ
  against the 8.6 pJ of the ledger, so none of them was kept.
* The return devices of the last taper stages are 1u. At 3u the return edge put
  10.5 mV on ant at fast_hot, at 1u 7.7 mV, and at 0.5u 5.8 mV, but then the stack
  gates had not recovered from the header's kick at fire within the 1 ns that the
  burst testbench then allowed, so the testbench now waits 4 ns.
* Their footers and headers are 1u rather than 0.3u, because at 0.3u the header
  closing at fire kicked every rising taper's output up by 0.26 V at slow_cold.
* In pd every taper stage floats to its launched state behind its footer or header,
  and the driver first drew 197 nA at fast_hot. Footers and headers of 0.3u (1u in
  the last stage) brought it to 165 nA, most of the rest being gate leakage of the
  wide output devices, which are on in that state.
* The first-stage trim of the rising taper was run at 0.77/0.53 (lump 1 dB under the
  carrier at the top codes at fast_hot), 0.67/0.63 (lump 1.1 dB over it at range 1
  code 0 at slow_cold) and 0.72/0.58, which was kept as the middle.
* The keeper, 1u/2u at L = 0.5u, draws 2.3, 11.5 and 24.8 uA at slow_cold, typ and
  fast_hot, centres the node at 0.48 to 0.57 V, and brings it back within 1 mV in the
  32 ns from c0 to the launch after a 950 ns idle (the node drifts 0.4 to 11.6 mV in
  idle). From vdd after pd it is within 0.4 mV after 200 ns.
* The node capacitance was 352 fF at typ (``blocks``, first wiring), the 20 fF trunk
  included. ``doc/blocks.rst`` has the present figures.

Envelope and window balance on the integrated core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first integrated sweep at typ (line and bank, tapers and combiner together) had two
faults. In the low range the envelope decayed along the burst (half-swings at ant from
235 mV in the first cycle to 106 mV in the last at range 0 code 8), and most codes
counted 11 cycles. In the high range the node walked up by 120 to 260 mV during the
burst, so the bin below 2 GHz stood 0.7 to 3.7 dB over the carrier and fc read
0.13 GHz at every code. The slots bench then read fc as the lump in all three bursts,
so its settle error of 0% measured nothing (fc on the carrier: 9.544 GHz first,
9.602 GHz held).

The decay came from the node's load, not from the supplies, bias or rails. A probed
copy of the burst testbench (typ, range 0 code 8) showed vdd drooping 4 mV, the
footer rising 40 mV, the header dipping 50 mV and vbn and vbp moving 5 mV. Every stack
had its start device next to the node, and once its window has passed that device
stays on, held hard by its fired taper, with its far partner off. Each hangs its
channel and middle node on the node, and by the last cycle all 24 add about 0.9 pF to
the 352 fF at launch. Which gate sits next to the node is a wiring choice, so the stack
cells have near and far gates and the level chooses per window.

============================================  ==============================  =========
wiring (typ, range 0 code 8, probed burst)    ant half-swing, first to last   lump (dB)
============================================  ==============================  =========
start gate next to the node everywhere        235 to 106 mV                   -11.0
end gate next to the node everywhere          135 to 173 mV                   -19.8
pull-downs start gate, pull-ups end gate      167 to 122 mV                   -12.0
the same, windows 2, 10 and 18 end gate       159 to 134 mV, 8% ripple        -13.6
============================================  ==============================  =========

The last arrangement is kept. The window balance is set mostly by the tapers, whose
delays (120 to 215 ps) follow the tap's slew. In the high range the falling taps have a
slow tail, so the falling taper runs 13 to 18 ps later there than in the low range. We
read this from the taper delays and tap slews as the range plates being pushed below
vss, where the open switch clamps them. The plates were not probed during a burst.
One trim moves both ranges alike, so that gap is the limit. The first stages are now 1.35u/0.18u
(rising kind, NMOS/PMOS) and 2u/0.15u (falling kind, PMOS/NMOS). The 2u stage narrowed
the gap from 17 to 13 ps but loads the falling taps, so fc fell 3 to 4% (top code at
slow_cold 8.23 to 7.92 GHz, under the 8.1 GHz that the band edge asked for, though the
band is still covered).

The new wiring costs the return edge. On the return an end-gate device next to the
node turns on last, after its far device has cut its middle node from the open footer
or header, and that node's charge is dumped on the floating node, one stack a cell
delay. return_vpp_mv at typ went from 4.5 to 14.3 mV (slots). A 1u/2u gate that ties
the footer and header rails while fire is low brought it to 10.0 mV in a scratch copy,
but raised the pd current of driver and combiner from 250 to 276 nA, and it was not
kept. The return edge stands open against its 5 mV design target.

The same wiring holds the swing near the late level of the old burst, so the swing at
slow_cold near 8 GHz fell from 83 mV (the median of a burst that decayed from 117 to
56 mV) to about 70 mV. We take the remaining range gap to come from the clamp of the
falling taps' plates. A plate that cannot go below vss in the high range (a PMOS switch to vdd
on the falling cells, say) should remove it. That switch is now in place (review row
DR28), and the block bench on the extracted line and bank reads the pull-up windows at
1.04 to 1.17 times the pull-downs in the high range, against 1.3 to 1.5 before
(``doc/blocks.rst``). A law run of the line with an 8u rising
core and a 17-unit copy stack, tried against the same imbalance, moved the top code at
typ from 10.89 to 10.27 GHz and was not kept.

Code and range change without pd
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``change`` bench (``make change``) sends four one-bit slots from pd, changing the code
or range before each strobe with no pd pulse, then three bursts of the same settings
with the bias on for 380 ns before the launch. Each burst in a slot is compared with the
bias-on burst of its own code and range (typ, schematic).

=================================  ==========  =============  ======  =========
slot                               fc (GHz)    bias-on (GHz)  error   cycles
=================================  ==========  =============  ======  =========
range 1 code 15, first after pd    10.560      10.561         0.01%   12
range 1 code 0, after code 15      7.340       7.329          0.15%   12
range 1 code 15, after code 0      10.636      10.561         0.71%   12
range 0 code 15, after range 1     7.497       7.465          0.43%   12
=================================  ==========  =============  ======  =========

Every change lands within 1% of the bias-on burst in the next slot, so no pd pulse is
needed. The largest error follows the step up in current (code 0 to 15), which the bias
nodes must make within the 32 ns from c0 to the launch.

Energy of a slot
~~~~~~~~~~~~~~~~

The ``power`` bench (typ, range 1 code 15, a one in every slot) integrates each block's
supply pin over the second slot, from strobe to strobe.

=====================================  ==========
share                                  pJ
=====================================  ==========
sequencer, clock gate and counter      2.01
OOK switch                             0.03
bank (reference, units, diodes)        3.11
iref pin                               0.60
line                                   1.22
tapers                                 5.68
stacks, footer, header, keeper         3.06
slot, 15.72 uW at 1 MHz                15.72
=====================================  ==========

The tapers cost most, and line, tapers and stacks together (about 9.3 pJ without the
keeper's 0.6 pJ and the slot's leakage) are over the 8.6 pJ that the ledger gave them.
The slot still fits the 20 pJ limit with about 4 pJ in hand, which the reference and
bias branches (3.7 pJ against 3.5 pJ) and the sequencer (2.0 pJ against 2.6 pJ) leave.

Power-down current
~~~~~~~~~~~~~~~~~~

The ``pd`` bench (fast_hot, pd high, clock stopped, 2 us) takes each block's supply
pin over the last 100 ns.

=====================================  ==========
share                                  nA
=====================================  ==========
sequencer                              85.6
OOK switch                             5.7
bank                                   10.0
iref pin                               1.0
line                                   144.3
tapers                                 179.5
stacks, footer, header, keeper         70.5
total                                  497.0
=====================================  ==========

The starvers are off in pd (vbn at vss, vbp at vdd), and the weak unstarved devices keep
every tap at its idle level. With the starvers on the line alone drew 0.274 uA instead
of 0.145 uA (scratch deck). The tapers' share is mostly gate leakage of their wide
output devices, which sit on in the launched state that pd leaves them in.

Swing at slow_cold
~~~~~~~~~~~~~~~~~~

The swing row is held at slow_cold, where the codes centred in band are range 1 codes
6 to 15 (6.65 to 7.92 GHz). In the CI run their swing falls from 84.0 mV at code 6
to 69.4 mV at the highest, range 1 code 15 (``sweep``, slow_cold, schematic), against
the 100 mV of the row. Before the stacks were rewired the highest in-band code, range 1
code 13 at 7.97 GHz, gave 83.1 mV, as the median of a decaying burst. At slow_cold the
window current is limited by the stack gate edges (27 to 31 ps, ``blocks``) against
windows of 55 to 130 ps, and by the node capacitance. Wider stacks and last taper
stages reached 96 mV in the first cut of the combiner, at 10.6 pJ a burst against the
8.6 pJ of the ledger. The row stands in ``signoff/pending`` with this figure.

Operating point of the testbenches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The slots bench starts in pd, where the range plates, the output node and the footered
taper nodes float, and at slow_cold its operating point went singular ("timestep too
small" at the first point). A 1 Tohm shunt on every node (``.option rshunt``) gives them
a defined level for about 1 pA a node. With the tapers' present first stages, the
operating point of the burst testbench then failed at some codes and mismatch samples:
range 1 code 15 at slow_cold (blocks), sample 10 of code8 at typ, and range 0 code 3 at
slow_cold in the first CI run of this design, which had already passed in an earlier
sweep. reltol = 1e-4 and node hints for the taps and gates cured the first two but not
the third, and the tighter tolerance doubled the sweep's run time. Every deck now sets
``optran 1 1 1 1n 1u 0`` in its control section, so where ngspice's Newton, gmin and
source stepping fail, a 1 us transient in 1 ns steps finds the point. Its default of
100 ns steps failed, and 10 ps steps over 100 ns stopped before the keeper had centred
the node (0.460 V against 0.481 V). In the two failing cases compared, the 1 ns
transient gave the node levels of a converged run within 0.1 mV. The shunt and the
hints stay, and the explanation sits in ``benches/bench_io.sp``.

Bench run times
~~~~~~~~~~~~~~~

Wall times on 8 cores, one thread a run. The CI run of ``signoff run`` took 796 s for
every row at every corner, and the whole of ``.ci/run`` 817 s on a clean clone. The
single benches, from ``signoff sim`` runs of the design as committed while other runs
shared the machine, took: sweep at typ 439 s (32 bursts), slots 457 to 593 s, power
363 s, pd at fast_hot 50 s, code8 with 30 samples 247 s, blocks 92 to 139 s, law 127 to
147 s and change 1034 s. The longest run bounds the CI run, so it is the slots bench
at slow_cold or fast_hot.

On the extracted core, with the model bench, the sequencer bench, the flow and four
planted faults, the CI run on a clean clone of commit 42c029a took about 70 minutes.
``signoff run signoff/putpulse.toml`` took 4115 s: 2912 s for the rows (the sweep,
slots and model benches at three corners, power, pd, 30 code8 samples, seqbench and
flow, all side by side with ``core.toml``), then 1202 s for its two faults, almost all
of it the sweep of ``range_cap_halved`` at three corners. ``signoff/core.toml`` took
2267 s beside it (core bench 1187 s, its faults 1079 s). The model bench is the
largest addition. It needs 32 transistor bursts of its own at each corner, and took
20 to 23 minutes of CPU a corner in ``signoff sim`` runs on the shared machine.

CI time
~~~~~~~

Where a burst's CPU goes. The sweep's deck cut to range 0 code 15 at typ (line and bank
extracted, scratch decks, one ngspice each, ``rusage`` after each transient) took 4.3 s
to 1 ns (loading, the operating point and the clear and fire edges; the operating point
alone 2.5 s), 7.1 s to 5 ns, 13.8 s to 6 ns, 24.3 s to 7 ns and 26.1 s to 11 ns. The
burst itself, 5 to 7 ns, is two thirds of it, and the 4 ns before the launch and the
4 ns after the burst together about a fifth. The burst decks hold some 1,050 PSP
devices (bank 327 with its units and dummies, line 248, tapers 375) and 1,300 wire
capacitors, so the plan's aim of 10 s of CPU a burst (DR10) is not met by the drawn core.

trtol against fc and swing. Four codes (range 0 codes 0 and 15, range 1 codes 0 and 15)
of the same scratch deck at typ, the transient of the sweep unchanged:

=====================  ==================================  ==================================  ===============
setting                fc (GHz)                            swing (mV)                          CPU a burst
=====================  ==================================  ==================================  ===============
trtol 1, 20 ps limit   5.091, 7.519, 7.323, 10.499         194.9, 157.7, 162.0, 119.2          26.8 to 28.9 s
trtol 7, 20 ps limit   5.090, 7.516, 7.324, 10.501         182.6, 151.6, 153.2, 110.9          18.1 to 20.4 s
trtol 3, 20 ps limit   5.092, 7.518, 7.322, 10.499         194.4, 154.9, 159.9, 117.1          0.75 of trtol 1 (*)
trtol 7, 2 ps limit    --, 7.520, --, --                   --, 158.6, --, --                   3 times trtol 1 (*)
=====================  ==================================  ==================================  ===============

(*) from runs of four decks side by side; the other CPU figures are of one deck alone.

fc moves by at most 3 MHz and bw10 by at most 0.5%, but the swing reads 4 to 7% low at
trtol 7. A parabola through the three points about each extremum (scratch script on the
same records) brought the trtol-7 swing only to 187.3, 152.5, 157.0 and 114.4 mV, so
the loss is in the waveform, not in the sampling of its peaks, and the sweep keeps
trtol 1. The benches that read fc alone, code8 and the model bench's bursts, now run at
the default trtol of 7. The model bench keeps trtol 1 at range 0 code 0 and range 1
code 15, whose swing sets the model's envelope.

Changes and their runs:

* The sweep is a command bench, ``tools/sweep_bench.py``: the 32 bursts of
  ``benches/sweep.sp`` in four ngspice runs side by side, each code from its own operating
  point as before. ``signoff sim signoff/putpulse.toml sweep --corner typ`` took 4 min
  3 s of wall time (15.3 CPU-minutes) and printed the same 135 figures as the CI run of
  commit 42c029a, all within their printed digits but one bin level at 1e-5 dB.
* The model bench runs the law of each range and its bursts in three chunks, five ngspice
  runs side by side: ``signoff sim signoff/putpulse.toml model --corner typ`` took 3 min
  45 s (14.7 CPU-minutes, against 20 to 23 before) and gave fc_error_pct 0.971 (0.915 at
  trtol 1).
* code8 at trtol 7: ``signoff sim signoff/putpulse.toml code8 --corner typ --samples 30``
  took 2 min 57 s (20.7 CPU-minutes, 41 s a sample) and gave fc_sigma_low 0.008259 and
  fc_sigma_high 0.007570, against 0.008216 and 0.007574 at trtol 1.
* The benches alone at typ, as committed: slots 766 s and power 600 s of CPU, one ngspice
  each (``signoff sim`` runs).

The CI run (``bash .ci/run`` on a clean clone of commit 2b6ce58, empty HOME) took 45 min
46 s and 325 CPU-minutes. ``core.toml`` finished last, at 2703 s: its three core benches
took 1689 s beside the whole-circuit rows (about 7 minutes each alone), then the rerun
of ``bank_select_crossed`` 1014 s. ``putpulse.toml`` took 2575 s: 2065 s for the rows
and 510 s for the faults (the sweep of ``range_cap_halved`` in twelve runs). The slots
benches start 14 minutes in, since signoff takes the rows in the order of the limits
file and the 30 code8 samples come before them.

The CI run of commit 5876122 (the same benches, with the steady bench outside CI) took
48 min 57 s and 339 CPU-minutes: ``core.toml`` 2899 s (spec 1673 s, faults 1226 s) and
``putpulse.toml`` 2700 s (spec 2092 s, faults 608 s), with the same verdicts, and
``tools/datasheet.py`` wrote the same tables from it.
In both runs the core configuration ends last, its two runs of three serial core benches
sharing the cores with the whole-circuit rows. The core bench's codes in chunks side by
side, as the sweep's, would let its fault rerun use the cores left idle at the end, some
3 to 7 minutes by the CPU figures above; that was not tried.

Why 30 minutes is out of reach with these benches. The CPU of one CI run, from the single
runs above at typ: the sweep 46 and its fault rerun 46, the model bench 44, code8 21,
slots 38, power 10, the core bench and its fault rerun about 45, the rest about 5: some
255 CPU-minutes alone, 325 in the CI run, where up to 20 runs share 8 cores. At full use
that is at least 41 minutes. Three fifths of it is the 348 extracted bursts (sweep, its
fault, the model bench and code8), 19 to 28 s of CPU each, the swing held by trtol 1 in
the sweep, and the planted faults alone take a quarter. Meeting 30 minutes needs at
least a quarter less CPU, more with the ends of the run not packed, which a faster
burst on the drawn core would give, not the order of the runs. ``ci_time`` stays in ``signoff/pending`` with this figure.

Planted faults not caught: two layout builds at once
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CI run of commit e9d8ae4 printed ``fail bank_unit_misplaced: no item of lvs went from
pass to fail``, and the CI run of commit f0c5053 on a clean clone ``fail
bank_select_crossed: no item of spec:core_monotonic went from pass to fail``. The second
run kept its logs: the fault copy's ``make -B layout`` printed a Python traceback from the
kit's PCell library (``FileNotFoundError`` for a module it loads), and klayout still
exited 0. The library writes each PCell module to ``TMPDIR`` under a fixed name
(``<module>_pre.py``) and deletes it after loading, and signoff builds the two core faults'
copies at the same moment, so one build deleted the file the other was loading. That
build drew nothing, its copy kept the GDS of the unpatched design, and the fault passed.

Cause shown by a scratch run: six ``klayout -zz -r layout/core.py`` side by side in six
folders, all with the default TMPDIR, all exited 0 and wrote 10 GDS files of 12. Fix:
the Makefile's layout rule gives each build its own TMPDIR under ``build/layout``,
removes the old GDS first and fails when a GDS is missing. Six ``make -B layout`` side by
side then wrote all 12. Earlier runs of the faults passed when the two builds did not
overlap, which is why the clean-clone runs of 42c029a, 2b6ce58 and 5876122, and ten
scratch runs of the two faults, caught both.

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

On the extracted core a burst at range 1 code 8 (typ, the sweep's deck cut to that
code) took 38.7 s of wall time with ngspice's default sparse solver and 33.4 s with
KLU, of which about 10 s is loading the kit. Both gave the same fc (9.182 GHz), swing
and bin below 2 GHz within 1e-9, and bw10 within 1 kHz. KLU is therefore set for every
simulation in ``[spice]`` of both configurations. With it the slots bench at typ
printed the same figures as before (12 cycles, zero_vpp_mv 1.657, settle_error_pct
0.414, ``signoff sim ... slots --corner typ``), and the core bench at typ 0 reversals.

Drawn core and its first extraction
-----------------------------------

``layout/core.py`` draws ``pp_line`` (147.5 x 18.5 um, 26 columns at a 5.4 um pitch) and
``pp_bank`` (104.3 x 85.0 um, a common-centroid unit array with dummies around it).
``signoff run signoff/core.toml`` passed DRC, LVS and core_monotonic (0 reversals at
typ, slow_cold and fast_hot) and caught both planted faults, before the last change to
the bank's track order.

The first ``signoff run signoff/putpulse.toml`` on the extraction (line and bank
extracted, the rest schematic) met tuning_gap (250 to 255 MHz), tuning_monotonic,
bandwidth, power (18.28 uW at typ), powerdown (0.781 uA at fast_hot), fc_sigma (0.79%
and 0.74%), function and zero_bit. Swing read 87.2 mV at slow_cold. bias_startup
failed at 2.47% (slow_cold) and 1.33% (fast_hot), against 0.32% and 0.54% on the
schematic. In the held slot vbn sat 3.5 mV low and vbp 7.7 mV high at the launch at
slow_cold. The extracted bank's track channel ran the copy stack's drain ``dc`` between
the vbn and vbp tracks (10.7 and 9.7 fF) and ``dn`` beside vbn (10.5 fF), so vbn and vbp
were moved between the code tracks, which hold still between slots (at most 1.9 fF left,
DRC and LVS pass). That was not the cause. ``slots`` on the new order gave 2.469% at
slow_cold and 1.321% at fast_hot, with the same held vbn and vbp, so the row is still
missed on the extraction, and the next section finds the cause.

The extraction also slows the high range by 4 to 5%, because each tap carries about
5 fF of wire (2.5 fF estimated) and each range plate about 3 fF (0.3 fF estimated). The
top code at slow_cold fell from 8.24 GHz (schematic) to 7.745 GHz.

Swing at slow_cold, three attempts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At slow_cold a stack reaches full current only while both gates are within about 0.2 V
of their rail, so in a 61 ps window the pull-down carries more than 1 mA for only
about 25 ps (scratch probe of the footer current, range 1 code 12). The gate edges set
the swing, and wider stacks mostly add node capacitance and gate load.

=======  ================================================  ==============================  ===========  ==========
attempt  change                                            swing at slow_cold              power, typ   kept
=======  ================================================  ==============================  ===========  ==========
start    three-stage tapers, footer 48u, header 120u       68.3 mV (sweep, schematic)      15.72 uW     
1        five-stage tapers, first stage unchanged          82.3 mV (scratch burst)         16.98 uW     yes
2        footer 144u, header 360u                          86.0 mV (sweep, schematic)      17.72 uW     yes
3        stacks 20u/50u, last taper stages 1.25 times      92.6 mV (scratch burst)         20.00 uW     no
=======  ================================================  ==============================  ===========  ==========

Attempt 1 brought the stack gate edges at slow_cold from 31/27 ps to 23/19 ps (rise and
fall, ``blocks``). Attempt 3 reached the power limit, and a 1.5 times version gave
100.5 mV at about 20.6 uW. From 86 mV the 100 mV row needs about 4 pJ more a slot, with
about 2 pJ left under 20 uW, so the row stays open. On the extracted line the highest
code in band moves down to 7.745 GHz and the sweep reads 87.2 mV.

Return edge
~~~~~~~~~~~

The tapers return far more slowly than the line, so neighbouring stacks conduct together
for a moment and join the floating node to the head and foot rails. ``pp_rail_tie``
(NMOS 0.3u/0.5u, PMOS 1.5u/0.5u) pulls both rails towards the node while fire is low.
return_vpp_mv went from 7.6, 14.3 and 25.0 mV to 3.2, 5.6 and 8.4 mV at slow_cold, typ
and fast_hot (slots, extracted line and bank). The ties stay on in pd and add about
177 nA there at fast_hot.

Held-bias slot on the extracted bank
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A scratch copy of ``slots`` at slow_cold saved the bank's inner nodes (``vpb``, ``vref``,
``dn``, ``dp``, ``dc``, ``dbank``, ``dref``). At each c3 the held gates step by about
40 mV within 5 ns (vbn 0.641 to 0.600 V, vbp 0.395 to 0.434 V, vpb 0.520 to 0.565 V,
vref 0.396 to 0.345 V) and then hold flat for the whole idle, on the schematic and the
extraction alike. The step is the diodes' channel charge: the drains collapse to a rail
once the current stops, and the gate node gives up the charge. The next c0 returns most
of it, and the loops must settle the rest in the 32 ns before launch, which the
specification fixes (launch two cycles after the bias).

To find what the extraction adds, a scratch deck ran the same sequence with the first
slot a zero bit and stopped at the held launch (``slots`` printed circuit, extracted
line and bank, slow_cold); it reproduces the slots figures within 0.03 mV. Each row
below edits the extracted bank netlist of that deck and prints the held launch against
the first launch, which sits on a bias settled since pd:

=====================================================  ========  ========  ========
scratch deck (extracted line and bank, slow_cold)      vbn, mV   vbp, mV   vpb, mV
=====================================================  ========  ========  ========
schematic bank and line                                -0.49     +0.79     +0.45
extracted, as drawn                                    -3.50     +7.76     +1.56
extracted, bank's wire capacitors removed              -0.56     +0.89     +0.47
extracted, line's wire capacitors removed              -3.32     +7.35     +1.56
caps of vpb, dbank and dcopy removed                   -1.39     +2.18     +0.95
caps of the unit drains removed                        -1.46     +2.89     +1.03
caps of dn removed                                     -3.62     +7.62     +1.68
caps of the held nodes' couplings moved to vdd         -3.83     +8.34     +1.67
diode-connecting switches 4 times wider                -4.38     +8.29     +2.83
ideal enables, current on 8 ns before the diodes       -4.92     +9.87     +2.02
copy and bank diode twice as wide                      -0.95     +2.51     +0.78
copy and bank diode three times as wide                -0.62     +1.16     +0.72
units and bank diode 1u long in place of 2u            -0.10     +2.51     -0.11
=====================================================  ========  ========  ========

So the cause is the charge that the floating drains of the bank diode and the units
(dbank 81 fF, ubase 66 fF, unit3 72 fF, much of it coupling between them) carry to vdd
in idle and bring back at c0, which the vpb loop takes longer than 32 ns to remove.
Switch resistance and sequencing do not help, and shields only turn coupling into
capacitance to vdd. A wider copy costs about 0.6 pJ a slot for each extra 10 uA, so the
units and the bank diode are now 1u long: vpb's gate shrinks by half and, by hand, the
loop is about twice as fast, at no power. The units' mismatch grows by 1.4 times (0.76% of
current by hand, against a 3% fc_sigma row).

``slots`` on the drawn bank with 1u units (line and bank extracted) then gave 0.249% at
slow_cold and 0.911% at fast_hot, against 2.469% and 1.321% before. At fast_hot the held
burst runs fast rather than slow (vbn 1.1 mV high and vbp 2.9 mV low at the launch), so
that corner now sets the margin, at about a tenth of the row.

Held-bias slot at the codes in band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The slots bench now runs at the lowest code in band at each corner (range 1 code 6 at
slow_cold, range 0 code 9 at typ, range 0 code 0 at fast_hot), and the iref pin carries
45 fF of wire beside the source's 5 fF. On the landed bank that gave settle_error_pct of
4.52, 1.15 and 6.99% at typ, slow_cold and fast_hot (``signoff sim ... slots``, line and
bank extracted). In idle the source pulls the pin to vdd, and at c0 its charge lands on
vref and sets every bias loop ringing. A scratch deck of the bank, line, tapers and OOK
switch, driven with the sequencer's timing, compared the held launch's line delay with a
bias-on launch (fast_hot, range 0 code 0, not committed):

==================================================  ============  ==========
bank (schematic unless named)                        pin 45 fF     pin 0
==================================================  ============  ==========
as landed, extracted                                 7.02%         1.25%
as landed                                            5.72%         0.39%
reference pair 16u x 2u (fc moved 8.4%, dropped)     1.24%         0.45%
reference pair 4u x 8u                               4.43%         1.00%
compensation caps from en and enb on the held nodes  2.75%         -3.07%
pin absorber, 4 delay cells, 2u x 1u diode           2.15%         0.26%
pin absorber, 8 delay cells, 4u x 1u diode           -0.20%        -0.22%
==================================================  ============  ==========

The last row is kept. For the first 1.5 to 4 ns of each slot the pin discharges into its
own diode, and only then does the reference diode close on it. The same deck on the
drawn bank read -0.03, -0.51 and -0.30% at fast_hot, typ and slow_cold. The slots bench
(``signoff sim signoff/putpulse.toml slots``, line and bank extracted) then read
settle_error_pct 0.50% at typ, 0.28% at slow_cold and 0% (the same 1 MHz bin, 6.617 GHz)
at fast_hot, with 12 cycles in both one-bit slots and zero_vpp_mv 1.55, 0.91 and 2.74.
The eleven added kit cells raise the pd current to 0.875 uA at fast_hot (``pd``, bank
share 86 nA), and power reads 18.99 uW at typ (``power``, with the 20-cell sequencer).
The long pause between strobes and the steady bench were not rerun on this bank.

Many slots in a row
~~~~~~~~~~~~~~~~~~~

The slots bench measures its held slot after a single zero slot, so it cannot show a
held error that builds up over many slots. ``benches/steady.sp`` (``make steady
CORNER=<corner>``, outside CI) sends twelve one-bit slots in a row from pd release, a
strobe every 63 clk cycles (1.0096 us), at range 1 code 8, then the bias-on burst of the
slots bench, and ``tools/burst.py steady`` reads each slot's fc against it. vbn and vbp
are printed 0.2 ns before each launch. From ``signoff sim signoff/putpulse.toml steady
--corner <corner> --samples 0`` at each corner (line and bank extracted, about 49
CPU-minutes a corner):

===========  ===========  ===============  ===============  ===============  ==============
corner       bias-on fc   slot 0 error     slots 1 to 11    last slot        vbn, slots
                                           error                             2 to 11
===========  ===========  ===============  ===============  ===============  ==============
typ          9.180 GHz    0.000%           0.359 to 0.403%  0.381%           +-2 uV
slow_cold    6.837 GHz    0.015%           0.205 to 0.219%  0.205%           +-6 uV
fast_hot     11.741 GHz   0.000%           0.886 to 0.962%  0.911%           +-6 uV
===========  ===========  ===============  ===============  ===============  ==============

Every slot sent 12 cycles. The bias nodes reach their periodic state in the second slot:
from slot 2 on vbn and vbp move by a few microvolts (fast_hot vbn 510.833 to 510.845 mV,
vbp 797.46 to 797.49 mV), and fc moves by at most 4 MHz, 0.04%, from slot to slot. The first slot rides on the bias held since pd, as the bias-on burst does; from the
second on, the c3 step of the held gates (held-bias slot, above) sets the error. So the
held error does not build up over the slots, and the largest, 0.962% at fast_hot, lies
0.05% above the 0.911% of the slots bench and within the 1% of bias_startup, with 0.04%
to spare.

Sequencer flow
~~~~~~~~~~~~~~

The kit's stock OpenROAD-flow-scripts place and route pp_seq (``flow/run.sh`` with
``flow/config.mk`` and ``flow/pp_seq.sdc``, ``make flow`` into ``build/flow``) on a die of
140.64 x 139.86 um, with a core of 100.32 x 102.06 um inside the TopMetal power ring. The
flow's synthesis maps the counter to 18 cells (four flops, the hand-made sg13g2_lgcp_1
and 13 gates, against the 20 of ``make seq``, whose mapping differs), and the routed
block holds 28 cells besides fillers (435 um2): three clock buffers on the gated clock,
six port buffers and one hold delay cell on pd. The ``flow`` bench (``signoff sim
signoff/putpulse.toml flow --corner typ --samples 0``, slow and fast Liberty, 5% derate,
routed and extracted, every rule of the flow's KLayout deck on the filled GDS) gave
violations = 0, setup_slack_ns = 7.3148 and hold_slack_ns = 0.1698. The worst hold is
the counter's flop to flop path at fast (count[2] to count[0]), and pd's removal checks
at the four flops hold by 0.315 ns behind the delay cell.

With the first counter (14 cells, 24 routed) the same bench gave 7.3482 and 0.1451 ns.
In that run the clock gate's own check on strobe (DR6), with strobe 0.1 ns after the clk
edge through a port buffer and the OR3, held by 0.199 ns at fast, and its setup with
strobe at 8 ns by 7.648 ns at slow. After the tree, pd's removal checks at the four flops
fell 1 ps short of the 50 ps hold margin, since the gated edge reaches the flops 0.22 ns
after clk at fast, and the repair put one delay cell on pd (0.298 ns left). The density
figures below are from that run too.

Traps met, with their fixes:

- The clock gate is kept by set_dont_touch (the platform lists it in DONT_USE_CELLS),
  and global_connect skips a dont_touch instance (ODB-0383): its VDD and VSS were left
  unconnected in the database. ``flow/connect_clock_gate.tcl`` (POST_PDN_TCL) connects
  them with dont_touch lifted for that moment, and the final checks fail on an
  unconnected pin of the gate.
- The flow's KLayout deck (``make drc``) reports 15 items on the bare block, all of them
  density rules, so ``flow/run.sh`` fills a copy of the final GDS (``6_final_fill.gds``)
  with ``flow/fill_gds.py`` and runs the deck on it with its default switches. The fill is
  described under "Density fill" below.
- signoff refuses a command bench that never reads $SIGNOFF_NETLIST. The report reader
  now checks that the netlist the benches simulate has the ports, flops and clock gate
  of the flow's own synthesis, so the flow implements the simulated circuit.
- The flow's ``make lvs`` fails as installed, so it is not run and gates nothing.

Density fill
^^^^^^^^^^^^

The deck's density rules are global windows on the die's own area: Activ 35 to 55%,
GatPoly at least 15%, Metal1 to Metal5 35 to 60% and TopMetal1 and TopMetal2 25 to 70%. The
800 um tile rules (``tiles_stay_inside``) shrink to one tile clipped to the 140 um die,
so on this block they are the same check with a wider window (25 to 65% for Activ and
25 to 75% for the metals), not a rule that the block cannot meet. The bare block has the
densities in the first column below, and fails all 15.

The kit's filler (``libs.tech/klayout/tech/scripts/filler.py`` and its three
``sg13g2_filler_*.lym`` macros) fills only the holes of EdgeSeal, which a block does not
have, so in batch mode it adds nothing. Note also that ``filler.py`` finds the macros
through $PDK, which names another kit in our shell. With a seal frame around the die for
the run, the kit's patterns brought the count from 15 to 7 (second column). They are fixed
in batch mode (the metal spacing is only asked for in the GUI), and they cannot reach the
minimum here because the core rows take no Activ fill at all and only 1 um squares of
Metal1. The flow's own density fill (USE_FILL with the platform's ``fill.json``) left 13
items, since it fills only the metals and adds no Metal1 here, and the kit's patterns run
after it still left 7, with Metal2 to Metal5 at 33 to 35%.

``flow/fill_gds.py`` therefore keeps the kit's TopMetal macro, run with a temporary seal
frame that is removed again, and fills Activ, GatPoly and Metal1 to Metal5 itself. It lays
squares of 4.4 or 4.8, 2 and 1 um at the spacings of the kit's fill rules on the free
places, spread evenly until the layer reaches 45% (Activ), 18% (GatPoly) or 47% (metals).
GatPoly fill covers every other large Activ square with 0.2 um to spare, so these dummy
gates meet the 0.18 um end cap. All fill stays 1 um inside the die edge so that an
abutting block keeps its fill spacing. The fill is on the filler datatype (22) in cells
``PP_*_FILL`` and ``TM*_FILL_CELL`` of the GDS only, so it is not in the flow's extraction
or its slack figures.

=========  ========  ===========  ==============
Layer      Bare      Kit filler   fill_gds.py
=========  ========  ===========  ==============
Activ      11.71%    29.17%       41.40%
GatPoly    12.02%    22.59%       17.99%
Metal1     8.53%     19.54%       42.62%
Metal2     1.05%     33.37%       47.00%
Metal3     0.58%     28.78%       47.00%
Metal4     0.50%     31.73%       47.00%
Metal5     1.10%     30.58%       47.00%
TopMetal1  17.55%    32.80%       31.28%
TopMetal2  17.32%    30.28%       29.52%
Items      15        7            0
=========  ========  ===========  ==============

The densities are of the routed layout of that ``flow`` run (its ``6_final.gds``,
and ``fill.log`` for the last column). The kit filler column comes from the kit's three
macros run by hand on that same GDS, with the seal frame on the die edge. With ``fill_gds.py``, the ``flow``
bench (``signoff sim signoff/putpulse.toml flow --corner typ --samples 0``) counts all 77 checks of the minimal deck and gives violations = 0,
setup_slack_ns = 7.3482 and hold_slack_ns = 0.1451, the same slack as before since the
fill comes after the flow's timing. The filled GDS of that run is also clean on all 511
checks of the platform's maximal deck (``sg13g2_maximal.lydrc``, filler rules included),
which was run once by hand and is not part of the bench. The fill and the deck add about
10 s to the bench, which takes about 70 s in all.

Sequencer verification
----------------------

Sequencer testbench
~~~~~~~~~~~~~~~~~~~

``benches/seq_tb.sv`` runs ``rtl/pp_seq.sv`` in Icarus (``iverilog -g2012``) with the
kit's own Verilog of ``sg13g2_lgcp_1``, and drives ``model/pp_model.sv`` from the
sequencer's bias_en, clear, fire and launch and from its own data, code, band and pd.
The clock runs at 62.4 MHz (16.026 ns). Every input changes either in the clk edge's
own time step or 0.1 to 8 ns after it. The kit's cell Verilog has no delay, so a flop
that samples strobe on the gated clock would still read it at the clk edge and pass.
``benches/seq_tb.sdf`` therefore gives the clock gate a 0.15 ns lag (DR6 gives 0.14 to
0.17 ns), and the bench checks that lag on every gated edge.

The bench keeps its own reference of the slot from clk, strobe and pd alone, and
compares the sequencer and the model with it on every falling clk edge. Each failed
check is printed with its time, and the run ends with ``failures = N``.

=====================================  ===================================================
check                                  expected
=====================================  ===================================================
outputs after each gated edge          c0 bias_en and clear rise, c1 clear falls and fire
                                       rises, c2 launch rises, c3 bias_en and fire fall,
                                       c4 launch falls, c5 idle
gated edges                            exactly one on each of c0 to c5, none in idle or pd,
                                       each 0.1 to 0.3 ns after the clk edge
output timing                          every change within 1 ns of a clk edge or a pd edge,
                                       and at most one change per output and edge
strobe timing                          c0 on the clk edge after strobe rises, for strobe in
                                       the edge's own time step and 8 ns after it
strobe while busy                      a second strobe at c0 to c4 starts no slot and leaves
                                       the running one unchanged
pd entry mid-slot                      all outputs low in the same time step, the gate shut
pd exit                                bias_en high at once and held until the next slot's c3
data, code and band                    changed only while the sequencer is idle
bursts                                 one model burst for every one-bit slot, starting one
                                       latency (LATENCY_PS) after launch, none for a zero bit
model errors                           exactly one wake-up flag for each one-bit slot whose c2
                                       comes less than 200 ns after pd falls, and nothing
                                       else (no launch before the bias has settled, no launch
                                       falling while fire is high)
=====================================  ===================================================

The directed part runs 37 slots, 6 of them broken by pd at c0 to c4, and sends 28
bursts. It includes strobe pulses rising at c1 to c4, a strobe held for two cycles,
back-to-back slots with the second strobe at c5, a pd pulse shorter than one clk cycle,
data changes at the strobe's own edge, and code and range changes between slots. Its
first slot comes 269 ns after pd falls. Six one-bit slots come early, five straight
after a pd exit mid-slot and one with its strobe in the cycle after pd falls (62 to 112
ns from pd to launch), so the bench expects six wake-up flags and prints
``wake_flags = 6``.

The PRF run sends 10,000 slots, one a microsecond on the first clk edge after each
microsecond mark. A fixed-seed xorshift stream picks each bit, the strobe's offset
after its edge (a quarter of them in the edge's own time step) and, in three gaps out
of eight, a new code or range. The model's STEP_PS is raised to 10 ps for this run.

The reset test (``benches/seq_reset_tb.sv``) runs the clock on unknown flops, asserts
pd mid-cycle, and then releases it with the clock running and no strobe. It counts the
outputs that are still X or Z at either point and prints ``unknown_outputs = N``.

The ``seqbench`` command bench (``benches/seqbench.sh``) runs the directed part, the PRF
run, the reset test and the power-up test (below) on the RTL. It also runs the directed
part, the reset test and the power-up test on the cell netlist that signoff hands it, turned into structural Verilog by
``tools/seq_verilog.py``, so the synthesised sequencer of the transistor benches is
checked too. ``make seqbench`` runs it. The figures below come from ``signoff sim
signoff/putpulse.toml seqbench --corner typ --samples 0``,
with the RTL and the cell netlist in Icarus and the real-number model, and no
transistors.

========================================  ==========
figure (seqbench, Icarus)                 value
========================================  ==========
failures (RTL and cell netlist)           0
unknown_outputs (RTL and cell netlist)    0
wake-up flags expected and raised         6
PRF slots                                 10,000
PRF bursts                                5,068
PRF run, CPU time                         10.5 s
whole bench, wall time                    12 s
========================================  ==========

The planted fault ``tests/faults/seq_fire_late.patch`` decodes fire from count[1]
alone, so fire falls with launch at c4. In ``signoff run signoff/putpulse.toml --only
faults`` the patched copy printed ``failures = 10064``, and the faults check of the CI
run of commit 42c029a caught it. On the present counter a patched copy, built with
``make seq`` and run with ``signoff sim signoff/putpulse.toml seqbench --corner typ
--samples 0 -j 1``, prints ``failures = 10064``. The power-up test on its cell netlist
finds the flop of count[1] by its input net and passes, since the slip leaves the
counter alone.

``tests/test_seqbench.py`` plants more slips in copies of the RTL (launch a cycle early,
fire falling after launch, a counter that leaves idle only on a sampled strobe, the plain
Johnson shift, 101 stepping to 111) and a flop without reset, and in copies of the model
(no wake-up flag, a 300 ns wake-up). The bench catches each of them.
The last slip passes when strobe comes late in the cycle and fails only for a strobe
in the clk edge's own time step, which is the case that DR6 describes.

Power-up and wake-up
~~~~~~~~~~~~~~~~~~~~

Unused counter states
^^^^^^^^^^^^^^^^^^^^^

A user may tie pd low, so the flops can power up in any of
the eight states. The first counter shifted ``{count[1:0], ~count[2]}`` on every gated
edge, which runs 010 and 101 in a loop of their own. In 010 busy (count[0] | count[2])
was low and the gate shut, a strobe moved the counter to 101, and the next edge took it
back to 010, so the sequencer never fired or launched again. The next state now sends
both into the sequence on the next clk edge:

=====  ===========  ===========
state  plain shift  next state
=====  ===========  ===========
010    101          000 (idle)
101    010          100 (c4)
=====  ===========  ===========

These are the only one-bit steps that send nothing a strobe did not ask for. 010 is one
bit from 000, 011 (c1) and 110 (c3), and 101 is one bit from 100 (c4), 111 (c2) and
001 (c0), and only idle and c4 lead to no fire or launch. Bit 2 is now set on a majority
of the three bits, and bit 1 is kept low after 101, which leaves every legal step as it
was. busy now ORs all three bits so that 010 opens the gate without a strobe. Every
legal state already had count[0] or count[2] high, so the gate opens and shuts on the
same edges as before. 101 raises bias_en and clear for one cycle, which is harmless.

Power-up test
^^^^^^^^^^^^^

``benches/seq_powerup_tb.sv`` sets the counter to each of the eight
states, with the awake flop at 0 and at 1, while clk is low and pd low. On the RTL it
forces and releases the variables. The kit's flops keep their state in a primitive, so
on the cell netlist it forces their D pins and gives one forced gated-clock edge, and
``seqbench.sh`` finds the four flops by the nets they drive, or else by the next-state
nets they sample (next_0 to next_2). After eight clk cycles
without a strobe it gives three one-cycle strobes 2 ns after the clk edge, eight cycles
apart, and counts the rising edges of launch and fire. It expects three of each. A start
in c0 (001) finishes its slot, so it expects four of each there, and a start in c1 (011)
gives four launches but three fires because fire is high already. It also checks that
every counter step changes at most one bit and lands in a legal state, and that the
counter ends idle. Its failures add to the bench's ``failures``.

The test was run once on the first counter, its RTL and its 14-cell netlist
(``benches/seqbench.sh`` with SEQ_RTL and SIGNOFF_NETLIST pointing at them, and the
present benches). It printed ``failures = 24``: on the RTL and on the netlist, each of
the four starts in 010 or 101 sent 0 launches and 0 fires against 3 and ended in 010,
and each stayed in 010 or stepped to it rather than to a legal state. On the present counter the
``seqbench`` figures are those of the table above.

Wake-up lead in the model
^^^^^^^^^^^^^^^^^^^^^^^^^

pd parks vref, vpb, vbn and vbp at their rails, and
bias_en rises as soon as pd falls, so the model's 30 ns bias lead alone approved a
strobe in the cycle after pd falls. ``pp_model.sv`` now flags a launch that comes less
than WAKE_PS (200 ns, the datasheet's wake-up) after pd last fell, or after time 0 for
a supply that powers up with pd low. A launch gets one flag at most, and the model still
sends its burst, since it has no shape for a burst on a bias that is coming up. The bench
keeps its own 200 ns and expects a flag for every one-bit slot whose c2 edge comes
earlier than that after pd falls. ``model/model_tb.sv`` now waits WAKE_PS before its
first slot. An Icarus run of it with the typ defaults gave the same fc bin for all 32
bursts as before (scratch run, not committed).

What the IP sends
^^^^^^^^^^^^^^^^^

The ``wake`` bench (``benches/wake.sp``, ``make wake
CORNER=<corner>``) releases pd 16 ns before the first strobe (clk 16), so the launch at
c2 comes about 64 ns after pd falls, and compares that slot with a bias-on burst of the
same code (380 ns of bias, as in the slots bench). It uses the slots bench's code, the
lowest in band at each corner. The wake window runs from 8 ns before the launch to 2 ns
before c4. The figures below come from ``signoff sim signoff/putpulse.toml wake --corner
<corner> --samples 0 -j 1`` at each corner, with the line and bank extracted and the
rest as schematic.

=================================  =============  =============  =============
figure                             typ            slow_cold      fast_hot
=================================  =============  =============  =============
code                               range 0, 9     range 1, 6     range 0, 0
vbn before the launch (V)          0.534          0.404          0.428
vbn, bias-on (V)                   0.586          0.635          0.477
vbp before the launch (V)          1.160          1.043          1.261
vbp, bias-on (V)                   0.588          0.403          0.841
cycles, wake slot                  7              0              9
cycles, bias-on                    12             12             12
largest bin, wake slot (GHz)       0.212          0.027          0.213
fc, bias-on (GHz)                  6.661          6.537          6.620
peak to peak, wake slot (mV)       246.3          81.6           336.8
peak to peak, bias-on (mV)         189.9          121.4          252.9
swing, bias-on (mVpp)              171.0          101.2          236.9
=================================  =============  =============  =============

At the launch vbp is still within 60 mV of vdd, so the PMOS starvers hardly conduct and
the line's rising edges crawl. In the v(ant) records of those runs, ant takes one step
down 1.0, 3.3 and 0.8 ns after the launch (107, 77 and 120 mV at typ, slow_cold and
fast_hot). At typ it then stays quiet for 12 ns, and at fast_hot for 11 ns but for one
lone peak. Then 7 (typ) and 9 (fast_hot) slow cycles follow, their period falling from
1.1 to 0.44 ns at typ and from 1.4 to 0.37 ns at fast_hot (about 0.7 to 2.7 GHz), and
they end within 2 ns of c3, where fire falls. At slow_cold only the step comes. No corner puts a carrier in 6.5 to
8.0 GHz, and the wake slot's largest bin lies below 0.22 GHz, so the first strobe must
wait for the wake-up. The run tried only the 16 ns lead. The slots bench's first slot,
with its strobe 206 ns after pd falls, is held at exactly 12 cycles at every corner by
the ``function`` row, and the time in between was not swept. These figures are of the
present held-bias bank, and ``make wake`` reruns them on another.

Failures met on the way:

* The first wake window ended 14 ns after the launch, as in the slots bench, and cut off
  the slow cycles, which come 14 to 18 ns after the launch at typ. It now ends 2 ns before
  c4.
* With the planted fault applied, synthesis names count[1]'s net fire, and the power-up
  test stopped the whole bench because it looked for that flop by its output net alone.
  It now falls back to the flop's input net, and a flop found by neither counts as one
  failure while the rest of the bench still reports.

Real-number model
-----------------

``model/pp_model.sv`` sends each burst as 24 windows of one cell delay d, pulling ant
down first, and starts the first window one latency after the launch edge:

.. code-block:: text

   I     = I_BASE + I_STEP * code                  (vbn diode current, uA)
   d     = t0 + k / I                              (t0 and k of the selected range)
   fc    = 1 / (2 d)
   swing = straight line in d between (d_short, swing_short) and (d_long, swing_long),
           held at its end values outside them
   ant   = -swing / 2 * sin(pi t / d)              for 0 <= t < 24 d

The ``model`` bench (``model/model_bench.py``, ``make model CORNER=<corner>``) fits these
parameters at one corner and compares the model with the transistors. It runs the drawn
line and bank with their real tapers (``benches/model_law.sp``) at codes 0, 3, 8, 12 and
15 of both ranges, takes the vbn diode current from an operating point and the mean
rising and falling cell delay from the 50% tap crossings, and fits I against the code
and d = t0 + k/I of each range by least squares. It also runs the 32 isolated bursts of
``benches/sweep.sp``, the law of each range and the bursts in three chunks as five ngspice
runs side by side, the bursts at the default trtol of 7 but for the two swing points
(CI time, below). It then runs the model in Icarus with the fitted parameters, and
measures fc of both with ``tools/burst.py``.
fc_error_pct is the largest \|fc_model / fc_transistor - 1\| over the 32 codes. The swing
points are the burst swing at range 0 code 0 and range 1 code 15, the two ends of the
delay range, and the latency is the launch edge to the rise of g0 (which opens the first
window), averaged over the same two bursts. The fc comparison uses neither.

The parameters of the three corners, from ``signoff sim signoff/putpulse.toml model`` at
each corner with the line and bank extracted, are as follows. The CI run of commit
2b6ce58 printed the same parameters.

=================================  =========  ==========  =========
parameter                          typ        slow_cold   fast_hot
=================================  =========  ==========  =========
t0, low range (ps)                 32.73      48.14       24.54
k, low range (ps uA)               669.8      805.6       551.0
t0, high range (ps)                25.67      35.87       19.97
k, high range (ps uA)              436.3      522.4       362.3
I_BASE (uA)                        10.291     9.459       10.862
I_STEP (uA)                        0.6438     0.5923      0.6786
largest delay residual (ps)        0.26       0.12        0.20
largest current residual (uA)      0.007      0.009       0.003
d_short (ps), range 1 code 15      47.35      64.26       37.03
swing_short (mV)                   119.2      87.2        141.5
d_long (ps), range 0 code 0        97.60      133.22      75.10
swing_long (mV)                    194.9      133.0       236.7
latency (ps)                       279.4      437.5       195.0
=================================  =========  ==========  =========

The defaults in ``pp_model.sv`` are the typ column. The delay residuals bow the same way
in both ranges at every corner. The measured delay lies above the fit at codes 3 and 8
and below it at codes 0 and 15, by at most 0.26 ps.

The agreement over all 32 codes, from the CI run of commit 2b6ce58 (bursts at trtol 7
but for the two ends), is:

==========  ============  ===============  ================
corner      fc_error_pct  worst code       smallest error
==========  ============  ===============  ================
typ         0.971         range 0 code 6   0.057%
slow_cold   0.677         range 0 code 8   0.274%
fast_hot    0.943         range 0 code 7   0.052%
==========  ============  ===============  ================

With every burst at trtol 1 (``signoff sim`` runs, and the CI run of commit 42c029a) they
were 0.915 (range 0 code 5), 0.570 and 0.907%: trtol 7 reads fc up to 0.06% lower.

The model is fast at every code. At the two ends of the delay range, 1/(2 d) from the law
bench lies 0.49 to 0.63% above the burst's fc at all three corners (for example 5.123
against 5.091 GHz at typ, range 0 code 0), so the line in the law bench runs slightly
faster than the same line inside the burst. The cause was not looked into. The bow of the
fit adds to this offset in the middle of each range and takes from it at the ends, which
is why the worst codes are codes 5 to 8 of range 0. The top codes of the high range at fast_hot
(13.43 GHz at code 15) agree within 0.05%, so the simple law is kept.

KLU moved no fc. At typ all 32 bursts gave the same fc bins as a run of the sweep
deck without KLU (scratch run, not committed), and range 1 code 15 took 30.5 s against
41.7 s. The law bench uses the bursts' settings (default tolerances, trapezoidal
integration, KLU) rather than the gear method and reltol 1e-4 of ``benches/law.sp``.
At typ the mean cell delay of four codes moved by at most 0.03% and each code took
about half the time (scratch runs).

A corner took 20 to 23 minutes of CPU on the shared machine with one ngspice process at
a time and every burst at trtol 1, about 5 minutes for the law and 15 to 18 for the
bursts. In five runs side by side with the bursts at trtol 7 it takes 14.7 CPU-minutes
and under 4 minutes of wall time at typ.

Failures met on the way:

* The first typ run stopped on ngspice's "singular matrix" warning for a noise node
  (``#NOI``) of a PSP device, which the burst decks print at every operating point and
  which leaves the run sound. The bench now stops on errors, a too-small time step, an
  abort or a missing vector, not on that warning.
* The mirror bench failed at all four crossings on the extraction, because it reads the
  diode and starver currents by their schematic device names and extraction renumbers
  the devices. ``make crossings`` now runs the mirror with ``--schematic``.
