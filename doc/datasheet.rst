putpulse datasheet
==================

putpulse is the pulse generator of an IEEE 802.15.4z low-rate-pulse IR-UWB
transmitter on IHP SG13G2. In each 1 MHz slot whose data bit is one it sends a burst
of 12 carrier cycles into a 50 ohm antenna, and in a slot whose bit is zero it sends
nothing (on-off keying). The carrier tunes from 6.5 to 8.0 GHz, which covers UWB
channels 7 (6489.6 MHz) and 11 (7987.2 MHz), and a burst costs less than 20 pJ of
supply energy at the typical corner. A code's fc moves with supply and temperature as
well as with process, and nothing on chip tracks them, so the system chooses the code
for the supply and temperature in use.

The carrier is made by a line of 24 current-starved inverters. A launch edge runs
down the line, and each pair of neighbouring taps opens one window stack on the
output node for one cell delay, so the node is pulled down and up in turn for 24
half-cycles. A 4-bit PMOS bank sets the starving current (code), and the range pin
adds a MIM load to every cell, which gives two ranges of 16 codes. A 3 pF MIM
capacitor couples the node into the antenna. A small sequencer opens the kit's clock
gate for each slot, biases the line, connects the stacks, launches and cuts the
stacks off again before the line returns.

::

                    code[3:0]          range
                        |                |
 iref ---------->  [pp_bank] --vbn,vbp--> [pp_line] --x0..x24--> [pp_driver] --g0..g24--> [pp_comb] --ant--> 50 ohm
                        ^ bias_en          ^ xin  ^ clear          (25 tapers)             (24 stacks, keeper,
 clk, strobe, pd --> [pp_seq] --launch--> [pp_ook] <-- data                                  3 pF coupling)
                     (lgcp clock gate) --fire--> [pp_ook] --fire_g--------------------------> (stack footer, header)

Pins
----

=========  =========  ==================================================================
pin        direction  function
=========  =========  ==================================================================
vdd, vss   supply     1.08 to 1.32 V, 0 to 70 C
iref       input      10 uA reference, sunk by the IP from a source tied to vdd
clk        input      62.4 MHz clock
strobe     input      1 MHz PRF strobe, in every slot while pd is low, one clk cycle high, 0.1 to 8 ns after a rising clk edge
data       input      OOK bit of the coming slot
code[3:0]  input      frequency code, 15 is the fastest
range      input      0 selects the low range (MIM loads on), 1 the high range
pd         input      power-down, active high, also the sequencer's reset
ant        output     burst into the 50 ohm antenna, AC-coupled
=========  =========  ==================================================================

Operation
---------

A strobe opens the clock gate (sg13g2_lgcp_1) during the low phase of clk, and the
gated clock then steps a three-bit Johnson counter through exactly six edges, c0 to
c5, from idle back to idle. The gate's own latch is the only element that samples
strobe, so a strobe that rises in the same instant as the clk edge is still caught.

===============  ===============================================================================
gated clk edge   action
===============  ===============================================================================
c0               bias_en rises, the keeper centres the output node, clear closes the range switches
c1               clear falls and fire rises, so the stack footer and header close
c2               launch rises, and the first window opens about 0.3 ns later
c3               bias_en and fire fall, so the stacks are cut off
c4               launch falls, and the line and tapers return with the node isolated
c5               the counter returns to idle, and the clock gate closes
===============  ===============================================================================

The bias is on for 48 ns of each 1 us slot. Between slots every bias branch is off,
and vbn and vbp hold their voltage on gate capacitance, so each slot only recovers
the droop. A zero bit keeps launch and fire away from the line and the stacks, so
nothing switches in that slot.

Timing rules for the system:

* data, code and range may change only while the sequencer is idle, that is from c5 of
  one slot to the next strobe. A code or range change takes effect in the next slot
  with no pd pulse.
* strobe must not rise again before c5 of the running slot. A strobe while the counter
  is busy is ignored.
* After pd falls the bias stays on until c3 of the first slot, so the first strobe
  must come at least 200 ns after pd falls.
