# Twindle views, rebuilt into build/

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must name the folder that holds sky130A)
endif

MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)

# Cell lists from cells.tcl
CELLS      := $(shell tclsh tcl/cells.tcl names)
CELLS_READ := $(.SHELLSTATUS)
BENCHED    := $(shell tclsh tcl/cells.tcl names logic schmitt tie flop)
ifneq ($(CELLS_READ) $(.SHELLSTATUS),0 0)
$(error tclsh tcl/cells.tcl names failed, so make has no cell list)
endif
ifeq ($(strip $(CELLS)),)
$(error tclsh tcl/cells.tcl names printed no cell)
endif
ifeq ($(strip $(BENCHED)),)
$(error tclsh tcl/cells.tcl names logic schmitt tie flop printed no cell)
endif

PRIMITIVES := twindle_pr__nfet_ref twindle_pr__nfet_4f twindle_pr__pfet_4f twindle_pr__pfethvt_4f
PACKAGE    := $(wildcard tcl/twindle/*.tcl) tcl/draw/cell.tcl

GDS        := $(CELLS:%=build/gds/%.gds) $(PRIMITIVES:%=build/gds/%.gds)
LEF        := $(CELLS:%=build/lef/%.lef)
NETLISTS   := $(CELLS:%=build/xschem/%.spice) $(PRIMITIVES:%=build/xschem/%.spice)
EXTRACTED  := $(PRIMITIVES:%=build/primitives/extracted/%.spice)
SCHEMATICS := $(BENCHED:%=build/bench/%_sch.spice)

.PHONY: all views netlists primitives benches block library characterise install-views test clean benchmark
.DELETE_ON_ERROR:

all: views netlists primitives benches block library characterise

views: $(GDS) $(LEF)

netlists: $(NETLISTS)

# Layout views (.mag, GDS, LEF)
build/gds/%.gds: layout/%.tcl $(PACKAGE)
	@mkdir -p build/log
	CELL=$* OUT=build $(MAGIC) tcl/draw/cell.tcl > build/log/$*.magic.log 2>&1 || \
		{ cat build/log/$*.magic.log; exit 1; }
	@test -s $@

$(PRIMITIVES:%=build/gds/%.gds): layout/fingered.tcl
build/gds/twindle__schmittinv_1.gds build/gds/twindle__schmittbuf_1.gds: layout/schmitt.tcl

build/lef/%.lef: build/gds/%.gds
	@test -s $@
	@touch $@

# xschem needs a writable ~/.xschem of its own, so we make one.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/log
	mkdir -p $${HOME:-build}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set undo_type memory; set top_subckt 1; set lvs_netlist 1' \
		-o build/xschem -N $*.spice $< > build/log/$*.xschem.log 2>&1 || \
		{ cat build/log/$*.xschem.log; exit 1; }
	@grep -q "^\.subckt $* " $@ || { echo "xschem wrote no subcircuit $* into $@"; exit 1; }

# Primitive extraction and I-V report
primitives: build/primitives/primitives.csv

build/primitives/extracted/%.spice: build/gds/%.gds tcl/draw/extract.tcl
	CELL=$* OUT=build/primitives/extracted $(MAGIC) tcl/draw/extract.tcl > build/log/$*.extract.log 2>&1 || \
		{ cat build/log/$*.extract.log; exit 1; }
	@grep -q "^\.subckt $* " $@ || { echo "ext2spice wrote no subcircuit $* into $@"; exit 1; }

build/primitives/primitives.csv: $(EXTRACTED) tcl/characterise/primitives.tcl tcl/characterise/iv.tcl
	tclsh tcl/characterise/primitives.tcl build/primitives

# Benches simulate each schematic beside its extraction under a name of its
# own (CELL_sch), because signoff replaces any subcircuit named like a
# configured cell. These netlists keep xschem's junction areas, which the LVS
# netlists leave out.
KIT_CELLS  := inv_1 buf_1 nand2_1 nor2_1
KIT_NETS   := $(KIT_CELLS:%=build/extracted/sky130_fd_sc_hd__%.spice)

benches: $(SCHEMATICS) build/bench/min_supply.sp build/bench/min_supply_adj.sp build/bench/min_supply_dff.sp \
	build/bench/min_supply_dff_sch.sp build/bench/min_supply_dff_kit.sp \
	build/bench/hysteresis.sp build/bench/hysteresis_corners.sp build/bench/kit_compare.sp $(KIT_NETS)

build/bench/%_sch.spice: xschem/%.sch
	@mkdir -p build/bench build/log
	mkdir -p $${HOME:-build}/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
		-o build/bench -N $*_full.spice $< > build/log/$*.bench.log 2>&1 || \
		{ cat build/log/$*.bench.log; exit 1; }
	sed -e 's/^\*\*\.subckt $* /.subckt $*_sch /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
		build/bench/$*_full.spice > $@
	@grep -q "^\.subckt $*_sch " $@ || { echo "no subcircuit $*_sch in $@"; exit 1; }

build/bench/min_supply.sp: benches/min_supply.tcl benches/chain.tcl tcl/cells.tcl
	@mkdir -p build/bench
	tclsh benches/min_supply.tcl > $@

build/bench/min_supply_adj.sp: benches/min_supply.tcl benches/chain.tcl tcl/cells.tcl
	@mkdir -p build/bench
	tclsh benches/min_supply.tcl -adjustable > $@

build/bench/min_supply_dff.sp: benches/min_supply_dff.tcl benches/chain.tcl tcl/cells.tcl
	@mkdir -p build/bench
	tclsh benches/min_supply_dff.tcl > $@

build/bench/min_supply_dff_sch.sp: benches/min_supply_dff.tcl benches/chain.tcl tcl/cells.tcl
	@mkdir -p build/bench
	tclsh benches/min_supply_dff.tcl -view schematic > $@

# The kit's dfxtp_1 in the same register, which no row reads
build/bench/min_supply_dff_kit.sp: benches/min_supply_dff.tcl benches/chain.tcl tcl/cells.tcl
	@mkdir -p build/bench
	tclsh benches/min_supply_dff.tcl -view kit > $@

build/bench/hysteresis.sp: benches/hysteresis.tcl benches/chain.tcl tcl/cells.tcl
	@mkdir -p build/bench
	tclsh benches/hysteresis.tcl > $@

build/bench/hysteresis_corners.sp: benches/hysteresis.tcl benches/chain.tcl tcl/cells.tcl
	@mkdir -p build/bench
	tclsh benches/hysteresis.tcl -corners > $@

build/bench/kit_compare.sp: benches/kit_compare.tcl benches/chain.tcl tcl/cells.tcl
	@mkdir -p build/bench
	tclsh benches/kit_compare.tcl > $@

# Kit cells, extracted by signoff
build/extracted/sky130_fd_sc_hd__%.spice:
	signoff extract signoff/twindle.toml sky130_fd_sc_hd__$* > /dev/null
	@test -s $@

# Routed block
BLOCK := build/block

block: $(BLOCK)/6_final.gds

$(BLOCK)/twindle_block.v: block/netlist.tcl tcl/cells.tcl signoff/twindle.toml
	tclsh block/netlist.tcl

$(BLOCK)/6_final.odb: block/flow.tcl block/taps.tcl block/grid.tcl $(BLOCK)/twindle_block.v lef/twindle_6t.lef $(LEF)
	openroad -exit -no_init block/flow.tcl > $(BLOCK)/flow.log 2>&1 < /dev/null || \
		{ tail -40 $(BLOCK)/flow.log; exit 1; }
	@test -s $(BLOCK)/6_final.def

$(BLOCK)/6_final.gds: block/gds.tcl $(BLOCK)/6_final.odb $(CELLS:%=build/gds/%.gds)
	$(MAGIC) block/gds.tcl > $(BLOCK)/gds.log 2>&1 < /dev/null || \
		{ tail -40 $(BLOCK)/gds.log; exit 1; }
	@test -s $@

# Routing benchmark, ours against the kit's cells (not part of all)
benchmark: build/benchmark/routing.md

build/benchmark/%/flow.log: block/benchmark.tcl block/taps.tcl block/grid.tcl tcl/cells.tcl \
		$(BLOCK)/twindle_block.v lef/twindle_6t.lef $(LEF)
	@mkdir -p $(@D)
	LIBRARY=$* openroad -exit -no_init block/benchmark.tcl > $@.partial 2>&1 < /dev/null || \
		{ tail -40 $@.partial; exit 1; }
	mv $@.partial $@

build/benchmark/routing.md: block/benchmark_report.tcl build/benchmark/ours/flow.log build/benchmark/kit/flow.log
	tclsh block/benchmark_report.tcl build/benchmark

# Library views
LIBRARY := build/library
VIEWS   := tcl/views/library.tcl tcl/cells.tcl

library: $(LIBRARY)/twindle.lef $(LIBRARY)/twindle.spice $(LIBRARY)/twindle.gds $(LIBRARY)/twindle_blackbox.v \
	$(CELLS:%=$(LIBRARY)/xschem/%.sym)

$(LIBRARY)/twindle.lef: $(VIEWS) lef/twindle_6t.lef $(LEF)
	tclsh tcl/views/library.tcl lef $@

$(LIBRARY)/twindle.spice: $(VIEWS) $(CELLS:%=build/xschem/%.spice)
	tclsh tcl/views/library.tcl spice $@

$(LIBRARY)/twindle_blackbox.v: $(VIEWS)
	tclsh tcl/views/library.tcl blackbox $@

$(LIBRARY)/twindle.gds: tcl/views/gds.tcl tcl/cells.tcl $(CELLS:%=build/gds/%.gds)
	@mkdir -p $(LIBRARY) build/log
	OUT=$@ $(MAGIC) tcl/views/gds.tcl > build/log/library.gds.log 2>&1 < /dev/null || \
		{ cat build/log/library.gds.log; exit 1; }
	@test -s $@

$(LIBRARY)/xschem/%.sym: tcl/views/symbol.tcl tcl/cells.tcl
	tclsh tcl/views/symbol.tcl $(LIBRARY)/xschem $*

# Liberty and Verilog characterisation
CHARACTERISER := $(filter-out tcl/characterise/primitives.tcl tcl/characterise/iv.tcl,$(wildcard tcl/characterise/*.tcl))

characterise: build/characterise/done

build/characterise/done: $(CHARACTERISER) tcl/cells.tcl $(CELLS:%=build/gds/%.gds) $(LEF) $(CELLS:%=build/xschem/%.spice) signoff/twindle.toml signoff/twindle.limits.toml
	tclsh tcl/characterise/run.tcl
	@touch $@

# install-views copies the characterised views over the committed ones, which
# [[rebuilt]] compares with these.
install-views: build/characterise/done
	cp build/characterise/lib/twindle__*.lib lib/
	cp build/characterise/verilog/twindle__*.v verilog/

test: all
	tclsh tests/run.tcl

clean:
	rm -rf build
