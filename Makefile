# romsa: make targets.
#   make            numpy and matplotlib by pip where missing, the settling
#                   run at tt (ring and divider fitted at the corner, every
#                   other block transistors) and the lock-transient plot
#                   drawn from it: 10.3 minutes on a clean clone of 24e7763
#                   with an empty HOME, beside other runs on the 8-core
#                   machine (2026-12-22 04:06 to 04:16 UTC)
#   make test       everything CI runs: the tests of the project's Python, then
#                   the whole sign-off, which must end SIGNOFF OPEN or better
#   make loop-whole the whole transistor deck's settle at tt (about 2.7 hours)
#   make plots      the committed PNG plots, from the last tt runs
#   make crossings  every block's shortest bench at the corner crossings
#                   (LR-7), two at a time, about 50 minutes; writes
#                   doc/crossings.md (its sign-off column needs a whole
#                   sign-off's report first)
#   make model-sweep the DR-2 sweep on the model at the committed fits
#                   (model/fit_{tt,ss,ff}.params), about 3 minutes
#   make model-build the Verilated model (lock and step benches) and the
#                   logic bench, built once into build/model-build, which
#                   every bench that runs them uses (about a minute)
#   make hold-pm20  the hold bench started at +20 and -20 ps (held samples of
#                   60 to 120 mV) at tt, ss and ff, three at once, each in
#                   build/hold-pm20/CORNER; its goal: the reversing parts of
#                   model and transistors agree within 20 % of the step
SHELL  := /bin/bash
PYTHON ?= python3
CFG    := signoff/romsa.toml

.PHONY: all loop-tt loop-whole ring-tt plots pydeps crossings model-build model-sweep hold-pm20 test unit signoff clean

all: loop-tt

# The Python packages that the benches (numpy) and the plots (matplotlib)
# import, by pip where the Python in use lacks them
pydeps:
	@$(PYTHON) -c 'import numpy' 2>/dev/null || \
	    $(PYTHON) -m pip install -q --disable-pip-version-check 'numpy>=2,<3'
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || \
	    $(PYTHON) -m pip install -q --disable-pip-version-check 'matplotlib>=3.8,<4'

loop-tt: pydeps
	$(PYTHON) tools/handrun.py loop tt --out build/hand/loop/tt
	$(PYTHON) tools/plots.py --lock build/hand/loop/tt

loop-whole:
	$(PYTHON) tools/handrun.py loop tt --command "$(PYTHON) benches/whole.py" --out build/whole/tt

ring-tt:
	signoff sim $(CFG) ring --corner tt

plots: pydeps
	$(PYTHON) tools/plots.py

crossings:
	$(PYTHON) tools/crossings.py $(if $(wildcard build/signoff/romsa/report.json),--signoff build/signoff/romsa/report.json)

model-build:
	$(PYTHON) model/sim.py --build
	$(PYTHON) benches/logic.py --build

# the hold bench's +-20 ps start at every corner (RV-5), one run folder and
# log a corner; fails if any corner's run fails
HOLD_PM20 := $(foreach c,tt ss ff,build/hold-pm20/$(c).log)
hold-pm20: model-build
	@mkdir -p build/hold-pm20
	@pids=(); for c in tt ss ff; do \
	    $(PYTHON) tools/handrun.py hold $$c --out build/hold-pm20/$$c \
	        --command "$(PYTHON) benches/hold.py --start-ps 20" > build/hold-pm20/$$c.log 2>&1 & \
	    pids+=($$!); done; \
	fail=0; for p in $${pids[@]}; do wait $$p || fail=1; done; \
	for f in $(HOLD_PM20); do echo "== $$f"; grep -E '^[a-z_0-9]+ = |not held' $$f; done; \
	exit $$fail

model-sweep: model-build
	$(PYTHON) model/sweep.py --workdir build/model-sweep $(SWEEP_PARAMS)

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

# pipefail keeps signoff's own exit status through tee
signoff:
	@echo "# open items (signoff/pending):"; cat signoff/pending
	@mkdir -p build
	set -o pipefail; signoff run $(CFG) 2>&1 | tee build/signoff.log
	@tail -1 build/signoff.log | grep -E '^SIGNOFF (PASS|OPEN)( |$$)'

test: model-build unit signoff

clean:
	rm -rf build
