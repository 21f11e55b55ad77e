# ----------------------------------------------------------------------
# Makefile   Build, test and sign off the caloxa library
# ----------------------------------------------------------------------

PDK_ROOT  ?= /opt/pdk
PDK       ?= sky130A
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT PDK FLOW_HOME

MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
TCLSH    ?= tclsh

# Every Magic step runs through layout/magic_step.tcl, which exits 1 on
# an error that the step lets out. Each rule removes its targets first,
# because a step that fails may leave the old ones in place.
MAGIC_STEP := $(MAGIC) $(abspath layout/magic_step.tcl)

CELLS    := caloxa__tap_1 caloxa__inv_1 caloxa__buf_2 caloxa__clkbuf_4 caloxa__conb_1
BUILD    := build
SIGNOFF  := signoff

# xschem and Magic keep state in HOME, so each run gets a folder here.
# The kit's xschemrc opens a listening port for a waveform viewer, which
# the netlist runs close again.
RUNHOME  := $(abspath $(BUILD)/home)

.PHONY: all cdl mag gds lef site rivals views extract lib verilog sizing enclosure-study ring-trial \
        kit-deck-comparison block test unit rules signoff pending clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: cdl mag gds lef site rivals lib verilog block

# ----------------------------------------------------------------------
# Schematic netlists
# ----------------------------------------------------------------------

cdl: $(CELLS:%=$(BUILD)/cdl/%.cdl)

$(BUILD)/cdl/%.cdl: cells/$$*/$$*.sch
	@mkdir -p $(@D) $(RUNHOME)/$*/.xschem
	rm -f $@
	cd $(@D) && HOME=$(RUNHOME)/$* xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set bespice_listen_port 0; set undo_type memory; set lvs_netlist 1; set top_subckt 1' \
	    -o $(abspath $(@D)) -N $*.cdl $(abspath $<) > $(abspath $(BUILD))/cdl/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@ has no subcircuit $*"; exit 1; }
	sed -i 's|^\*\* sch_path: .*|** sch_path: cells/$*/$*.sch|' $@

# The rival designs of the tie record have no layout, so the power-up bench
# runs them on this netlist, which keeps the schematic's diffusion areas
RIVALS   := conb_pair

rivals: $(RIVALS:%=$(BUILD)/rivals/%.spice)

$(BUILD)/rivals/%.spice: sizing/rivals/%.sch
	@mkdir -p $(@D) $(RUNHOME)/rival_$*/.xschem
	rm -f $@
	cd $(@D) && HOME=$(RUNHOME)/rival_$* xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set bespice_listen_port 0; set undo_type memory; set top_is_subckt 1' \
	    -o $(abspath $(@D)) -N $*.spice $(abspath $<) > $(abspath $(BUILD))/rivals/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@"; exit 1; }

# ----------------------------------------------------------------------
# Layout, GDS and LEF
# ----------------------------------------------------------------------

LAYOUT_SOURCES := layout/template.tcl layout/devices.tcl layout/build.tcl \
                  layout/inverter.tcl layout/buffer.tcl layout/magic_step.tcl

mag: $(CELLS:%=$(BUILD)/mag/%.mag)
gds: $(CELLS:%=$(BUILD)/gds/%.gds)
lef: $(CELLS:%=$(BUILD)/lef/%.lef) site

# A new layout leaves the cell's LEF and GDS stale, so they go too
$(BUILD)/mag/%.mag: layout/%.tcl $(BUILD)/cdl/%.cdl $(LAYOUT_SOURCES)
	@mkdir -p $(@D) $(RUNHOME)/$*
	rm -f $@ $(BUILD)/lef/$*.lef $(BUILD)/gds/$*.gds
	HOME=$(RUNHOME)/$* CALOXA_CELL=$* CALOXA_CDL=$(BUILD)/cdl/$*.cdl \
	    CALOXA_OUT=$(@D) CALOXA_STEP=layout/build.tcl $(MAGIC_STEP) \
	    < /dev/null > $(@D)/$*.log 2>&1 || { cat $(@D)/$*.log; exit 1; }
	@test -s $@

