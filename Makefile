PYTHON ?= python3
ICETAP = $(PYTHON) -m icetap.cli
CAP ?= 100f
SOURCES = $(wildcard icetap/*.py icetap/*/*.py)

.PHONY: all cell chain signoff test clean

all: cell chain signoff

# LAYOUTS AND NETLISTS
PRIMS = test_nmos_nf3 test_pmos_nf2 test_ring test_cmim_20f test_starved_inv test_mirror test_write_driver

cell: build/cell/sca_cell.gds $(PRIMS:%=build/prims/%.gds)

build/cell/sca_cell.spice: $(SOURCES)
	$(ICETAP) build cell --cap $(CAP) --out build/cell

build/cell/sca_cell.gds: build/cell/sca_cell.spice
	$(ICETAP) merge build/cell/cells sca_cell $@
	$(ICETAP) check build/cell --layout-only

chain: build/chain/sca_chain8.gds $(PRIMS:%=build/prims/%.gds)

build/chain/sca_chain8.spice: $(SOURCES)
	$(ICETAP) build chain --out build/chain

build/chain/sca_chain8.gds: build/chain/sca_chain8.spice
	$(ICETAP) merge build/chain/cells sca_chain8 $@
	$(ICETAP) check build/chain --layout-only

build/prims/test_nmos_nf3.spice: $(SOURCES)
	$(ICETAP) build prims --out build/prims

build/prims/%.gds: build/prims/test_nmos_nf3.spice
	$(ICETAP) merge build/prims/cells $* $@

# SIGN-OFF
signoff: cell chain
	signoff run signoff/sca_cell.toml
	signoff run signoff/sca_chain.toml
	signoff run signoff/sca16.toml
	@echo "signoff/pending:"
	@cat signoff/pending

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