* While pd is low a strobe must come in every 1 us slot, zero bits included, because
  only a slot's bias refreshes the held vbn and vbp. A longer pause goes through pd,
  and the first strobe after it comes at least 200 ns after pd falls. After a pause of
  the strobe with pd low the first burst was seen to run far below its code's
  frequency, and at fast_hot after 1 ms no burst was sent.
* pd stops any slot at once and resets the counter. Its current is listed below with
  the clock stopped.

Performance
-----------

The rows below are the specification's limits, each at the corners it is held at.
typ is tt, 1.2 V, 27 C; slow_cold is ss, 1.08 V, 0 C with worst-case resistors and
capacitors; fast_hot is ff, 1.32 V, 70 C with best-case ones. The analog rows simulate
the extraction of the drawn line and bank (wire capacitance) with the other blocks as
schematics with junction areas and estimated wire loads. The model row compares the
real-number model with those transistors, the sequencer rows run the RTL, and the
flow rows time the sequencer as routed by OpenROAD.

.. include:: datasheet_figures.rst

.. figure:: burst_typ.png

   One isolated burst at typ and its spectrum, sweep bench, line and bank extracted.

.. figure:: tuning.png

   Centre frequency against code for both ranges at the three corners, sweep bench,
   line and bank extracted. The grey band is 6.5 to 8.0 GHz.

.. figure:: swing_slow_cold.png

   Swing against code at slow_cold, sweep bench, line and bank extracted. The codes
   centred in 6.5 to 8.0 GHz are marked, and the line is the 100 mV limit.

.. figure:: core_layout.png

   The drawn core: pp_bank (left, a common-centroid unit array in a ring of dummies)
   and pp_line (right, 26 columns with each range capacitor over its column).

Real-number model
-----------------

``model/pp_model.sv`` is a real-number SystemVerilog model of the burst at ant. It
takes the slot controls of the sequencer (bias_en, clear, fire, launch) and the pins
data, code, range (port band) and pd, and drives ``ant`` as a real voltage. A launch
with data high, fire high and the bias on starts a burst one latency later: 24
windows of one cell delay d each, with

   d = t0 + k / I,   I = I_BASE + I_STEP * code,   fc = 1 / (2 d)

where t0 and k belong to the range. The swing follows d between two fitted points.
A zero bit leaves ant at 0. The ports ``bursts`` and ``errors`` count the bursts sent
and the launches that the circuit could not turn into a clean burst (launch without
fire or bias, a launch before the bias has settled, data changing under launch, a
code change during a burst), each reported with its time.

The parameters come from the model bench, ``make model CORNER=<corner>``, which
simulates the extracted line and bank at five codes of each range, fits the law, and
compares the model's fc with the transistor bursts of all 32 codes. The fitted
values at the three corners are in the table above. The module's defaults are the
typ fit. Use the model for long PRF patterns and system runs, where a transistor run
of one slot already takes minutes. It carries no noise, no supply dependence and no
mismatch, and its envelope is flat.

Known limits
------------

* The swing at slow_cold reaches about 87 mV at the highest code in band, against
  the 100 mV of the specification. Three attempts at wider stacks and tapers are
  recorded in ``doc/design_notes.rst``, and 100 mV would cost about 4 pJ more a slot.
* The top code at slow_cold reaches about 7.74 GHz against the 8.1 GHz design target,
  so the band's top edge is covered only within the allowed gap.
* The return edge leaves 3 to 9 mV at ant when launch falls, against a 5 mV design
  target.
* Every one-bit slot on held bias runs up to 0.96% fast at fast_hot against a burst
  whose bias was on from pd release (twelve slots in a row, ``make steady``), within the
  1% of the specification with 0.04% to spare.
* At the crossing of ss, 1.08 V and best-case capacitors the top code reaches 7.79 GHz
  and the swing 85 mV, and at 1.32 V the return edge reads up to 8.8 mV
  (``doc/crossings.rst``, extracted line and bank).
* The 200 mV swing stretch goal is out of reach by sizing.
* Envelope shaping for the channel mask and PPM symbols are not part of this IP.

``signoff/pending`` lists every open item with its reason and best figure.
