# nudge-lib. `make` sets up the virtual environment and runs the main job (the CI sample, fresh
# and aged, with a summary table); `make test` runs the tests.
SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
# The project's own sources come first, so a copy of the tree (a planted fault) runs its own code.
export PYTHONPATH := $(CURDIR)/src
NUDGE := $(PY) -m nudge_lib.cli
CI_CELL := DFFHQNx1_ASAP7_75t_R
CI_CELLS := DFFHQNx1_ASAP7_75t_R INVx1_ASAP7_75t_R NAND2xp5_ASAP7_75t_R

# CI seeds each setup and hold search at the committed library's value (each confirmed by
# simulation); `make` searches from scratch.
SEED := --seed-library libs/tt/fresh/nudge_ci_tt.lib

.PHONY: all venv test ci-build lib direction closed-forms signoff libs clean roundtrip-all
all: $(PY)
	$(NUDGE) ci

$(PY):
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy pytest hypothesis matplotlib
	$(VENV)/bin/pip install --quiet --no-deps -e .

venv: $(PY)

test: $(PY)
	$(PY) -m pytest tests

# The CI sample: characterisation, ageing study, aged libraries (build/).
ci-build: $(PY)
	$(NUDGE) ci $(SEED)

# Rewrite the fresh Liberty from stored runs (no ngspice run when the store holds them) and merge.
lib: $(PY)
	for cell in $(CI_CELLS); do $(NUDGE) char --cell $$cell --corner tt $(SEED) || exit 1; done
	$(NUDGE) merge

# The direction check (design review D3) alone, at 20%.
direction: $(PY)
	$(NUDGE) study ageing --cell $(CI_CELL) --corner tt --direction

closed-forms: $(PY)
	$(PY) -m pytest tests/test_sakurai.py

signoff:
	signoff run signoff/ci.toml
	for level in 5 7.5 10 15 20; do signoff run signoff/ci_aged.toml -D level=$$level || exit 1; done

# Round trip of every kit NLDM file with OpenSTA's second opinion, and the parse benchmark;
# writes reports/roundtrip.md. One process; it reads 558 MB of Liberty text and takes minutes.
roundtrip-all: $(PY)
	$(PY) -m nudge_lib.liberty.roundtrip --all --bench --report reports/roundtrip.md

# Copy the CI sample's written libraries into libs/ (committed; [[rebuilt]] compares them).
libs:
	rm -rf libs/tt && mkdir -p libs/tt/fresh libs/tt/hci5 libs/tt/hci10 libs/tt/hci20
	cp build/lib/ci/fresh/tt/*.lib libs/tt/fresh/
	for level in 5 10 20; do cp build/lib/ci/$$level/tt/*.lib libs/tt/hci$$level/; done

clean:
	rm -rf build
