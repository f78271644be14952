PYTHON ?= python3
CONFIG := signoff/censettle.toml
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: all gmid stimulus typical test signoff check twopole tolerance cells plots layout clean

all: stimulus

gmid:
	$(PYTHON) -m censettle.gmid --out build/gmid

stimulus:
	$(PYTHON) -m censettle.stimulus --out benches/stimulus

# whole track-and-hold at typical, one bench after another
typical: stimulus
	for bench in step inl noise offset trim twopole; do \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

test: stimulus
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, the locked limits aside
signoff: stimulus
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || exit 1; \
	done

check: test signoff

# two-pole (doublet-cancelled) sizing of the same amplifier, for the speed comparison
twopole: stimulus
	signoff sim $(CONFIG) twopole --corner tt

# README plot from the twopole run; needs matplotlib
plots:
	$(PYTHON) -m censettle.plots

# step and inl once more at reltol 1e-6
tolerance: stimulus
	$(PYTHON) -m censettle.tolerance

# block benches of the cells at tt, one after another
cells:
	cd benches/cells && for deck in *.sp; do ngspice -b $$deck || exit 1; done

# GDS of the drawn core cells ota, rtrim and ccomp
layout:
	$(PYTHON) layout/core.py --out build/gds

clean:
	rm -rf build
