CAP ?= 100f
SOURCES = $(wildcard icetap/*.py icetap/*/*.py)
CONFIGS = sca_cell sca_chain sca_write sca_row sca_read sca_input sca16
TESTS = tests
TOOLS = signoff ngspice magic netgen klayout

# PYTHON ENVIRONMENT
# The base interpreter is taken before .venv/bin goes first on PATH, so that a half-made
# environment is never used to make itself. Sign-off post scripts call python3 and find
# the project through the same PATH.
BASE_PYTHON := $(shell command -v python3)
VENV = .venv
PYTHON = $(VENV)/bin/python
STAMP = $(VENV)/installed
ICETAP = $(PYTHON) -m icetap.cli
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all cell chain row signoff test tools venv clean

all: cell chain row signoff

venv: $(STAMP)

$(STAMP): pyproject.toml
	@test -n "$(BASE_PYTHON)" || { echo "make: python3 is not on PATH; icetap needs Python 3.11 or newer" >&2; exit 1; }
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

tools:
	@for tool in $(TOOLS); do \
	    command -v $$tool >/dev/null || { echo "make: $$tool is not on PATH; the sign-off needs it (README, Tools)" >&2; exit 1; }; \
	done
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "make: no IHP SG13G2 kit under PDK_ROOT ('$(PDK_ROOT)')" >&2; exit 1; }

# LAYOUTS AND NETLISTS
PRIMS = test_nmos_nf3 test_pmos_nf2 test_ring test_cmim_20f test_cmim_row4 test_starved_inv test_mirror test_tgate test_read_driver test_sin_switch test_chain_stage

cell: build/cell/sca_cell.gds $(PRIMS:%=build/prims/%.gds)

build/cell/sca_cell.spice: $(SOURCES) | $(STAMP)
	$(ICETAP) build cell --cap $(CAP) --out build/cell

build/cell/sca_cell.gds: build/cell/sca_cell.spice
	$(ICETAP) merge build/cell/cells sca_cell $@
	$(ICETAP) check build/cell --layout-only

chain: build/chain/sca_chain8.gds $(PRIMS:%=build/prims/%.gds)

build/chain/sca_chain8.spice: $(SOURCES) | $(STAMP)
	$(ICETAP) build chain --out build/chain

build/chain/sca_chain8.gds: build/chain/sca_chain8.spice
	$(ICETAP) merge build/chain/cells sca_chain8 $@
	$(ICETAP) check build/chain --layout-only

ROW_CELLS ?= 16
ROW = sca_row$(ROW_CELLS)

# The layout check is the row target's own step, so that a faulted copy can merge its GDS
# and then be checked.
row: build/row/$(ROW).gds $(PRIMS:%=build/prims/%.gds)
	$(ICETAP) check build/row --layout-only

build/row/$(ROW).spice: $(SOURCES) | $(STAMP)
	$(ICETAP) build row --cells $(ROW_CELLS) --cap $(CAP) --out build/row

build/row/$(ROW).gds: build/row/$(ROW).spice
	$(ICETAP) merge build/row/cells $(ROW) $@

build/prims/test_nmos_nf3.spice: $(SOURCES) | $(STAMP)
	$(ICETAP) build prims --out build/prims

build/prims/%.gds: build/prims/test_nmos_nf3.spice
	$(ICETAP) merge build/prims/cells $* $@

# SIGN-OFF
# Every configuration runs even when one before it fails, and the open list is printed last.
signoff: cell chain row | tools
	@status=0; \
	for config in $(CONFIGS); do signoff run signoff/$$config.toml || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

test: | $(STAMP) tools
	$(PYTHON) -m pytest -q $(TESTS)

clean:
	rm -rf build
