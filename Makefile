# kirdarkcancel build, tests and sign-off

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export TMPDIR ?= /tmp

KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
STDCELL_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CONFIG := signoff/kirdarkcancel.toml

CELLS := bias rgc_in mem mem_amp tg_sample tg opamp lshift nonoverlap
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/sequencer.spice

.PHONY: all netlist synth check test signoff sim plots clean

# main job: build, one frame at typical, the frame plot
all: netlist
	signoff sim $(CONFIG) frame --corner tt | tee build/frame_tt.log
	tclsh scripts/plot_frame.tcl build/signoff/kirdarkcancel.sim.frame/spec/frame/tt/frame.dat build/frame_tt.png

netlist: $(NETLISTS)

# xschem needs a writable ~/.xschem; undo in memory keeps parallel runs apart
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/netlist/$*.log; echo "xschem wrote no subcircuit $*"; rm -f $@; exit 1; }

synth: build/synth/sequencer.json

build/synth/sequencer.json: rtl/sequencer.sv scripts/synth.tcl
	@mkdir -p build
	yosys -q -l build/synth.log -c scripts/synth.tcl

build/netlist/sequencer.spice: build/synth/sequencer.json scripts/spice_netlist.tcl
	@mkdir -p build/netlist
	tclsh scripts/spice_netlist.tcl $< $(STDCELL_SPICE) $@

# own tests: measurements, netlist writer, sequencer
check: netlist
	tclsh tests/run_tests.tcl

# the README's test command
test: check signoff

signoff: netlist
	signoff run $(CONFIG)

# one bench at one corner while designing: make sim BENCH=pedestal CORNER=tt
BENCH ?= frame
CORNER ?= tt
sim: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build spec
