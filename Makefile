# Meeda build and checks

PYTHON ?= python3
CONFIG := signoff/meeda.toml
CORNER ?= tt

.PHONY: all wakeup model logic flow records build tables seq layout layout-picture sizing pytest signoff test crossings clean

all: wakeup

# the whole circuit waking up, at one corner
wakeup: seq
	signoff sim $(CONFIG) wakeup --corner $(CORNER)

# the model against the transistors at the four corners
model: layout
	signoff sim $(CONFIG) model --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/model-runs

# records too long for CI, kept in the Recorded runs document: the offset over
# 300 mismatch samples and THD against input amplitude, at tt
records: build
	signoff sim $(CONFIG) offset --corner tt --samples 300 -j 8 --out build/records/offset
	signoff sim $(CONFIG) thd --corner tt --at amp=5m,10m,20m,30m,40m -j 5 --out build/records/thd

# sequencer testbench and reset test in Icarus, RTL and netlist
logic: seq
	signoff sim $(CONFIG) logic --corner tt

# sequencer through the stock OpenROAD flow, into build/flow
flow:
	$(PYTHON) flow/run_flow.py

build: tables seq layout

tables:
	$(PYTHON) sizing/gmid_sweep.py --out build/tables

seq:
	$(PYTHON) scripts/build_seq.py

# meeda_core drawn, and the schematic that LVS compares it with
layout:
	$(PYTHON) layout/draw_core.py --out build/gds/meeda_core.gds
	mkdir -p build/schematic
	cat circuits/meeda_core.sp circuits/meeda_fdda.sp circuits/meeda_cmfb.sp > build/schematic/meeda_core.sp

# the picture in doc/, from the built layout
layout-picture: layout
	$(PYTHON) doc/plot_layout.py build/gds/meeda_core.gds doc/meeda_core_layout.png

# the crossing corners, one run each, outside sign-off; op probes devices by
# name and so runs on the schematic
CROSSINGS := ss_cold_high ff_hot_low ff_cold ss_hot_fast_passives ss_cold_fast_passives ff_hot_slow_passives
CROSSING_BENCHES := ac gain_cm stb stb_track startup noise wakeup pdown

crossings: build
	status=0; \
	for corner in $(CROSSINGS); do \
		signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner -j 2 --out build/crossings/$$corner || status=1; \
		signoff sim benches/crossings.toml op --schematic --corner $$corner --out build/crossings/$$corner-op || status=1; \
	done; \
	exit $$status

sizing:
	$(PYTHON) sizing/size_devices.py

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

test: build pytest
	@echo 'Pending (signoff/pending):'; cat signoff/pending
	signoff run $(CONFIG)
	signoff run signoff/meeda_core.toml

clean:
	rm -rf build
