export DESIGN_NAME = strip
export PLATFORM = ihp-sg13g2

STRIP_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
KITE_ROOT := $(abspath $(STRIP_DIR)/../..)

# every output of the flow lands under build/block, and so do the home and runtime
# folders that KLayout, Yosys and Qt would otherwise write to
export WORK_HOME = $(KITE_ROOT)/build/block
export HOME := $(WORK_HOME)/home
export XDG_RUNTIME_DIR := $(WORK_HOME)/runtime
$(shell mkdir -p -m 700 $(HOME) $(XDG_RUNTIME_DIR))

export VERILOG_FILES = $(STRIP_DIR)/strip.v
export SDC_FILE = $(STRIP_DIR)/strip.sdc

# kite views, with the site and every cell in the one library LEF
export ADDITIONAL_LEFS = $(KITE_ROOT)/lef/kite_shift.lef
export ADDITIONAL_TYP_LIBS = $(wildcard $(KITE_ROOT)/lib/kite_shift_typ_*.lib)
export ADDITIONAL_SLOW_LIBS = $(wildcard $(KITE_ROOT)/lib/kite_shift_slow_*.lib)
export ADDITIONAL_FAST_LIBS = $(wildcard $(KITE_ROOT)/lib/kite_shift_fast_*.lib)
export ADDITIONAL_GDS = $(wildcard $(KITE_ROOT)/build/gds/*.gds)

# the platform's config.mk sets CoreSite unconditionally
override export PLACE_SITE = kite_site

# die.tcl sizes one row of kite_site to the instances, and row.tcl places them in order of their names
export STRIP_MARGIN = 5.0
export PRE_FLOORPLAN_TCL = $(STRIP_DIR)/die.tcl
export POST_FLOORPLAN_TCL = $(STRIP_DIR)/row.tcl
export IO_CONSTRAINTS = $(STRIP_DIR)/pins.tcl
export PDN_TCL = $(STRIP_DIR)/pdn.tcl

# the row has no CoreSite, so no kit buffer can be placed at a port
export DONT_BUFFER_PORTS = 1

# decap cells break M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