$(BUILD)/lef/%.lef $(BUILD)/gds/%.gds: $(BUILD)/mag/%.mag layout/lef.tcl layout/magic_step.tcl
	@mkdir -p $(BUILD)/lef $(BUILD)/gds $(RUNHOME)/$*
	rm -f $(BUILD)/lef/$*.lef $(BUILD)/gds/$*.gds
	HOME=$(RUNHOME)/$* CALOXA_CELL=$* CALOXA_MAG=$(BUILD)/mag \
	    CALOXA_LEF=$(BUILD)/lef CALOXA_GDS=$(BUILD)/gds CALOXA_STEP=layout/lef.tcl \
	    $(MAGIC_STEP) < /dev/null > $(BUILD)/lef/$*.log 2>&1 \
	    || { cat $(BUILD)/lef/$*.log; exit 1; }
	@test -s $(BUILD)/lef/$*.lef && test -s $(BUILD)/gds/$*.gds

site: $(BUILD)/lef/caloxa_site.lef

$(BUILD)/lef/caloxa_site.lef $(BUILD)/block/tracks.tcl &: layout/site.tcl layout/template.tcl
	$(TCLSH) layout/site.tcl $(BUILD)/lef/caloxa_site.lef $(BUILD)/block/tracks.tcl

# ----------------------------------------------------------------------
# Committed views
# ----------------------------------------------------------------------

views: all
	mkdir -p cdl mag lef lib verilog block
	cp $(CORNERS:%=$(BUILD)/lib/caloxa__%.lib) lib/
	cp $(MODELS) verilog/
	cp $(CELLS:%=$(BUILD)/cdl/%.cdl) cdl/
	cp $(CELLS:%=$(BUILD)/mag/%.mag) mag/
	cp $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/caloxa_site.lef lef/
	cp $(BUILD)/block/tracks.tcl block/tracks.tcl
	mkdir -p block/reports
	for name in $(BLOCKS); do \
	    cp $(BUILD)/block/$$name/area.txt block/reports/$${name}_area.txt; \
	    cp $(BUILD)/block/$$name/reports/$(BLOCK_TIMING) block/reports/$${name}_$(BLOCK_TIMING); \
	done

# ----------------------------------------------------------------------
# Extraction and studies
# ----------------------------------------------------------------------

# The whole library's configuration lists every drawn cell
EXTRACTED := $(CELLS:%=$(BUILD)/extracted/%.spice)

extract: $(EXTRACTED)

$(EXTRACTED) &: $(CELLS:%=$(BUILD)/mag/%.mag) $(CELLS:%=$(BUILD)/cdl/%.cdl)
	rm -f $(EXTRACTED)
	$(SIGNOFF) extract signoff/caloxa.toml

# ----------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------

CORNERS      := tt_025C_3v30 ss_100C_3v00
CHAR_SOURCES := char/characterise.tcl char/settings.tcl char/ngspice.tcl sizing/inputs.tcl \
                sizing/netlists.tcl sizing/simulation.tcl signoff/library.toml \
                signoff/central.limits.toml

lib: $(CORNERS:%=$(BUILD)/lib/caloxa__%.lib)

# One ngspice process for each cell and corner, then one Liberty file for
# each corner
define corner_rules
$(BUILD)/char/$(1)/%.tcl: $(BUILD)/extracted/%.spice $(BUILD)/lef/%.lef $(CHAR_SOURCES)
	rm -f $$@
	$(TCLSH) char/characterise.tcl $$* $(1) $(BUILD)/extracted/$$*.spice $(BUILD)/lef/$$*.lef $$@

$(BUILD)/lib/caloxa__$(1).lib: $(CELLS:%=$(BUILD)/char/$(1)/%.tcl) char/liberty.tcl char/settings.tcl
	rm -f $$@
	$(TCLSH) char/liberty.tcl $(1) $$@ $(CELLS:%=$(BUILD)/char/$(1)/%.tcl)
endef
$(foreach corner,$(CORNERS),$(eval $(call corner_rules,$(corner))))

# The models take their delays from the typical corner
MODELS := $(CELLS:%=$(BUILD)/verilog/%.v)

verilog: $(MODELS)

$(MODELS) &: $(BUILD)/lib/caloxa__tt_025C_3v30.lib $(CELLS:%=$(BUILD)/cdl/%.cdl) \
             char/verilog.tcl char/liberty_reader.tcl sizing/inputs.tcl sizing/netlists.tcl
	rm -f $(MODELS)
	$(TCLSH) char/verilog.tcl $< $(BUILD)/cdl $(BUILD)/verilog

