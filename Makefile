# SAGREL link
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/sagrel.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all deps netlists link test tcltest signoff clean crossings
.PHONY: prbs7 save1010 offset startup loop prbs7_400 rx

all: netlists

# Debian packages, as CI installs them
deps:
	@sh .ci/install

# netlist xschem leaves
netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch | build/netlist
	@mkdir -p $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -n -s -q -x -o build/netlist $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

build/netlist:
	mkdir -p $@

# one bench at one corner
prbs7 save1010 offset startup loop prbs7_400 rx: netlists
	signoff sim $(CONFIG) $@ --corner $(CORNER)

link: deps netlists
	signoff sim $(CONFIG) prbs7 --corner typical --samples 0

tcltest:
	tclsh tests/all.tcl

# each block's shortest bench once at the crossings, outside CI
CROSSINGS := cold,ff_low_hot,fast,ss_high_hot,ss_bcs,ff_wcs
CROSSING_BENCHES := rx loop save1010 startup prbs7
JOBS ?= 4

crossings: netlists
	@mkdir -p build/crossings
	@status=0; \
	for bench in $(CROSSING_BENCHES); do \
		echo "crossings: $$bench at $(CROSSINGS)"; \
		signoff sim crossings/sagrel-crossings.toml $$bench --corner $(CROSSINGS) \
			--out build/crossings/$$bench -j $(JOBS) > build/crossings/$$bench.out 2>&1 || status=1; \
		tail -n 1 build/crossings/$$bench.out; \
	done; \
	tclsh scripts/crossings_table.tcl $(CROSSINGS) $(CROSSING_BENCHES:%=build/crossings/%) \
		> build/crossings/table.rst || status=1; \
	cat build/crossings/table.rst; \
	exit $$status

# run the tcltests and every sign-off configuration, then fail on either
test: deps netlists
	@status=0; \
	tclsh tests/all.tcl || status=1; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	exit $$status

clean:
	rm -rf build
