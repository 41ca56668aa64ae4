PYTHON ?= python3
SIGNOFF ?= signoff
CELL_SOURCES := $(wildcard didcam/*.py didcam/cells/*.py)

.PHONY: all cells test pytest signoff signoff-full peer clean

all: cells

cells: build/cells.stamp

build/cells.stamp: $(CELL_SOURCES)
	$(PYTHON) -m didcam.build_cells build
	touch $@

test: pytest signoff

pytest: cells
	$(PYTHON) -m pytest -q

signoff: cells
	$(SIGNOFF) run signoff/tcam.toml

signoff-full: cells
	$(SIGNOFF) run signoff/tcam_full.toml

peer:
	$(PYTHON) -m didcam.peer build/signoff/tcam/report.json

clean:
	rm -rf build
