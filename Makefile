# kirdarkcancel build, tests and sign-off

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export TMPDIR ?= /tmp

KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
STDCELL_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG := signoff/kirdarkcancel.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CELLS := bias rgc_in mem mem_amp tg_sample tg opamp lshift break_before_make nonoverlap
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/sequencer.spice

.PHONY: all netlist layout layout-picture antenna flow flow-picture synth check test signoff extracted sim plots clean

# main job: build, one frame at typical, the frame plot
all: netlist
	signoff sim $(CONFIG) frame --corner tt | tee build/frame_tt.log
	tclsh scripts/plot_frame.tcl build/signoff/kirdarkcancel.sim.frame/spec/frame/tt/frame.dat build/frame_tt.png

netlist: $(NETLISTS) layout

# the drawn core and bias, which the configurations simulate extracted
layout: build/layout/core.gds build/layout/bias.gds

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1
	@grep -q '^wrote $@' build/layout/$*.log || { tail -20 build/layout/$*.log; echo "magic wrote no $* layout"; rm -f $@; exit 1; }
	klayout -zz -rd gds=$@ -r layout/extblock.py || { rm -f $@; exit 1; }

# doc/core_layout.png and doc/bias_layout.png, committed
layout-picture: build/layout/core.gds build/layout/bias.gds
	klayout -zz -rd gds=build/layout/core.gds -rd png=doc/core_layout.png -rd size=900x620 -r doc/layout_picture.py
	klayout -zz -rd gds=build/layout/bias.gds -rd png=doc/bias_layout.png -rd size=560x720 -r doc/layout_picture.py

# the kit's antenna rules, which signoff leaves out, on both drawn blocks into build/antenna;
# the deck's own exit status is not used, as the report and the log decide
PYTHON_EXE ?= python3
ANTENNA_DECK := $(KIT)/libs.tech/klayout/tech/drc/run_drc.py
ANTENNA_CELLS := core bias
antenna: $(ANTENNA_CELLS:%=build/layout/%.gds)
	@status=0; \
	for cell in $(ANTENNA_CELLS); do \
		rm -rf build/antenna/$$cell; mkdir -p build/antenna/$$cell; \
		$(PYTHON_EXE) $(ANTENNA_DECK) --path=build/layout/$$cell.gds --topcell=$$cell --antenna_only --mp=1 \
			--run_dir=build/antenna/$$cell > build/antenna/$$cell/deck.log 2>&1; \
		tclsh scripts/antenna.tcl --cell $$cell --report build/antenna/$$cell/$${cell}_$${cell}_antenna.lyrdb \
			--log build/antenna/$$cell/deck.log || status=1; \
	done; \
	exit $$status

# stock OpenROAD flow on the sequencer, into build/flow
FLOW_GDS := build/flow/results/ihp-sg13g2/sequencer/base/6_final.gds

flow:
	tclsh scripts/flow.tcl

