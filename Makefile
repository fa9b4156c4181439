PYTHON ?= python3
WORKERS ?= 2
CONFIG ?= baseline
CRITERION ?= pushout
SAMPLE_CELLS ?= sky130_fd_sc_hd__dfxtp_4
SAMPLE_CONFIGS ?= baseline extracted_c
# A key of a configuration, or of the configurations it is based on; and the files of that chain
CONFIG_KEY = $(shell f=spec/configs/$(1).toml; while test -f $$f; do \
    v=$$(sed -n 's/^$(2) *= *"\(.*\)".*/\1/p' $$f); test -n "$$v" && { echo $$v; break; }; \
    b=$$(sed -n 's/^based_on *= *"\(.*\)".*/\1/p' $$f); test -n "$$b" || break; f=spec/configs/$$b.toml; done)
CONFIG_FILES = $(shell f=spec/configs/$(1).toml; while test -f $$f; do echo $$f; \
    b=$$(sed -n 's/^based_on *= *"\(.*\)".*/\1/p' $$f); test -n "$$b" || break; f=spec/configs/$$b.toml; done)
CORNER_OF = $(call CONFIG_KEY,$(1),corner)
FLAVOUR_OF = $(call CONFIG_KEY,$(1),flavour)
DRIFT_CELLS ?= $(addprefix sky130_fd_sc_hd__,$(basename $(notdir $(wildcard spec/cells/*.toml))))
A ?= baseline
B ?= long_master

CORNER := $(call CORNER_OF,$(CONFIG))
HANDOVER := $(shell $(PYTHON) -m vetch handover $(CORNER) 2>/dev/null)
LIBERTY := build/liberty/$(CONFIG)/$(CRITERION)
HANDOVER_LIBERTY := build/liberty/$(word 1,$(HANDOVER))/$(word 2,$(HANDOVER))
HANDOVER_RESULTS := build/results/$(word 1,$(HANDOVER))/$(word 2,$(HANDOVER))
HANDOVER_VERIFY := build/verify/$(word 1,$(HANDOVER))/$(word 2,$(HANDOVER))
RUN ?=
SOURCES := $(wildcard vetch/*.py vetch/*/*.py vetch/decks/*.sp spec/*.toml)
DESCRIPTION_OF = spec/cells/$(patsubst sky130_fd_sc_hd__%,%,$(1)).toml
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

export OMP_NUM_THREADS := 1

.PHONY: all setup sample pass-fail-table cells rewrite merge handover netlists drift compare test clean FORCE
.SECONDARY:
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: setup sample

setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build && touch $@

# C-ONLY EXTRACTION OF THE KIT LAYOUT
build/extracted/%.spice: vetch/extract_c.tcl
	mkdir -p build/extracted
	CELL=$* NETLIST=$@.partial magic -dnull -noconsole -rcfile $(MAGICRC) vetch/extract_c.tcl > build/extracted.$*.log 2>&1; \
	status=$$?; \
	if [ $$status -ne 0 ] || ! grep -q '^\.subckt $* ' $@.partial 2>/dev/null || ! grep -qx '\.ends' $@.partial; then \
	    cat build/extracted.$*.log; \
	    echo "extract $*: magic exited with status $$status, and $@.partial is incomplete (it needs .subckt $* and .ends); both removed" >&2; \
	    rm -f $@.partial $@; exit 1; \
	fi
	mv $@.partial $@

# CHARACTERISATION, ONE TARGET A CELL, CONFIGURATION AND CRITERION
# The rules are made for every configuration in spec/configs and both criteria, so that a target names its
# configuration and criterion in its path alone
CONFIGS := $(basename $(notdir $(wildcard spec/configs/*.toml)))
CRITERIA := pushout pass_fail

define CELL_RULES
build/results/$(1)/$(2)/%.json: $$(SOURCES) $(call CONFIG_FILES,$(1)) $$$$(call DESCRIPTION_OF,$$$$*) $(if $(filter extracted_c,$(call FLAVOUR_OF,$(1))),build/extracted/%.spice) | build/.setup
	@echo "characterise $$* under $(1) ($(call FLAVOUR_OF,$(1)) netlist, $(call CORNER_OF,$(1))), criterion $(2), $$(WORKERS) workers"
	$$(RUN) $$(PYTHON) -m vetch run --cell $$* --config $(1) --criterion $(2) --workers $$(WORKERS) --out $$@

# Comparison-only: run every time, and the run keeps a result whose fingerprint is the present one
build/results/$(1)/$(2)/drift/%.json: FORCE $(if $(filter extracted_c,$(call FLAVOUR_OF,$(1))),build/extracted/%.spice) | build/.setup
	$$(RUN) $$(PYTHON) -m vetch run --cell $$* --config $(1) --criterion $(2) --comparison-only --reuse \
	    --workers $$(WORKERS) --out $$@

build/verify/$(1)/$(2)/%.kit.json: build/results/$(1)/$(2)/%.json
	$$(PYTHON) -m vetch.verify kit --results $$< --out $$@

build/verify/$(1)/$(2)/%.points.json: build/results/$(1)/$(2)/%.json
	$$(RUN) $$(PYTHON) -m vetch.verify points --results $$< --out $$@ --workers $$(WORKERS)

build/liberty/$(1)/$(2)/%.lib: build/results/$(1)/$(2)/%.json build/verify/$(1)/$(2)/%.kit.json build/verify/$(1)/$(2)/%.points.json
	$$(PYTHON) -m vetch.liberty write --results $$< --corner $(call CORNER_OF,$(1)) --leave-out-report build/verify/$(1)/$(2)/$$*.kit.json \
	    --points-report build/verify/$(1)/$(2)/$$*.points.json --out $$@
endef
$(foreach config,$(CONFIGS),$(foreach criterion,$(CRITERIA),$(eval $(call CELL_RULES,$(config),$(criterion)))))

cells: $(foreach cell,$(SAMPLE_CELLS),$(LIBERTY)/$(cell).lib)

sample:
	$(foreach config,$(SAMPLE_CONFIGS),$(MAKE) cells CONFIG=$(config) &&) true
	$(MAKE) merge CELLS="$(SAMPLE_CELLS)"
	$(MAKE) pass-fail-table

# ONE CONSTRAINT TABLE UNDER PASS_FAIL, BESIDE THE SAMPLE
# A run of named tables writes no Liberty. Its result sits under table/, apart from a full run of the cell.
PASS_FAIL_CONFIG ?= extracted_c
PASS_FAIL_CELL ?= sky130_fd_sc_hd__dlxtn_1
PASS_FAIL_TABLE ?= D:setup_rising rise_constraint
PASS_FAIL_RESULT := build/results/$(PASS_FAIL_CONFIG)/pass_fail/table/$(PASS_FAIL_CELL).json

pass-fail-table: build/verify/$(PASS_FAIL_CONFIG)/pass_fail/table/$(PASS_FAIL_CELL).points.json

$(PASS_FAIL_RESULT): $(SOURCES) spec/configs/$(PASS_FAIL_CONFIG).toml $(call DESCRIPTION_OF,$(PASS_FAIL_CELL)) $(if $(filter extracted_c,$(call FLAVOUR_OF,$(PASS_FAIL_CONFIG))),build/extracted/$(PASS_FAIL_CELL).spice) | build/.setup
	@echo "characterise $(PASS_FAIL_TABLE) of $(PASS_FAIL_CELL) alone under $(PASS_FAIL_CONFIG), criterion pass_fail, $(WORKERS) workers"
	$(RUN) $(PYTHON) -m vetch run --cell $(PASS_FAIL_CELL) --config $(PASS_FAIL_CONFIG) --criterion pass_fail \
	    --only "$(PASS_FAIL_TABLE)" --workers $(WORKERS) --out $@

# LIBERTY OF THE HAND-OVER PAIR REWRITTEN FROM THE RESULTS ALREADY BUILT, NO SIMULATION
rewrite:
	$(foreach cell,$(SAMPLE_CELLS),$(PYTHON) -m vetch.liberty write --results $(HANDOVER_RESULTS)/$(cell).json --corner $(CORNER) \
	    --leave-out-report $(HANDOVER_VERIFY)/$(cell).kit.json --points-report $(HANDOVER_VERIFY)/$(cell).points.json \
	    --out $(HANDOVER_LIBERTY)/$(cell).lib &&) true
	$(MAKE) merge CELLS="$(SAMPLE_CELLS)"

# COMPARISON MODE: EVERY CELL ON THE COMPARISON GRID, THEN THE DRIFT REPORT OF TWO CONFIGURATIONS
# make drift goes on past a cell whose run fails, whose failure record the comparison reports, and fails at the end
drift:
	$(MAKE) -k $(foreach cell,$(DRIFT_CELLS),build/results/$(CONFIG)/$(CRITERION)/drift/$(cell).json)

compare: | build/.setup
	$(PYTHON) -m vetch compare $(A) $(B) --criterion $(CRITERION) $(if $(COMPARE_CELLS),--cells $(COMPARE_CELLS))

FORCE:

# MERGE, HAND-OVER PAIR ONLY
merge:
	@test -n "$(HANDOVER)" || { echo "merge: spec/bench.toml names no hand-over pair for $(CORNER)"; exit 1; }
	$(PYTHON) -m vetch.liberty merge -o build/liberty/vetch_$(CORNER).lib $(foreach cell,$(CELLS),$(HANDOVER_LIBERTY)/$(cell).lib)

# NETLISTS THAT SIGNOFF SIMULATES FOR THE COMMITTED HAND-OVER SET
HANDOVER_CELLS := $(basename $(notdir $(wildcard liberty/*/*.lib)))

netlists: $(foreach cell,$(sort $(HANDOVER_CELLS)),build/extracted/$(cell).spice)

# COMMITTED HAND-OVER SET, REFRESHED FROM A FLOW RUN
handover: $(foreach cell,$(CELLS),$(HANDOVER_LIBERTY)/$(cell).lib)
	$(MAKE) merge CELLS="$(CELLS)"
	mkdir -p liberty/$(CORNER)
	cp $(foreach cell,$(CELLS),$(HANDOVER_LIBERTY)/$(cell).lib) liberty/$(CORNER)/
	$(PYTHON) -m vetch.liberty merge -o liberty/vetch_$(CORNER).lib liberty/$(CORNER)/*.lib

test: | build/.setup
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build/results build/verify build/liberty build/run build/signoff build/extracted
