PYTHON ?= python3
ICETAP = $(PYTHON) -m icetap.cli
CAP ?= 100f
SOURCES = $(wildcard icetap/*.py icetap/*/*.py)

.PHONY: all cell signoff test clean

all: cell signoff

# LAYOUTS AND NETLISTS
cell: build/cell/sca_cell.gds

build/cell/sca_cell.spice: $(SOURCES)
	$(ICETAP) build cell --cap $(CAP) --out build/cell

build/cell/sca_cell.gds: build/cell/sca_cell.spice
	$(ICETAP) merge build/cell/cells sca_cell $@
	$(ICETAP) check build/cell --layout-only

# SIGN-OFF
signoff: cell
	signoff run signoff/sca_cell.toml
	signoff run signoff/sca16.toml
	@echo "signoff/pending:"
	@cat signoff/pending

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
