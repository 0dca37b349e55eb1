# ==============================================================================
# Makefile  zonal-sizer library flow
# ==============================================================================

CELLS  := zo_inv_1 zo_majn_1
BUILD  := build
SIZING ?= views/sizing
ZONAL  := bin/zonal
VIEWS  := mag cdl lef verilog

.PHONY: all setup size views update-views test unit signoff check-access clean force

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------

# The sizing loop is not built yet, so size writes each topology's start
# sizes as its decision.
all: setup
	@start=$$(date +%s); \
	$(MAKE) size && $(MAKE) views SIZING=$(BUILD)/sizing; status=$$?; \
	echo "time main job: $$(( $$(date +%s) - start )) s"; exit $$status

setup:
	@bin/setup

size:
	rm -rf $(BUILD)/sizing
	@for cell in $(CELLS); do \
	    echo "zonal start $$cell"; \
	    $(ZONAL) start $$cell $(BUILD)/sizing/$$cell.tcl || exit 1; \
	done

# Each cell is drawn in a folder of its own, because cells share device
# subcells and parallel runs would write the same files.
views:
	rm -rf $(BUILD)/views $(BUILD)/draw
	$(MAKE) $(CELLS:%=view-%)
	mkdir -p $(BUILD)/views/mag
	for cell in $(CELLS); do cp $(BUILD)/draw/$$cell/*.mag $(BUILD)/views/mag/ || exit 1; done

view-%: force
	$(ZONAL) draw $* $(SIZING)/$*.tcl $(BUILD)/draw/$*
	$(ZONAL) export $* $(BUILD)/draw/$* $(BUILD)/views/gds $(BUILD)/views/lef
	$(ZONAL) cdl $* $(SIZING)/$*.tcl $(BUILD)/views/cdl/$*.cdl
	$(ZONAL) verilog $* $(BUILD)/views/verilog/$*.v

# Run by a developer before committing; CI never runs it.
update-views:
	rm -rf views/sizing $(VIEWS:%=views/%)
	mkdir -p views
	cp -r $(BUILD)/sizing views/sizing
	for view in $(VIEWS); do cp -r $(BUILD)/views/$$view views/$$view || exit 1; done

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

clean:
	rm -rf $(BUILD)

force:
