PYTHON ?= python3
MAGIC ?= magic
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS = lsup_x1 fill_pitch

.PHONY: all layout views test unit signoff clean
.SECONDARY:

all: layout

layout: $(CELLS:%=build/gds/%.gds) build/lef/kite_site.lef

build/layout/%.tcl: kite_shift/layout.py kite_shift/template.py template/kite_shift.toml
	$(PYTHON) -m kite_shift.layout $*

build/gds/%.gds: build/layout/%.tcl
	mkdir -p build/gds build/lef build/log
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > build/log/magic_$*.log 2>&1 < /dev/null
	test -s $@

build/lef/kite_site.lef: kite_shift/site.py kite_shift/template.py template/kite_shift.toml
	$(PYTHON) -m kite_shift.site $@

views: layout
	mkdir -p layout lef
	cp $(CELLS:%=build/layout/%.tcl) layout/
	cp $(CELLS:%=build/lef/%.lef) build/lef/kite_site.lef lef/

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run signoff/kite_shift.toml

test: unit signoff

clean:
	rm -rf build
