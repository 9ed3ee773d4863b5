# SAGREL link
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/sagrel.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists link test tcltest signoff clean
.PHONY: prbs7 save1010 offset startup loop prbs7_400 rx

all: netlists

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

link: netlists
	signoff sim $(CONFIG) prbs7 --corner typical

tcltest:
	tclsh tests/all.tcl

# run the tcltests and every sign-off configuration, then fail on either
test: netlists
	@status=0; \
	tclsh tests/all.tcl || status=1; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	exit $$status

clean:
	rm -rf build
