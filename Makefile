# ==============================================================================
# Makefile  zonal-sizer library flow
# ==============================================================================

CELLS   := zo_inv_1 zo_majn_1
CORNERS := tt ss
BUILD   := build
SIZING  ?= views/sizing
ZONAL   := bin/zonal
VIEWS   := mag cdl lef lib
DRAWN   := mag gds lef cdl verilog

.PHONY: all setup size reference views models extract liberty benches update-views \
        test unit signoff check-access check-cost clean force

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------

all: setup
	@start=$$(date +%s); \
	$(MAKE) size && $(MAKE) views SIZING=$(BUILD)/sizing && \
	$(MAKE) liberty benches; status=$$?; \
	echo "time main job: $$(( $$(date +%s) - start )) s"; exit $$status

setup:
	@bin/setup

# zo_inv_1's decision comes from the reference search, which runs outside
# the main job, so its committed copy is taken unless `make reference` has
# written a newer one since.  Cells that are not searched yet take their
# topologies' start sizes.
SEARCHED := zo_inv_1

size:
	@mkdir -p $(BUILD)/sizing
	@for cell in $(SEARCHED); do \
	    cp -u views/sizing/$$cell.tcl $(BUILD)/sizing/ || exit 1; \
	done
	@for cell in $(filter-out $(SEARCHED),$(CELLS)); do \
	    echo "zonal start $$cell"; \
	    $(ZONAL) start $$cell $(BUILD)/sizing/$$cell.tcl || exit 1; \
	done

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

# Each cell is drawn in a folder of its own, because cells share device
# subcells and parallel runs would write the same files.  The Verilog comes
# last: a new cell without committed Liberty stops it, and every drawn view
# must then be in place for extract and liberty.
views:
	rm -rf $(DRAWN:%=$(BUILD)/views/%) $(BUILD)/draw
	$(MAKE) $(CELLS:%=view-%)
	mkdir -p $(BUILD)/views/mag
	for cell in $(CELLS); do cp $(BUILD)/draw/$$cell/*.mag $(BUILD)/views/mag/ || exit 1; done
	for cell in $(CELLS); do $(ZONAL) verilog $$cell $(BUILD)/views/verilog/$$cell.v || exit 1; done

view-%: force
	$(ZONAL) draw $* $(SIZING)/$*.tcl $(BUILD)/draw/$*
	$(ZONAL) export $* $(BUILD)/draw/$* $(BUILD)/views/gds $(BUILD)/views/lef
	$(ZONAL) cdl $* $(SIZING)/$*.tcl $(BUILD)/views/cdl/$*.cdl

# ------------------------------------------------------------------------------
# Characterisation and benches
# ------------------------------------------------------------------------------

models: $(CORNERS:%=$(BUILD)/models/%.spice)

$(BUILD)/models/%.spice: force
	$(ZONAL) models $* $@

extract:
	@start=$$(date +%s); signoff extract signoff/zonal.toml; status=$$?; \
	echo "time extract: $$(( $$(date +%s) - start )) s"; exit $$status

liberty: models extract
	rm -rf $(BUILD)/views/lib $(BUILD)/char
	$(MAKE) $(foreach cell,$(CELLS),$(CORNERS:%=lib-$(cell)-%))

lib-%: force
	$(ZONAL) liberty $(call cell_of,$*) $(call corner_of,$*) \
	    $(BUILD)/extracted/$(call cell_of,$*).spice \
	    $(BUILD)/views/lib/$(call corner_of,$*)/$(call cell_of,$*).lib

corner_of = $(lastword $(subst -, ,$(1)))
cell_of   = $(patsubst %-$(call corner_of,$(1)),%,$(1))

benches: extract
	$(ZONAL) bench fo4 $(BUILD)/benches/fo4.sp $(CELLS)

# Run by a developer before committing; CI never runs it.  The Verilog
# repeats delays of the committed Liberty, so it is written again once the
# new Liberty is in place.
update-views:
	@for path in $(BUILD)/sizing $(VIEWS:%=$(BUILD)/views/%) $(BUILD)/benches/fo4.sp; do \
	    [ -e $$path ] || { echo "update-views: $$path is missing, so nothing is copied"; exit 1; }; \
	done
	rm -rf views/sizing $(VIEWS:%=views/%) views/verilog
	mkdir -p views
	cp -r $(BUILD)/sizing views/sizing
	for view in $(VIEWS); do cp -r $(BUILD)/views/$$view views/$$view || exit 1; done
	cp $(BUILD)/benches/fo4.sp benches/fo4.sp
	if [ -e $(BUILD)/size/zo_inv_1/trace.csv ]; then \
	    mkdir -p doc/traces && \
	    cp $(BUILD)/size/zo_inv_1/trace.csv doc/traces/zo_inv_1.csv && \
	    cp $(BUILD)/size/zo_inv_1/evaluations.csv doc/traces/zo_inv_1_evaluations.csv || exit 1; \
	fi
	rm -rf $(BUILD)/views/verilog
	for cell in $(CELLS); do $(ZONAL) verilog $$cell $(BUILD)/views/verilog/$$cell.v || exit 1; done
	cp -r $(BUILD)/views/verilog views/verilog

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

clean:
	rm -rf $(BUILD)

force:
