PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

SCHEMATICS := copier_p copier_n
NETLISTS := $(SCHEMATICS:%=build/xschem/%.spice) build/xschem/comparator.spice build/xschem/folder8.spice build/xschem/comparator_stage.spice
XSCHEM := xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'
CELLS := nmirror_large nmirror_small pmirror device_limits pmirror_wide pmirror_long nmirror_tall scaler nmirror_array \
	draw_a02 draw_a06 draw_a07 draw_a13 draw_c01 draw_c05
GDS := $(CELLS:%=build/gds/%.gds)
LIB := $(wildcard lib/*.tcl)
CONFIGS := $(filter-out %.limits,$(basename $(notdir $(wildcard signoff/*.toml))))

PDK := ihp-sg13g2
export PDK_ROOT PDK

.PHONY: all layouts netlists bench-inputs sizes schematics signoff check-guard test clean
.DELETE_ON_ERROR:

all: layouts netlists signoff

layouts: $(GDS)

netlists: $(NETLISTS)

bench-inputs: build/bench/folder8.nodeset

# Magic leaves its scratch files in the current folder, so every cell runs in its own
build/gds/%.gds: cells/%.tcl cells/common.tcl cells/primitives.tcl sizing/sizes.tcl $(LIB)
	@mkdir -p build/run/$* build/gds
	cd build/run/$* && MAGIC_SCRIPT=$(CURDIR)/cells/$*.tcl GDS_DIR=$(CURDIR)/build/gds \
		$(MAGIC) $(CURDIR)/tools/magic_batch.tcl > magic.log 2>&1 || { cat magic.log; exit 1; }
	@test -s $@

# xschem leaves a default size in the netlist when a tcleval fails, so every netlist is checked against the table
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc sizing/sizes.tcl lib/sizes.tcl tools/netlist_check.py
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o $(CURDIR)/build/xschem $< > build/xschem/$*.out 2>&1 || { cat build/xschem/$*.out; exit 1; }
	@test -s $@
	@python3 tools/netlist_check.py $@ $* || { rm -f $@; exit 1; }

# The comparator's leg follows its fold k, which xschem writes on the .subckt line only for a
# subcircuit below a top level, so the top is netlisted and the comparator is cut out of it
build/xschem/comparator.spice: xschem/comparator.sch xschem/comparator.sym xschem/comparator_top.sch xschem/xschemrc \
		sizing/sizes.tcl lib/sizes.tcl tools/netlist_check.py
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o $(CURDIR)/build/xschem xschem/comparator_top.sch > build/xschem/comparator.out 2>&1 \
		|| { cat build/xschem/comparator.out; exit 1; }
	@sed -n '/^\.subckt comparator /,/^\.ends/p' build/xschem/comparator_top.spice > $@
	@test -s $@
	@python3 tools/netlist_check.py $@ comparator || { rm -f $@; exit 1; }

# folder8 has no symbol yet; the netlist's ports follow the schematic's pins
build/xschem/folder8.spice: xschem/folder8.sch xschem/comparator_stage.sch xschem/comparator_stage.sym xschem/xschemrc \
		sizing/sizes.tcl lib/sizes.tcl tools/netlist_check.py
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o $(CURDIR)/build/xschem $< > build/xschem/folder8.out 2>&1 || { cat build/xschem/folder8.out; exit 1; }
	@test -s $@
	@python3 tools/netlist_check.py $@ folder8 || { rm -f $@; exit 1; }

# The benches of folder8 start their operating point from these node voltages
build/bench/folder8.nodeset: build/xschem/folder8.spice tools/nodesets.tcl
	@mkdir -p build/bench
	tclsh tools/nodesets.tcl $< $@

# Regenerates the sizing table from ngspice operating points, and the copier and comparator
# schematics, whose segment counts follow it; all of them are committed
sizes:
	tclsh sizing/size.tcl
	tclsh schematics/write.tcl
	tclsh xschem/draw_copier.tcl
	tclsh xschem/draw_comparator.tcl
	tclsh xschem/draw_folder8.tcl

# The schematics of the cells of one primitive, written from cells/primitives.tcl and committed
schematics:
	tclsh schematics/write.tcl

signoff: layouts netlists bench-inputs
	@status=0; for config in $(CONFIGS); do \
		signoff run signoff/$$config.toml || status=1; \
	done; exit $$status

check-guard: layouts
	@status=0; for cell in $(CELLS); do \
		$(PYTHON_EXE) tools/guard_check.py build/gds/$$cell.gds || status=1; \
	done; exit $$status

# Every part runs even when an earlier one fails, so that CI shows all of them
test: layouts netlists bench-inputs
	@status=0; \
	bash tests/run || status=1; \
	$(MAKE) --no-print-directory check-guard || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

clean:
	rm -rf build
