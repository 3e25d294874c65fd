# putpulse

putpulse is the pulse generator of an IEEE 802.15.4z low-rate-pulse IR-UWB transmitter
on IHP SG13G2. It sends on-off-keyed 12-cycle bursts into a 50 ohm antenna, one in
each 1 MHz slot, and is meant to tune from 6.5 to 8.0 GHz (UWB channels 7 and 11) at
no more than 20 pJ a pulse. A launch edge runs down a line of 24 current-starved
inverters. NAND gates on adjacent taps turn the passing edge into 12 pulses, a tree of
two-input merges joins them into one burst, and a tapered driver sends it through a
MIM coupling capacitor into the antenna. A 4-bit PMOS steering bank sets the starving
current (the code), and a range pin adds a MIM load to every cell. A small sequencer
wakes a gated clock for each slot, turns the bias on, launches two cycles later and
turns the bias off again.

```
                    code[3:0]          range
                        |                |
 iref ---------->  [pp_bank] --vbn,vbp--> [pp_line] --t0..t23--> [pp_comb] --burst--> [pp_driver] --ant--> 50 ohm
                        ^ bias_en          ^ xin                                        (cap_cmim)
 clk, strobe, pd --> [pp_seq] --launch--> [pp_ook] <-- data
                     (lgcp clock gate)
```

This is a first cut. The whole circuit works at the typical corner, but the band is
not yet where the specification puts it: see the results and `signoff/pending`.

## Results

All figures are from schematic runs (ngspice, kit models, junction areas and wire
estimates) of `signoff run signoff/putpulse.toml` in CI, except the block bench row,
which is `make blocks`. The bench and corner that made each figure are named.

| figure | value | limit | run | state |
|---|---|---|---|---|
| fc, high range code 8 | 5.28 GHz | 6.5 to 8.0 GHz band | sweep, typ | schematic |
| clean bursts, low range | 2.67 to 4.43 GHz (codes 0 to 12) | | sweep, typ | schematic |
| clean bursts, high range | 3.72 to 5.28 GHz (codes 0 to 8) | | sweep, typ | schematic |
| tuning gap in 6.5 to 8.0 GHz | 1500 MHz | at most 300 MHz | sweep, typ and fast_hot | schematic, unmet |
| cycles, first slot after pd | 11 | 12 | slots, typ | schematic, unmet |
| cycles, held-bias slot | no burst | 12 | slots, typ | schematic, unmet |
| first-slot fc against bias-on fc | 0.02% | | slots, typ | schematic |
| zero-bit slot | 0.013 mVpp | at most 5 mV | slots, typ | schematic, met |
| slot energy at range 1 code 15 | 10.0 pJ (10.0 uW) | at most 20 uW | power, typ | schematic, met, but the burst does not form at that code |
| iref pin current, averaged over that slot | 0.50 uA | | power, typ | schematic |
| power-down current | 1.20 uA | at most 1 uA | pd, fast_hot | schematic, unmet |
| fc sigma at code 8 | 38% low, 54% high | at most 3% | code8, typ, 30 samples | schematic, unmet |
| ant swing of a clean burst | 272 to 289 mVpp | | blocks, typ | schematic |
| CPU of one isolated burst | about 10 s | 10 s | code8, typ, one thread | |
| signoff run in CI | 572 s wall on 8 cores | 30 minutes | CI | |

The signoff run also waits on the model, the sequencer's own bench and flow, and
the drawn core, which are not built yet. `signoff/pending` lists every open item with
its reason, and `doc/blocks.rst` has the block bench at all three corners.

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

After pd falls the bias stays on until the first slot's burst has left, so the first
strobe must come at least 200 ns after pd falls. A code change leaves the held bias
at the old code, so it must be followed by a pd pulse.

## Using it

The project needs the `signoff` command (the project's sign-off tool), ngspice, Yosys
and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the
pending list.

| command | what it does |
|---|---|
| `make sim` | the whole-circuit slots transient at typ, printing its figures |
| `bash .ci/run` | what CI runs: install, build, `make test`, then `signoff run` on each configuration |
| `make test` | the unit tests of the burst measures and the netlist converter (pytest) |

## Files

| folder | contents |
|---|---|
| analog/ | one block a file, hand-written SPICE, and the top level putpulse.sp |
| rtl/ | pp_seq.sv, the bias sequencer |
| benches/ | ngspice decks of the signoff benches |
| tools/ | burst.py (burst measures), seq_synth.tcl and seq_spice.py (sequencer netlist) |
| signoff/ | the locked limits copy, putpulse.toml and the pending list |
| tests/ | unit tests |
| doc/ | design review table and design notes |
