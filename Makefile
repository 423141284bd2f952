# conserve-cell: size, build and sign off the zero-aware 8T SRAM cell.
#   make flow       the main job: setup, sizes (build/sizes), all, signoff
#   make setup      the Python venv (.venv) with the project installed
#   make all        netlists and layouts from the committed sizes/
#   make sizes      re-size into build/sizes/ (conserve size cell)
#   make resize     re-size za8t from the committed sizes/ into build/sizes/ (TRIALS trials, SAMPLES samples, no equations stage)
#   make column     size the column periphery and fix the RSEL-to-SAE delay (build/sizes/column.json)
#   make accept     copy build/sizes/*.json into sizes/, build/doc/*.md into doc/
#   make margins    margins in mismatch sigma of the last sign-off run (build/doc/margins.md)
#   make signoff    signoff run signoff/za16x16.toml (only SIGNOFF PASS is signed off)
#   make test       pytest
#   make energy-standin  the write study's energy stand-in of both tiles, 15 corners (ASSIST=none|held|recycle|FILE)
PYTHON  ?= python3
PY      ?= .venv/bin/python
CONSERVE = PYTHONPATH=src $(PY) -m conserve
CELLS    = za8t ref6t senseamp colza col6t
SPEC     = spec/za8t.toml

flow: setup sizes all signoff

.PHONY: flow setup all netlists layouts benches sizes resize column accept margins signoff test clean energy-standin
.DEFAULT_GOAL := all

setup: .venv/.done
.venv/.done: pyproject.toml
	$(PYTHON) -m venv .venv
	.venv/bin/pip install -q -e .
	touch $@

all: netlists layouts benches

netlists: $(CELLS:%=build/netlist/%.spice)
build/netlist/%.spice: sizes/%.json src/conserve/netlist/templates/%.spice.j2 src/conserve/netlist/__init__.py
	$(CONSERVE) netlist $* --sizes $< --out $@

# the column's cells share sizes/column.json, and their generators draw the bitcells from sizes/
COLUMN_CELLS = senseamp colza col6t
$(COLUMN_CELLS:%=build/netlist/%.spice): build/netlist/%.spice: sizes/column.json src/conserve/netlist/templates/%.spice.j2 src/conserve/netlist/__init__.py
	$(CONSERVE) netlist $* --sizes $< --out $@

layouts: $(CELLS:%=build/gds/%.gds)
$(COLUMN_CELLS:%=build/gds/%.gds): build/gds/%.gds: sizes/column.json sizes/za8t.json sizes/ref6t.json $(wildcard src/conserve/layout/*.py src/conserve/layout/cells/*.py)
	$(CONSERVE) layout cell $* --sizes $< --out $@
build/gds/%.gds: sizes/%.json $(wildcard src/conserve/layout/*.py src/conserve/layout/cells/*.py)
	$(CONSERVE) layout cell $* --sizes $< --out $@

benches: build/benches/write.spice build/benches/periphery.spice build/benches/read.spice
build/benches/periphery.spice: sizes/periphery.json src/conserve/netlist/periphery.py $(wildcard src/conserve/netlist/templates/*.spice.j2)
	$(CONSERVE) netlist periphery --sizes $< --out $@
build/benches/write.spice: $(SPEC) src/conserve/benchparams.py
	$(CONSERVE) bench-params --spec $(SPEC) --out $@
build/benches/read.spice: sizes/column.json src/conserve/benchparams.py
	$(CONSERVE) bench-params --column $< --out $@

sizes: benches
	$(CONSERVE) size cell --vdd 1.2 --spec $(SPEC) --out build/sizes

TRIALS  ?= 24
SAMPLES ?= 10
resize: benches
	$(CONSERVE) size cell --vdd 1.2 --spec $(SPEC) --from sizes --trials $(TRIALS) --samples $(SAMPLES) --out build/sizes

build/extracted/za8t.spice: build/gds/za8t.gds build/netlist/za8t.spice
	signoff extract signoff/za16x16.toml za8t
build/extracted/ref6t.spice: build/gds/ref6t.gds build/netlist/ref6t.spice
	signoff extract signoff/za16x16.toml ref6t

column: build/benches/write.spice build/benches/periphery.spice build/extracted/za8t.spice build/extracted/ref6t.spice
	$(CONSERVE) size column --rows 16 --bits 16 --out build/sizes

accept:
	@files=$$(ls build/sizes/*.json build/doc/*.md 2>/dev/null); \
	  test -n "$$files" || { echo "nothing to accept: run make sizes or make margins"; exit 1; }; \
	  for f in $$files; do if grep -q '"unmet"' "$$f"; then echo "not accepted: $$f is marked unmet"; exit 1; fi; done; \
	  for f in $$files; do case $$f in *.json) cp "$$f" sizes/;; *) cp "$$f" doc/;; esac; echo "accepted $$f"; done

margins:
	$(CONSERVE) margins --values build/signoff/za16x16/spec/values.csv --out build/doc/margins.md \
	  --run "the values of signoff run signoff/za16x16.toml at commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)"

signoff: all
	signoff run signoff/za16x16.toml

ASSIST ?= none
energy-standin: all
	signoff extract signoff/za16x16.toml za8t ref6t
	$(CONSERVE) bench energy_standin --corner ff,ss,fs,sf,tt --assist $(ASSIST)

# the column bench's hand check reads the extracted za8t
test: benches netlists build/extracted/za8t.spice
	PYTHONPATH=src $(PY) -m pytest -q

clean:
	rm -rf build
