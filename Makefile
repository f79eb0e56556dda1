# ARMOS build: RTL for the co-simulated sequencer, then benches through signoff

CONFIG := signoff/armos.toml
CORE_CONFIG := signoff/armos_core.toml
MACRO_CONFIG := signoff/armos_macro.toml
TOP_CONFIG := signoff/armos_top.toml
TT := tt_027C_1v80
CYCLE_COUNTS := 2048 256
SEQ_VVP := $(foreach n,$(CYCLE_COUNTS),build/rtl/armos_seq_$(n).vvp)
SEGMENT_VVP := $(foreach channel,0 1 2,build/rtl/armos_seq_segment_$(channel).vvp)

.PHONY: all deps rtl layout top sequence sequence-whole logic test sim linearity bad-inputs plots flow clean

all: deps sequence

# Python packages go into a virtual environment under build/, because a Debian python3 refuses pip installs
# into its own site. Its bin/ leads PATH, so signoff's bench scripts run on it too.
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PIP := $(VENV)/bin/python3 -m pip install -q --disable-pip-version-check

deps: $(VENV)/bin/python3
	@$(VENV)/bin/python3 -c "import numpy, pytest, klayout.db" 2>/dev/null || $(PIP) numpy pytest klayout

$(VENV)/bin/python3:
	python3 -m venv --system-site-packages $(VENV)

rtl: $(SEQ_VVP) $(SEGMENT_VVP)

build/rtl/armos_seq_%.vvp: rtl/armos_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Parmos_seq.CYCLES=$* -o $@ $<

# The sequencer of one segment of the 2048-cycle sequence bench, with its first channel held
build/rtl/armos_seq_segment_%.vvp: rtl/armos_seq.sv tb/armos_seq_segment.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s armos_seq_segment -Parmos_seq_segment.CHANNEL=$* -o $@ $^

# Sequencer's self-checking testbench in Verilator and reset test in Icarus: prints failures and reset_unknowns.
logic: deps
	python3 tb/logic_bench.py

# Drawn cells: build/layout/CELL.gds, and a PNG of one with make doc/layout_armos_fbsw.png
PYTHON_EXE ?= python3

layout: deps
	$(PYTHON_EXE) layout/core.py
	$(PYTHON_EXE) layout/macro.py

# The routed sequencer beside the analog macro, and the netlist of both that armos_top is checked against. The
# flow runs first where build/flow holds no routed block yet. It takes the macro as make layout left it.
FLOW_RESULTS := build/flow/results/sky130hd/armos_seq/base
top:
	@[ -f build/layout/armos_channel.gds ] || { echo "top: no build/layout/armos_channel.gds, run make layout" >&2; exit 1; }
	@[ -f $(FLOW_RESULTS)/6_final.def ] || bash flow/run.sh
	bash flow/gds.sh
	$(PYTHON_EXE) layout/top.py
	$(PYTHON_EXE) layout/top_netlist.py

doc/layout_%.png: build/layout/%.gds layout/snapshot.py
	$(PYTHON_EXE) layout/snapshot.py $< $@ 700

build/layout/%.gds: layout/*.py
	$(PYTHON_EXE) layout/core.py
	$(PYTHON_EXE) layout/macro.py

# Whole channel with the sequencer at typical: prints N0, NEXT, NSNS and R. The sign-off runs the three
# conversions as concurrent segments cut at the integrator resets; sequence-whole runs them as one transient.
sequence: deps rtl layout
	signoff sim $(CONFIG) sequence --corner $(TT)

sequence-whole: deps rtl layout
	signoff sim signoff/crossings.toml sequence --corner $(TT)

# One bench at one corner while designing, e.g. make sim BENCH=channel CORNER=ss_n20C_1v62
BENCH ?= channel
CORNER ?= $(TT)
sim: deps rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# 2048-cycle counts at three corners and the model's beside them, into doc/linearity.md; not part of CI.
JOBS ?= $(shell nproc)
linearity: deps rtl layout
	python3 benches/linearity.py run --jobs $(JOBS)
	python3 benches/linearity.py report

# What each bad pad or out-of-range sensor returns, from 256-cycle channel runs at three corners, into
# doc/bad_inputs.md with the host rules; 45 runs on two workers, not part of CI.
BAD_INPUT_JOBS ?= 2
bad-inputs: deps layout
	python3 benches/bad_inputs.py --jobs $(BAD_INPUT_JOBS)

# The datasheet's PNG plots, from fresh runs of the benches they show and the linearity runs; not part of CI.
plots: deps rtl layout
	@python3 -c "import matplotlib" 2>/dev/null || $(PIP) matplotlib
	python3 doc/plots.py
	$(MAKE) $(foreach cell,vtoi fbsw integ drive_amp chsel comp bias channel,doc/layout_armos_$(cell).png)
	$(MAKE) top
	$(PYTHON_EXE) layout/snapshot.py build/layout/armos_top.gds doc/layout_armos_top.png 700

# Sequencer through the stock OpenROAD flow: worst slacks at the slow and fast corners, and violations
flow:
	bash flow/run.sh

# Every configuration runs, each even when one before it fails, one at a time: run beside the channel's
# configuration, the core's comparator bench passed its 15 minutes on eight loaded cores. armos_top has no row to
# simulate, so it runs its layout checks alone.
test: deps rtl layout
	python3 -m pytest -q tests
	status=0; \
	for config in $(CONFIG) $(CORE_CONFIG) $(MACRO_CONFIG); do signoff run $$config || status=$$?; done; \
	$(MAKE) top || status=$$?; \
	signoff run $(TOP_CONFIG) --only lock,drc,lvs,pex || status=$$?; \
	exit $$status

clean:
	rm -rf build
