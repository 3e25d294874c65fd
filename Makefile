# putpulse

PYTHON ?= python3
CONFIG  = signoff/putpulse.toml

.PHONY: all build seq test sim signoff ci clean

all: build

build: seq

# sequencer netlist for the transistor benches
seq: build/seq/pp_seq.sp

build/seq/pp_seq.sp: rtl/pp_seq.sv tools/seq_synth.tcl tools/seq_spice.py
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/seq/pp_seq.synth.log -c tools/seq_synth.tcl
	$(PYTHON) tools/seq_spice.py build/seq/pp_seq.json -o $@ --ports "clk strobe pd bias_en launch"

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build spec
