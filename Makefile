PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python

# the checkout's own aucor comes first, also in a copy of the project that a fault patches
export PYTHONPATH := $(CURDIR)

all: gds decks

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

# each step prints its wall time, for the CI log; a failing step stops make
timed = @start=$$(date +%s) && $(1) && echo "wall time $$(( $$(date +%s) - start )) s: $(1)"

test: all
	$(call timed,$(PY) -m pytest -q)
	$(call timed,signoff run signoff/aucor.toml)
	$(call timed,signoff run signoff/cfdda.toml)
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build

.PHONY: all gds decks test clean
