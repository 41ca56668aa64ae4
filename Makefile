PYTHON ?= python3
SIGNOFF ?= signoff
CELL_SOURCES := $(wildcard didcam/*.py didcam/cells/*.py)

.PHONY: all cells lut sizing test pytest signoff signoff-full peer clean

all: cells

cells: build/cells.stamp

build/cells.stamp: $(CELL_SOURCES)
	$(PYTHON) -m didcam.build_cells build
	touch $@

LUT_TABLES := build/lut/sg13_lv_nmos.npz build/lut/sg13_lv_pmos.npz

lut: $(LUT_TABLES)

$(LUT_TABLES) &: didcam/lut_build.py didcam/lut.py
	$(PYTHON) -m didcam.lut_build build/lut

SPECS := $(wildcard specs/*.toml)
SIZING := $(patsubst specs/%.toml,build/%/sizing.json,$(SPECS))

sizing: $(SIZING)

build/%/sizing.json: specs/%.toml $(LUT_TABLES) didcam/sizer.py didcam/energy.py didcam/report.py didcam/comparator_model.py didcam/data/comparator_fit.json
	$(PYTHON) -m didcam size $<

test: pytest signoff

pytest: cells lut
	$(PYTHON) -m pytest -q

signoff: cells
	$(SIGNOFF) run signoff/tcam.toml

signoff-full: cells
	$(SIGNOFF) run signoff/tcam_full.toml

peer:
	$(PYTHON) -m didcam.peer build/signoff/tcam/report.json

clean:
	rm -rf build
