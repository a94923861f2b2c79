PYTHON ?= python3
CORNER ?= tt
RUNS ?= build/runs
SIGNOFF_JOBS ?= $(shell nproc)

.PHONY: deps params model lane rtl reset flow layout budget crossed phases wires drift jitter lint test check signoff plots clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# The logic bench's typical parameter set, characterised at tt with the digest of its sources.
# PARAMS_JOBS ngspice runs at once.
PARAMS_JOBS ?= 1

params: deps
	NARVO_JOBS=$(PARAMS_JOBS) $(PYTHON) scripts/params_digest.py regenerate --dir $(RUNS)/params

model: deps
	$(PYTHON) scripts/lane.py --bench model --corner $(CORNER) --dir $(RUNS)/model

lane: deps
	$(PYTHON) scripts/lane.py --bench lane --corner $(CORNER) --dir $(RUNS)/lane

rtl: deps
	$(PYTHON) scripts/rtl_bench.py --dir $(RUNS)/rtl

reset: deps
	$(PYTHON) scripts/reset_bench.py --dir $(RUNS)/reset

flow: deps
	$(PYTHON) scripts/flow_bench.py --dir $(RUNS)/flow

layout: flow
	$(PYTHON) doc/plots/plot_layout.py --gds $(RUNS)/flow/orfs/results/asap7/narvo/base/6_final.gds --run "make flow" --out doc/plots/layout.png

budget: deps
	$(PYTHON) scripts/channel.py --dir $(RUNS)/channel
	$(PYTHON) budget/link_budget.py --run build/signoff/narvo/spec --label "last sign-off run" --channel $(RUNS)/channel/tt --blocks $(RUNS)/crossed --bathtub $(RUNS)/jitter/bathtub.csv --out doc/link_budget.rst

crossed: deps
	$(PYTHON) scripts/crossed.py --dir $(RUNS)/crossed --out doc/corners_table.rst

phases: deps
	$(PYTHON) scripts/lane_sweeps.py phases --corners tt ss --dir $(RUNS)/phases --out doc/phases_table.rst

wires: deps
	$(PYTHON) scripts/lane_sweeps.py wires --dir $(RUNS)/wires --out doc/wires_table.rst

drift: deps
	$(PYTHON) scripts/lane_sweeps.py drift --dir $(RUNS)/drift --out doc/drift_table.rst

# Parameter sets from a lane run folder (CORNER/model/model_params.txt), such as the sign-off
# run's spec/lane. Without JITTER_FROM every corner is characterised first.
JITTER_FROM ?=

jitter: deps
	mkdir -p $(RUNS)/jitter
	set -e; sets=""; \
	for corner in tt ss ff; do \
	  if [ -n "$(JITTER_FROM)" ]; then \
	    sets="$$sets $$corner=$(JITTER_FROM)/$$corner/model/model_params.txt"; \
	  else \
	    $(PYTHON) scripts/characterise.py --corner $$corner --dir $(RUNS)/jitter/characterise \
	      --params $(RUNS)/jitter/$$corner.txt > $(RUNS)/jitter/characterise_$$corner.log; \
	    sets="$$sets $$corner=$(RUNS)/jitter/$$corner.txt"; \
	  fi; \
	done; \
	$(PYTHON) scripts/jitter.py --params $$sets --dir $(RUNS)/jitter --out doc/jitter_table.rst --plots doc/plots \
	  --run "make jitter$(if $(JITTER_FROM), JITTER_FROM=$(JITTER_FROM))"

lint:
	sh scripts/lint.sh

test: deps
	$(PYTHON) -m pytest -q tests

# the tests run first, so that the sign-off has every core it is given
check: lint deps
	$(MAKE) test
	$(MAKE) signoff

signoff:
	signoff run signoff/narvo.toml -j $(SIGNOFF_JOBS)

plots: lane
	$(PYTHON) doc/plots/plot_channel.py --dir $(RUNS)/channel
	$(PYTHON) doc/plots/plot_eye.py --corner $(CORNER) --dir $(RUNS)/lane/$(CORNER)/lane --run "make lane CORNER=$(CORNER)"
	$(PYTHON) doc/plots/plot_lock.py --corner $(CORNER) --dir $(RUNS)/lane/$(CORNER) --run "make lane CORNER=$(CORNER)"
	$(PYTHON) doc/plots/plot_margin.py --corner $(CORNER) --lane $(RUNS)/lane/$(CORNER)/lane --model $(RUNS)/lane/$(CORNER)/model --run "make lane CORNER=$(CORNER)"
	$(PYTHON) doc/plots/plot_training.py --corner $(CORNER) --model $(RUNS)/lane/$(CORNER)/model --run "make lane CORNER=$(CORNER)" --lane $(RUNS)/lane/$(CORNER) --lane-run "make lane CORNER=$(CORNER)"
	$(PYTHON) doc/plots/plot_transfer.py --dir $(RUNS)/lane --corner $(CORNER) --run "make lane CORNER=$(CORNER)"

clean:
	rm -rf build
