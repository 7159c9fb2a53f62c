NPROC := $(shell nproc)

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CELLS := ifk_ll__dlrtp_1 ifk_ll__dlrtn_1 ifk_ll__dlclkn_1 ifk_ll__dlclkrp_1

CMAKE_BUILD := build/cmake
CELLGEN := $(CMAKE_BUILD)/cellgen/cellgen
CELLCHAR := $(CMAKE_BUILD)/cellchar/cellchar
TECH_FILES := $(wildcard cellgen/tech/*.tech)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIGNOFF_CONFIG := signoff/ifk_ll.toml
LIMITS := signoff/ifk_ll.limits.toml
CORNERS := tt_025C_1v80 ss_100C_1v60

MAGS := $(CELLS:%=build/mag/%.mag)
NETS := $(CELLS:%=build/mag/%.nets)
GDSS := $(CELLS:%=build/gds/%.gds)
LEFS := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/lib/ifk_ll__%.lib)
VERILOG := build/verilog/ifk_ll.v

# kit cells characterised by the same method, for the comparison tables of doc/cells.rst
KIT_CELLS := sky130_fd_sc_hd__dlclkp_1 sky130_fd_sc_hd__sdlclkp_1
KIT_LEF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
COMPARE := build/compare
KIT_EXTRACTED := $(KIT_CELLS:%=build/extracted/%.spice)
KIT_LIBS := $(CORNERS:%=$(COMPARE)/kit__%.lib)

# the leakage study: every cell beside the kit cells of the Cells table, on three netlists each
PEXCHECK := $(CMAKE_BUILD)/cellchar/pexcheck
PEX := build/pex
KIT_MAG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
STUDY_KIT_CELLS := sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__dlrtp_1 sky130_fd_sc_hd__dlxtn_1 sky130_fd_sc_hd__dlrtn_1 \
	sky130_fd_sc_hd__dlclkp_1 sky130_fd_sc_hd__sdlclkp_1
STUDY_CELLS := $(CELLS) $(STUDY_KIT_CELLS)
STUDY_NETLISTS := $(foreach cell,$(STUDY_CELLS),$(PEX)/$(cell).merged.spice $(PEX)/$(cell).off.spice \
	build/extracted/$(cell).spice)
STUDY_DESCRIPTIONS := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).char) \
	$(foreach cell,$(STUDY_KIT_CELLS),benches/kit/$(cell)/$(cell).char)
LEAKAGE := doc/leakage
PEX_ONE := ifk_ll__dlrtp_1

FLOW_HOME ?= /opt/orfs/flow
BLOCK := ifk_ll_regbank
BLOCK_RUN := build/block
BLOCK_RESULTS := $(BLOCK_RUN)/results/sky130hd/$(BLOCK)/base
BLOCK_GDS := $(BLOCK_RESULTS)/6_final.gds
BLOCK_REPORT := $(BLOCK_RUN)/route_report.txt
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# cells/CELL/CELL.spice needs the stem twice in one prerequisite
.SECONDEXPANSION:

# stage NAME, COMMAND: runs the command and prints its wall time, keeping its status
stage = start=$$(date +%s); $(2); status=$$?; \
	echo "stage $(1): $$(($$(date +%s) - start)) s"; [ $$status -eq 0 ]

.PHONY: all tools unit cells extract lib compare leakage leakage-picture pex-one block block-picture test-block test-views test-models test-steps signoff check lef-update lib-update clean FORCE

all: tools cells lib block

# tools
$(CMAKE_BUILD)/Makefile:
	cmake -S . -B $(CMAKE_BUILD) -DCMAKE_BUILD_TYPE=Release

# cmake decides what to rebuild, so make only sees the binary's new time stamp
$(CELLGEN): $(CMAKE_BUILD)/Makefile FORCE
	cmake --build $(CMAKE_BUILD) -j$(NPROC)

$(CELLCHAR) $(PEXCHECK): $(CELLGEN)

tools: $(CELLGEN)

unit: tools
	ctest --test-dir $(CMAKE_BUILD) --output-on-failure -j$(NPROC)

# cells
cells: $(MAGS) $(GDSS) $(LEFS)

build/mag/%.mag build/mag/%.nets: cells/$$*/$$*.spice cells/$$*/$$*.layout $(CELLGEN) $(TECH_FILES)
	@mkdir -p $(@D)
	$(CELLGEN) --cell $* --schematic cells/$*/$*.spice --layout cells/$*/$*.layout --out build/mag/$*.mag \
		--nets build/mag/$*.nets

# Magic's rc file quits with status 0 when the technology fails to load, so
# both views are removed first and tested for afterwards.
build/gds/%.gds build/lef/%.lef: build/mag/%.mag magic/views.tcl magic/load.tcl
	@mkdir -p build/log
	@rm -f build/gds/$*.gds build/lef/$*.lef
	CELL=$* $(MAGIC) magic/views.tcl </dev/null >build/log/$*.views.log 2>&1 \
		|| { sed -n '/Loading "magic\/views.tcl"/,$$p' build/log/$*.views.log; exit 1; }
	@test -s build/gds/$*.gds && test -s build/lef/$*.lef \
		|| { echo "views: $*: no GDS or LEF, see build/log/$*.views.log"; exit 1; }

lef-update: cells
	mkdir -p lef
	cp $(LEFS) lef/

# extraction and characterisation
extract: $(EXTRACTED)

# signoff extract writes the netlist that its own checks simulate, so the tables come from that netlist
build/extracted/%.spice: build/gds/%.gds $(SIGNOFF_CONFIG)
	signoff extract $(SIGNOFF_CONFIG) $*

lib: $(LIBS) $(VERILOG)

# every corner of every cell in one run, so that the pool of workers shares the cores
$(LIBS) &: $(EXTRACTED) $(foreach cell,$(CELLS),cells/$(cell)/$(cell).char) $(CELLCHAR) $(LIMITS)
	$(CELLCHAR) liberty --limits $(LIMITS) --out build/lib -j $(NPROC) $(CELLS)

$(VERILOG): build/lib/ifk_ll__tt_025C_1v80.lib $(foreach cell,$(CELLS),cells/$(cell)/$(cell).v) $(CELLCHAR)
	$(CELLCHAR) verilog --lib build/lib/ifk_ll__tt_025C_1v80.lib --out $@ $(CELLS)

# the kit's cells are extracted from its own .mag where it lies, and never copied
$(sort $(KIT_EXTRACTED) $(STUDY_KIT_CELLS:%=build/extracted/%.spice)): $(SIGNOFF_CONFIG)
	signoff extract $(SIGNOFF_CONFIG) $(basename $(notdir $@))

compare: $(KIT_LIBS)

$(KIT_LIBS) &: $(KIT_EXTRACTED) $(foreach cell,$(KIT_CELLS),benches/kit/$(cell)/$(cell).char) $(CELLCHAR) $(LIMITS)
	$(CELLCHAR) liberty --limits $(LIMITS) --out $(COMPARE) --cells benches/kit --lef $(KIT_LEF) --library kit \
		--work $(COMPARE)/char -j $(NPROC) $(KIT_CELLS)

# the study's own extraction (magic/pex.tcl), CELL, .mag, internal nets or empty, folder
pex_extract = mkdir -p $(4) build/log && CELL=$(1) PEX_MAG=$(2) PEX_NETS=$(3) PEX_OUT=$(4) $(MAGIC) magic/pex.tcl \
	</dev/null >build/log/$(1).pex.log 2>&1 || { sed -n '/Loading "magic\/pex.tcl"/,$$p' build/log/$(1).pex.log; exit 1; }

$(PEX)/%.off.spice $(PEX)/%.on.spice: build/mag/%.mag build/mag/%.nets magic/pex.tcl magic/load.tcl
	@$(call pex_extract,$*,build/mag/$*.mag,build/mag/$*.nets,$(PEX))

$(PEX)/sky130_fd_sc_hd__%.off.spice $(PEX)/sky130_fd_sc_hd__%.on.spice: $(KIT_MAG)/sky130_fd_sc_hd__%.mag magic/pex.tcl \
		magic/load.tcl
	@$(call pex_extract,sky130_fd_sc_hd__$*,$<,,$(PEX))

# the raw extresist-on netlists stay, because their rejection is a result of the study
.SECONDARY: $(STUDY_CELLS:%=$(PEX)/%.on.spice)

# the extresist-on netlist takes its areas from the extresist-off one, and pexcheck judges the result
$(PEX)/%.merged.spice: $(PEX)/%.on.spice $(PEX)/%.off.spice $(PEXCHECK)
	$(PEXCHECK) merge --on $(PEX)/$*.on.spice --off $(PEX)/$*.off.spice --out $@ --summary $(PEX)/$*.merge.csv

leakage: $(STUDY_NETLISTS) $(STUDY_DESCRIPTIONS) $(CELLCHAR) benches/leakage/corners.toml benches/leakage/tables.py
	@mkdir -p $(LEAKAGE)
	$(CELLCHAR) leakage-study --corners benches/leakage/corners.toml --out $(LEAKAGE) --work build/leakage -j $(NPROC) \
		--netlist on=$(PEX)/{cell}.merged.spice --netlist off=$(PEX)/{cell}.off.spice \
		--netlist signoff=build/extracted/{cell}.spice $(STUDY_CELLS)
	{ echo "# devices of each raw extresist-on netlist with a zero, missing or suffixed area, from pexcheck merge"; \
		echo "cell,devices,zeroed_devices,junction_area_um2"; \
		cat $(STUDY_CELLS:%=$(PEX)/%.merge.csv); } >$(LEAKAGE)/rejection.csv
	python3 benches/leakage/tables.py $(LEAKAGE) --out $(LEAKAGE)/tables.rst

# picture of the cells' means beside the kit cells', from the raw tables
leakage-picture:
	python3 benches/leakage/tables.py $(LEAKAGE) --picture --out build/leakage/leakage.svg

# one cell through the study's extraction and pexcheck, always run again; the zero-area fault's command
pex-one: build/mag/$(PEX_ONE).mag build/mag/$(PEX_ONE).nets $(PEXCHECK)
	rm -rf build/pex-one
	@$(call pex_extract,$(PEX_ONE),build/mag/$(PEX_ONE).mag,build/mag/$(PEX_ONE).nets,build/pex-one)
	$(PEXCHECK) check build/pex-one/$(PEX_ONE).off.spice
	$(PEXCHECK) merge --on build/pex-one/$(PEX_ONE).on.spice --off build/pex-one/$(PEX_ONE).off.spice \
		--out build/pex-one/$(PEX_ONE).merged.spice

lib-update: lib
	mkdir -p lib verilog
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/

# routed block, from the views just built, in a run folder of its own
block: $(BLOCK_REPORT)

$(BLOCK_GDS): $(LEFS) $(GDSS) build/lib/ifk_ll__tt_025C_1v80.lib block/$(BLOCK).v block/constraint.sdc block/config.mk
	rm -rf $(BLOCK_RUN)
	mkdir -p $(BLOCK_RUN)
	$(MAKE) --no-print-directory -C $(BLOCK_RUN) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath block/config.mk) \
		IFK_LL_BLOCK=$(abspath block) IFK_LL_BUILD=$(abspath build) NUM_CORES=$(NPROC) >$(BLOCK_RUN)/flow.out 2>&1 \
		|| { tail -n 40 $(BLOCK_RUN)/flow.out; echo "block: the flow failed, see $(BLOCK_RUN)/flow.out"; exit 1; }
	@test -s $@ || { echo "block: the flow wrote no $@"; exit 1; }

