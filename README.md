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
estimates). The bench and corner that made each figure are named.

RESULTS_TABLE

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
