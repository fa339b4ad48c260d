# nudge-lib. `make` sets up the virtual environment and runs the main job: the whole written
# library, fresh and aged, into build/, each constraint search seeded at the committed library's
# value; `make all` searches from scratch and `make libs` copies either build into libs/.
# `make test` runs the tests.
SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
# The project's own sources come first, so a copy of the tree (a planted fault) runs its own code.
export PYTHONPATH := $(CURDIR)/src
NUDGE := $(PY) -m nudge_lib.cli
CI_CELL := DFFHQNx1_ASAP7_75t_R
CI_CELLS := DFFHQNx1_ASAP7_75t_R INVx1_ASAP7_75t_R NAND2xp5_ASAP7_75t_R

# CI and `make` seed each setup, hold and min_pulse_width search at the committed library's value
# (each confirmed by simulation); `make all` searches from scratch.
SEED := --seed-library libs/tt/fresh/nudge_ci_tt.lib
LIBRARY_SEED := --seed-library libs/tt/fresh/nudge_tt.lib
LEVELS := 5 10 20

.DEFAULT_GOAL := main
.PHONY: main all venv test ci-build paths paths-all study-caps lib direction closed-forms signoff signoff-all libs ci-libs clean roundtrip-all
main: $(PY)
	$(NUDGE) lib --corner tt $(LIBRARY_SEED)

all: $(PY)
	$(NUDGE) lib --corner tt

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

# The two worst register-to-register paths of each gated design (the fixed design of nudge map and
# a 4-bit counter), played back in ngspice on the CI sample's libraries of `make ci-build`, fresh
# and at 20%, against OpenSTA.
paths: $(PY)
	$(NUDGE) paths --fresh build/lib/ci/fresh/tt/nudge_ci_tt.lib \
	    --aged 20=build/lib/ci/20/tt/nudge_ci_tt_hci20.lib --emul 20=build/emul/20 \
	    --corner tt --build build --workdir build/paths --report build/reports/paths-ci-tt.md

# The same on the committed whole library, with the emulation netlists of the last `make`.
paths-all: $(PY)
	$(NUDGE) paths --fresh libs/tt/fresh/nudge_tt.lib \
	    --aged 20=libs/tt/hci20/nudge_tt_hci20.lib --emul 20=build/emul/20 \
	    --corner tt --build build --workdir build/paths-all --report reports/paths-tt.md

# The choice of the written input capacitance on a chain of the CI sample's cells, from the records
# of the last build.
study-caps: $(PY)
	$(NUDGE) study capacitance --library libs/tt/fresh/nudge_ci_tt.lib --records build/char/tt \
	    --corner tt --build build --workdir build/capacitance --report reports/capacitance-tt.md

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

# Signoff of the whole written library, fresh and at each committed level, the fixed design mapped
# and timed on each of those libraries, and the report of both.
# signoff empties build/signoff/NAME on each run, so each level's folder is kept under its own name.
signoff-all: $(PY)
	set -o pipefail; status=0; \
	signoff run signoff/seq.toml | tail -n 30 || status=1; \
	for level in $(LEVELS); do \
	  signoff run signoff/seq_aged.toml -D level=$$level | tail -n 30 || status=1; \
	  rm -rf build/signoff/seq_aged-$$level && cp -r build/signoff/seq_aged build/signoff/seq_aged-$$level; \
	done; \
	$(NUDGE) map libs/tt/fresh/nudge_tt.lib $(foreach level,$(LEVELS),libs/tt/hci$(level)/nudge_tt_hci$(level).lib) \
	    --workdir build/map-all > build/map-all.txt || status=1; \
	$(PY) -m nudge_lib.signoff_report --corner tt --out reports/signoff-tt.md --map build/map-all.txt \
	    build/signoff/seq $(foreach level,$(LEVELS),build/signoff/seq_aged-$(level)) || status=1; \
	exit $$status

# Copy a finished build of the whole library (`make` or `make all`) into libs/ (committed). A
# failed build is refused. The merged libraries' comment says how the searches started.
libs: $(PY)
	$(PY) -c 'import json, sys; s = json.load(open("build/all-summary.json")); \
	  sys.exit(0 if s["status"] == 0 else "make libs: the last build in build/ failed")' \
	  || exit 1
	mkdir -p $(foreach level,fresh $(addprefix hci,$(LEVELS)),libs/tt/$(level))
	cp build/lib/all/fresh/tt/nudge_tt.lib libs/tt/fresh/
	for level in $(LEVELS); do cp build/lib/all/$$level/tt/nudge_tt_hci$$level.lib libs/tt/hci$$level/ || exit 1; done

# Copy the CI sample's libraries of a finished `nudge ci` (make ci-build) into libs/, which
# [[rebuilt]] compares with CI's own seeded rebuild.
ci-libs: $(PY)
	$(PY) -c 'import json, sys; s = json.load(open("build/ci-summary.json")); \
	  sys.exit(0 if s["status"] == 0 else "make ci-libs: the last nudge ci in build/ failed")' || exit 1
	cp build/lib/ci/fresh/tt/nudge_ci_tt.lib libs/tt/fresh/
	for level in $(LEVELS); do cp build/lib/ci/$$level/tt/nudge_ci_tt_hci$$level.lib libs/tt/hci$$level/ || exit 1; done

clean:
	rm -rf build
