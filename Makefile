.PHONY: all build layout system test r3 clean

all: system

build:
	tclsh scripts/build_rtl.tcl

layout:
	tclsh scripts/layout.tcl

system: build layout
	tclsh scripts/bench.tcl system tt code_offset=8

test: build layout
	tclsh scripts/test.tcl

r3: build layout
	tclsh scripts/r3_delay.tcl

clean:
	rm -rf build
