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
MODELS    := signoff/sram10t_8x8.toml
TIMING    := design/sram10t_8x8.timing.yaml
TILE_SPICE := build/extracted/sram10t_8x8.spice

.PHONY: all venv views schematic netlist params layout figures predict size update-views \
        extracted liberty verilog tile-views characterise-tile liberty-check datasheet test full clean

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

# ---------------------------------------------------------------------------
# Views of the 8x8 tile
# ---------------------------------------------------------------------------

# The netlist that the models configuration simulates and the Liberty is
# characterised on
extracted: layout
	signoff extract $(CONFIG) sram10t_8x8 --out build/signoff/extract --to build/extracted

# Liberty and Verilog are written from the committed characterisation, so
# a fault in a writer shows in the views that signoff judges.
liberty: $(STAMP)
	$(TOOL) liberty --data $(TIMING) --out build/liberty

verilog: $(STAMP)
	$(TOOL) verilog --data $(TIMING) --out build/verilog/sram10t_8x8.v

tile-views: liberty verilog

# About 29 minutes on six cores, outside CI. It rewrites the committed
# characterisation, which the views are then written from.
characterise-tile: extracted
	$(TOOL) characterise-tile --netlist $(TILE_SPICE) --jobs 6 --out $(TIMING)
	$(MAKE) tile-views
	cp build/liberty/*.lib views/liberty/
	cp build/verilog/sram10t_8x8.v views/verilog/

liberty-check: liberty extracted
	$(TOOL) liberty-check --libs build/liberty --netlist $(TILE_SPICE)

# ---------------------------------------------------------------------------
# Datasheet
# ---------------------------------------------------------------------------

# Written from the last runs of make test and make full, which must both
# have ended, and from a waveform run of its own on the extracted cell
RUN_LABEL ?= of $(shell date +%F)

datasheet: $(STAMP)
	signoff extract $(CONFIG) sram10t --out build/signoff/extract-cell --to build/extracted
	$(TOOL) datasheet \
	  --sizes $(SIZES) "alybitsizer size, seed 1" \
	  --sizes $(PEER) "alybitsizer size --cell sram6t, seed 1" \
	  --limits signoff/sram10t.limits.toml "shared lock" \
	  --limits signoff/sram10t_full.limits.toml "shared lock" \
	  --config $(CONFIG) "project configuration" \
	  --config $(FULL) "project configuration" \
	  --run build/signoff/sram10t_full "make full run $(RUN_LABEL)" \
	  --run build/signoff/sram10t "make test run $(RUN_LABEL)" \
	  --liberty views/liberty/sram10t_8x8_tt.lib "alybitsizer liberty" \
	  --liberty views/liberty/sram10t_8x8_ss_cold.lib "alybitsizer liberty" \
	  --liberty views/liberty/sram10t_8x8_ff_hot.lib "alybitsizer liberty" \
	  --netlist build/extracted/sram10t.spice "signoff extract signoff/sram10t.toml sram10t" \
	  --out doc/datasheet.md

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
# The Verilog model is compared with the pattern runs that signoff has just
# made, and the Liberty with fresh runs of one arc of each kind.
test: views layout extracted tile-views
	$(BIN)/pytest -q tests
	status=0; signoff run $(CONFIG) || status=$$?; \
	$(TOOL) verilog-check build/signoff/sram10t/spec/pattern/*/run.log || status=1; \
	$(TOOL) liberty-check --libs build/liberty --netlist $(TILE_SPICE) || status=1; \
	signoff run $(MODELS) || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# The seven corners of both locked files and the 500-sample rows, about
# three minutes on 8 cores. CI runs make test only.
full: views layout
	status=0; signoff run $(FULL) || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