$(FLOW_GDS): rtl/sequencer.sv $(wildcard flow/*) scripts/flow.tcl
	tclsh scripts/flow.tcl

# doc/sequencer_routed.png, committed
flow-picture: $(FLOW_GDS)
	klayout -zz -r doc/sequencer_routed.py

# xschem needs a writable ~/.xschem; undo in memory keeps parallel runs apart
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/netlist/$*.log; echo "xschem wrote no subcircuit $*"; rm -f $@; exit 1; }

# nonoverlap's netlist carries the channel it places three times
build/netlist/nonoverlap.spice: xschem/nonoverlap.sym xschem/break_before_make.sch xschem/break_before_make.sym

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
test: check antenna signoff

# every configuration, whole and side by side, since the channel's run sets CI's time and the
# drawn leaves' own runs are short; each log is printed whole once its run ends, and a failing
# run does not stop the others
signoff: netlist
	@mkdir -p build/signoff-logs; status=0; runs=""; \
	for config in $(CONFIGS); do \
		log=build/signoff-logs/$$(basename $$config .toml).log; \
		signoff run $$config > $$log 2>&1 & runs="$$runs $$!:$$config"; \
	done; \
	for run in $$runs; do \
		wait $${run%%:*} || status=1; \
		echo "== signoff run $${run#*:}"; \
		cat build/signoff-logs/$$(basename $${run#*:} .toml).log; \
	done; \
	exit $$status

# pedestal and settling on the schematic core, beside the extracted figures
# of the last signoff run, into doc/extracted.rst
RUN ?= signoff run of revision $(REVISION) on $(TODAY)
extracted: netlist
	signoff sim $(CONFIG) pedestal settle --schematic --out build/schematic
	tclsh scripts/extracted_table.tcl --schematic build/schematic \
		--extracted build/signoff/kirdarkcancel --report build/signoff/core/report.json \
		--run "$(RUN)" --out doc/extracted.rst

# one bench at one corner while designing: make sim BENCH=pedestal CORNER=tt
BENCH ?= frame
CORNER ?= tt
sim: netlist
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build spec

# Records outside CI. JOBS is the cores that signoff sim may use; the final
# runs may take every core (make mismatch JOBS=8).
.PHONY: mismatch crossings
JOBS ?= 3
REVISION = $$(git describe --always --dirty)
TODAY = $$(date -u +%Y-%m-%d)

# pedestal over 100 mismatch samples at each corner, into doc/mismatch.rst
MISMATCH_SAMPLES ?= 100
MISMATCH_CORNERS := tt slow fast
mismatch: netlist
	rm -rf build/mismatch
	@status=0; \
	for corner in $(MISMATCH_CORNERS); do \
		signoff sim $(CONFIG) pedestal --corner $$corner --samples $(MISMATCH_SAMPLES) -j $(JOBS) --out build/mismatch/$$corner || status=1; \
	done; \
	tclsh scripts/mismatch_table.tcl --samples $(MISMATCH_SAMPLES) --aim 100 --date "$(TODAY)" --revision "$(REVISION)" \
		--command "signoff sim $(CONFIG) pedestal --corner C --samples $(MISMATCH_SAMPLES) -j $(JOBS) --out build/mismatch/C, for C in $(MISMATCH_CORNERS)" \
		--out doc/mismatch.rst $(foreach corner,$(MISMATCH_CORNERS),$(corner)=build/mismatch/$(corner)) || status=1; \
	exit $$status

# each block's shortest bench once at every corner crossing, the pedestal
# with 5 samples, into doc/crossings.rst
CROSSINGS := ss_hot ff_cold ff_hot_low ss_bcs ff_wcs sf fs
CROSSING_BENCHES := startup stab_in inmove stab_mem stab_sample stab_tia settle phases
crossings: netlist
	signoff validate crossings/crossings.toml
	rm -rf build/crossings
	@status=0; \
	for crossing in $(CROSSINGS); do \
		signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $$crossing -j $(JOBS) --out build/crossings/$$crossing/blocks || status=1; \
		signoff sim crossings/crossings.toml pedestal --corner $$crossing --samples 5 -j $(JOBS) --out build/crossings/$$crossing/pedestal || status=1; \
	done; \
	tclsh scripts/crossings_table.tcl --config crossings/crossings.toml --runs build/crossings \
		--benches "$(CROSSING_BENCHES) pedestal" --crossings "$(CROSSINGS)" --date "$(TODAY)" --revision "$(REVISION)" \
		--command "signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner X -j $(JOBS) --out build/crossings/X/blocks, and pedestal --samples 5 into build/crossings/X/pedestal, for X in $(CROSSINGS)" \
		--out doc/crossings.rst || status=1; \
	exit $$status

# Datasheet tables and plots from the last signoff runs of the three configurations,
# into doc/datasheet_tables.rst and doc/*.png
.PHONY: datasheet datasheet-plots pedestal-sweep
MODELS_RUN := build/signoff/kirdarkcancel
CORE_RUN := build/signoff/core
BIAS_RUN := build/signoff/bias
datasheet: datasheet-plots
	tclsh scripts/datasheet_tables.tcl --models $(MODELS_RUN) --core $(CORE_RUN) --bias $(BIAS_RUN) \
		--run "$(RUN)" --out doc/datasheet_tables.rst

datasheet-plots:
	tclsh scripts/plot_timing.tcl $(MODELS_RUN)/spec/frame/tt/frame.dat doc/frame_timing.png
	tclsh scripts/plot_frame.tcl $(MODELS_RUN)/spec/frame/tt/frame.dat doc/datasheet_frame.png
	tclsh scripts/plot_settle.tcl $(MODELS_RUN) doc/settle_corners.png
	tclsh scripts/plot_transimpedance.tcl $(MODELS_RUN) doc/transimpedance.png

# pedestal against dark current on nominal devices, into doc/pedestal_sweep.rst
# and doc/pedestal_sweep.png
comma := ,
SWEEP_CORNERS := tt slow fast
SWEEP_DARKS := 0 2 4 6 8 10
SWEEP_COMMAND = signoff sim sweeps/pedestal_sweep.toml pedestal_dark --corner $(subst $() ,$(comma),$(SWEEP_CORNERS)) \
	--at dark=$(subst $() ,$(comma),$(SWEEP_DARKS)) -j $(JOBS) --out build/pedestal_sweep
pedestal-sweep: netlist
	signoff validate sweeps/pedestal_sweep.toml
	rm -rf build/pedestal_sweep
	@status=0; \
	$(SWEEP_COMMAND) || status=1; \
	tclsh scripts/pedestal_sweep_table.tcl --runs build/pedestal_sweep --corners "$(SWEEP_CORNERS)" \
		--darks "$(SWEEP_DARKS)" --date "$(TODAY)" --revision "$(REVISION)" \
		--command "$(strip $(SWEEP_COMMAND))" \
		--out doc/pedestal_sweep.rst || status=1; \
	tclsh scripts/plot_pedestal_sweep.tcl build/pedestal_sweep doc/pedestal_sweep.png || status=1; \
	exit $$status
