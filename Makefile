CONFIG := signoff/ludpulse.toml
PYTHON ?= python3
TYPICAL := tt_27C_1v80
SIM := build/signoff/ludpulse.sim
PACKAGES := build/python-packages.stamp

.PHONY: all test pytest setup typical start10 block pending layout pictures seq_netlist clean

all:
	signoff validate $(CONFIG)

# TESTS
# Every configuration runs, and the first failure decides the exit status once all have run.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: pytest layout seq_netlist seq_cosim
	status=0; \
	for config in $(CONFIGS); do \
	  signoff validate $$config && signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

pytest: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

# SET-UP
# The Python packages install once a clone, and the layout is drawn.
setup: $(PACKAGES) layout

$(PACKAGES): requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# MAIN JOB AT THE TYPICAL CORNER
typical: setup
	signoff sim $(CONFIG) pulse40 --corner $(TYPICAL)
	$(PYTHON) -m model.plot $(SIM).pulse40/spec/pulse40/$(TYPICAL) 4.0 doc/pulse40_typical.png

# LATEST PULSE
# The product range's latest pulse, Start = 10 and Stop = 12, on the 4.5 GHz code at tt, outside CI.
start10: setup
	signoff sim $(CONFIG) pulse45 --corner $(TYPICAL) --at start=10 --at stop=12 --out build/signoff/start10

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

# SEQUENCER NETLIST
# Kit cell instances are written by pin name and compared in netgen with the Verilog netlist, whose supply
# pins OpenROAD ties from the kit's LEF. netgen exits 0 after a script error, so only the script's own
# verdict line passes. Every kit cell of the netlist must be listed in $(CONFIG) for the benches.
KIT := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SEQ := build/seq
SEQ_PORTS := clk rst_n sleep data pd prebias tx_en ready vdd vss

seq_netlist: seq_synth
	$(PYTHON) flow/write_spice.py $(SEQ)/ludpulse_seq_synth.v $(KIT)/spice/sky130_fd_sc_hd.spice \
	  $(SEQ)/ludpulse_seq.sp --ports "$(SEQ_PORTS)"
	KIT=$(KIT) SEQ=$(SEQ) openroad -no_init -no_splash -exit flow/seq_power.tcl > $(SEQ)/seq_power.log 2>&1 \
	  || { tail -20 $(SEQ)/seq_power.log; exit 1; }
	KIT=$(KIT) SEQ=$(SEQ) netgen -batch source flow/seq_lvs.tcl > $(SEQ)/netgen.out 2>&1; \
	  grep -x "netgen: ludpulse_seq.sp matches the Verilog netlist uniquely" $(SEQ)/netgen.out \
	  || { tail -20 $(SEQ)/netgen.out; exit 1; }
	@missing=$$(awk '/^x/ {print $$NF}' $(SEQ)/ludpulse_seq.sp | sort -u \
	  | while read cell; do grep -qx "name = \"$$cell\"" $(CONFIG) || echo $$cell; done); \
	  test -z "$$missing" || { echo "kit cells missing from $(CONFIG):" $$missing; exit 1; }

clean:
	rm -rf build

# SEQUENCER FLOW
.PHONY: seq_synth seq_flow seq_cosim

FLOW_HOME ?= /opt/orfs/flow
SEQ_ORFS := build/seq/orfs

seq_synth: build/seq/ludpulse_seq_synth.v

build/seq/ludpulse_seq_synth.v: rtl/ludpulse_seq.sv flow/config.mk flow/constraint.sdc
	rm -rf $(SEQ_ORFS)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/$(SEQ_ORFS) NUM_CORES=2 synth
	cp $(SEQ_ORFS)/results/sky130hd/ludpulse_seq/base/1_2_yosys.v $@

seq_flow:
	flow/seq_flow.sh

# The wake and ook benches run the same gate-level netlist in Icarus through d_cosim, on the kit's
# functional cell models.
seq_cosim: build/seq/ludpulse_seq.vvp

build/seq/ludpulse_seq.vvp: build/seq/ludpulse_seq_synth.v benches/seq_cosim.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s seq_cosim -o $@ benches/seq_cosim.v $< \
	  $(KIT)/verilog/primitives.v $(KIT)/verilog/sky130_fd_sc_hd.v
