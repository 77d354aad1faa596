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
PEER      := design/sram6t.sizes.yaml
CONFIG    := signoff/sram10t.toml
FULL      := signoff/sram10t_full.toml

.PHONY: all venv views schematic netlist params layout figures predict size update-views test full clean

all: views layout figures predict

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

# Every view is rebuilt on each call from the committed sizes file, because
# each takes about a second and a fault's build must never find a stale one.
views: schematic netlist params

schematic: $(STAMP)
	$(TOOL) schematic --sizes $(SIZES) --out build/xschem
	$(TOOL) schematic --sizes $(PEER) --out build/xschem

# The 8x8 tile is written by the 10T schematic call, and xschem takes its
# bitcell from the sram10t views beside it.
netlist: schematic
	$(TOOL) netlist --schematic build/xschem/sram10t.sch --out build/netlist
	$(TOOL) netlist --schematic build/xschem/sram10t_8x8.sch --out build/netlist
	$(TOOL) netlist --schematic build/xschem/sram6t.sch --out build/netlist

# The spec file's Data_Out load and other bench values, and the tile's
# pattern bench, for signoff's runs
params: $(STAMP)
	$(TOOL) params --out build/benches
	$(TOOL) pattern --out build/benches/pattern.sp

layout: $(STAMP)
	$(TOOL) layout --sizes $(SIZES) --out build/gds --lef build/lef
	$(TOOL) layout --sizes $(PEER) --out build/gds

figures: $(STAMP)
	$(TOOL) check-sizes $(SIZES)

# Hand figures beside the schematic in ngspice, and beside the extracted
# figures of the last signoff run where one has been made.
predict: $(STAMP)
	$(TOOL) predict --sizes $(SIZES)

# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------

# Rewrites the sizes file and the committed views. Neither CI nor a fault's
# build calls it, because it takes many minutes and would overwrite a
# planted sizes patch.
size: $(STAMP)
	$(TOOL) size --compare doc/sizing.md --out $(SIZES)
	$(TOOL) size --cell sram6t --out $(PEER)
	$(MAKE) update-views

# Copies the views just built over the committed ones, after a change of
# sizes or generator. signoff's rebuilt check holds the two equal.
update-views: schematic params layout
	cp build/xschem/sram10t.sch build/xschem/sram10t.sym \
	   build/xschem/sram10t_8x8.sch build/xschem/sram10t_8x8.sym \
	   build/xschem/sram6t.sch build/xschem/sram6t.sym views/xschem/
	mkdir -p views/lef
	cp build/lef/sram10t_8x8.lef views/lef/
	cp build/benches/pattern.sp benches/

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

# The pending list is printed even when signoff fails, and make then
# returns signoff's status. SIGNOFF OPEN exits 0.
test: views layout
	$(BIN)/pytest -q tests
	status=0; signoff run $(CONFIG) || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# The seven corners of both locked files and the 500-sample rows, about
# three minutes on 8 cores. CI runs make test only.
full: views layout
	status=0; signoff run $(FULL) || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
