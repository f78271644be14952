PYTHON ?= python3
CONFIG := signoff/censettle.toml
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: all gmid stimulus typical test signoff check twopole sine mismatch settling tolerance convergence cells crossings plots datasheet layout clean

all: stimulus

gmid:
	$(PYTHON) -m censettle.gmid --out build/gmid

stimulus:
	$(PYTHON) -m censettle.stimulus --out benches/stimulus

# whole track-and-hold at typical, one bench after another
typical: stimulus layout
	for bench in step inl noise op startup offset trim; do \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

test: stimulus
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, the locked limits aside
signoff: stimulus layout
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || exit 1; \
	done

check: test signoff

# two-pole sizings (zero on the output pole) of the same amplifier on transistors, for the speed comparison
twopole: stimulus
	signoff sim benches/crossings.toml twopole --corner tt

# settling and INL at the frozen trim code over ten mismatch seeds, three dies at a time,
# with the drawn cells extracted as in the sign-off rows
mismatch: stimulus layout
	signoff sim benches/mismatch.toml mismatch --corner ss_hot --out build/mismatch

# trimmed settling at every supply and temperature crossing and the passive corners,
# extracted cells; each trim runs two ngspice processes, so three at a time
settling: stimulus layout
	mkdir -p build/settling
	signoff sim benches/settling.toml trim -j 3 --out build/settling/run | tee build/settling/summary.txt

# SFDR of a held sine on transistors at the production code, beside the model's
# One corner at a time, because each runs two ngspice processes of its own.
sine: stimulus
	signoff sim benches/crossings.toml sine --corner tt,ss_hot,ss_cold -j 1

# README plot from the twopole run; needs matplotlib
plots:
	$(PYTHON) -m censettle.plots

# results table and plots of the datasheet from one signoff run of the whole circuit;
# needs matplotlib. COMMIT is the run's commit, and SINE and MISMATCH name the
# folders of make sine and make mismatch where they were run.
RUN ?= build/signoff/censettle
COMMAND ?= signoff run signoff/censettle.toml

datasheet:
	$(PYTHON) doc/datasheet.py --run $(RUN) --commit "$(COMMIT)" --command "$(COMMAND)" --out doc \
	  $(if $(SINE),--sine $(SINE) --sine-commit "$(SINE_COMMIT)") \
	  $(if $(MISMATCH),--mismatch $(MISMATCH) --mismatch-commit "$(MISMATCH_COMMIT)")

# step and inl once more at reltol 1e-6
tolerance: stimulus
	$(PYTHON) -m censettle.tolerance --reltol 1e-6 --out build/tolerance

# step and inl at 50 and 100 ps of maximum step; the benches themselves run at 100 ps
convergence: stimulus
	$(PYTHON) -m censettle.tolerance --maxstep 50p 100p --out build/convergence

# block benches of the cells at tt
BLOCKS := $(basename $(notdir $(wildcard benches/cells/*.sp)))
CROSSINGS := ss_cold,ff_hot_1v7,ss_lowrc_cold,ss_lowrc_hot,ff_highrc_cold,ff_highrc_hot

cells:
	signoff sim benches/crossings.toml $(BLOCKS) --corner tt --out build/cells

# every block bench, step, inl, op and noise once at the crossings of the ranges
crossings: stimulus
	mkdir -p build/crossings
	signoff sim benches/crossings.toml $(BLOCKS) step inl op noise --corner $(CROSSINGS) \
	  --out build/crossings/run | tee build/crossings/summary.txt

# GDS of the drawn core cells ota, rtrim and ccomp
# The amplifier's extraction has one device a finger, which slows every whole-circuit
# run about twofold; its fingers are merged back into multi-finger devices.
layout:
	$(PYTHON) layout/core.py --out build/gds
	signoff extract layout/extract.toml ota
	$(PYTHON) layout/merge.py build/extracted/ota.spice build/extracted/ota_merged.spice

clean:
	rm -rf build
