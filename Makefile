# pigeon-latch

PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt
WIRE ?= 1

.PHONY: setup model-bin lane channel model logic logic-unit unit test signoff crossed flow plots clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet --requirement requirements.txt
	touch $@

# the model around the logic, built once for every bench that finds its sources unchanged
model-bin: setup
	$(PYTHON) model/run_model.py --case build --dir build/model_bin

# whole transistor lane at one corner
lane: setup model-bin
	$(PYTHON) bench/lane.py --lane --corner $(CORNER) --wire $(WIRE) --dir build/lane_$(CORNER)_w$(WIRE)

# whole transistor lane at one corner with another mismatch draw, given as SEED
.PHONY: lane-seed
lane-seed: setup model-bin
	@test -n "$(SEED)" || { echo "lane-seed needs SEED, the mismatch draw"; exit 1; }
	$(PYTHON) bench/lane.py --lane --corner $(CORNER) --wire $(WIRE) --seed $(SEED) --dir build/lane_$(CORNER)_w$(WIRE)_seed$(SEED)

# lock on transistors at ss, wire 1, from codes half a UI off, and its plot beside the model
.PHONY: lock
LOCK_RUN := build/lock_ss_w1

lock: setup model-bin
	mkdir -p build
	$(PYTHON) bench/lock.py --corner ss --wire 1 --dir $(LOCK_RUN) > $(LOCK_RUN).out; status=$$?; \
	  cat $(LOCK_RUN).out; exit $$status
	$(PYTHON) doc/plots/lock.py --lane-trace $(LOCK_RUN)/loop_trace.txt --model-trace $(LOCK_RUN)/model_lock_trace.txt \
	  --title "ss, wire 1" --output doc/plots/lock_ss.png

# second CTLE's eye with the code pins tied through 1 kohm and driven ideally, ff, codes 0 and 2
.PHONY: ctle-drive
ctle-drive: setup
	$(PYTHON) bench/ctle_drive.py --corner ff --wire 1 --codes 0 2 --dir build/ctle_drive_ff_w1

channel: setup
	$(PYTHON) channel/make_channel.py --plot

# characterisation, the logic trained on the model, jitter tolerance and estimates at one corner
model: setup model-bin
	$(PYTHON) bench/model.py --corner $(CORNER) --wire $(WIRE) --dir build/model_$(CORNER)_w$(WIRE)

# logic: module tests, then the bench around the model and the reset test
logic-unit:
	mkdir -p build/logic
	verilator --lint-only -Wall --top-module rx_logic rtl/*.sv
	for test in unit_bbpd unit_prbs7_check unit_cdr_loop unit_pi_encode unit_rx_logic; do \
	  iverilog -g2012 -Wall -I tb -s $$test -o build/logic/$$test.vvp tb/$$test.sv rtl/*.sv && \
	  vvp -n build/logic/$$test.vvp || exit 1; done
	tb/synth_check.sh

logic: setup logic-unit
	$(PYTHON) tb/run_logic.py

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup model-bin
	signoff run signoff/lane.toml --release
	@echo "signoff/pending:"
	@cat signoff/pending

test: unit logic-unit signoff

# the logic through the stock OpenROAD flow, timed at the slow and fast Liberty corners
flow: setup
	$(PYTHON) bench/flow.py --dir build/flow

# the hold-multicycle slip in a copy of the tree through the whole flow, outside sign-off
.PHONY: layout-hold-fault
layout-hold-fault: setup
	$(PYTHON) tests/faults/layout_hold_fault.py --dir build/flow_fault_hold

# release plots from one lane run at ss, wire 1, one logic bench case and the flow's layout
PYTHON_EXE ?= python3
PLOT_RUN := build/plots/lane_ss_w1
PLOT_TRACE := build/plots/logic/full_0ppm_d1first.trace

plots: setup $(PLOT_RUN)/lane.out build/flow/flow/results/asap7/rx_logic/base/6_final.gds
	$(PYTHON) doc/plots/eyes.py --run $(PLOT_RUN) --output doc/plots/eyes_ss.png
	$(PYTHON) doc/plots/bathtub.py --run $(PLOT_RUN) --output doc/plots/bathtub.png
	$(PYTHON) tb/run_logic.py --dir build/plots/logic --trace full_0ppm_d1first $(PLOT_TRACE)
	$(PYTHON) doc/plots/training.py --trace $(PLOT_TRACE) --output doc/plots/training.png
	$(PYTHON_EXE) doc/plots/layout.py --run build/flow --output doc/plots/layout.png

# the lane bench's figures are kept beside its run, so delete the folder to run it again
$(PLOT_RUN)/lane.out: | setup
	mkdir -p $(PLOT_RUN)
	$(PYTHON) bench/lane.py --lane --corner ss --wire 1 --dir $(PLOT_RUN) > $@.part
	mv $@.part $@

build/flow/flow/results/asap7/rx_logic/base/6_final.gds:
	$(MAKE) flow

# every block bench once at the crossed corners, outside sign-off
crossed: setup
	$(PYTHON) bench/crossed.py --jobs 2 --rst doc/crossings.rst

clean:
	rm -rf build

# loss, boost and timing budget, at ss unless CORNER is given
BUDGET_CORNER = $(if $(filter file,$(origin CORNER)),ss,$(CORNER))

.PHONY: budget
budget: setup
	$(PYTHON) budget/budget.py --corner $(BUDGET_CORNER) --wire $(WIRE) --dir build/budget_$(BUDGET_CORNER)_w$(WIRE)
