# putpulse

PYTHON ?= python3
CONFIG  = signoff/putpulse.toml

.PHONY: all build seq test sim signoff ci clean

all: build

build: seq

# sequencer netlist for the transistor benches
seq: build/seq/pp_seq.sp

build/seq/pp_seq.sp: rtl/pp_seq.sv
	@echo "sequencer build not written yet" && false

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build spec
