# gistcellsynth: the gcs7t library for SKY130 at 0.5 V

PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
# the tree's own sources come first, so a planted fault in a copy of the project takes effect
GCS := PYTHONPATH=src $(BIN)/python -m gistcellsynth.cli

LOGIC := gcs_inv_1 gcs_buf_2 gcs_dff_1 gcs_dedff_1 gcs_dff2_1
PHYSICAL := gcs_tap_1 gcs_fill_1 gcs_fill_2
CELLS := $(LOGIC) $(PHYSICAL)
SOURCES := $(shell find src -name '*.py') rules/gcs7t.toml
STRUCTURES := gcs_gates2_test
CHAINS := case_nand2 case_nor2 case_aoi21 case_aoi222 case_invp case_split case_inv4
CONFIGS := signoff/gcs.toml signoff/gcs_vmin.toml

.PHONY: all setup cells cell views reports extract signoff test clean

all: cells

# set-up
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

setup: $(VENV)/.installed

# layout and LEF of each cell into build/, made again when its schematic or the synthesiser
# changes; `make -j` builds the flops side by side
$(LOGIC:%=build/gds/%.gds): build/gds/%.gds: cells/%.cdl $(SOURCES) | $(VENV)/.installed
	$(GCS) build $*

$(PHYSICAL:%=build/gds/%.gds): build/gds/%.gds: $(SOURCES) | $(VENV)/.installed
	$(GCS) build $*

# and the test structures, chain cases, Magic views and Verilog models
cells: $(CELLS:%=build/gds/%.gds)
	$(GCS) build --out build/structures $(STRUCTURES)
	$(GCS) build --out build/structures --cells-dir tests/cases/chains $(CHAINS)
	$(GCS) mag $(CELLS)
	$(GCS) verilog $(CELLS)

# one cell into build/, as a fault's build needs: make cell CELL=gcs_buf_2
cell: setup
	$(GCS) build $(CELL)
	$(GCS) mag $(CELL)

# committed views from build/
views: cells
	cp build/lef/gcs7t_site.lef $(foreach cell,$(CELLS),build/lef/$(cell).lef) lef/
	mkdir -p verilog
	cp $(foreach cell,$(CELLS),build/verilog/$(cell).v) verilog/

reports: setup
	$(GCS) report template
	$(GCS) report ordering

extract: cells
	signoff extract signoff/gcs.toml
	signoff extract signoff/gcs_vmin.toml

# SIGNOFF OPEN and PASS exit 0; only a last line of SIGNOFF PASS is signed off
signoff: extract
	@mkdir -p build/logs
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config > build/logs/$$(basename $$config .toml).txt 2>&1 || status=1; \
	  cat build/logs/$$(basename $$config .toml).txt; \
	done; exit $$status

test: cells
	$(BIN)/python -m pytest
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
