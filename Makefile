# romsa: make targets.
#   make          the main job: the loop bench at tt, run whole by
#                 tools/handrun.py (prints its figures; about 2.7 hours,
#                 doc/notes/loop-deck-speed.md), and the lock-transient plot
#   make test     everything CI runs: the tests of the project's Python, then
#                 the whole sign-off, which must end SIGNOFF OPEN or better
#   make plots    the committed PNG plots, from the last tt runs
PYTHON ?= python3
CFG    := signoff/romsa.toml
SIMDIR := build/signoff

.PHONY: all loop-tt ring-tt plots test unit signoff clean

all: loop-tt
	$(PYTHON) tools/plots.py --lock

# signoff stops the loop bench at its `minutes` (60), short of its 2.7 hours
loop-tt:
	$(PYTHON) tools/handrun.py loop tt

ring-tt:
	signoff sim $(CFG) ring --corner tt

plots:
	$(PYTHON) tools/plots.py

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

signoff:
	@echo "# open items (signoff/pending):"; cat signoff/pending
	@mkdir -p build
	signoff run $(CFG) 2>&1 | tee build/signoff.log
	@tail -1 build/signoff.log | grep -E '^SIGNOFF (PASS|OPEN)( |$$)'

test: unit signoff

clean:
	rm -rf build