# The sweep compares its chosen point with the drawn cell's extracted
# netlist, so the views are built and extracted first
SIZED := caloxa__inv_1 caloxa__buf_2 caloxa__clkbuf_4

sizing: $(SIZED:%=sizing-%)

sizing-%: all
	rm -f $(BUILD)/extracted/$*.spice
	$(SIGNOFF) extract signoff/central.toml $*
	$(TCLSH) sizing/sweep.tcl $* $(BUILD)/extracted/$*.spice

# The tie cell has no delay, so its own sweep holds its outputs to their
# rails under load. This rule takes its name before the one above.
sizing: sizing-caloxa__conb_1

sizing-caloxa__conb_1: all
	rm -f $(BUILD)/extracted/caloxa__conb_1.spice
	$(SIGNOFF) extract signoff/central.toml caloxa__conb_1
	$(TCLSH) sizing/tie.tcl caloxa__conb_1 $(BUILD)/extracted/caloxa__conb_1.spice

enclosure-study:
	@mkdir -p $(RUNHOME)/study
	HOME=$(RUNHOME)/study CALOXA_STEP=studies/enclosure_study.tcl $(MAGIC_STEP) < /dev/null

KLAYOUT_DRC := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/drc/$(PDK)_mr.drc
TRIALS      := near_over near_broken spaced_broken spaced_over spaced_packed n_ring

ring-trial: mag
	rm -rf $(BUILD)/ring_trial
	@mkdir -p $(BUILD)/ring_trial $(RUNHOME)/trial
	cd $(BUILD)/ring_trial && for phase in draw check; do \
	    HOME=$(RUNHOME)/trial CALOXA_PHASE=$$phase CALOXA_STEP=$(abspath studies/ring_trial.tcl) \
	        $(MAGIC_STEP) < /dev/null > $$phase.log 2>&1 || { cat $$phase.log; exit 1; }; \
	done
	cd $(BUILD)/ring_trial && for trial in $(TRIALS); do \
	    test -s rows_$$trial.gds || { echo "no rows_$$trial.gds"; exit 1; }; \
	    klayout -b -r $(KLAYOUT_DRC) -rd input=rows_$$trial.gds -rd top_cell=rows_$$trial \
	        -rd report=klayout_$$trial.xml -rd feol=true -rd beol=true -rd offgrid=true \
	        > klayout_$$trial.log 2>&1 || { cat klayout_$$trial.log; exit 1; }; \
	done
	CALOXA_PHASE=report $(TCLSH) studies/ring_trial.tcl

# The kit's other deck, its front-end rules switched on in a copy, beside
# the own deck on the planted cases of the thick-oxide rule tests
kit-deck-comparison:
	$(TCLSH) studies/kit_deck_comparison.tcl

# ----------------------------------------------------------------------
# Proving blocks
# ----------------------------------------------------------------------

# Each block has a folder under block/ with its netlist, constraints and
# floorplan, and one run folder under build/block/
BLOCKS       := spine
BLOCK_CELLS  := $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/caloxa_site.lef $(BUILD)/block/tracks.tcl
BLOCK_TIMING := timing_ss_100C_3v00.txt

block: $(BLOCKS:%=$(BUILD)/block/%/final.gds) $(BLOCKS:%=$(BUILD)/block/%/reports/$(BLOCK_TIMING))

# The signoff run and the own checks read these, so make keeps them
.SECONDARY: $(foreach name,synth.v final.odb final.def final.v final.spef area.txt, \
                $(BLOCKS:%=$(BUILD)/block/%/$(name)))

$(BUILD)/block/%/synth.v: block/%/$$*.v block/%/floorplan.tcl block/synth.tcl block/environment.tcl \
                          $(BUILD)/lib/caloxa__tt_025C_3v30.lib
	@mkdir -p $(@D)
	rm -f $@
	CALOXA_BLOCK=$* CALOXA_BUILD=$(BUILD) CALOXA_RUN=$(@D) yosys -q -c block/synth.tcl -l $(@D)/synth.log \
	    > /dev/null || { cat $(@D)/synth.log; exit 1; }
	@test -s $@

