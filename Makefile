NPROC := $(shell nproc)

PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CELLS := ifk_ll__dlrtp_1

CMAKE_BUILD := build/cmake
CELLGEN := $(CMAKE_BUILD)/cellgen/cellgen
TECH_FILES := $(wildcard cellgen/tech/*.tech)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SIGNOFF_CONFIG := signoff/ifk_ll.toml

MAGS := $(CELLS:%=build/mag/%.mag)
GDSS := $(CELLS:%=build/gds/%.gds)
LEFS := $(CELLS:%=build/lef/%.lef)

# cells/CELL/CELL.spice needs the stem twice in one prerequisite
.SECONDEXPANSION:

# stage NAME, COMMAND: runs the command and prints its wall time, keeping its status
stage = start=$$(date +%s); $(2); status=$$?; \
	echo "stage $(1): $$(($$(date +%s) - start)) s"; [ $$status -eq 0 ]

.PHONY: all tools unit cells test-views signoff check lef-update clean FORCE

all: tools cells

# tools
$(CMAKE_BUILD)/CMakeCache.txt:
	cmake -S . -B $(CMAKE_BUILD) -DCMAKE_BUILD_TYPE=Release

# cmake decides what to rebuild, so make only sees the binary's new time stamp
$(CELLGEN): $(CMAKE_BUILD)/CMakeCache.txt FORCE
	cmake --build $(CMAKE_BUILD) -j$(NPROC)

tools: $(CELLGEN)

unit: tools
	ctest --test-dir $(CMAKE_BUILD) --output-on-failure -j$(NPROC)

# cells
cells: $(MAGS) $(GDSS) $(LEFS)

build/mag/%.mag: cells/$$*/$$*.spice cells/$$*/$$*.layout $(CELLGEN) $(TECH_FILES)
	@mkdir -p $(@D)
	$(CELLGEN) --cell $* --schematic cells/$*/$*.spice --layout cells/$*/$*.layout --out $@

# Magic's rc file quits with status 0 when the technology fails to load, so
# both views are removed first and tested for afterwards.
build/gds/%.gds build/lef/%.lef: build/mag/%.mag magic/views.tcl
	@mkdir -p build/log
	@rm -f build/gds/$*.gds build/lef/$*.lef
	CELL=$* $(MAGIC) magic/views.tcl </dev/null >build/log/$*.views.log 2>&1 \
		|| { sed -n '/Loading "magic\/views.tcl"/,$$p' build/log/$*.views.log; exit 1; }
	@test -s build/gds/$*.gds && test -s build/lef/$*.lef \
		|| { echo "views: $*: no GDS or LEF, see build/log/$*.views.log"; exit 1; }

lef-update: cells
	mkdir -p lef
	cp $(LEFS) lef/

# tests
test-views:
	bash tests/views_empty.sh

signoff:
	signoff run $(SIGNOFF_CONFIG)

check:
	@$(call stage,tools,$(MAKE) --no-print-directory tools)
	@$(call stage,unit,$(MAKE) --no-print-directory unit)
	@$(call stage,cells,$(MAKE) --no-print-directory cells)
	@$(call stage,test-views,$(MAKE) --no-print-directory test-views)
	@$(call stage,signoff,$(MAKE) --no-print-directory signoff); result=$$?; \
		echo "signoff/pending:"; cat signoff/pending; exit $$result

clean:
	rm -rf build
