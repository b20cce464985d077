# flowsense build and checks

NPROC := $(shell nproc)
PYTHON ?= python3
export TMPDIR ?= /tmp

GENERATED := spice/flowsense.sp benches/stim/pattern.inc benches/stim/wake.inc benches/stim/active.inc benches/stim/state.inc benches/stim/wake_state.inc

.PHONY: all setup build sequencer generated layout pattern crossings flow datasheet-plots model-curves check test signoff clean

all: build pattern

# the Python packages that measure/ and tests/ import
setup: build/.setup

build/.setup: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

build: setup sequencer generated layout

sequencer: build/wake_sequencer.sp

build/wake_sequencer.sp: rtl/wake_sequencer.sv scripts/synth_sequencer.sh
	bash scripts/synth_sequencer.sh

generated: $(GENERATED)

# draw the column and its picture; the klayout module comes with $(PYTHON_EXE)
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

layout: build/column.gds

build/column.gds: scripts/draw_column.py
	$(LAYOUT_PYTHON) scripts/draw_column.py $@

doc/column_layout.png: build/column.gds scripts/plot_column.py
	$(LAYOUT_PYTHON) scripts/plot_column.py $< $@

spice/flowsense.sp: scripts/make_top.py
	$(PYTHON) scripts/make_top.py

benches/stim/%.inc: scripts/make_stimulus.py measure/sequence.py
	$(PYTHON) scripts/make_stimulus.py

# run the macro at the typical corner
pattern: build
	signoff sim signoff/flowsense.toml pattern --corner tt

# short benches at the corner crossings, outside CI; writes doc/crossings.md
crossings: build
	$(PYTHON) scripts/crossings.py

# waveform plots of the datasheet from a recorded pattern run
PATTERN_RUN ?= build/signoff/flowsense/spec/pattern/tt
PATTERN_NOTE ?= pattern bench at tt, schematic with the extracted column
datasheet-plots:
	$(PYTHON) scripts/plot_datasheet.py $(PATTERN_RUN) "$(PATTERN_NOTE)"

# place and route the wake sequencer on one thread, into build/flow
flow:
	bash flow/run.sh

# Run the read-path model at the five corners, one at a time because each run
# keeps two ngspice processes busy, then plot its failure curves. The plot is
# made even when signoff fails a row, and the target still fails then.
model-curves: build
	@status=0; \
	signoff sim -j 1 --out build/model_curves signoff/flowsense.toml model --corner tt,ss_cold,ff_hot,sf_hot,fs_hot || status=1; \
	$(PYTHON) scripts/plot_model.py build/model_curves/spec/model || exit 1; \
	exit $$status

check: build test signoff

test:
	$(PYTHON) -m pytest -v tests

# judge every configuration, then show what is still open
signoff: build
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(NPROC) || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
