# ---------------------------------------------------------------------------
# Makefile  Views and checks of the 10T bitcell
# ---------------------------------------------------------------------------

PYTHON    ?= python3.11
VENV      ?= .venv

BIN       := $(VENV)/bin
STAMP     := $(VENV)/.installed
SIZES     := design/sram10t.sizes.yaml
SOURCE    := $(wildcard src/alybitsizer/*.py src/alybitsizer/templates/*.j2)
LAYOUT    := $(wildcard src/alybitsizer/layout/*.py)

SCHEMATIC := views/xschem/sram10t.sch
NETLIST   := build/netlist/sram10t.spice
GDS       := build/gds/sram10t.gds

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

layout: $(GDS)

# The symbol is written together with the schematic.
$(SCHEMATIC): $(SIZES) $(SOURCE) $(STAMP)
	$(BIN)/alybitsizer schematic --sizes $(SIZES) --out views/xschem

$(NETLIST): $(SCHEMATIC) $(STAMP)
	$(BIN)/alybitsizer netlist --schematic $(SCHEMATIC) --out build/netlist

$(GDS): $(SIZES) $(LAYOUT) $(STAMP)
	$(BIN)/alybitsizer layout --sizes $(SIZES) --out build/gds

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
