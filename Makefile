# RecolBoost: build, simulate and check.
#   make setup   build everything from source (the sequencer for ngspice's d_cosim)
#   make sim     the channel at the typical corner: ramp and settle benches, plots in docs/
#   make test    pytest, then signoff on every configuration in signoff/
PYTHON ?= python3
SIGNOFF ?= signoff

include rtl/seq.mk

.PHONY: setup sim test pytest signoff clean
setup: seq

sim: seq
	$(SIGNOFF) sim signoff/recolboost.toml ramp --corner tt
	$(SIGNOFF) sim signoff/recolboost.toml settle --corner tt
	$(PYTHON) -m recolboost.plots build/signoff docs

pytest:
	$(PYTHON) -m pytest -q tests

signoff: seq
	@set -e; for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml) continue;; esac; \
	  echo "== $(SIGNOFF) run $$cfg"; $(SIGNOFF) run $$cfg; done

test: pytest signoff

clean:
	rm -rf build
