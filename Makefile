# ---------------------------------------------------------------------------
# Makefile  Views and checks of the 10T bitcell
# ---------------------------------------------------------------------------

PYTHON    ?= python3.11
VENV      ?= .venv

BIN       := $(VENV)/bin
# The source tree goes ahead of the installed package, so that a fault's
# patched copy of the project builds from its own source.
TOOL      := PYTHONPATH=src $(BIN)/python -m alybitsizer.cli
STAMP     := $(VENV)/.installed
SIZES     := design/sram10t.sizes.yaml
SOURCE    := $(wildcard src/alybitsizer/*.py src/alybitsizer/templates/*.j2)

SCHEMATIC := views/xschem/sram10t.sch
NETLIST   := build/netlist/sram10t.spice

.PHONY: all venv views schematic netlist layout test clean

all: views layout

# ---------------------------------------------------------------------------
# Environment
# ---------------------------------------------------------------------------

venv: $(STAMP)

$(STAMP): pyproject.toml
	test -x $(BIN)/python || $(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -e '.[test]'
	touch $@

# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------

views: schematic netlist

schematic: $(SCHEMATIC)

netlist: $(NETLIST)

# The layout is redrawn on every call, because it takes under a second and
# a fault's build must never find a stale GDS.
layout: $(STAMP)
	$(TOOL) layout --sizes $(SIZES) --out build/gds

# The symbol is written together with the schematic.
$(SCHEMATIC): $(SIZES) $(SOURCE) $(STAMP)
	$(TOOL) schematic --sizes $(SIZES) --out views/xschem

$(NETLIST): $(SCHEMATIC) $(STAMP)
	$(TOOL) netlist --schematic $(SCHEMATIC) --out build/netlist

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

# The pending list is printed even when signoff fails, and make then
# returns signoff's status. SIGNOFF OPEN exits 0.
test: views layout
	$(BIN)/pytest -q tests
	status=0; signoff run signoff/sram10t.toml || status=$$?; \
	cat signoff/pending; exit $$status

clean:
	rm -rf build
