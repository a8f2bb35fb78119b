.PHONY: all build system test r3 clean

all: system

build:
	tclsh scripts/build_rtl.tcl

system: build
	tclsh scripts/bench.tcl system tt code_offset=8

test: build
	tclsh scripts/test.tcl

r3: build
	tclsh scripts/r3_delay.tcl

clean:
	rm -rf build
