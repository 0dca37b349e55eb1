# ==============================================================================
# Makefile  zonal-sizer library flow
# ==============================================================================

CELLS   := zo_inv_1 zo_majn_1
CORNERS := tt ss
BUILD   := build
ZONAL   := bin/zonal
VIEWS   := cdl lef lib

# The main job draws from the decisions it has just taken into build/sizing;
# every other target draws from the committed ones unless SIZING names a
# folder.
ifeq ($(filter-out all test,$(or $(MAKECMDGOALS),all)),)
SIZING  ?= $(BUILD)/sizing
endif
SIZING  ?= views/sizing

# every core unless the caller chose
ifeq ($(filter -j%,$(MAKEFLAGS)),)
MAKEFLAGS += -j$(shell nproc)
endif

.DELETE_ON_ERROR:
.PHONY: all setup sizing size reference replay search views models extract liberty benches \
        update-views test unit signoff check-access check-cost check-replay clean force

# ------------------------------------------------------------------------------
# What each step is made from
# ------------------------------------------------------------------------------

KIT_MODELS    := $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
READER        := bin/zonal zonal/pkgIndex.tcl zonal/config.tcl zonal/fingers.tcl \
                 zonal/topology.tcl zonal/decision.tcl config/template.tcl
GENERATOR     := zonal/layout.tcl $(wildcard zonal/layout/*.tcl) zonal/strings.tcl \
                 zonal/magic/draw.tcl
EXPORTER      := zonal/layout.tcl $(wildcard zonal/layout/*.tcl) zonal/magic/export.tcl
NETLISTER     := zonal/netlist.tcl zonal/strings.tcl zonal/tables.tcl
SIMULATOR     := zonal/spice.tcl zonal/models.tcl config/corners.tcl
CHARACTERISER := zonal/liberty.tcl config/characterise.tcl $(SIMULATOR)
BENCHER       := zonal/bench.tcl $(SIMULATOR)
LOOP          := bin/zonal signoff/zonal.limits.toml $(shell find zonal config -type f)

DRAWN    = $(BUILD)/draw/$(1)/$(1).mag $(BUILD)/views/lef/$(1).lef \
           $(BUILD)/views/gds/$(1).gds $(BUILD)/views/cdl/$(1).cdl
LIBERTY  = $(CORNERS:%=$(BUILD)/views/lib/%/$(1).lib)

ALL_DRAWN   := $(foreach cell,$(CELLS),$(call DRAWN,$(cell)))
ALL_VERILOG := $(CELLS:%=$(BUILD)/views/verilog/%.v)
ALL_LIBERTY := $(foreach cell,$(CELLS),$(call LIBERTY,$(cell)))
EXTRACTED   := $(CELLS:%=$(BUILD)/extracted/%.spice)
MODELS      := $(CORNERS:%=$(BUILD)/models/%.spice)
MAG_STAMP   := $(BUILD)/stamps/mag
FO4         := $(BUILD)/benches/fo4.sp

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------

all: sizing replay search views liberty benches

setup: $(BUILD)/stamps/setup

$(BUILD)/stamps/setup: bin/setup
	bin/setup
	@mkdir -p $(@D) && touch $@

# The committed decisions are taken unless `make reference size` has written
# newer ones since.  Cells that are not searched yet take their topologies'
# start sizes.
SEARCHED := $(filter zo_inv_1 zo_majn_1,$(CELLS))

sizing: $(CELLS:%=$(BUILD)/sizing/%.tcl)

$(SEARCHED:%=$(BUILD)/sizing/%.tcl): $(BUILD)/sizing/%.tcl: views/sizing/%.tcl
	@mkdir -p $(@D)
	cp -p $< $@

$(patsubst %,$(BUILD)/sizing/%.tcl,$(filter-out $(SEARCHED),$(CELLS))): $(BUILD)/sizing/%.tcl: \
        cells/%.tcl $(READER) | $(BUILD)/stamps/setup
	$(ZONAL) start $* $@

# Every committed decision is evaluated once against its trace, and then its
# inputs are compared with the files as they are.
replay: $(SEARCHED:%=$(BUILD)/replay/%.txt)

$(BUILD)/replay/zo_inv_1.txt: cells/zo_majn_1.tcl
$(BUILD)/replay/zo_majn_1.txt: $(BUILD)/sizing/zo_inv_1.tcl

$(SEARCHED:%=$(BUILD)/replay/%.txt): $(BUILD)/replay/%.txt: views/sizing/%.tcl doc/traces/%.csv \
        cells/%.tcl $(MODELS) $(LOOP)
	$(ZONAL) replay $* views/sizing/$*.tcl doc/traces/$*.csv $@

# One small cell is searched from an infeasible start in every run, and its
# decision is held to the committed one.
CI_CELL  := zo_invs_case
CI_COUNT := 30

search: $(BUILD)/search/$(CI_CELL).tcl

$(BUILD)/search/$(CI_CELL).tcl: tests/cases/search/$(CI_CELL).tcl $(BUILD)/sizing/zo_inv_1.tcl \
        $(MODELS) $(LOOP)
	$(ZONAL) size $(CI_CELL) tests/cases/search/$(CI_CELL).tcl $(BUILD)/sizing/zo_inv_1.tcl \
	    $@ $(BUILD)/size/$(CI_CELL) $(CI_COUNT)

# ------------------------------------------------------------------------------
# Reference search, outside the main job
# ------------------------------------------------------------------------------

# Every listed nfet length is balanced and zo_majn_1's feasibility phase run
# under it, one length a job; the choice and the trace come last.
JOBS    ?= $(shell nproc)
LENGTHS  = $(shell $(ZONAL) lengths)

reference: models
	@rm -rf $(BUILD)/size/zo_inv_1
	@start=$$(date +%s); \
	$(MAKE) -j$(JOBS) $(LENGTHS:%=length-%) && \
	$(ZONAL) reference $(BUILD)/sizing $(BUILD)/size/zo_inv_1 \
	    $(LENGTHS:%=$(BUILD)/size/zo_inv_1/L%); status=$$?; \
	echo "time reference: $$(( $$(date +%s) - start )) s on $(JOBS) jobs"; exit $$status

length-%: force
	$(ZONAL) balance $* $(BUILD)/size/zo_inv_1/L$*

# The descent of every library cell under the reference in build/sizing,
# at most SIZE_COUNT evaluations a cell, one cell a job.
SIZED      := $(filter-out zo_inv_1,$(SEARCHED))
SIZE_COUNT := 80

ifneq ($(filter reference,$(MAKECMDGOALS)),)
size: reference
else
size: $(BUILD)/sizing/zo_inv_1.tcl
endif

size: models
	@start=$$(date +%s); \
	$(MAKE) -j$(JOBS) $(SIZED:%=size-%); status=$$?; \
	echo "time size: $$(( $$(date +%s) - start )) s on $(JOBS) jobs"; exit $$status

size-%: force
	$(ZONAL) size $* cells/$*.tcl $(BUILD)/sizing/zo_inv_1.tcl $(BUILD)/sizing/$*.tcl \
	    $(BUILD)/size/$* $(SIZE_COUNT)

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

# Each cell is drawn into an empty folder of its own, because cells share
# device subcells, Magic names them by a hash of their parameters, and a
# redrawn cell would leave its old ones behind.  build/views/mag is then put
# together from the current cells' folders.  The Verilog comes last: a new
# cell without committed Liberty stops it, and every drawn view must then be
# in place for extract and liberty.
views: $(ALL_DRAWN) $(MAG_STAMP) $(ALL_VERILOG)

define cell_views
$(BUILD)/draw/$(1)/$(1).mag: $(SIZING)/$(1).tcl cells/$(1).tcl $(READER) $(GENERATOR) \
        | $(BUILD)/stamps/setup
	rm -rf $(BUILD)/draw/$(1)
	$(ZONAL) draw $(1) $(SIZING)/$(1).tcl $(BUILD)/draw/$(1)

$(BUILD)/views/lef/$(1).lef $(BUILD)/views/gds/$(1).gds &: $(BUILD)/draw/$(1)/$(1).mag $(EXPORTER)
	$(ZONAL) export $(1) $(BUILD)/draw/$(1) $(BUILD)/views/gds $(BUILD)/views/lef

$(BUILD)/views/cdl/$(1).cdl: $(SIZING)/$(1).tcl cells/$(1).tcl $(READER) $(NETLISTER) \
        | $(BUILD)/stamps/setup
	$(ZONAL) cdl $(1) $(SIZING)/$(1).tcl $$@

$(BUILD)/views/verilog/$(1).v: cells/$(1).tcl $(wildcard views/lib/tt/$(1).lib) $(READER) \
        $(NETLISTER) | $(ALL_DRAWN) $(MAG_STAMP)
	$(ZONAL) verilog $(1) $$@
endef
$(foreach cell,$(CELLS),$(eval $(call cell_views,$(cell))))

$(MAG_STAMP): $(foreach cell,$(CELLS),$(BUILD)/draw/$(cell)/$(cell).mag)
	rm -rf $(BUILD)/views/mag
	mkdir -p $(BUILD)/views/mag $(@D)
	for cell in $(CELLS); do cp -p $(BUILD)/draw/$$cell/*.mag $(BUILD)/views/mag/ || exit 1; done
	touch $@

# ------------------------------------------------------------------------------
# Characterisation and benches
# ------------------------------------------------------------------------------

models: $(MODELS)

$(BUILD)/models/%.spice: $(KIT_MODELS) zonal/models.tcl config/corners.tcl bin/zonal \
        | $(BUILD)/stamps/setup
	$(ZONAL) models $* $@

# One cell a run, each with a report folder of its own
extract: $(EXTRACTED)

# signoff extract copies the netlist that library.extracted names instead of
# running Magic, so the rc netlist is extracted under a copy of the
# configuration without that key, and its first line is checked.  Resistors
# below 1 ohm are then merged into their nodes.
define cell_extract
$(BUILD)/extracted/rc/$(1).spice: $(BUILD)/draw/$(1)/$(1).mag $(BUILD)/views/cdl/$(1).cdl \
        signoff/zonal.toml | $(MAG_STAMP)
	@mkdir -p $$(@D)
	sed '/^extracted *=/d' signoff/zonal.toml > $(BUILD)/extracted/rc/$(1).toml
	signoff extract $(BUILD)/extracted/rc/$(1).toml $(1) -j 1 --out $(BUILD)/signoff/extract/$(1) \
	    --to $(BUILD)/extracted/rc
	@head -1 $$@ | grep -qx '\* $(1), extracted by Magic' || \
	    { echo "$$@ was not extracted by Magic"; rm -f $$@; exit 1; }

$(BUILD)/extracted/$(1).spice: $(BUILD)/extracted/rc/$(1).spice bin/zonal zonal/evaluate.tcl \
        zonal/bench.tcl zonal/spice.tcl
	$(ZONAL) merge $(1) $$< $$@
endef
$(foreach cell,$(CELLS),$(eval $(call cell_extract,$(cell))))

liberty: $(ALL_LIBERTY)

define cell_liberty
$(BUILD)/views/lib/$(2)/$(1).lib: $(BUILD)/extracted/$(1).spice $(BUILD)/models/$(2).spice \
        $(BUILD)/views/lef/$(1).lef cells/$(1).tcl $(READER) $(CHARACTERISER)
	rm -rf $(BUILD)/char/$(1)/$(2)
	$(ZONAL) liberty $(1) $(2) $(BUILD)/extracted/$(1).spice $$@
endef
$(foreach cell,$(CELLS),$(foreach corner,$(CORNERS),$(eval $(call cell_liberty,$(cell),$(corner)))))

benches: $(FO4)

$(FO4): $(CELLS:%=cells/%.tcl) $(CELLS:%=$(BUILD)/views/cdl/%.cdl) $(EXTRACTED) \
        $(READER) $(BENCHER)
	$(ZONAL) bench fo4 $@ $(CELLS)

# Run by a developer before committing; CI never runs it.  Only the device
# subcells that the current cells use are copied.  The Verilog repeats
# delays of the committed Liberty, so it is written again once the new
# Liberty is in place.
update-views:
	@for path in $(BUILD)/sizing $(BUILD)/views/mag $(VIEWS:%=$(BUILD)/views/%) $(FO4); do \
	    [ -e $$path ] || { echo "update-views: $$path is missing, so nothing is copied"; exit 1; }; \
	done
	rm -rf views/sizing views/mag $(VIEWS:%=views/%) views/verilog
	mkdir -p views/mag
	cp -rp $(BUILD)/sizing views/sizing
	for cell in $(CELLS); do \
	    for name in $$cell $$(sed -n 's/^use \([^ ]*\) .*/\1/p' $(BUILD)/views/mag/$$cell.mag); do \
	        cp -p $(BUILD)/views/mag/$$name.mag views/mag/ || exit 1; \
	    done; \
	done
	for view in $(VIEWS); do cp -rp $(BUILD)/views/$$view views/$$view || exit 1; done
	cp -p $(FO4) benches/fo4.sp
	if [ -e $(BUILD)/size/zo_inv_1/trace.csv ]; then \
	    mkdir -p doc/traces && \
	    cp $(BUILD)/size/zo_inv_1/trace.csv doc/traces/zo_inv_1.csv && \
	    cp $(BUILD)/size/zo_inv_1/evaluations.csv doc/traces/zo_inv_1_evaluations.csv || exit 1; \
	fi
	for cell in $(SIZED) $(CI_CELL); do \
	    if [ -e $(BUILD)/size/$$cell/trace.csv ]; then \
	        cp $(BUILD)/size/$$cell/trace.csv doc/traces/$$cell.csv || exit 1; \
	    fi; \
	done
	if [ -e $(BUILD)/search/$(CI_CELL).tcl ]; then \
	    mkdir -p tests/cases/search/sized && \
	    cp -p $(BUILD)/search/$(CI_CELL).tcl tests/cases/search/sized/ || exit 1; \
	fi
	rm -rf $(BUILD)/views/verilog
	$(MAKE) $(ALL_VERILOG)
	cp -rp $(BUILD)/views/verilog views/verilog

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: all
	$(MAKE) unit
	$(MAKE) signoff

unit:
	@start=$$(date +%s); tclsh tests/all.tcl; status=$$?; \
	echo "time unit: $$(( $$(date +%s) - start )) s"; exit $$status

signoff:
	@start=$$(date +%s); signoff run signoff/zonal.toml; status=$$?; \
	echo "time signoff: $$(( $$(date +%s) - start )) s"; exit $$status

# The router test alone, failing on any failed case, for signoff's faults check
check-access:
	@mkdir -p $(BUILD)
	tclsh tests/access.test 2>&1 | tee $(BUILD)/access.txt
	@grep -Eq 'Failed[[:space:]]+0$$' $(BUILD)/access.txt

# The cost's selection tests alone, failing on any failed case, for the
# least-leaking-state fault
check-cost:
	@mkdir -p $(BUILD)
	tclsh tests/cost.test 2>&1 | tee $(BUILD)/cost.txt
	@grep -Eq 'Failed[[:space:]]+0$$' $(BUILD)/cost.txt

# zo_inv_1's replay alone, for the pre-extraction fault
check-replay: $(MODELS)
	$(ZONAL) replay zo_inv_1 views/sizing/zo_inv_1.tcl doc/traces/zo_inv_1.csv \
	    $(BUILD)/replay/check/zo_inv_1.txt

clean:
	rm -rf $(BUILD)

force:
