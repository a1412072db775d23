# jerboa-phasor build

PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/phasor.toml

LEAVES := hybrid refl_load vga dacs wilkinson
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
SIM := build/signoff/phasor.sim
ALL_STATES := 0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15

.PHONY: all setup netlists states tables test pytest signoff compare pending block \
        p1db-all-states ripple-all-states kick switch-carrier crossings clean

all: netlists

# Install the Python packages that the model, search and post scripts import
setup: build/.setup
build/.setup: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	@touch $@

# Netlist each leaf schematic as a subcircuit
netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
	  -o $(CURDIR)/$(@D) -N $*.spice $<
	@sed -i '/^\.end$$/d' $@
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ has no .subckt $*"; rm -f $@; exit 1; }

# The drawn core's views that every channel simulation reads
CORE_VIEWS = layout build/merged/vga.spice

# Compile phase_ctrl in its co-simulation wrapper for the stepping bench
IVERILOG ?= iverilog
STEPPING_VVP := build/stepping/phase_ctrl_cosim.vvp
$(STEPPING_VVP): benches/phase_ctrl_cosim.sv rtl/phase_ctrl.sv rtl/phase_table.svh
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -I rtl -s phase_ctrl_cosim -o $@ benches/phase_ctrl_cosim.sv rtl/phase_ctrl.sv
signoff states: $(STEPPING_VVP)

# Run the 16 states of each direction at typical, print the figures and a table of every state
# The table is printed even where a row is unmet, and the target then fails after it.
STATES_RUN := $(SIM).states/spec/states/tt
states: setup netlists $(CORE_VIEWS)
	@echo "== phase tables (tables/phase_table.ngs)"
	@grep -v '^\*' tables/phase_table.ngs
	@rm -f $(STATES_RUN)/states.dat
	@echo "== states bench at tt"
	@status=0; \
	$(SIGNOFF) sim $(CONFIG) states --corner tt || status=1; \
	echo "== every state at tt"; \
	$(PYTHON) -m phasor.states_table $(STATES_RUN) || status=1; \
	exit $$status

# Search the typical phase tables on the whole channel
tables: setup netlists $(CORE_VIEWS)
	-$(SIGNOFF) sim $(CONFIG) search --corner tt
	cp $(SIM).search/spec/search/tt/phase_table.ngs tables/phase_table.ngs
	@echo "tables/phase_table.ngs rewritten"
	$(PYTHON) -m phasor.tables tables/phase_table.ngs rtl/phase_table.svh

# Unit tests, then the whole sign-off of the drawn core and of the channel, then the open items
test: pytest signoff compare pending

pytest: setup
	$(PYTHON) -m pytest -q tests

# Every configuration runs whole even where an earlier one fails
signoff: setup netlists $(CORE_VIEWS)
	@status=0; \
	$(SIGNOFF) run signoff/core.toml || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	exit $$status

# Model's max-gain sidebands against the ripple bench's, from the channel's sign-off run
compare:
	@echo "== model against ripple bench sidebands"
	$(PYTHON) -m phasor.compare build/signoff/phasor

pending:
	@echo "== signoff/pending (open items)"
	@cat signoff/pending

