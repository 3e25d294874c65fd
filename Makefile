# putpulse

PYTHON ?= python3
CONFIG  = signoff/putpulse.toml
CORNER ?= typ

.PHONY: all build seq layout layout_png test blocks sim change plots signoff ci clean

all: build

build: seq layout

# sequencer netlist for the transistor benches
seq: build/seq/pp_seq.sp

build/seq/pp_seq.sp: rtl/pp_seq.sv tools/seq_synth.tcl tools/seq_spice.py
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/seq/pp_seq.synth.log -c tools/seq_synth.tcl
	$(PYTHON) tools/seq_spice.py build/seq/pp_seq.json -o $@ --ports "clk strobe pd bias_en clear fire launch"

# drawn core, pp_line and pp_bank
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
layout: build/layout/pp_line.gds build/layout/pp_bank.gds

build/layout/pp_line.gds build/layout/pp_bank.gds &: layout/core.py
	klayout -zz -r layout/core.py

# picture of the drawn core for the docs, bank on the left
PYTHON_EXE ?= python3
layout_png: build/layout/pp_line.gds build/layout/pp_bank.gds tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py build/layout/pp_bank.gds build/layout/pp_line.gds --gap 0 \
		-o doc/core_layout.png --width 1800 --height 800

test:
	$(PYTHON) -m pytest -q tests

# line, tapers and combiner with the bias held on, at one corner
blocks: build
	signoff sim $(CONFIG) blocks --corner $(CORNER)

# whole circuit over its slots at typ, the main job
sim: build
	signoff sim $(CONFIG) slots --corner typ

# code and range changed between slots with no pd pulse, at one corner
change: build
	signoff sim $(CONFIG) change --corner $(CORNER)

# doc plots from the last signoff run's slots (typ) and sweep (three corners)
RUN = build/signoff/putpulse/spec
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) tools/plots.py slots $(RUN)/slots/typ -o doc/slots_typ.png --title "slots bench, typ, schematic"
	$(PYTHON) tools/plots.py tuning typ=$(RUN)/sweep/typ slow_cold=$(RUN)/sweep/slow_cold \
		fast_hot=$(RUN)/sweep/fast_hot -o doc/tuning.png --title "sweep bench, schematic"

signoff: build
	signoff run $(CONFIG)

ci:
	bash .ci/run

clean:
	rm -rf build spec
