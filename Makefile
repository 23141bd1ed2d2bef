# rasdrv build and checks

SIGNOFF ?= signoff
CONFIG := signoff/rasdrv.toml

.PHONY: all link rtl test tests signoff clean

all: link

rtl: build/cal_sar.vvp

build/cal_sar.vvp: rtl/cal_sar_cosim.sv rtl/cal_sar.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $^

link: rtl
	$(SIGNOFF) sim $(CONFIG) link --corner tt

tests:
	tclsh tests/all.tcl

signoff: rtl
	tclsh scripts/signoff_run.tcl $(CONFIG)

test: tests signoff

clean:
	rm -rf build
