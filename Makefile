CONFIG := signoff/ludpulse.toml
PYTHON ?= python3
TYPICAL := tt_27C_1v80
SIM := build/signoff/ludpulse.sim

.PHONY: all test pytest typical block pending layout pictures clean

all:
	signoff validate $(CONFIG)

# TESTS
# Every configuration runs, and the first failure decides the exit status once all have run.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: pytest layout
	status=0; \
	for config in $(CONFIGS); do \
	  signoff validate $$config && signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# MAIN JOB AT THE TYPICAL CORNER
typical:
	signoff sim $(CONFIG) pulse40 --corner $(TYPICAL)
	$(PYTHON) -m model.plot $(SIM).pulse40/spec/pulse40/$(TYPICAL) 4.0 doc/pulse40_typical.png

# BLOCK BENCHES
BENCH ?= ring_osc
CORNER ?= $(TYPICAL)

block:
	signoff sim benches/blocks.toml $(BENCH) --corner $(CORNER)

# LAYOUT
PYTHON_EXE ?= /opt/eda/bin/python

layout:
	$(PYTHON_EXE) layout/core.py build/gds

pictures: layout
	$(PYTHON) layout/picture.py build/gds/ring.gds doc/ring.png
	$(PYTHON) layout/picture.py build/gds/counter_stage.gds doc/counter_stage.png
	$(PYTHON) layout/picture.py build/gds/sum_block.gds doc/sum_block.png

clean:
	rm -rf build

# SEQUENCER FLOW
.PHONY: seq_synth seq_flow

FLOW_HOME ?= /opt/orfs/flow
SEQ_ORFS := build/seq/orfs

seq_synth: build/seq/ludpulse_seq_synth.v

build/seq/ludpulse_seq_synth.v: rtl/ludpulse_seq.sv flow/config.mk flow/constraint.sdc
	rm -rf $(SEQ_ORFS)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(SEQ_ORFS) NUM_CORES=2 synth
	cp $(SEQ_ORFS)/results/sky130hd/ludpulse_seq/base/1_2_yosys.v $@

seq_flow:
	flow/seq_flow.sh