$(BLOCK_REPORT): $(BLOCK_GDS) block/cell_boxes.tcl block/route_report.py
	BLOCK_ODB=$(BLOCK_RESULTS)/6_final.odb BLOCK_CELLS=$(BLOCK_RUN)/cells.txt \
		openroad -exit -no_init -no_splash block/cell_boxes.tcl >$(BLOCK_RUN)/cell_boxes.out 2>&1 \
		|| { cat $(BLOCK_RUN)/cell_boxes.out; exit 1; }
	python3 block/route_report.py --log $(BLOCK_RUN)/logs/sky130hd/$(BLOCK)/base/5_2_route.log \
		--reports $(BLOCK_RUN)/reports/sky130hd/$(BLOCK)/base --cells $(BLOCK_RUN)/cells.txt >$@.partial
	@mv $@.partial $@
	@cat $@

# picture of the routed block, drawn from its final GDS
block-picture: $(BLOCK_GDS)
	$${PYTHON_EXE:-python3} block/render.py $(BLOCK_GDS) $(BLOCK_RUN)/$(BLOCK).png \
		--layers $(FLOW_HOME)/platforms/sky130hd/sky130hd.lyp

# tests
# the block's bench on its RTL and on its routed netlist, with the cells' functional models
test-block: $(BLOCK_GDS) $(VERILOG)
	@mkdir -p $(BLOCK_RUN)/bench
	$(foreach netlist,block/$(BLOCK).v $(BLOCK_RESULTS)/6_final.v, \
		iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s $(BLOCK)_tb -o $(BLOCK_RUN)/bench/$(notdir $(netlist)).vvp \
			block/$(BLOCK)_tb.v $(netlist) $(VERILOG) $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v \
		&& echo "bench on $(netlist):" && vvp -n $(BLOCK_RUN)/bench/$(notdir $(netlist)).vvp &&) true

