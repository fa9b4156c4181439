PYTHON ?= python3
WORKERS ?= 2
CONFIG ?= baseline
CRITERION ?= pushout
SAMPLE_CELLS ?= sky130_fd_sc_hd__dfxtp_4

CORNER := $(shell sed -n 's/^corner *= *"\(.*\)"/\1/p' spec/configs/$(CONFIG).toml)
HANDOVER := $(shell $(PYTHON) -m vetch handover $(CORNER) 2>/dev/null)
RESULTS := build/results/$(CONFIG)/$(CRITERION)
VERIFY := build/verify/$(CONFIG)/$(CRITERION)
LIBERTY := build/liberty/$(CONFIG)/$(CRITERION)
SOURCES := $(wildcard vetch/*.py vetch/*/*.py vetch/decks/*.sp spec/*.toml spec/cells/*.toml spec/configs/*.toml)

export OMP_NUM_THREADS := 1

.PHONY: all setup sample rewrite merge handover test clean
.SECONDARY:

all: setup sample

setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install -q -r requirements.txt
	mkdir -p build && touch $@

# CHARACTERISATION, ONE TARGET A CELL, CONFIGURATION AND CRITERION
$(RESULTS)/%.json: $(SOURCES) | build/.setup
	$(PYTHON) -m vetch run --cell $* --config $(CONFIG) --criterion $(CRITERION) --workers $(WORKERS) --out $@

$(VERIFY)/%.kit.json: $(RESULTS)/%.json
	$(PYTHON) -m vetch.verify kit --results $< --out $@

$(LIBERTY)/%.lib: $(RESULTS)/%.json $(VERIFY)/%.kit.json
	$(PYTHON) -m vetch.liberty write --results $< --corner $(CORNER) --leave-out-report $(VERIFY)/$*.kit.json --out $@

sample: $(foreach cell,$(SAMPLE_CELLS),$(LIBERTY)/$(cell).lib)
	$(MAKE) merge CELLS="$(SAMPLE_CELLS)"

# LIBERTY REWRITTEN FROM THE RESULTS ALREADY BUILT, NO SIMULATION
rewrite:
	$(foreach cell,$(SAMPLE_CELLS),$(PYTHON) -m vetch.liberty write --results $(RESULTS)/$(cell).json --corner $(CORNER) \
	    --leave-out-report $(VERIFY)/$(cell).kit.json --out $(LIBERTY)/$(cell).lib &&) true
	$(MAKE) merge CELLS="$(SAMPLE_CELLS)"

# MERGE, HAND-OVER PAIR ONLY
merge:
	@test "$(HANDOVER)" = "$(CONFIG) $(CRITERION)" || { echo "merge: $(CONFIG) $(CRITERION) is not the hand-over pair of $(CORNER) ($(HANDOVER))"; exit 1; }
	$(PYTHON) -m vetch.liberty merge -o build/liberty/vetch_$(CORNER).lib $(foreach cell,$(CELLS),$(LIBERTY)/$(cell).lib)

# COMMITTED HAND-OVER SET, REFRESHED FROM A FLOW RUN
handover: merge
	mkdir -p liberty/$(CORNER)
	cp $(foreach cell,$(CELLS),$(LIBERTY)/$(cell).lib) liberty/$(CORNER)/
	$(PYTHON) -m vetch.liberty merge -o liberty/vetch_$(CORNER).lib liberty/$(CORNER)/*.lib

test: | build/.setup
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build/results build/verify build/liberty build/run build/signoff
