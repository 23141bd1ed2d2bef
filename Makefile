# rasdrv build and checks

SIGNOFF ?= signoff
CONFIG := signoff/rasdrv.toml
CORE_CONFIG := signoff/core.toml
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: all link rtl layout extracted picture test tests signoff clean

all: layout link

rtl: build/cal_sar.vvp

build/cal_sar.vvp: rtl/cal_sar_cosim.sv rtl/cal_sar.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $^

layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl
	rm -rf build/layout
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/core.tcl > build/layout/magic.log 2>&1 || (tail -20 build/layout/magic.log; exit 1)
	test -s $@

# The driver's benches simulate the extraction with parallel fingers merged, because
# Magic gives every finger its own device and the runs are then three times slower.
extracted: build/extracted/core_merged.spice

build/extracted/core_merged.spice: build/layout/core.gds scripts/merge_fingers.tcl spice/core.spice spice/outpair.spice spice/replica.spice
	$(SIGNOFF) extract $(CORE_CONFIG) core
	tclsh scripts/merge_fingers.tcl build/extracted/core.spice $@

picture: doc/core_layout.png

doc/core_layout.png: build/layout/core.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

link: rtl extracted
	$(SIGNOFF) sim $(CONFIG) link --corner tt

tests:
	tclsh tests/all.tcl

signoff: rtl extracted
	tclsh scripts/signoff_run.tcl $(CORE_CONFIG)
	tclsh scripts/signoff_run.tcl $(CONFIG)

test: tests signoff

clean:
	rm -rf build
