.PHONY: all build layout flow layout-png system test ci-time r3 delay crossed model-records acquire plots plot-tools clean

all: system

build:
	tclsh scripts/build_rtl.tcl

layout:
	tclsh scripts/layout.tcl

flow: build
	tclsh flow/run.tcl

# KLayout runs Python only, so the renderer is the one script of the flow that is not Tcl.
layout-png: layout flow
	klayout -zz -r scripts/layout_png.py -rd cells="mod_stage bias_stage sequencer"

system: build layout
	tclsh scripts/bench.tcl system tt code_offset=8 mod_direction=1

test: build layout
	tclsh scripts/test.tcl

# LOG names the saved output of a clean-clone .ci/run, for its wall times.
ci-time: build layout
	tclsh scripts/ci_time.tcl $(if $(LOG),--log $(LOG))

r3: build layout
	tclsh scripts/r3_delay.tcl

delay: build layout
	tclsh scripts/delay.tcl

crossed: build layout
	tclsh scripts/crossed.tcl

model-records: build layout
	tclsh scripts/model_records.tcl

# About half an hour at tt on three cores, so CI does not run it.
acquire: build layout
	tclsh scripts/acquire.tcl

# gnuplot-nox is not part of the machine image, so this step installs it from Debian.
plot-tools:
	command -v gnuplot >/dev/null || { apt-get update -qq && apt-get install -y -qq gnuplot-nox; }

plots: plot-tools
	tclsh scripts/plots.tcl $(RUNS)

clean:
	rm -rf build