# Run one block bench outside signoff: make block BENCH=benches/blocks/vga_stage.sp CORNER=tt
# VIEW=extracted takes vga from its merged extraction
CORNER ?= tt
VIEW ?= schematic
BLOCK_NEEDS := $(patsubst cells/%.sch,build/netlist/%.spice,$(wildcard cells/*.sch))
ifeq ($(VIEW),extracted)
BLOCK_NEEDS += build/merged/vga.spice
endif
block: $(BLOCK_NEEDS)
	tools/block_bench.sh $(BENCH) $(CORNER) $(VIEW)

# P1dB of all 16 TX states at the slow corners, recorded in doc/records
p1db-all-states: setup netlists $(CORE_VIEWS)
	@mkdir -p doc/records
	for corner in ss_cold ss_hot; do \
	  $(SIGNOFF) sim $(CONFIG) p1db --corner $$corner --at p1db_state=$(ALL_STATES) \
	    | tee build/p1db_all_states_$$corner.log; \
	done
	{ echo "P1dB of every TX state at the slow corners, from 'make p1db-all-states' on the channel"; \
	  echo "as configured in signoff/phasor.toml, with the extracted core."; \
	  echo "Where tx_p1db_compressed is 0 the state did not compress by 1 dB up to the top step,"; \
	  echo "so tx_ip1db_dbm is that step's input power, a lower bound."; \
	  grep -h "^p1db " build/p1db_all_states_ss_cold.log build/p1db_all_states_ss_hot.log; } \
	  > doc/records/p1db_all_states.txt

# Ripple sidebands of every table state of both directions at ss_cold and ff_cold
ripple-all-states: setup netlists $(CORE_VIEWS)
	@mkdir -p doc/records build
	for corner in ss_cold ff_cold; do \
	  $(SIGNOFF) sim $(CONFIG) ripple --corner $$corner --at ripple_state=$(ALL_STATES) \
	    | tee build/ripple_all_states_$$corner.log; \
	done
	{ echo "Ripple sidebands of every table state, from 'make ripple-all-states' on the channel as configured"; \
	  echo "in signoff/phasor.toml. Each line runs TX state k and RX state k; the limit is -40 dBc."; \
	  grep -h "^ripple " build/ripple_all_states_ss_cold.log build/ripple_all_states_ff_cold.log; \
	  echo "States above -40 dBc:"; \
	  grep -h "^ripple " build/ripple_all_states_ss_cold.log build/ripple_all_states_ff_cold.log \
	    | tr ',' '\n' | awk -F'[ =]+' '/^ripple /{where=$$2" state "$$4} /_sideband_dbc/{if ($$(NF) > -40) print "  " where " " $$(NF-1) " " $$(NF)}'; \
	  echo "(end of list)"; } > doc/records/ripple_all_states.txt

# Supply step and PIVA sign kick behind the stated supply network at every corner, recorded in doc/records
# The record takes each run's post log whole, so it holds every figure the bench prints.
KICK_CORNERS := tt ss_cold ss_hot ff_cold
kick: setup netlists $(CORE_VIEWS)
	@mkdir -p doc/records build
	@status=0; commit=$$(git describe --always --dirty); \
	for corner in $(KICK_CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) kick --corner $$corner --samples 0 -j 2 --out build/signoff/kick_$$corner \
	    > build/kick_$$corner.log 2>&1 || status=1; \
	  cat build/kick_$$corner.log; \
	done; \
	{ echo "Ringing of the biased channel behind the stated supply network (1 nH in series with 0.5 ohm),"; \
	  echo "from 'make kick' on commit $$commit with the extracted vga and dacs."; \
	  echo "Each direction's max-gain state is kicked from its bias point by a 30 mV step of the supply"; \
	  echo "source and by the I branch's PIVA sign, 100 ps edges. A ratio is the RMS 11 to 17 ns after"; \
	  echo "the kick over that 1 to 7 ns after it, each about its own window's least-squares line, and"; \
	  echo "ringing_ratio is the worst over the nodes whose early RMS is at least 10 uV (limit 0.1)."; \
	  for corner in $(KICK_CORNERS); do \
	    echo; echo "== kick at $$corner"; \
	    cat build/signoff/kick_$$corner/spec/kick/$$corner/kick.dat || echo "error: no kick.dat at $$corner"; \
	    cat build/signoff/kick_$$corner/spec/kick/$$corner/post.log || echo "error: no post log at $$corner"; \
	  done; } > doc/records/kick.txt; \
	for corner in $(KICK_CORNERS); do \
	  test -s build/signoff/kick_$$corner/spec/kick/$$corner/post.log || status=1; \
	done; \
	exit $$status

# Direction change with the carrier on, at tt and ss_hot, recorded in doc/records
# Each corner runs its two directions side by side, since one takes about 45 minutes.
switch-carrier: setup netlists $(CORE_VIEWS)
	@mkdir -p doc/records build
	for corner in tt ss_hot; do \
	  $(SIGNOFF) sim $(CONFIG) switch_carrier --corner $$corner --at switch_transmit=1,0 -j 2 \
	    --out build/signoff/switch_carrier_$$corner > build/switch_carrier_$$corner.log 2>&1 & \
	done; wait
	cat build/switch_carrier_tt.log build/switch_carrier_ss_hot.log
	{ echo "Gain and phase settling after a direction change with the carrier at the new input, from"; \
	  echo "'make switch-carrier' on the channel as configured in signoff/phasor.toml, with the extracted"; \
	  echo "core. Every control pin steps from the old direction's max-gain entry to the new one's;"; \
	  echo "settled is within 0.2 dB and 2 deg. switch_transmit=1 turns to TX and 0 to RX."; \
	  grep -h "^switch_carrier " build/switch_carrier_tt.log build/switch_carrier_ss_hot.log | tr "," "\n"; } \
	  > doc/records/switch_carrier.txt

# Each block's bench at the crossings of process, supply, temperature and passives
CROSSINGS := ss_cold_high ff_hot_low ff_wcs ss_bcs
BLOCK_BENCHES := hybrid piva wilkinson vga_stage dacs
crossings: $(NETLISTS)
	@mkdir -p doc/records build
	for corner in $(CROSSINGS); do \
	  for bench in $(BLOCK_BENCHES); do \
	    tools/block_bench.sh benches/blocks/$$bench.sp $$corner > build/crossing_$${bench}_$$corner.log 2>&1 \
	      || { echo "error: $$bench failed at $$corner"; exit 1; }; \
	  done; \
	done
	{ echo "Block benches at the crossings, from 'make crossings' on the schematic. ss_cold_high is ss at"; \
	  echo "-40 C and 1.32 V, ff_hot_low ff at 105 C and 1.08 V, ff_wcs ff transistors with wcs passives and"; \
	  echo "ss_bcs ss transistors with bcs passives (both at the supply and temperature of their process's corner)."; \
	  for corner in $(CROSSINGS); do for bench in $(BLOCK_BENCHES); do \
	    echo "== $$bench at $$corner"; \
	    grep -E "^[a-z0-9_]+ *= " build/crossing_$${bench}_$$corner.log; \
	  done; done; } > doc/records/crossings.txt

clean:
	rm -rf build

# Draw the core cells in batch Magic, then add what Magic leaves out of the GDS
# Magic crashes at start-up when HOME is unset, so the recipe gives it the build folder then.
MAGIC ?= magic
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := dacs vga
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/layout/%.gds)

.PHONY: layout layout-png

layout: $(LAYOUT_GDS)

build/layout/%.gds: layout/core.tcl layout/fixup.py
	@mkdir -p $(@D)
	@rm -f $@
	HOME="$${HOME:-$(CURDIR)/$(@D)}" LAYOUT_CELLS=$* LAYOUT_DIR=$(@D) \
	  $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
	  layout/core.tcl < /dev/null > $(@D)/$*.log 2>&1 || { tail -20 $(@D)/$*.log; exit 1; }
	@test -s $@ || { tail -20 $(@D)/$*.log; echo "error: Magic wrote no $@"; exit 1; }
	$(PYTHON_EXE) layout/fixup.py $@

# Picture of each drawn cell, committed under doc
layout-png: $(LAYOUT_CELLS:%=doc/layout_%.png)

doc/layout_%.png: build/layout/%.gds layout/picture.py
	PDK_ROOT=$(PDK_ROOT) $(PYTHON_EXE) layout/picture.py $< $@

# Extract vga with signoff, then merge its fingers back into the schematic's devices
# Magic extracts each finger as its own device, and the RF model then counts one
# device's fixed gate resistance per finger, so the merged netlist is the one simulated.
build/merged/vga.spice: build/layout/vga.gds build/netlist/vga.spice layout/merge_fingers.py
	$(SIGNOFF) extract signoff/core.toml vga -D vga_netlist=
	@mkdir -p $(@D)
	$(PYTHON) layout/merge_fingers.py build/extracted/vga.spice build/netlist/vga.spice $@

# Control logic: phase_ctrl's Icarus bench, and the stock OpenROAD flow into build/flow
.PHONY: logic flow

logic:
	$(PYTHON) -m phasor.logic --work build/logic

flow:
	$(PYTHON) flow/run.py --work build/flow

# Datasheet curves from the last 'make test', committed under doc
SPEC := build/signoff/phasor/spec
.PHONY: datasheet-plots
datasheet-plots:
	$(PYTHON) tools/plot_states.py $(SPEC)/states doc/states.png
	$(PYTHON) tools/plot_model.py $(SPEC)/model doc/model_band.png doc/model_sidebands.png
