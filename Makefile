PYTHON ?= python3.11
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS = lsup_x1 fill_pitch
VENV = build/venv

.PHONY: all layout views extract report test unit signoff clean
.SECONDARY:

all: layout

layout: $(CELLS:%=build/gds/%.gds) build/lef/kite_site.lef build/handcalc/level1.toml

build/layout/%.tcl: kite_shift/layout.py kite_shift/template.py template/kite_shift.toml build/sizing/lsup_x1.toml
	$(PYTHON) -m kite_shift.layout $*

build/sizing/lsup_x1.toml: kite_shift/sizing.py kite_shift/handcalc.py build/handcalc/level1.toml
	$(PYTHON) -m kite_shift.sizing lsup_x1

build/gds/%.gds: build/layout/%.tcl kite_shift/abstract.py
	mkdir -p build/gds build/lef build/log
	rm -f $@ build/lef/$*.lef
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > build/log/magic_$*.log 2>&1 < /dev/null
	test -s $@ && test -s build/lef/$*.lef
	$(PYTHON) -m kite_shift.abstract $* build/lef/$*.lef

build/lef/kite_site.lef: kite_shift/site.py kite_shift/template.py template/kite_shift.toml
	$(PYTHON) -m kite_shift.site $@

build/handcalc/level1.toml: kite_shift/fit.py signoff/kite_shift.limits.toml
	$(PYTHON) -m kite_shift.fit $@

views: layout
	mkdir -p layout lef
	cp $(CELLS:%=build/layout/%.tcl) layout/
	cp $(CELLS:%=build/lef/%.lef) build/lef/kite_site.lef lef/
	mkdir -p handcalc sizing
	cp build/handcalc/level1.toml handcalc/level1.toml
	cp build/sizing/lsup_x1.toml sizing/

extract: layout
	signoff extract signoff/kite_shift.toml $(CELLS)

report: extract
	$(PYTHON) -m kite_shift.report
	cp build/doc/hand_analysis.md doc/hand_analysis.md

# the test environment is made once from the test extras of pyproject.toml
$(VENV)/ready: pyproject.toml
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(PYTHON) -c "import tomllib; print('\n'.join(tomllib.load(open('pyproject.toml', 'rb'))['project']['optional-dependencies']['test']))" > $(VENV)/requirements.txt
	$(VENV)/bin/python -m pip install --no-cache-dir -q -r $(VENV)/requirements.txt
	touch $@

unit: $(VENV)/ready
	$(VENV)/bin/python -m pytest -q tests
	$(VENV)/bin/python -m kite_shift.handcalc nand3

signoff: layout
	signoff run signoff/kite_shift.toml

test: unit signoff

clean:
	rm -rf build
