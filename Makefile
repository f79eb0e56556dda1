# ARMOS build: RTL for the co-simulated sequencer, then benches through signoff

CONFIG := signoff/armos.toml
TT := tt_027C_1v80
CYCLE_COUNTS := 2048 256
SEQ_VVP := $(foreach n,$(CYCLE_COUNTS),build/rtl/armos_seq_$(n).vvp)

.PHONY: all rtl layout sequence test sim clean

all: sequence

rtl: $(SEQ_VVP)

build/rtl/armos_seq_%.vvp: rtl/armos_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Parmos_seq.CYCLES=$* -o $@ $<

# Drawn core cells: build/layout/CELL.gds, and a PNG of one with make doc/layout_armos_fbsw.png
PYTHON_EXE ?= python3

layout:
	$(PYTHON_EXE) layout/core.py

doc/layout_%.png: build/layout/%.gds layout/snapshot.py
	$(PYTHON_EXE) layout/snapshot.py $< $@ 700

build/layout/%.gds: layout/*.py
	$(PYTHON_EXE) layout/core.py

# Whole channel with the sequencer at typical: prints N0, NEXT, NSNS and R.
sequence: rtl
	signoff sim $(CONFIG) sequence --corner $(TT)

# One bench at one corner while designing, e.g. make sim BENCH=channel CORNER=ss_n20C_1v62
BENCH ?= channel
CORNER ?= $(TT)
sim: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: rtl
	python3 -m pytest -q tests
	signoff run $(CONFIG)

clean:
	rm -rf build
