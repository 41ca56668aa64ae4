PYTHON ?= python3
SIGNOFF ?= signoff
DIDCAM = $(PYTHON) -m didcam
CELL_SOURCES := $(wildcard didcam/cells/*.py)
SIZER_SOURCES := $(wildcard didcam/size/*.py) didcam/measure/snm.py didcam/array/split_supply.py didcam/array/wiring.py \
                 didcam/data/comparator_fit.json didcam/data/wiring.json

.PHONY: all cells tiles wiring lut sizing netlists check-sizes check-layout test pytest signoff signoff-full predict mc-full mc-full-schematic energy-terms \
        wired peer clean
.SECONDARY:

all: cells tiles netlists

# DRAWN CELLS
cells: build/cells.stamp

# The drawn bit cell takes its sizes from the report of tcam_16x16.
build/cells.stamp: build/tcam_16x16/sizing.json $(CELL_SOURCES)
	$(PYTHON) -m didcam.cells.build_cells build build/tcam_16x16/sizing.json
	touch $@

# LOOKUP
LUT_TABLES := build/lut/sg13_lv_nmos.npz build/lut/sg13_lv_pmos.npz

lut: $(LUT_TABLES)

$(LUT_TABLES) &: didcam/size/lut_build.py didcam/size/lut.py
	$(PYTHON) -m didcam.size.lut_build build/lut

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

build/%/placement.json: build/%/sizing.json didcam/array/place.py $(CELL_SOURCES)
	$(DIDCAM) place specs/$*.toml

STIMULUS := $(wildcard didcam/stimulus/*.py) didcam/array/split_supply.py

# TILED ROW CELLS, each named as the netlister names it
TILES := build/gds/tcam_row16.gds build/gds/tcam_row8_8x8.gds build/gds/tcam_row8_32x8.gds
TILER := didcam/array/tile.py didcam/array/place.py $(CELL_SOURCES)

tiles: $(TILES)

build/gds/tcam_row16.gds: build/tcam_16x16/placement.json $(TILER)
	$(DIDCAM) tile $< --row tcam_row16

build/gds/tcam_row8_8x8.gds: build/tcam_8x8/placement.json $(TILER)
	$(DIDCAM) tile $< --row tcam_row8_8x8

build/gds/tcam_row8_32x8.gds: build/tcam_32x8/placement.json $(TILER)
	$(DIDCAM) tile $< --row tcam_row8_32x8

# WIRING RECORD: the tiled rows extracted by signoff and their wiring per bit written into
# didcam/data/wiring.json, which the sizer reads. It is committed; run this after a change of the
# bit cell's drawing and commit the record with it.
wiring: $(TILES)
	$(PYTHON) -m didcam.array.wiring record

# Each array also gives its row cell alone (tcam_row8_8x8), and tcam_16x16 gives tcam_row16 and every
# periphery cell alone, for sign-off, and its split-supply variant for the energy term check. The wired
# variant comes from the same placement in the same run.
row_of = $(if $(filter tcam_16x16,$1),tcam_row16,tcam_row$(lastword $(subst x, ,$1))_$(subst tcam_,,$1))

build/schematic/%.spice build/wired/%.spice: build/%/placement.json didcam/array/netlist.py didcam/array/wiring.py \
                                             didcam/data/wiring.json $(STIMULUS)
	$(DIDCAM) netlist $< --row $(call row_of,$*) $(if $(filter tcam_16x16,$*),--leaves --energy) --wired build/wired

# SIZE CHECK: every device of every generated netlist against its sizing report
check-sizes: $(NETLISTS)
	set -e; for name in $(COMPILED); do $(DIDCAM) check-sizes build/schematic/$$name.spice build/$$name/sizing.json; done
	set -e; for name in tcam_row16 $(PERIPHERY); do $(DIDCAM) check-sizes build/schematic/$$name.spice build/tcam_16x16/sizing.json; done
	set -e; for name in 8x8 32x8; do $(DIDCAM) check-sizes build/schematic/tcam_row8_$$name.spice build/tcam_$$name/sizing.json; done

# LAYOUT RULE OF THE SENSE AMPLIFIER: tap rings and input-pair dummies of every ml_sense in these GDS
SENSE_GDS := build/gds/ml_sense.gds

check-layout: cells $(filter $(TILES),$(SENSE_GDS))
	$(PYTHON) -m didcam.rules.sense_amplifier $(SENSE_GDS)

# KIT'S SRAM BIT CELL, THE LEAKAGE BENCH'S PEER, READ FROM THE KIT IN PLACE
PEER_NETLIST := build/peer/sram_bitcell.spice

$(PEER_NETLIST): didcam/measure/peer_netlist.py
	$(PYTHON) -m didcam.measure.peer_netlist $@

# TESTS AND SIGN-OFF
# predict reads the figures of the signoff run, so it comes after it.
test: pytest check-sizes check-layout signoff predict

pytest: cells tiles lut netlists
	$(PYTHON) -m pytest -q

signoff: cells tiles netlists $(PEER_NETLIST)
	$(SIGNOFF) run signoff/tcam.toml

signoff-full: cells tiles netlists $(PEER_NETLIST)
	$(SIGNOFF) run signoff/tcam_full.toml

predict:
	$(PYTHON) -m didcam.measure.predict

# OFFSET WITH 1000 SAMPLES, OUTSIDE CI
# mc-full runs the drawn cell's extracted netlist and mc-full-schematic its schematic; each writes its own section
# of doc/offset_mc.rst. signoff sim exits 1 when a row is missed, as the 1000 samples are expected to show. The
# summary fails where the run of any sample is missing or holds no figure.
MC_RUNS := build/signoff/mc-full

mc-full: cells netlists
	$(SIGNOFF) sim signoff/tcam.toml offset --samples 1000 --out $(MC_RUNS)/extracted || test $$? -eq 1
	$(PYTHON) -m didcam.measure.mc_summary $(MC_RUNS)/extracted/spec/offset doc/offset_mc.rst --netlist extracted

mc-full-schematic: cells netlists
	$(SIGNOFF) sim signoff/tcam.toml offset --schematic --samples 1000 --out $(MC_RUNS)/schematic || test $$? -eq 1
	$(PYTHON) -m didcam.measure.mc_summary $(MC_RUNS)/schematic/spec/offset doc/offset_mc.rst --netlist schematic \
	    --command "make mc-full-schematic"

# ENERGY BY BLOCK, OUTSIDE CI: one run of the split-supply netlist and one of the energy bench, at tt,
# recorded for the term test of tests/measure/test_energy_terms.py
energy-terms: netlists
	$(PYTHON) -m didcam.measure.energy_terms

# WIRED VARIANTS, OUTSIDE CI: the search, random-draw, truth and wake-up benches on the arrays with their recorded
# wiring and on the plain schematics, at four corners, six ngspice runs at a time. signoff sim exits 1
# where a run fails; the summary shows every failure with its message and then fails itself.
WIRED_RUNS := build/wired/runs
WIRED_BENCHES := search search_8x8 search_32x8 random truth truth_16x16 wake wake_8x8
WIRED_CORNERS := tt,ss_hot,ff_hot,ss_cold
SCHEMATIC_CORNERS := tt,ss_hot,ff_hot,ss_cold

wired: $(NETLISTS) $(patsubst %,build/wired/%.spice,$(COMPILED))
	$(SIGNOFF) sim signoff/wired.toml $(WIRED_BENCHES) --corner $(WIRED_CORNERS) -j 6 --out $(WIRED_RUNS)/wired \
	    || test $$? -eq 1
	$(SIGNOFF) sim signoff/wired.toml $(WIRED_BENCHES) -D netlist=schematic --corner $(SCHEMATIC_CORNERS) -j 6 \
	    --out $(WIRED_RUNS)/schematic || test $$? -eq 1
	$(PYTHON) -m didcam.measure.wired_summary $(WIRED_RUNS) build/wired --benches "$(WIRED_BENCHES)" \
	    --wired $(WIRED_CORNERS) --schematic $(SCHEMATIC_CORNERS)

peer:
	$(PYTHON) -m didcam.measure.peer build/signoff/tcam/report.json

clean:
	rm -rf build