# One thread and a fixed routing seed, so that a run repeats exactly
$(BUILD)/block/%/final.odb $(BUILD)/block/%/final.def $(BUILD)/block/%/final.v \
$(BUILD)/block/%/final.spef $(BUILD)/block/%/area.txt: \
        $(BUILD)/block/%/synth.v block/%/floorplan.tcl block/flow.tcl block/environment.tcl $(BLOCK_CELLS) \
        $(BUILD)/lib/caloxa__ss_100C_3v00.lib
	rm -f $(@D)/final.odb $(@D)/final.def $(@D)/final.v $(@D)/final.spef $(@D)/area.txt
	CALOXA_BLOCK=$* CALOXA_BUILD=$(BUILD) CALOXA_RUN=$(@D) openroad -no_init -no_splash -threads 1 -exit block/flow.tcl \
	    > $(@D)/flow.log 2>&1 || { tail -40 $(@D)/flow.log; exit 1; }
	@test -s $(@D)/final.odb

$(BUILD)/block/%/final.gds: $(BUILD)/block/%/final.def block/gds.tcl block/magic_feedback.tcl block/environment.tcl \
                            layout/magic_step.tcl \
                            $(CELLS:%=$(BUILD)/mag/%.mag)
	@mkdir -p $(RUNHOME)/block_$*
	rm -f $@
	HOME=$(RUNHOME)/block_$* CALOXA_BLOCK=$* CALOXA_BUILD=$(BUILD) CALOXA_RUN=$(@D) CALOXA_STEP=block/gds.tcl \
	    $(MAGIC_STEP) < /dev/null > $(@D)/gds.log 2>&1 || { tail -40 $(@D)/gds.log; exit 1; }
	$(TCLSH) block/magic_feedback.tcl $(@D)/gds.log || { rm -f $@; exit 1; }
	@test -s $@

$(BUILD)/block/%/reports/$(BLOCK_TIMING): $(BUILD)/block/%/final.v $(BUILD)/block/%/final.spef \
                                          block/%/$$*.sdc block/timing.tcl block/environment.tcl \
                                          $(BUILD)/lib/caloxa__ss_100C_3v00.lib
	@mkdir -p $(@D)
	rm -f $@
	CALOXA_BLOCK=$* CALOXA_BUILD=$(BUILD) CALOXA_RUN=$(BUILD)/block/$* CALOXA_REPORT=$@ \
	    sta -no_init -no_splash -exit block/timing.tcl > $(BUILD)/block/$*/timing.log 2>&1 \
	    || { cat $(BUILD)/block/$*/timing.log; exit 1; }
	@test -s $@

# Each block's clock paths in one ngspice run on the extracted netlists,
# against the arrivals of its timing report
.PHONY: check-block-timing
check-block-timing: block
	for name in $(BLOCKS); do \
	    $(TCLSH) block/path_bench.tcl $$name $(BUILD)/path_bench/$$name || exit 1; \
	done

# ----------------------------------------------------------------------
# Leakage check
# ----------------------------------------------------------------------

# Every leakage entry of each Liberty file against an operating point of
# the extracted cell, one ngspice run a file
.PHONY: check-leakage
check-leakage: $(CORNERS:%=$(BUILD)/lib/caloxa__%.lib)
	$(TCLSH) char/check_leakage.tcl -netlists $(BUILD)/extracted -runs $(BUILD)/check_leakage $^

# ----------------------------------------------------------------------
# Block masters
# ----------------------------------------------------------------------

# The masters of block A's instances against the central row cells
.PHONY: check-masters
check-masters: $(BUILD)/block/spine/final.odb
	CALOXA_CONFIG=signoff/central.toml CALOXA_DESIGN=$< \
	    openroad -no_init -no_splash -exit block/masters.tcl

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------

test: unit rules check-leakage check-masters check-block-timing signoff pending

unit: all
	$(TCLSH) tests/all.tcl

# Rules that signoff's decks leave out, on every cell and on the rows
# that signoff's abutment check places. The kit deck comparison must come
# out as committed, so that its reasons stay true of both decks.
rules: all
	$(SIGNOFF) run signoff/central.toml --only abutment
	$(TCLSH) checks/thick_oxide_rules.tcl $(BUILD)/gds/*.gds \
	    $(BUILD)/signoff/central/abutment/placed.gds $(BLOCKS:%=$(BUILD)/block/%/final.gds)
	$(TCLSH) studies/kit_deck_comparison.tcl
	git diff --exit-code -- doc/kit_deck_comparison.rst

# The whole library is judged only once the central cells pass
signoff: all
	$(SIGNOFF) run signoff/central.toml
	$(SIGNOFF) run signoff/caloxa.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
