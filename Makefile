# pepsigma: trimmed second-order delta-sigma modulator on SKY130

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

# one thread an ngspice run, as the sign-off runs benches side by side
export OMP_NUM_THREADS := 1

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CORES ?= $(shell getconf _NPROCESSORS_ONLN)   # nproc would follow the OMP_NUM_THREADS above and give 1

.PHONY: all deps schematics netlists layout extracted run test check-scripts crossings signoff clean

all: netlists

# SET-UP

# Debian packages that the project calls, installed only where missing. The simulator, schematic
# editor, layout tools, kit and sign-off tool are the machine's own.
APT_TOOLS := tclsh:tcl make:make patch:patch rsync:rsync gnuplot:gnuplot-nox iverilog:iverilog vvp:iverilog
deps:
	@missing=""; for pair in $(APT_TOOLS); do command -v $${pair%%:*} >/dev/null || missing="$$missing $${pair#*:}"; done; \
	echo 'package require csv' | tclsh >/dev/null 2>&1 || missing="$$missing tcllib"; \
	if [ -n "$$missing" ]; then apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; fi
	@for tool in ngspice xschem magic netgen klayout yosys openroad signoff; do command -v $$tool >/dev/null || { echo "$$tool is not installed"; exit 1; }; done
	@test -d "$(PDK_ROOT)/sky130A" || { echo "no sky130A kit under $(PDK_ROOT)"; exit 1; }

# SCHEMATICS

# The leaf cells are drawn in xschem, except the two regular arrays, which are typed out with
# their symbols by their generators under scripts/cells. trim_array places the drawn tgate symbols.
GENERATED_CELLS := ref_ladder trim_array

schematics:
	@for cell in $(GENERATED_CELLS); do echo "tclsh scripts/cells/$$cell.tcl"; tclsh scripts/cells/$$cell.tcl || exit 1; done

# NETLISTS

netlists: $(NETLISTS)

# xschem wants a ~/.xschem folder, and parallel runs want undo in memory (set in xschem/xschemrc)
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p build/netlist "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile xschem/xschemrc -o build/netlist $< > build/netlist/$*.log 2>&1
	@test -s $@ || { cat build/netlist/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }
	@# xschem appends the subcircuits that a cell places (trim_array's switches), which are cells
	@# of their own: keep the first .subckt only, so that each is defined once
	@awk '/^\.ends/ && !done { print; done = 1; next } !done' $@ > $@.tmp && mv $@.tmp $@

# LAYOUT

# The first integrator, drawn by its Magic script. The GDS stays in build/ and is never
# committed; the picture in doc/ is made from it on request.
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := build/layout/integrator1.gds

build/layout/integrator1.gds: layout/integrator1.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null > build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; echo "Magic wrote no layout"; exit 1; }

# always drawn again, as a planted layout fault patches the script in a copy
layout:
	@rm -f $(LAYOUTS)
	@$(MAKE) --no-print-directory $(LAYOUTS)

# The benches simulate Magic's extraction with each transistor's fingers merged into one device.
# -D simulated= asks signoff for Magic's own netlist rather than this merged one.
EXTRACTED := build/extracted/integrator1_merged.spice

$(EXTRACTED): $(LAYOUTS) scripts/merge_extracted.tcl spice/integrator1.spice spice/cap_units.spice $(NETLISTS)
	@mkdir -p build/magic build/extracted
	signoff extract -D simulated= signoff/integrator1.toml integrator1 --to build/magic > build/magic/extract.log 2>&1 || \
	  { tail -20 build/magic/extract.log; exit 1; }
	tclsh scripts/merge_extracted.tcl build/magic/integrator1.spice > $@.part && mv $@.part $@

extracted: $(EXTRACTED)

doc/integrator1_layout.png: build/layout/integrator1.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py build/layout/integrator1.gds $@

# MAIN JOB AND TESTS

# The modulator at typical with 0.3 V in, trimmed, printing the bitstream's average. signoff sim
# exits non-zero when a row of the bench misses, and the job still passes once the bench has
# printed its own error figure, as the sign-off judges the rows.
run: deps netlists $(EXTRACTED)
	@echo "dc bench at tt: a trim run of the first integrator, the trim search on the model of block runs at 27 C and 1.8 V, 264 cycles of the modulator with 0.3 V in, the model's own run and one model step from each transistor state (10 to 40 minutes on one core, by the machine)"
	@signoff sim signoff/dsm2.toml dc --corner tt --out build/run || \
	  grep -Eq '^error_pct_fs = [0-9.eE+-]+$$' build/run/spec/dc/tt/command.log

check-scripts:
	tclsh tests/run.tcl

# CROSSINGS

# Each block's shortest bench once at the crossings beyond the sign-off corners, outside CI. The
# figures are read into doc/crossings.md by hand from build/crossings.
CROSSING_CORNERS := ss_cold ff_hot_low ss_hot_passives_low ff_cold_passives_high
CROSSING_BENCHES := settle loop_int1 loop_int2 startup comparator phase_gen supply
CROSSING_CM_CORNERS := ss_cold_cm02 ss_cold_cm04 ff_hot_low_cm02 ff_hot_low_cm04

