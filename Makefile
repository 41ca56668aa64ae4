PYTHON ?= python3
SIGNOFF ?= signoff
DIDCAM = $(PYTHON) -m didcam
CELL_SOURCES := $(wildcard didcam/cells/*.py) didcam/layout.py didcam/schematic.py
SIZER_SOURCES := didcam/sizer.py didcam/energy.py didcam/energy_budget.py didcam/split_supply.py didcam/report.py \
                 didcam/periphery.py didcam/comparator_model.py \
                 didcam/data/comparator_fit.json didcam/lut.py

.PHONY: all cells lut sizing netlists check-sizes test pytest signoff signoff-full predict mc-full energy-terms peer clean
.SECONDARY:

all: cells netlists

# DRAWN CELLS
cells: build/cells.stamp

# The drawn bit cell takes its sizes from the report of tcam_16x16.
build/cells.stamp: build/tcam_16x16/sizing.json $(CELL_SOURCES) didcam/build_cells.py
	$(PYTHON) -m didcam.build_cells build build/tcam_16x16/sizing.json
	touch $@

# LOOKUP
LUT_TABLES := build/lut/sg13_lv_nmos.npz build/lut/sg13_lv_pmos.npz

lut: $(LUT_TABLES)

$(LUT_TABLES) &: didcam/lut_build.py didcam/lut.py
	$(PYTHON) -m didcam.lut_build build/lut

# SIZING
SPECS := $(wildcard specs/*.toml)
SIZING := $(patsubst specs/%.toml,build/%/sizing.json,$(SPECS))

sizing: $(SIZING)

build/%/sizing.json: specs/%.toml $(LUT_TABLES) $(SIZER_SOURCES) $(CELL_SOURCES)
	$(DIDCAM) size $<

# PLACEMENT AND NETLISTS OF THE COMPILED SIZES
COMPILED := tcam_8x8 tcam_16x16 tcam_32x8
NETLISTS := $(patsubst %,build/schematic/%.spice,$(COMPILED))
PERIPHERY := ml_precharge ml_sense sl_driver dl_driver wl_driver tcam_ctrl

netlists: $(NETLISTS)

build/%/placement.json: build/%/sizing.json didcam/place.py $(CELL_SOURCES)
	$(DIDCAM) place specs/$*.toml

STIMULUS := $(wildcard didcam/*_vectors.py) didcam/split_supply.py

# Each array also gives its row cell alone (tcam_row8_8x8), and tcam_16x16 gives tcam_row16 and every
# periphery cell alone, for sign-off, and its split-supply variant for the energy term check.
row_of = $(if $(filter tcam_16x16,$1),tcam_row16,tcam_row$(lastword $(subst x, ,$1))_$(subst tcam_,,$1))

build/schematic/%.spice: build/%/placement.json didcam/netlist.py $(STIMULUS)
	$(DIDCAM) netlist $< --row $(call row_of,$*) $(if $(filter tcam_16x16,$*),--leaves --energy)

# SIZE CHECK: every device of every generated netlist against its sizing report
check-sizes: $(NETLISTS)
	set -e; for name in $(COMPILED); do $(DIDCAM) check-sizes build/schematic/$$name.spice build/$$name/sizing.json; done
	set -e; for name in tcam_row16 $(PERIPHERY); do $(DIDCAM) check-sizes build/schematic/$$name.spice build/tcam_16x16/sizing.json; done
	set -e; for name in 8x8 32x8; do $(DIDCAM) check-sizes build/schematic/tcam_row8_$$name.spice build/tcam_$$name/sizing.json; done

# KIT'S SRAM BIT CELL, THE LEAKAGE BENCH'S PEER, READ FROM THE KIT IN PLACE
PEER_NETLIST := build/peer/sram_bitcell.spice

$(PEER_NETLIST): didcam/peer_netlist.py
	$(PYTHON) -m didcam.peer_netlist $@

# TESTS AND SIGN-OFF
# predict reads the figures of the signoff run, so it comes after it.
test: pytest check-sizes signoff predict

pytest: cells lut netlists
	$(PYTHON) -m pytest -q

signoff: cells netlists $(PEER_NETLIST)
	$(SIGNOFF) run signoff/tcam.toml

signoff-full: cells netlists $(PEER_NETLIST)
	$(SIGNOFF) run signoff/tcam_full.toml

predict:
	$(PYTHON) -m didcam.predict

# OFFSET WITH 1000 SAMPLES, OUTSIDE CI
MC_RUNS := build/signoff/mc-full

# signoff sim exits 1 when a row is missed, as the 1000 samples are expected to show. The summary
# fails where the run of any sample is missing or holds no figure.
mc-full: cells netlists
	$(SIGNOFF) sim signoff/tcam.toml offset --schematic --samples 1000 --out $(MC_RUNS) || test $$? -eq 1
	$(PYTHON) -m didcam.mc_summary $(MC_RUNS)/spec/offset doc/offset_mc.rst

# ENERGY BY BLOCK, OUTSIDE CI: one run of the split-supply netlist and one of the energy bench, at tt,
# recorded for the term test of tests/test_energy_bench.py
energy-terms: netlists
	$(PYTHON) -m didcam.energy_terms

peer:
	$(PYTHON) -m didcam.peer build/signoff/tcam/report.json

clean:
	rm -rf build
