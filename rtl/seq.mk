# Row sequencer for ngspice's d_cosim (Icarus, simulation="ivlng").
# Included by the top Makefile (include rtl/seq.mk); paths are relative to the repository root.
# rcb_seq must be the only top-level module of the .vvp: the ivlng shim maps the ports of the
# top module it finds, in declaration order.

SEQ_SRC  := rtl/rcb_seq.sv
SEQ_VVP  := build/seq/rcb_seq.vvp
IVERILOG ?= iverilog

# Leave the including Makefile's default goal as it was.
seq_saved_goal := $(.DEFAULT_GOAL)

.PHONY: seq
seq: $(SEQ_VVP)

$(SEQ_VVP): $(SEQ_SRC) rtl/seq.mk
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s rcb_seq -o $@ $(SEQ_SRC)

.DEFAULT_GOAL := $(seq_saved_goal)
