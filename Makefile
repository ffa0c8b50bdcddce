# pigeon-latch

PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt
WIRE ?= 1

.PHONY: setup lane lane-behave channel unit test signoff clean

setup: $(VENV)/.done

$(VENV)/.done:
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet numpy scipy scikit-rf matplotlib pytest
	touch $@

# whole transistor lane at one corner
lane: setup
	$(PYTHON) bench/lane.py --lane --corner $(CORNER) --wire $(WIRE) --dir build/lane_$(CORNER)_w$(WIRE)

# same bench on the behavioural stand-ins
lane-behave: setup
	$(PYTHON) bench/lane.py --lane --behave --corner $(CORNER) --dir build/lane_behave_$(CORNER)

channel: setup
	$(PYTHON) channel/make_channel.py --plot

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run signoff/lane.toml
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit signoff

clean:
	rm -rf build