crossings: deps netlists $(EXTRACTED)
	@mkdir -p build/crossings; status=0; \
	for corner in $(CROSSING_CORNERS); do \
	  signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $$corner -j $(CORES) \
	    --out build/crossings/$$corner > build/crossings.$$corner.log 2>&1 || status=1; \
	done; \
	for corner in $(CROSSING_CM_CORNERS); do \
	  signoff sim crossings/crossings.toml settle --corner $$corner --out build/crossings/$$corner \
	    > build/crossings.$$corner.log 2>&1 || status=1; \
	done; \
	for corner in tt_cm02 tt_cm04; do \
	  signoff sim crossings/crossings.toml dc --corner $$corner --out build/crossings/$$corner \
	    > build/crossings.$$corner.log 2>&1 || status=1; \
	done; \
	grep -h -E '^[a-z_0-9]+ [a-z_0-9]+: ' build/crossings.*.log; \
	exit $$status

CONFIGS := signoff/dsm2.toml signoff/integrator1.toml

signoff: deps netlists $(EXTRACTED)
	@status=0; for config in $(CONFIGS); do signoff run $$config -j $(CORES) || status=1; done; exit $$status

# script tests, then the whole sign-off, then what is still open
test: deps netlists $(EXTRACTED)
	@status=0; \
	tclsh tests/run.tcl || status=1; \
	for config in $(CONFIGS); do signoff run $$config -j $(CORES) || status=1; done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

# PLOTS

# The datasheet's plots, from bench runs of their own outside CI: the extracted first integrator
# at ss_hot, its slowest corner, and OTA1's loop gain in both phases at tt. scripts/plot.tcl takes
# the columns out of the bench data and the scripts in scripts/plots draw them with gnuplot.
COLUMNS := tclsh scripts/plot.tcl columns
GNUPLOT_STYLE := scripts/plots/style.gp
SETTLE_RUN := build/plots/settle/spec/settle/ss_hot
LOOP_RUN := build/plots/loop_int1/spec/loop_int1/tt
PLOTS := doc/settle_worst.png doc/settle_error_worst.png doc/loop_gain_int1.png doc/loop_phase_int1.png

.PHONY: plots
plots: deps $(PLOTS)

$(SETTLE_RUN)/settle.dat: benches/settle.sp benches/include/bench_sources.spice scripts/settle_post.tcl \
                          $(wildcard spice/*.spice) $(NETLISTS) $(EXTRACTED)
	@rm -rf build/plots/settle
	signoff sim signoff/dsm2.toml settle --corner ss_hot --out build/plots/settle
	@test -s $@ || { echo "the settle bench left no $@"; exit 1; }

$(LOOP_RUN)/loop_p1.dat $(LOOP_RUN)/loop_p2.dat &: benches/loop_int1.sp $(wildcard benches/include/*.spice) \
                                                   scripts/loop_post.tcl $(wildcard spice/*.spice) $(NETLISTS)
	@rm -rf build/plots/loop_int1
	signoff sim signoff/dsm2.toml loop_int1 --corner tt --out build/plots/loop_int1
	@test -s $(LOOP_RUN)/loop_p1.dat -a -s $(LOOP_RUN)/loop_p2.dat || { echo "loop_int1 left no loop data"; exit 1; }

doc/settle_worst.png: $(SETTLE_RUN)/settle.dat scripts/plot.tcl scripts/plots/settle_worst.gp $(GNUPLOT_STYLE)
	$(COLUMNS) $< --x time --y x1d --x-scale 1e6 > build/plots/x1d.txt
	gnuplot -e "data='build/plots/x1d.txt'; out='$@'" scripts/plots/settle_worst.gp || { rm -f $@; exit 1; }

# The bottom step, the slowest at ss_hot, runs from p2 rising through 10% of its swing (4.752 us)
# to 5 ns before p2 falls through 90% (5.475 us), as settle_post.tcl takes it. Retime both if the
# bench changes.
doc/settle_error_worst.png: $(SETTLE_RUN)/settle.dat scripts/plot.tcl scripts/plots/settle_error_worst.gp $(GNUPLOT_STYLE)
	$(COLUMNS) $< --x time --y x1d --form error --from 4.75197e-6 --to 5.47504e-6 \
	  --x-origin 4.75197e-6 --x-scale 1e9 --y-scale 1e3 > build/plots/settle_error.txt
	gnuplot -e "data='build/plots/settle_error.txt'; out='$@'" scripts/plots/settle_error_worst.gp || { rm -f $@; exit 1; }

doc/loop_gain_int1.png doc/loop_phase_int1.png: doc/loop_%_int1.png: $(LOOP_RUN)/loop_p1.dat $(LOOP_RUN)/loop_p2.dat \
                                                                    scripts/plot.tcl scripts/plots/loop_int1.gp $(GNUPLOT_STYLE)
	$(COLUMNS) $(LOOP_RUN)/loop_p2.dat --x frequency --y gl --form $(if $(filter gain,$*),db,phase) > build/plots/$*_p2.txt
	$(COLUMNS) $(LOOP_RUN)/loop_p1.dat --x frequency --y gl --form $(if $(filter gain,$*),db,phase) > build/plots/$*_p1.txt
	gnuplot -e "phase2='build/plots/$*_p2.txt'; phase1='build/plots/$*_p1.txt'; out='$@'; quantity='$*'" \
	  scripts/plots/loop_int1.gp || { rm -f $@; exit 1; }

# TRIM LOGIC

# The trim search's testbench on the model and its reset test (about a CPU-minute), and its run
# through the OpenROAD flow (about six), each in a folder of build/
.PHONY: logic logic-flow

logic:
	tclsh scripts/logic_bench.tcl
	tclsh scripts/logic_reset.tcl

logic-flow:
	tclsh scripts/logic_flow.tcl
