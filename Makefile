PYTHON ?= python3
CORNER ?= tt
RUNS ?= build/runs

.PHONY: lane test check plots clean

lane:
	$(PYTHON) scripts/lane.py --corner $(CORNER) --dir $(RUNS)/lane

test:
	$(PYTHON) -m pytest -q tests

check: test
	signoff run signoff/narvo.toml

plots: lane
	$(PYTHON) doc/plots/plot_channel.py --dir $(RUNS)/channel
	$(PYTHON) doc/plots/plot_eye.py --corner $(CORNER) --dir $(RUNS)/lane/$(CORNER)/lane

clean:
	rm -rf build
