PYTHON ?= python3
CORNER ?= tt
RUNS ?= build/runs

.PHONY: deps lane test check plots clean

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

lane: deps
	$(PYTHON) scripts/lane.py --corner $(CORNER) --dir $(RUNS)/lane

test: deps
	$(PYTHON) -m pytest -q tests

check: test
	signoff run signoff/narvo.toml

plots: lane
	$(PYTHON) doc/plots/plot_channel.py --dir $(RUNS)/channel
	$(PYTHON) doc/plots/plot_eye.py --corner $(CORNER) --dir $(RUNS)/lane/$(CORNER)/lane

clean:
	rm -rf build
