# Meeda build and checks

PYTHON ?= python3
CONFIG := signoff/meeda.toml
CORNER ?= tt

.PHONY: all wakeup build tables seq sizing pytest signoff test clean

all: wakeup

# the whole circuit waking up, at one corner
wakeup: seq
	signoff sim $(CONFIG) wakeup --corner $(CORNER)

build: tables seq

tables:
	$(PYTHON) sizing/gmid_sweep.py --out build/tables

seq:
	$(PYTHON) scripts/build_seq.py

sizing:
	$(PYTHON) sizing/size_devices.py

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

test: build pytest
	signoff run $(CONFIG)

clean:
	rm -rf build
