# Meeda build and checks

PYTHON ?= python3
CONFIG := signoff/meeda.toml
CORNER ?= tt

.PHONY: all wakeup build tables seq layout layout-picture sizing pytest signoff test clean

all: wakeup

# the whole circuit waking up, at one corner
wakeup: seq
	signoff sim $(CONFIG) wakeup --corner $(CORNER)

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

sizing:
	$(PYTHON) sizing/size_devices.py

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

test: build pytest
	signoff run $(CONFIG)
	signoff run signoff/meeda_core.toml

clean:
	rm -rf build
