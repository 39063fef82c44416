PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python

# the checkout's own aucor comes first, also in a copy of the project that a fault patches
export PYTHONPATH := $(CURDIR)

all: gds decks ctrl

# the checkout itself goes on the path, as an editable install would put it
$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -c 'import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
	    print("\n".join(p["dependencies"] + p["optional-dependencies"]["test"]))' > $(VENV)/requirements.txt
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r $(VENV)/requirements.txt
	pwd > $$($(PY) -c 'import sysconfig; print(sysconfig.get_paths()["purelib"])')/aucor.pth
	touch $@

gds: $(VENV)/ready
	$(PY) cells/library.py build/gds

decks: $(VENV)/ready
	$(PY) benches/aucor/make_decks.py

# the CFDDA's controller as a library for ngspice's d_cosim. vlnggen quits with status 0 on a
# failed build and refuses to run beside a stale inputs.h, so the folder is cleared first and
# the library's presence is the check. Verilator options go after --, as in
# ngspice vlnggen -- -GREADY_COUNT=8 FILE.v. Without the -- they are dropped.
CTRL := build/ctrl/cfdda_ctrl.so
ctrl: $(CTRL)

$(CTRL): design/cfdda/cfdda_ctrl.v
	rm -rf build/ctrl
	mkdir -p build/ctrl
	cd build/ctrl && ngspice vlnggen -- $(CURDIR)/design/cfdda/cfdda_ctrl.v
	@test -f $@ || { echo "ctrl: ngspice vlnggen wrote no $@"; exit 1; }

# every cell of the library against its hand-written intent; a cell without one fails too
check-layout: gds
	@cells=$$($(PY) -c 'from cells.library import CELLS; print(*CELLS)') && [ -n "$$cells" ] \
	    || { echo "check-layout: no cells from cells/library.py"; exit 1; }; \
	failed=0; \
	for cell in $$cells; do \
	    echo "$$cell:"; \
	    $(PY) -m aucor check build/gds/$$cell.gds --intent cells/$$cell.intent.toml --cell $$cell \
	        || failed=$$((failed + 1)); \
	done; \
	echo "check-layout: $$failed of $$(echo $$cells | wc -w) cells failed"; \
	[ $$failed -eq 0 ]

# the CFDDA's hand sizing against the kit, checked against ngspice (design/cfdda/sizing.py)
sizing: $(VENV)/ready
	$(PY) design/cfdda/sizing.py

# the bias reference alone at 17 corners, outside CI: start-up from PD, power-down current, VDD
# ramps of 1 ms and 10 ms, and the CTAT branch's loop margin (doc/cfdda.rst, section Bias reference)
bias-study: $(VENV)/ready
	$(PY) design/cfdda/bias_study.py

# the offset bench under 500 mismatch samples at tt_27_3v3 and ss_m40_3v0, outside CI (design
# review R5); each corner's figures go to build/mc500/CORNER.txt (doc/cfdda.rst, section Offset)
MC500_CORNERS := tt_27_3v3 ss_m40_3v0
mc500: $(VENV)/ready
	@mkdir -p build/mc500
	@for c in $(MC500_CORNERS); do \
	    signoff sim signoff/cfdda.toml offset --schematic --samples 500 --corner $$c \
	        > build/mc500/$$c.signoff.txt || exit 1; \
	    tail -n 3 build/mc500/$$c.signoff.txt; \
	    $(PY) design/cfdda/mcstats.py build/signoff/cfdda.sim.offset/spec/offset vos_mv \
	        --corner $$c --samples 500 > build/mc500/$$c.txt || exit 1; \
	    cat build/mc500/$$c.txt; \
	done

# a bench in its full form, outside CI: finer time steps and longer holds than the short form
# that sign-off runs (doc/cfdda.rst, section Sign-off time), for example
# make benches-full BENCH=step CORNER=tt_27_3v3
BENCH ?= step
SAMPLES ?= 0
CORNER ?= tt_27_3v3
benches-full: all
	signoff sim signoff/cfdda.toml $(BENCH) --schematic --samples $(SAMPLES) --corner $(CORNER) \
	    -D form=full --out build/full/$(BENCH)

# each short form against its full form at tt_27_3v3 and at the corners where its rows are
# worst in the last sign-off run, outside CI
forms: all
	$(PY) design/cfdda/forms.py run --worst-from build/signoff/cfdda/spec/values.csv

# each step prints its wall time, for the CI log; a failing step stops make
timed = @start=$$(date +%s) && $(1) && echo "wall time $$(( $$(date +%s) - start )) s: $(1)"

test: all
	$(call timed,$(PY) -m pytest -q)
	$(call timed,$(MAKE) --no-print-directory check-layout)
	$(call timed,$(PY) design/cfdda/sizing.py)
	$(call timed,signoff run signoff/aucor.toml)
	$(call timed,signoff run signoff/cfdda.toml)
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build

.PHONY: all gds decks ctrl check-layout sizing bias-study mc500 benches-full forms test clean
