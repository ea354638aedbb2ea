PYTHON ?= python3.11
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# cell lists from the registry
registry = $(shell $(PYTHON) -m kite_shift.cells list $(1))$(if $(filter 0,$(.SHELLSTATUS)),,$(error \
	$(strip $(PYTHON) -m kite_shift.cells list $(1)) failed))
CELLS := $(call registry)
LOGIC_CELLS := $(call registry,--logic)
SIZED := $(call registry,--sized)
CELL_MODULES = $(filter-out kite_shift/cells/__main__.py,$(wildcard kite_shift/cells/*.py))

VENV = build/venv
FLOW_HOME ?= /opt/orfs/flow
CORES := $(shell nproc)
RING_CORES ?= $(CORES)
STRIP = build/block/results/ihp-sg13g2/strip/base

.PHONY: all layout models views extract report datasheets crosscheck compare study test unit signoff clean ring domains
.SECONDARY:

all: layout models

layout: $(CELLS:%=build/gds/%.gds) build/lef/kite_site.lef build/lef/kite_shift.lef build/handcalc/level1.toml build/benches/wells.inc

build/layout/%.tcl: kite_shift/layout.py $(CELL_MODULES) kite_shift/template.py template/kite_shift.toml $(SIZED:%=build/sizing/%.toml)
	$(PYTHON) -m kite_shift.layout $*

build/sizing/%.toml: kite_shift/sizing.py $(CELL_MODULES) kite_shift/handcalc.py kite_shift/template.py template/kite_shift.toml build/handcalc/level1.toml
	$(PYTHON) -m kite_shift.sizing $*

build/sizing/lsup_en_x1.toml: kite_shift/sizing.py $(CELL_MODULES) kite_shift/handcalc.py build/handcalc/level1.toml
	$(PYTHON) -m kite_shift.sizing lsup_en_x1

build/gds/%.gds: build/layout/%.tcl kite_shift/abstract.py
	mkdir -p build/gds build/lef build/log
	rm -f $@ build/lef/$*.lef
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > build/log/magic_$*.log 2>&1 < /dev/null
	test -s $@ && test -s build/lef/$*.lef
	$(PYTHON) -m kite_shift.abstract $* build/lef/$*.lef

build/lef/kite_site.lef: kite_shift/site.py kite_shift/template.py template/kite_shift.toml
	$(PYTHON) -m kite_shift.site $@

# the library LEF follows the order of the registry
build/lef/kite_shift.lef: kite_shift/library_lef.py kite_shift/abstract.py build/lef/kite_site.lef $(CELLS:%=build/gds/%.gds) \
		kite_shift/cells/__init__.py
	$(PYTHON) -m kite_shift.library_lef $@ $(CELLS)

build/benches/wells.inc: kite_shift/wells.py kite_shift/layout.py $(CELL_MODULES) template/kite_shift.toml $(SIZED:%=build/sizing/%.toml)
	$(PYTHON) -m kite_shift.wells $(CELLS)

build/handcalc/level1.toml: kite_shift/fit.py signoff/kite_shift.limits.toml
	$(PYTHON) -m kite_shift.fit $@

views: layout models
	mkdir -p layout lef lib verilog
	cp build/lib/*.lib lib/
	cp $(CELLS:%=build/verilog/%.v) verilog/
	cp $(CELLS:%=build/layout/%.tcl) layout/
	cp $(CELLS:%=build/lef/%.lef) build/lef/kite_site.lef build/lef/kite_shift.lef lef/
	mkdir -p handcalc sizing
	cp build/handcalc/level1.toml handcalc/level1.toml
	cp $(SIZED:%=build/sizing/%.toml) sizing/

	cp build/benches/wells.inc benches/

extract: $(CELLS:%=build/extracted/%.spice)

build/extracted/%.spice: build/gds/%.gds cells/%.cdl
	signoff extract signoff/kite_shift.toml $*

models: build/lib/ready build/verilog/ready

build/characterise/ready: $(CELLS:%=build/extracted/%.spice) kite_shift/characterise.py kite_shift/cells/__init__.py
	$(PYTHON) -m kite_shift.characterise $(CELLS) $(if $(JOBS),--jobs $(JOBS))
	touch $@

build/lib/ready: build/characterise/ready kite_shift/liberty.py
	$(PYTHON) -m kite_shift.liberty
	touch $@

build/verilog/ready: build/lib/ready kite_shift/views.py
	$(PYTHON) -m kite_shift.views verilog
	touch $@

compare: extract
	signoff extract signoff/kit_cells.toml sg13g2_LevelUp
	signoff extract signoff/kite_shift.toml sg13g2_and2_1
	signoff extract signoff/kite_shift.toml sg13g2_or2_1
	$(PYTHON) -m kite_shift.compare $(if $(JOBS),--jobs $(JOBS))
	cp build/doc/kit_comparison.md doc/kit_comparison.md

# options of the up-shifter core on the extracted lsup_x1, beside the kit's LevelUp; not part of CI
study: build/extracted/lsup_x1.spice
	signoff extract signoff/kit_cells.toml sg13g2_LevelUp
	$(PYTHON) -m kite_shift.study $(if $(JOBS),--jobs $(JOBS))

datasheets: build/lib/ready
	$(PYTHON) -m kite_shift.views datasheets
	mkdir -p doc/datasheets
	cp build/doc/datasheets/*.md doc/datasheets/

report: extract
	$(PYTHON) -m kite_shift.report $(if $(JOBS),--jobs $(JOBS))
	cp build/doc/hand_analysis.md doc/hand_analysis.md

# the test environment is made once from the test extras of pyproject.toml
$(VENV)/ready: pyproject.toml
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(PYTHON) -c "import tomllib; print('\n'.join(tomllib.load(open('pyproject.toml', 'rb'))['project']['optional-dependencies']['test']))" > $(VENV)/requirements.txt
	$(VENV)/bin/python -m pip install --no-cache-dir -q -r $(VENV)/requirements.txt
	touch $@

unit: $(VENV)/ready
	$(VENV)/bin/python -m pytest -q -n $(or $(JOBS),$(CORES)) tests
	$(VENV)/bin/python -m kite_shift.handcalc nand3

crosscheck: models
	$(PYTHON) -m kite_shift.crosscheck $(LOGIC_CELLS) $(if $(JOBS),--jobs $(JOBS))

# the strip block, always from a clean flow folder, so that no step of an older run survives
ring: $(STRIP)/6_final.gds

$(STRIP)/6_final.gds: $(wildcard blocks/strip/*) $(wildcard lef/*.lef lib/*.lib) $(CELLS:%=build/gds/%.gds)
	rm -rf build/block
	mkdir -p build/log
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/blocks/strip/config.mk NUM_CORES=$(RING_CORES) \
		> build/log/ring.log 2>&1 || { tail -40 build/log/ring.log; exit 1; }

domains: ring
	$(PYTHON) -m kite_shift.domains $(STRIP)/6_final.v --lib lib/*.lib --ports blocks/strip/ports.toml

signoff: layout models ring
	signoff run signoff/kite_shift.toml

test: unit crosscheck domains signoff

clean:
	rm -rf build

print-%:
	@echo '$*=$($*)'
