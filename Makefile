# rasdrv build and checks

SIGNOFF ?= signoff
CONFIG := signoff/rasdrv.toml
CORE_CONFIG := signoff/core.toml
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: all link rtl model layout extracted picture test tests signoff clean

all: layout link

rtl: build/cal_sar.vvp

build/cal_sar.vvp: rtl/cal_sar_cosim.sv rtl/cal_sar.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $^

model: build/model/rasdrv_out.osdi

build/model/rasdrv_out.osdi: model/rasdrv_out.va
	mkdir -p build/model
	openvaf $< -o $@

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

.PHONY: flow records plots
flow:
	tclsh scripts/flow.tcl

# Records too long for CI, from the model at each corner
records: rtl model extracted
	tclsh scripts/records.tcl doc/records.md

# Datasheet curves from the last records and an s22 run at each corner
PLOT_PYTHON := build/plotenv/bin/python
$(PLOT_PYTHON):
	python3 -m venv build/plotenv
	build/plotenv/bin/pip install -q matplotlib

plots: $(PLOT_PYTHON)
	mkdir -p build/plots
	for corner in tt ss_cold ss_hot ff_hot; do \
		$(SIGNOFF) sim $(CONFIG) s22 --corner $$corner --out build/plots/$$corner > build/plots/$$corner.log 2>&1 & \
	done; wait
	$(PLOT_PYTHON) scripts/plots.py --model build/records/tt/spec/model/tt --label "tt, transistors at the calibrated code" \
		--s22 $(foreach corner,tt ss_cold ss_hot ff_hot,$(corner)=build/plots/$(corner)/spec/s22/$(corner)) --out doc

tests:
	tclsh tests/all.tcl

signoff: rtl model extracted
	tclsh scripts/signoff_run.tcl $(CORE_CONFIG)
	tclsh scripts/signoff_run.tcl $(CONFIG)

test: tests signoff

clean:
	rm -rf build
