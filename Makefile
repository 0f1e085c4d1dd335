# Fundax build, benches and sign-off
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
export FLOW_HOME ?= /opt/orfs/flow
CORNER ?= tt_0p70v_25c
WIRES ?= 1x
export PYTHONPATH := $(CURDIR)/scripts:$(CURDIR)

.PHONY: all setup build loop blocks logic logic-cases test pytest signoff release signoff-2x wires-table datasheet lock-transistor crossings tuning dco-channels divider-model tdc-mismatch area tuning-plot flow flow-png ctrl-power clean

all: build

setup:
	bash scripts/setup.sh

-include rtl/rtl.mk

build: setup cosim

# The logic through the kit's stock OpenROAD flow (work in build/flow), then its figures
flow: setup
	rm -rf build/flow
	bash flow/run.sh && $(PYTHON) scripts/fundax/flowreport.py build/flow

# The routed logic from the last flow run, as committed in doc/
flow-png:
	$(PYTHON_EXE) scripts/fundax/flowpng.py build/flow/results/asap7/pll_ctrl/base/6_final.gds \
	  doc/flow_pll_ctrl.png --layers $(FLOW_HOME)/platforms/asap7/KLayout/asap7.lyp

# The routed logic's power from the logic bench's own gate-level activity at the TT Liberty
# corner, from a finished flow: make ctrl-power FLOW=<the flow's work folder>
FLOW ?= build/flow
ctrl-power: setup
	$(PYTHON) scripts/fundax/ctrlpower.py $(FLOW) --workdir build/ctrl-power

# Main job: the closed loop at one corner
loop: build
	$(PYTHON) scripts/fundax/benches.py loop --corner $(CORNER) --wires $(WIRES)

blocks: build
	$(PYTHON) scripts/fundax/benches.py blocks --corner $(CORNER) --wires $(WIRES)

# The logic's cocotb bench and reset test around the typical model
logic: setup
	$(PYTHON) scripts/fundax/benches.py logic --corner tt_0p70v_25c --wires $(WIRES)

# Some of its cases around the fixed plant of the harness tests, without the block benches
CASES ?= startups bad_n out_of_band stopped_dco enable loss_of_lock
logic-cases: setup
	$(PYTHON) -m tb.logic_cases --workdir build/logic-cases $(CASES)

# Tests: unit tests, then the whole sign-off
test: build rtl-lint
	$(PYTHON) -m pytest -q tests
	signoff run signoff/fundax.toml; status=$$?; \
	for log in build/signoff/fundax/spec/*/*/command.log; do \
	  echo "== $$log"; grep '^# ' "$$log"; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run signoff/fundax.toml

# The release bars, with the layout fault's whole flow; every open item stands against it
release: build
	signoff run signoff/fundax.toml --release

# Every row again with doubled wire loads, kept apart from the 1x run; failures are recorded
# too, so the run's verdict does not stop the copy
signoff-2x: build
	-signoff run signoff/fundax.toml -D wires=2x
	rm -rf build/signoff-2x && cp -r build/signoff/fundax build/signoff-2x

# The 1x and 2x figures side by side: make wires-table SINGLE=<1x run folder> RUN=<commit>
wires-table:
	$(PYTHON) scripts/fundax/wires.py $(SINGLE) build/signoff-2x --single-run "the signoff run of commit $(RUN)" \
	  --double-run "make signoff-2x on commit $(RUN)" --output doc/results/wires_2x.md

# The datasheet's generated tables from the 1x run, with the 2x run beside it if given:
# make datasheet RUN="signoff run of commit <commit>" DOUBLE=build/signoff-2x DOUBLE_RUN="signoff-2x run of commit <commit>"
SINGLE ?= build/signoff/fundax
datasheet:
	$(PYTHON) scripts/fundax/datasheet.py $(SINGLE) --run "$(RUN)" \
	  $(if $(DOUBLE),--double $(DOUBLE) --double-run "$(DOUBLE_RUN)") $(DATASHEET_FLAGS)

# Whole loop on transistors from a phase error to lock (long; outside CI)
lock-transistor: build
	$(PYTHON) scripts/fundax/lock_transistor.py --corner $(CORNER)

# Each block's shortest bench at the crossings of the ranges (long; outside CI)
crossings: setup
	$(PYTHON) scripts/fundax/crossings.py

# Whether the DCO's bands reach every channel at one corner (the nominal band ends only)
dco-channels: setup
	$(PYTHON) scripts/fundax/dcochannels.py --corner $(CORNER)

# The divider bench at one corner, then the model with the RTL from its figures and the
# corner's saved DCO table and TDC
divider-model: setup
	$(PYTHON) scripts/fundax/dividermodel.py --corner $(CORNER)

tuning: setup
	$(PYTHON) -c "import pathlib; from fundax import dco, ngspice; d = ngspice.Design.standalone('$(CORNER)', 'build/tuning/$(CORNER)'); dco.tuning(d, pathlib.Path('build/tuning/$(CORNER)').resolve())"

# Its curves and table for the docs: make tuning-plot RUN=<commit of the tuning run>
tuning-plot: setup
	@test -n "$(RUN)" || { echo "tuning-plot: RUN must name the commit of the tuning run" >&2; exit 1; }
	$(PYTHON) scripts/fundax/tuningplot.py build/tuning/$(CORNER)/tuning.csv --corner $(CORNER) \
	  --run "make tuning CORNER=$(CORNER) at commit $(RUN)" --output doc/tuning_$(CORNER).png \
	  --table doc/results/tuning_$(CORNER).md

# Area of each analog block, estimated from its fins and gates on the kit's rules
area:
	$(PYTHON) scripts/fundax/area.py --output doc/results/area.md

# TDC threshold-offset run, seeds 1 to 10, as the blocks bench runs it at every corner
tdc-mismatch: setup
	$(PYTHON) -c "from fundax import ngspice, tdc; w = '$(CURDIR)/build/tdc-mismatch/$(CORNER)'; d = ngspice.Design.standalone('$(CORNER)', w); n = tdc.characterise(d, w + '/nominal', None, *tdc.CORNER_WINDOW); r = tdc.mismatch(d, w, n); print({k: v for k, v in r.items() if k != 'runs'})"

clean:
	rm -rf build
