# putpulse

putpulse is the pulse generator of an IEEE 802.15.4z low-rate-pulse IR-UWB transmitter
on IHP SG13G2. It sends on-off-keyed 12-cycle bursts into a 50 ohm antenna, one in
each 1 MHz slot, and tunes from 6.5 to 8.0 GHz (UWB channels 7 and 11) at no more
than 20 pJ a pulse.

A launch edge runs down a line of 24 current-starved inverters, each skewed for the
edge its own output takes. Every tap drives one skewed three-stage taper, and every
pair of neighbouring tapers opens a two-transistor window stack on the output node:
NMOS stacks pull it down for the 12 low half-cycles, PMOS stacks pull it up for the
12 high ones. The carrier therefore forms only at the output node, and every tap,
taper and stack gate makes one forward transition a burst. A 3 pF MIM capacitor
couples the node into the antenna. A 4-bit PMOS steering bank sets the starving
current (the code), and a range pin adds a MIM load to every cell. A small sequencer
wakes a gated clock for each slot, biases the line, connects the stacks, launches,
and cuts the stacks off again before the line returns.

```
                    code[3:0]          range
                        |                |
 iref ---------->  [pp_bank] --vbn,vbp--> [pp_line] --x0..x24--> [pp_driver] --g0..g24--> [pp_comb] --ant--> 50 ohm
                        ^ bias_en          ^ xin  ^ clear          (25 tapers)             (24 stacks, keeper,
 clk, strobe, pd --> [pp_seq] --launch--> [pp_ook] <-- data                                  3 pF coupling)
                     (lgcp clock gate) --fire--> [pp_ook] --fire_g--------------------------> (stack footer, header)
```

## Results

All figures are from schematic runs (ngspice, kit models, junction areas and wire
estimates). The bench and corner that made each are named: a bench is a deck under
`benches/`, run by `signoff sim signoff/putpulse.toml BENCH --corner CORNER` or, in
CI, by `signoff run signoff/putpulse.toml`.

@@RESULTS@@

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
droop. A zero bit keeps launch and fire from the line and the stacks, so nothing
switches. After pd falls the bias stays on until the first slot's c3, so the first
strobe must come at least 200 ns after pd falls. A code or range change between slots
takes effect in the next slot with no pd pulse.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | input | 10 uA reference, sunk by the IP from a source tied to vdd |
| clk | input | 62.4 MHz clock |
| strobe | input | 1 MHz PRF strobe, one clk cycle high, 0.1 to 8 ns after a rising clk edge |
| data | input | OOK bit of the coming slot, changed only while the sequencer is idle |
| code[3:0] | input | frequency code, 15 is fastest |
| range | input | 0 selects the low band (MIM loads on), 1 the high band |
| pd | input | power-down, active high, also the sequencer's reset |
| ant | output | burst into the 50 ohm antenna, AC-coupled |

## Using it

The project needs the `signoff` command (the project's sign-off tool), ngspice, Yosys
and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the
pending list.

| command | what it does |
|---|---|
| `make sim` | the whole-circuit slots transient at typ, printing its figures |
| `make blocks CORNER=typ` | line, tapers and combiner with the bias held on, at one corner |
| `make change` | code and range changed between slots with no pd pulse, at typ |
| `bash .ci/run` | what CI runs: install, build, `make test`, then `signoff run` on each configuration |
| `make test` | the unit tests of the burst and block measures, the band-plan model and the netlist converter (pytest) |

## Files

| folder | contents |
|---|---|
| analog/ | one block a file, hand-written SPICE, and the top level putpulse.sp |
| rtl/ | pp_seq.sv, the slot sequencer |
| benches/ | ngspice decks of the benches |
| tools/ | burst.py and blocks.py (measures), band_plan.py (first-order band model), seq_synth.tcl and seq_spice.py (sequencer netlist) |
| signoff/ | the locked limits copies, putpulse.toml and the pending list |
| tests/ | unit tests |
| doc/ | design review table, design notes and block bench results |
