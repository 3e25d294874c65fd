# putpulse

putpulse is the pulse generator of an IEEE 802.15.4z low-rate-pulse IR-UWB transmitter
on IHP SG13G2. It sends on-off-keyed 12-cycle bursts into a 50 ohm antenna, one in
each 1 MHz slot, and tunes from 6.5 to 8.0 GHz (UWB channels 7 and 11) at no more
than 20 pJ a pulse.

A launch edge runs down a line of 24 current-starved inverters, each skewed for the
edge its own output takes. Every tap drives one skewed five-stage taper, and every
pair of neighbouring tapers opens a two-transistor window stack on the output node:
NMOS stacks pull it down for the 12 low half-cycles, PMOS stacks pull it up for the
12 high ones. The carrier therefore forms only at the output node, and every tap,
taper and stack gate makes one forward transition a burst. A 3 pF MIM capacitor
couples the node into the antenna. A 4-bit PMOS steering bank sets the starving
current (the code), and a range pin adds a MIM load to every cell. A small sequencer
wakes a gated clock for each slot, biases the line, connects the stacks, launches,
and cuts the stacks off again before the line returns.

The line and the bank are drawn by `layout/core.py` (klayout.db and the kit's PCells):
the line as a row of 26 identical columns with each range capacitor over its column,
and the bank's PMOS units as a 7 x 7 common-centroid array inside a ring of dummies.
Every row of the specification simulates their extraction, with the rest as schematic.

![pp_bank (left) and pp_line (right), drawn by layout/core.py](doc/core_layout.png)

```
                    code[3:0]          range
                        |                |
 iref ---------->  [pp_bank] --vbn,vbp--> [pp_line] --x0..x24--> [pp_driver] --g0..g24--> [pp_comb] --ant--> 50 ohm
                        ^ bias_en          ^ xin  ^ clear          (25 tapers)             (24 stacks, keeper,
 clk, strobe, pd --> [pp_seq] --launch--> [pp_ook] <-- data                                  3 pF coupling)
                     (lgcp clock gate) --fire--> [pp_ook] --fire_g--------------------------> (stack footer, header)
```

## Results

pp_line and pp_bank are simulated from the extraction of their drawn layout (wire
capacitance), and the other blocks from their schematics with junction areas and wire
estimates. The figures are from the CI run (`bash .ci/run` on a clean clone of commit 7b68988),
which runs `signoff run` on `signoff/putpulse.toml` and `signoff/core.toml` side by
side, and the block figures from `make blocks_doc` (`doc/blocks.rst`). The datasheet,
`doc/datasheet.rst`, gives every row at each corner with the energy and power-down
ledgers and the model's parameters.

| figure | value (typ, slow_cold, fast_hot unless named) | limit | bench |
|---|---|---|---|
| fc, low range, codes 0 to 15 | 5.09 to 7.52, 3.74 to 5.40, 6.62 to 9.83 GHz | | sweep |
| fc, high range, codes 0 to 15 | 7.32 to 10.50, 5.47 to 7.74, 9.36 to 13.42 GHz | | sweep |
| widest gap in 6.5 to 8.0 GHz | 251, 263, 256 MHz | at most 300 MHz | sweep, met |
| code steps where fc does not rise | 0, 0, 0 | none | sweep, met |
| bw10 of the codes in band | 809 to 973, 812 to 963, 816 to 966 MHz | 500 to 1100 MHz | sweep, met |
| swing of the codes in band at slow_cold | 87.3 mV (range 1 code 15, 7.74 GHz) | at least 100 mV | sweep, unmet |
| largest bin below 2 GHz against fc | -13.8, -10.5, -13.5 dB | | sweep |
| cycles in the first and the held-bias one-bit slot | 12 and 12 at each corner | 12 | slots, met |
| zero-bit slot | 1.51, 0.88, 2.75 mVpp | at most 5 mV | slots, met |
| held-bias fc against bias-on fc (range 0 code 9, range 1 code 6, range 0 code 0) | 0.54, 0.32, 0.02% | at most 1% | slots, met |
| held-bias fc against bias-on fc over twelve one-bit slots in a row | at most 0.40, 0.22, 0.96%, periodic from the second slot (range 1 code 8, bank before its pin absorber, `doc/design_notes.rst`) | at most 1% (the bias_startup limit) | steady, `make steady`, once, outside CI |
| return edge at ant | 4.9, 3.2, 7.4 mVpp | 5 mV, design target | slots, unmet |
| average power, range 1 code 15, typ | 18.99 uW | at most 20 uW | power, met |
| power-down current, fast_hot | 0.875 uA | at most 1 uA | pd, met |
| fc sigma/mean at code 8, 30 samples, typ | 0.78% low range, 0.74% high range | at most 3% | code8, met |
| code steps where the drawn line's mean cell delay does not fall | 0 at each corner | none | core (core.toml), met |
| top code at slow_cold | 7.74 GHz | 8.1 GHz, design target | sweep, unmet |
| model fc against the transistors, all 32 codes | 0.97, 0.68, 0.93% | at most 3% | model, met |
| sequencer bench failures and unknown outputs after reset | 0 and 0 (10,000-slot PRF run included) | none | seqbench, met |
| flow violations, setup and hold slack (slow and fast Liberty, 5% derate) | 0, 7.315 ns, 0.170 ns | none, at least 0 | flow, met |
| CI wall time and CPU time on 8 cores | 53.0 minutes and 374 CPU-minutes (`/usr/bin/time -v bash .ci/run` on a clean clone of commit ab51724): core.toml 3119 s (spec 1913 s, faults 1205 s) beside putpulse.toml 2925 s (spec 2354 s, faults 570 s) | 30 minutes, 200 CPU-minutes | unmet |

![v(ant) over the slots bench at typ](doc/slots_typ.png)

![fc against code, both ranges, three corners](doc/tuning.png)

![one burst at typ and its spectrum](doc/burst_typ.png)

The plots are made by `tools/plots.py` (`make plots`) from the CI run's folders.

`signoff/pending` lists every open item with its reason, `doc/design_notes.rst` the
runs that the design rests on, and `doc/blocks.rst` the block bench at the three
corners.

## Operation

| gated clk edge | action |
|---|---|
| c0 | the counter leaves idle, bias_en rises, the keeper centres the output node, and clear closes the range switches in the high range too |
| c1 | clear falls and fire rises, so the stack footer and header close |
| c2 | launch rises, and the burst leaves within about 2.5 ns |
| c3 | bias_en and fire fall, so the stacks are cut off |
| c4 | launch falls, and the line and tapers return with the node isolated |
| c5 | the counter returns to idle, and the clock gate closes |

A strobe opens the clock gate (sg13g2_lgcp_1), whose own latch is the only element
that sees strobe. Between slots every bias branch is off, and vbn, vbp and the bank's
gate nodes hold their voltage on gate capacitance, so each slot only recovers the
droop. That needs a strobe in every slot while pd is low, and a longer pause goes
through pd (the timing rules of `doc/datasheet.rst`). A zero bit keeps launch and fire
from the line and the stacks, so nothing switches. After pd falls the bias stays on
until the first slot's c3, so the first strobe must come at least 200 ns after pd
falls. A code or range change between slots takes effect in the next slot with no pd
pulse.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | input | 10 uA reference, sunk by the IP from a source tied to vdd |
| clk | input | 62.4 MHz clock |
| strobe | input | 1 MHz PRF strobe, in every slot while pd is low, one clk cycle high, 0.1 to 8 ns after a rising clk edge |
| data | input | OOK bit of the coming slot, changed only while the sequencer is idle |
| code[3:0] | input | frequency code, 15 is fastest |
| range | input | 0 selects the low band (MIM loads on), 1 the high band |
| pd | input | power-down, active high, also the sequencer's reset |
| ant | output | burst into the 50 ohm antenna, AC-coupled |

## Using it

The project needs the `signoff` command (the project's sign-off tool), ngspice, Yosys,
KLayout, Magic, Netgen, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the
pending list.

| command | what it does |
|---|---|
| `make build` | synthesises the sequencer and draws pp_line and pp_bank (GDS under build/layout) |
| `make sim` | the whole-circuit slots transient at typ, printing its figures |
| `make blocks CORNER=typ` | line, tapers and combiner with the bias held on, at one corner |
| `make change` | code and range changed between slots with no pd pulse, at typ |
| `make model CORNER=typ` | the model bench: law fitted to the line and bank, model fc against 32 transistor bursts |
| `make steady CORNER=typ` | twelve one-bit slots in a row, each slot's fc against a bias-on burst, once, outside CI |
| `make seqbench` | the sequencer's self-checking testbench, 10,000-slot PRF run and reset test in Icarus |
| `make flow` | the sequencer through the stock OpenROAD flow into build/flow, with its figures |
| `make plots`, `make datasheet` | the doc plots and the tables of doc/datasheet.rst from the last signoff run |
| `make crossings` | the shortest bench of each block at the four supply and cap crossings, once, into doc/crossings.rst |
| `make layout_png` | doc/core_layout.png from the drawn GDS |
| `bash .ci/run` | what CI runs: install, build, `make test`, then `signoff run` on each configuration |
| `make test` | the unit tests of the measures, the model fit, the flow report reader, the sequencer bench, the doc generators and the netlist converters (pytest) |

## Files

| folder | contents |
|---|---|
| analog/ | one block a file, hand-written SPICE, and the top level putpulse.sp |
| layout/ | core.py, which draws pp_line and pp_bank |
| rtl/ | pp_seq.sv, the slot sequencer |
| model/ | pp_model.sv, the real-number model, and model_bench.py with its testbench, the model bench |
| benches/ | ngspice decks of the benches, and the sequencer's testbenches and their script |
| flow/ | the OpenROAD flow of the sequencer: run script, configuration, SDC, hooks and the density fill |
| tools/ | burst.py and blocks.py (measures), sweep_bench.py and spice_runs.py (the sweep bench's chunked ngspice runs, shared with the model bench), flow_report.py (flow figures), band_plan.py (first-order band model), figures.py, crossings.py, blocks_doc.py, datasheet.py and plots.py (doc tables and plots), layout_png.py, seq_synth.tcl, seq_spice.py and seq_verilog.py (sequencer netlists) |
| signoff/ | the locked limits copies, putpulse.toml (whole circuit), core.toml (drawn line and bank) and the pending list |
| crossings/ | the configuration of the crossing runs, outside CI |
| tests/ | unit tests, and tests/faults/ with the planted faults |
| doc/ | datasheet, design review table, design notes, block bench and crossing results, and plots |
