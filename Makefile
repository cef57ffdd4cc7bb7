# ------------------------------------------------------------------
# Makefile : gridrail products, one target each
# ------------------------------------------------------------------

PYTHON  ?= python3
VENV    := .venv
BIN     := $(VENV)/bin
BUILD   := build
CORNERS := tt_025C_1v80 tt_025C_1v80_1v20 tt_025C_1v80_1v20_ka1v40
VIEWS   := tt_025C_1v80_1v20 tt_025C_1v80_1v20_ka1v40
DESIGN  := tests/cases/design/gridrail_paths.v
JOBS    ?= $(shell nproc)

# Supply sets of the path design's SDF and its checks. Its outputs drive
# inputs of the same rail only where KAPWR equals VPWR.
PATHS_CORNERS := tt_025C_1v80_1v20

export PDK_ROOT ?= /opt/pdk
CELLS   := $(wildcard cells/*.toml)

# The package runs from this folder, never from an installed copy, so a
# patched copy of the project runs its own code.
GRIDRAIL := $(BIN)/python -m gridrail --build $(BUILD)

.PHONY: all venv netlists lib merge views samples law pairs datasheet check-netlists check-map \
        check-law check-specify check-sdf check-paths check-datasheet check-reports \
        check-pending test bench clean

all: lib

# ------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------

venv: $(BIN)/.ready

$(BIN)/.ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -r requirements.txt
	touch $@

# ------------------------------------------------------------------
# Products
# ------------------------------------------------------------------

netlists: $(BUILD)/netlists/.done

$(BUILD)/netlists/.done: $(BIN)/.ready $(CELLS) gridrail/kit/netlist.py
	$(GRIDRAIL) netlist
	touch $@

lib: netlists
	$(GRIDRAIL) lib $(foreach corner,$(CORNERS),--corner $(corner)) --jobs $(JOBS)

merge: $(BIN)/.ready
	$(GRIDRAIL) merge $(foreach corner,$(CORNERS),--corner $(corner))

# Verilog models of every corner built, from its results, and the SDF of
# the path design through OpenSTA.
views: lib
	$(GRIDRAIL) views $(foreach corner,$(CORNERS),--corner $(corner))
	$(GRIDRAIL) views $(foreach corner,$(PATHS_CORNERS),--corner $(corner)) --design $(DESIGN)

# Sweeps, fits and the fit report of the supply law.
law: netlists
	$(GRIDRAIL) law --jobs $(JOBS)
	$(GRIDRAIL) fit-report

# Delay of every arc at every legal pair of its cell's own rails.
pairs: netlists
	$(GRIDRAIL) pairs --jobs $(JOBS)

# Datasheets of every cell into doc/datasheet, from the pairs and the laws.
datasheet: law pairs
	$(GRIDRAIL) datasheet

# Committed samples under libs/ and views/ are these files, copied as they are.
samples: lib views
	$(foreach corner,$(CORNERS),mkdir -p libs/$(corner) && cp $(BUILD)/cells/$(corner)/*.lib libs/$(corner)/ &&) true
	$(foreach corner,$(VIEWS),mkdir -p views/$(corner) && cp $(BUILD)/views/$(corner)/gridrail_cells.v views/$(corner)/ &&) true
	$(foreach corner,$(PATHS_CORNERS),cp $(BUILD)/views/$(corner)/*.sdf $(BUILD)/views/$(corner)/*.header views/$(corner)/ &&) true

# ------------------------------------------------------------------
# Checks and tests
# ------------------------------------------------------------------

check-netlists: netlists
	$(GRIDRAIL) check-netlists

check-map: lib
	$(GRIDRAIL) check-map $(foreach corner,$(CORNERS),--corner $(corner))

check-law: law
	$(GRIDRAIL) check-law

check-specify: views
	$(GRIDRAIL) check-specify $(foreach corner,$(VIEWS),--corner $(corner)) --jobs $(JOBS)

check-sdf: views
	$(GRIDRAIL) check-sdf $(foreach corner,$(PATHS_CORNERS),--corner $(corner)) --design $(DESIGN)

check-paths: lib
	$(GRIDRAIL) check-paths $(foreach corner,$(PATHS_CORNERS),--corner $(corner)) --design $(DESIGN) \
	    --jobs $(JOBS)

check-datasheet: datasheet
	$(GRIDRAIL) check-datasheet --jobs $(JOBS)

# The regenerated reports under doc/ against git HEAD, run tables apart.
check-reports: $(BIN)/.ready
	$(GRIDRAIL) check-reports

check-pending: $(BIN)/.ready
	$(GRIDRAIL) check-pending

test: lib check-netlists check-map law check-law datasheet check-datasheet check-specify \
      check-sdf check-paths
	$(BIN)/pytest -q
	$(GRIDRAIL) check-pending
	$(GRIDRAIL) check-reports

# Declared by the plan and not built yet; signoff/pending holds its row.
bench:
	@echo "make bench: not built yet, see plan:bench in signoff/pending" >&2
	@false

clean:
	rm -rf $(BUILD)
