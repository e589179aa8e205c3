# RecolBoost: build, simulate and check.
#   make setup   build everything from source (the sequencer for ngspice's d_cosim)
#   make sim     the channel at the typical corner: the ramp, settle and model benches
#   make plots   the datasheet's plots in doc/, from the benches' output of the last make test
#   make layout  the drawn leaves from layout/rcb_column.tcl (Magic), GDS in build/layout/
#   make test    pytest, then signoff on every configuration in signoff/
#   make crossings  the blocks' short benches once at the crossings of the ranges (outside CI)
#   make records    the sink current against boost length (R1) and the solver record (R6), outside CI
PYTHON ?= python3
SIGNOFF ?= signoff
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk

include rtl/seq.mk

.PHONY: setup sim plots layout test pytest signoff crossings records clean
setup: seq

sim: seq layout
	$(SIGNOFF) sim signoff/recolboost.toml ramp settle model --corner tt --out build/sim

plots:
	$(PYTHON) -m recolboost.plots build/signoff/recolboost/spec build/layout doc

layout:
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/rcb_column.tcl </dev/null

pytest:
	$(PYTHON) -m pytest -q tests

# The leaf and column configurations are light (one tool or ngspice run each): they run side by side,
# each into its own log, printed in order; then the channel's, which spreads over every core itself.
BLOCKS := $(filter-out signoff/recolboost.toml signoff/%.limits.toml,$(wildcard signoff/*.toml))
signoff: seq layout
	@mkdir -p build/logs; \
	for cfg in $(BLOCKS); do n=$$(basename $$cfg .toml); \
	  ( $(SIGNOFF) run $$cfg > build/logs/$$n.log 2>&1; echo $$? > build/logs/$$n.rc ) & done; wait; \
	status=0; for cfg in $(BLOCKS); do n=$$(basename $$cfg .toml); \
	  echo "== $(SIGNOFF) run $$cfg"; cat build/logs/$$n.log; \
	  [ "$$(cat build/logs/$$n.rc 2>/dev/null)" = 0 ] || status=1; done; \
	echo "== $(SIGNOFF) run signoff/recolboost.toml"; $(SIGNOFF) run signoff/recolboost.toml || status=1; \
	exit $$status

test: pytest signoff

CROSSINGS := signoff/crossings/recolboost-crossings.toml
crossings: seq layout
	$(SIGNOFF) sim $(CROSSINGS) ls rstdrv ramp steps --samples 0 --out build/crossings/corners \
	  --corner ss_cold,ff_cold_36,ff_hot_30,fs_hot_30,sf_hot,ff_hot_hirc,ss_hot_lorc
	$(SIGNOFF) sim $(CROSSINGS) ramp --corner fs_cold,sf_cold --out build/crossings/seeds

RECORDS := signoff/records/recolboost-records.toml
records: seq layout
	$(SIGNOFF) sim $(RECORDS) sink --schematic --corner tt --at blen=0,6,31 --out build/records/sink
	$(SIGNOFF) sim $(RECORDS) settle_pwl settle_pwl_fine --corner tt --out build/records/solver

clean:
	rm -rf build
