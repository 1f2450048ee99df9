PYTHON ?= .venv/bin/python
# the machine's Python with klayout.db, for the drawn layout
PYTHON_EXE ?= /opt/eda/bin/python
CORNER ?= tt
# pytest workers; CI gives the tests three cores beside the sign-off runs
JOBS ?= auto
# settling runs for the lock-transient plot: the sign-off run's, or make loop CORNER=... runs' (build/signoff/figil.sim.loop/spec/loop)
LOOP_RUNS ?= build/signoff/figil/spec/loop
CONFIG := signoff/figil.toml
# the netlist of the drawn ring that every configuration simulates
EXTRACTED := build/extracted/ring_core_merged.spice
BLOCK_BENCHES := ring injection replica_bias cml2cmos out_buffer retime_ff divider pfd ref_buffer \
                 charge_pump loop_filter pulse_gen
SWEEPS := $(patsubst bench/%.sp,%,$(wildcard bench/*_sweep.sp))

.PHONY: all benches $(SWEEPS:%=sweep-%) loop loop-whole calibration-mismatch cosim flow logic-slips test test-quick signoff crossings gds layout plots \
        clean \
        $(BLOCK_BENCHES:%=bench-%)

all: test

$(PYTHON):
	/usr/bin/python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt

# one block bench at one corner, on signoff's corners: make bench-divider CORNER=ss
$(BLOCK_BENCHES:%=bench-%): bench-%: $(PYTHON) $(EXTRACTED)
	$(PYTHON) -m figil.spice $* --corner $(CORNER)

benches: $(BLOCK_BENCHES:%=bench-%)

# the loop bench at one corner, as signoff runs it: the settling run with the fitted oscillator, then the
# short run on transistors alone
loop: $(PYTHON) $(EXTRACTED)
	signoff sim $(CONFIG) loop --corner $(CORNER)

# characterisation sweeps that no fit reads: make sweep-pulse_gen_sweep CORNER=ss
$(SWEEPS:%=sweep-%): sweep-%: $(EXTRACTED)
	signoff sim $(CONFIG) $* --corner $(CORNER)

# the whole transistor loop at one corner with figil_ctrl calibrating from two codes away, outside CI (about an hour
# of one core at tt); its record is doc/loop_whole.rst
loop-whole: $(PYTHON) $(EXTRACTED)
	signoff sim $(CONFIG) loop_whole --corner $(CORNER)

# where calibration puts the pulse over 30 fixed-seed mismatch samples of pulse_gen at tt, with the early/late
# flop's nominal threshold, outside CI (about 40 processor minutes); its record is doc/calibration.rst
calibration-mismatch: $(PYTHON) $(EXTRACTED)
	$(PYTHON) bench/calibration_mismatch.py --samples 30

# figil_ctrl in ngspice through d_cosim, clocked by bench sources
cosim:
	mkdir -p build/cosim
	iverilog -g2012 -o build/cosim/figil_ctrl.vvp rtl/figil_ctrl.sv
	cd build/cosim && ngspice -b ../../bench/figil_ctrl_cosim.sp

# figil_ctrl through the stock OpenROAD flow, its slack, violations and power in lock, as sign-off runs it
flow: $(PYTHON)
	signoff sim $(CONFIG) flow

# the logic bench on a copy of figil_ctrl with each planted slip of tests/faults/logic_*.patch, outside CI
logic-slips: $(PYTHON)
	$(PYTHON) bench/logic/slips.py

# measurement tests and the block benches' quick checks
test: $(PYTHON) $(EXTRACTED)
	$(PYTHON) -m pytest -q -n $(JOBS) --dist loadfile

test-quick: $(PYTHON)
	$(PYTHON) -m pytest -q -m "not bench"

signoff: $(EXTRACTED)
	signoff run $(CONFIG)

# each block bench at four crossed corners, four runs at once, outside CI (crossings/figil.toml)
crossings: $(PYTHON) $(EXTRACTED)
	$(PYTHON) crossings/run.py $(if $(CROSSINGS_OUT),--out $(CROSSINGS_OUT))

# ring_core's drawing, Magic's extraction of it through signoff extract (with the configurations' own netlist set
# aside, -D merged=), and that extraction with each device's stripes merged, which every configuration simulates
GDS := build/gds/ring_core.gds
MAGIC_NETLIST := build/extracted/ring_core.spice
DRAW := $(PYTHON_EXE) layout/ring_core.py

gds: $(EXTRACTED)

# the drawing alone, as the layout fault builds it
layout:
	$(DRAW)

$(GDS): layout/ring_core.py
	$(DRAW)

$(MAGIC_NETLIST): $(GDS) cells/ring_core.spice
	signoff extract signoff/ring_core.toml ring_core -D merged=

$(EXTRACTED): $(MAGIC_NETLIST) layout/merge_fingers.py
	$(PYTHON_EXE) layout/merge_fingers.py $(MAGIC_NETLIST) $(EXTRACTED)

plots: $(PYTHON) $(EXTRACTED)
	$(PYTHON_EXE) doc/plots/ring_core_layout.py build/gds/ring_core.gds doc/plots/ring_core_layout.png
	$(PYTHON) doc/plots/lock_transient.py doc/plots/lock_transient.png $(foreach c,tt ss ff,$(c)=$(LOOP_RUNS)/$(c)/settling/waves.txt)
	$(PYTHON) doc/plots/tuning_curves.py build/signoff/figil.sim.ring/spec/ring/tt/ring.log doc/plots/tuning_curves.png

clean:
	rm -rf build
