# RecolBoost: build, simulate and check.
#   make setup   build everything from source (the sequencer for ngspice's d_cosim)
#   make sim     the channel at the typical corner: ramp and settle benches, plots in docs/
#   make layout  the drawn leaves from layout/rcb_column.tcl (Magic), GDS in build/layout/
#   make test    pytest, then signoff on every configuration in signoff/
PYTHON ?= python3
SIGNOFF ?= signoff
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk

include rtl/seq.mk

.PHONY: setup sim layout test pytest signoff clean
setup: seq

sim: seq
	$(SIGNOFF) sim signoff/recolboost.toml ramp --corner tt
	$(SIGNOFF) sim signoff/recolboost.toml settle --corner tt
	$(PYTHON) -m recolboost.plots build/signoff docs

layout:
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/rcb_column.tcl </dev/null

pytest:
	$(PYTHON) -m pytest -q tests

signoff: seq layout
	@set -e; for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml) continue;; esac; \
	  echo "== $(SIGNOFF) run $$cfg"; $(SIGNOFF) run $$cfg; done

test: pytest signoff

clean:
	rm -rf build
