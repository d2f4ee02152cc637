# romsa real-number model (doc/model.md).
#   make            cold start to lock at N = 16 on the hand-written typical
#                   parameters (Verilator: about a minute to build, 0.2 s a run)
#   make sweep      the same at N = 14..18
#   make trace      N = 16 with the per-cycle trace in $(WORK)/trace_N16.txt
#   make icarus     N = 16 under Icarus Verilog (4-state; about 6 s a run)
#   make test       the smoke test (tests/test_model_sim.py)
#   make clean      remove $(WORK)
#   make fits       the committed fits fit_{tt,ss,ff}.params from the model
#                   bench at each corner (signoff sim, one core, 12 to 15
#                   minutes a corner); for when the gm's 32 codes exist
# PARAMS=FILE picks a corner's parameter file (model/fit.py writes them).
PYTHON ?= python3
ROOT   := $(abspath ..)
PARAMS ?= $(ROOT)/tests/cases/model_tt_typical.txt
WORK   ?= $(ROOT)/build/model
N      ?= 16

.PHONY: all lock sweep trace icarus test clean fits

all: lock

lock:
	$(PYTHON) sim.py $(PARAMS) -n $(N) --workdir $(WORK)

sweep:
	for n in 14 15 16 17 18; do $(PYTHON) sim.py $(PARAMS) -n $$n --workdir $(WORK) || exit 1; done

trace:
	$(PYTHON) sim.py $(PARAMS) -n $(N) --workdir $(WORK) --trace $(WORK)/trace_N$(N).txt

icarus:
	ROMSA_MODEL_SIM=icarus $(PYTHON) sim.py $(PARAMS) -n $(N) --workdir $(WORK)/icarus

test:
	cd $(ROOT) && $(PYTHON) -m unittest tests.test_model_sim -v

clean:
	rm -rf $(WORK)

fits:
	cd $(ROOT) && for c in tt ss ff; do \
	  signoff sim signoff/romsa.toml model --corner $$c --out build/s/model-$$c && \
	  cp build/s/model-$$c/spec/model/$$c/romsa_$$c.params model/fit_$$c.params || exit 1; \
	done