test-views:
	bash tests/views_empty.sh

# the committed views: specify entries against the typical tables, leakage against a deck of its own
test-models: $(EXTRACTED) $(CELLCHAR)
	$(CELLCHAR) check-specify --lib lib/ifk_ll__tt_025C_1v80.lib --verilog verilog/ifk_ll.v
	$(foreach corner,$(CORNERS),$(CELLCHAR) check-leakage --lib lib/ifk_ll__$(corner).lib --limits $(LIMITS) \
		--corner $(corner) $(CELLS) &&) true

# constraint searches on the extracted netlists against the same searches at a finer time step
test-steps: $(EXTRACTED) tools
	$(CMAKE_BUILD)/cellchar/cellchar_test "[extracted]"

signoff:
	signoff run $(SIGNOFF_CONFIG)

check:
	@$(call stage,tools,$(MAKE) --no-print-directory tools)
	@$(call stage,unit,$(MAKE) --no-print-directory unit)
	@$(call stage,cells,$(MAKE) --no-print-directory cells)
	@$(call stage,characterisation,$(MAKE) --no-print-directory lib)
	@$(call stage,leakage,$(MAKE) --no-print-directory leakage)
	@$(call stage,block,$(MAKE) --no-print-directory block)
	@$(call stage,test-block,$(MAKE) --no-print-directory test-block)
	@$(call stage,test-models,$(MAKE) --no-print-directory test-models)
	@$(call stage,test-steps,$(MAKE) --no-print-directory test-steps)
	@$(call stage,test-views,$(MAKE) --no-print-directory test-views)
	@$(call stage,signoff,$(MAKE) --no-print-directory signoff); result=$$?; \
		echo "signoff/pending:"; cat signoff/pending; exit $$result

clean:
	rm -rf build
