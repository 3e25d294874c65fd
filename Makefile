# putpulse

PYTHON ?= python3
CONFIG  = signoff/putpulse.toml
CORNER ?= typ

.PHONY: all build seq layout layout_png test blocks blocks_doc sim seqbench change model steady wake flow crossings crossing-runs plots datasheet signoff ci clean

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

# The kit's PCell library writes each module to TMPDIR under a fixed name and deletes it
# after loading, so two builds at once (a fault's copy beside another) can lose a module.
# klayout then exits 0 without drawing, so each build gets its own TMPDIR, the old GDS is
# removed first, and a build that writes no GDS fails.
build/layout/pp_line.gds build/layout/pp_bank.gds &: layout/core.py
	rm -rf build/layout/pp_line.gds build/layout/pp_bank.gds build/layout/tmp
	mkdir -p build/layout/tmp
	TMPDIR=$(CURDIR)/build/layout/tmp klayout -zz -r layout/core.py
	test -s build/layout/pp_line.gds && test -s build/layout/pp_bank.gds

# picture of the drawn core for the docs, bank on the left
PYTHON_EXE ?= python3
layout_png: build/layout/pp_line.gds build/layout/pp_bank.gds tools/layout_png.py
	$(PYTHON_EXE) tools/layout_png.py build/layout/pp_bank.gds build/layout/pp_line.gds --gap 0 \
		-o doc/core_layout.png --width 1800 --height 800

test: seq
	$(PYTHON) -m pytest -q tests

# line, tapers and combiner with the bias held on, at one corner
blocks: build
	signoff sim $(CONFIG) blocks --corner $(CORNER)

# block bench at the three corners into doc/blocks.rst, once, outside CI
blocks_doc: build
	for corner in typ slow_cold fast_hot; do \
		signoff sim $(CONFIG) blocks --corner $$corner --samples 0 -j 1 --out build/blocks_doc/$$corner || exit 1; \
	done
	$(PYTHON) tools/blocks_doc.py typ=build/blocks_doc/typ slow_cold=build/blocks_doc/slow_cold \
		fast_hot=build/blocks_doc/fast_hot -o doc/blocks.rst

# whole circuit over its slots at typ, the main job
sim: build
	signoff sim $(CONFIG) slots --corner typ

# sequencer bench and reset test in Icarus, RTL and cell netlist
seqbench: seq
	signoff sim $(CONFIG) seqbench --corner typ --samples 0

# code and range changed between slots with no pd pulse, at one corner
change: build
	signoff sim $(CONFIG) change --corner $(CORNER)

# real-number model: law fitted to the line and bank, fc against 32 transistor bursts, at one corner
model: build
	signoff sim $(CONFIG) model --corner $(CORNER)

# twelve one-bit slots in a row against a bias-on burst, at one corner, once, outside CI
steady: build
	signoff sim $(CONFIG) steady --corner $(CORNER) --samples 0

# first slot with its strobe 16 ns after pd falls, against a bias-on burst, at one corner, outside CI
wake: build
	signoff sim $(CONFIG) wake --corner $(CORNER) --samples 0

# the sequencer's stock OpenROAD flow into build/flow, as the flow bench runs it
flow: seq
	bash flow/run.sh build/flow

# shortest bench of each block at the four crossings, once, outside CI
CROSS_CONFIG = crossings/crossings.toml
CROSSINGS = ss_hv_wcs ff_lv_bcs ss_lv_bcs ff_hv_wcs
CROSS_BENCHES = slots blocks mirror
CROSS_LOGS = $(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSSINGS),build/crossings/$(b)/$(c).log))
CROSS_INPUTS = $(CROSS_CONFIG) signoff/putpulse.toml signoff/putpulse.limits.toml $(wildcard analog/*.sp) \
	benches/bench_io.sp benches/burst_tb.sp benches/top_tb.sp tools/burst.py tools/blocks.py build/seq/pp_seq.sp \
	build/layout/pp_line.gds build/layout/pp_bank.gds

crossings: build
	$(MAKE) -j2 crossing-runs
	$(PYTHON) tools/crossings.py build/crossings --config $(CROSS_CONFIG) --benches $(CROSS_BENCHES) \
		--corners $(CROSSINGS) -o doc/crossings.rst

crossing-runs: $(CROSS_LOGS)

# One run folder each, with the log beside it, since --out empties its folder. A run
# that fails keeps its log with the exit status, and the table shows it as failed.
# The mirror reads device currents by their schematic names, so it runs on the schematic.
.SECONDEXPANSION:
build/crossings/%.log: $(CROSS_INPUTS) benches/$$(firstword $$(subst /, ,$$*)).sp
	@mkdir -p $(@D)
	signoff sim $(CROSS_CONFIG) $(patsubst %/,%,$(dir $*)) --corner $(notdir $*) --samples 0 -j 1 \
		$(if $(filter mirror/%,$*),--schematic) \
		--out build/crossings/$* > $@.part 2>&1 || echo "signoff sim exit status $$?" >> $@.part
	mv $@.part $@

# doc plots from the last signoff run's slots (typ) and sweep (three corners)
RUN = build/signoff/putpulse/spec
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) tools/plots.py slots $(RUN)/slots/typ -o doc/slots_typ.png --title "slots bench, typ, line and bank extracted"
	$(PYTHON) tools/plots.py tuning typ=$(RUN)/sweep/typ slow_cold=$(RUN)/sweep/slow_cold \
		fast_hot=$(RUN)/sweep/fast_hot -o doc/tuning.png --title "sweep bench, line and bank extracted"
	$(PYTHON) tools/plots.py burst $(RUN)/sweep/typ -o doc/burst_typ.png --title "sweep bench, typ, line and bank extracted"
	$(PYTHON) tools/plots.py swing $(RUN)/sweep/slow_cold -o doc/swing_slow_cold.png \
		--title "sweep bench, slow_cold, line and bank extracted"

# datasheet tables and plots from the last signoff run
datasheet: plots
	$(PYTHON) tools/datasheet.py build/signoff/putpulse -o doc/datasheet_figures.rst

signoff: build
	signoff run $(CONFIG)

ci:
	bash .ci/run

clean:
	rm -rf build spec
