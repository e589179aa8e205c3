# RecolBoost build and checks
PYTHON ?= python3
SIGNOFF ?= signoff
MAGIC ?= magic
PDK_ROOT ?= /opt/pdk

include rtl/seq.mk

.PHONY: setup sim plots layout test pytest signoff crossings records ppd-record skew-record clean

# sequencer image for ngspice's d_cosim
setup: seq

# channel benches at the typical corner
sim: seq layout
	$(SIGNOFF) sim signoff/recolboost.toml ramp settle model --corner tt --out build/sim

# datasheet plots in doc/, from the last make test
plots:
	$(PYTHON) -m recolboost.plots build/signoff/recolboost/spec build/layout doc

# drawn blocks, GDS in build/layout/
layout:
	$(MAGIC) -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/build.tcl </dev/null

pytest:
	$(PYTHON) -m pytest -q tests

# signoff on every configuration
# Every configuration runs at once, each into its own log, printed in order. The leaf and column ones
# are light (one tool or ngspice run each) and finish early; the channel's spreads over every core.
BLOCKS := $(filter-out signoff/recolboost.toml signoff/%.limits.toml,$(wildcard signoff/*.toml))
signoff: seq layout
	@mkdir -p build/logs; \
	for cfg in $(BLOCKS) signoff/recolboost.toml; do n=$$(basename $$cfg .toml); \
	  ( $(SIGNOFF) run $$cfg > build/logs/$$n.log 2>&1; echo $$? > build/logs/$$n.rc ) & done; wait; \
	status=0; for cfg in $(BLOCKS) signoff/recolboost.toml; do n=$$(basename $$cfg .toml); \
	  echo "== $(SIGNOFF) run $$cfg"; cat build/logs/$$n.log; \
	  [ "$$(cat build/logs/$$n.rc 2>/dev/null)" = 0 ] || status=1; done; \
	exit $$status

test: pytest signoff

# block benches at the crossings of the ranges, outside CI
CROSSINGS := signoff/crossings/recolboost-crossings.toml
crossings: seq layout
	$(SIGNOFF) sim $(CROSSINGS) ls rstdrv ramp steps --samples 0 --out build/crossings/corners \
	  --corner ss_cold,ff_cold_36,ff_hot_30,fs_hot_30,sf_hot,ff_hot_hirc,ss_hot_lorc
	$(SIGNOFF) sim $(CROSSINGS) ramp --corner fs_cold,sf_cold --out build/crossings/seeds

# sink current against boost length and the solver record, outside CI
RECORDS := signoff/records/recolboost-records.toml
records: seq layout
	$(SIGNOFF) sim $(RECORDS) sink --schematic --corner tt --at blen=0,6,31 --out build/records/sink
	$(SIGNOFF) sim $(RECORDS) settle_pwl settle_pwl_fine --corner tt --out build/records/solver

# settle against TX edge skew (R19), outside CI: settle_ns must move by less than 2 % for +-1 ns
skew-record: seq layout
	$(SIGNOFF) sim $(RECORDS) settle_skew --corner tt,ss_hot --at txshift=-1n,0,1n -j 2 \
	  --out build/records/skew

# two identical channels on the bench photodiode, outside CI
ppd-record: seq layout
	$(SIGNOFF) sim $(RECORDS) ppd_pair --corner tt --out build/records/ppd

clean:
	rm -rf build
