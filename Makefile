# sram16x16 build and checks

KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATED := spice/sram16x16.sp benches/function.sp benches/access.sp benches/energy.sp benches/energy_split.sp

.PHONY: all netlists flow model-params layout demo test unit signoff plots clean crossings bitline pins energy-split

all: netlists layout

netlists: $(GENERATED)

# The interface logic through the OpenROAD flow, and its routed netlist for the benches. The flow
# bench rebuilds the same netlist during sign-off, so netlists leaves the committed one alone.
FLOW_FINAL := build/flow/results/sky130hd/sram16x16_ctrl/base/6_final
flow:
	tclsh flow/run.tcl build/flow
	tclsh scripts/ctrl_netlist.tcl $(FLOW_FINAL).v $(FLOW_FINAL).spef $(KIT_CELLS) spice/sram16x16_ctrl.sp

# the model's typical parameters, which the logic bench reads
model-params: netlists layout
	signoff sim signoff/sram16x16.toml model --corner tt --out build/model/tt
	cp build/model/tt/spec/model/tt/sram16x16.params model/params/tt.params

spice/sram16x16.sp: scripts/top_netlist.tcl
	tclsh scripts/top_netlist.tcl $@

benches/function.sp benches/access.sp benches/energy.sp benches/energy_split.sp &: scripts/macro_benches.tcl scripts/top_netlist.tcl
	tclsh scripts/macro_benches.tcl benches

# the column, drawn by its script; Magic writes the .mag cells and the GDS under build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
layout: build/layout/column.gds

build/layout/column.gds: $(wildcard layout/*.tcl)
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/column.tcl > magic.log 2>&1 </dev/null
	@test -s $@ || { cat build/layout/magic.log; echo "layout: no $@"; exit 1; }
	@grep "^column:" build/layout/magic.log

# write and read the whole array at the typical corner
demo: netlists layout
	@echo "demo: the whole macro in ngspice at tt (1.8 V, 27 C), with the extracted column in all sixteen"
	@echo "demo: places, writes a checkerboard and its inverse into the sixteen words and reads each back."
	@echo "demo: one ngspice run of 13 to 17 minutes on one core, with 3.5 GB of memory; it prints nothing until the end."
	signoff sim signoff/sram16x16.toml function --corner tt --out build/demo
	@echo "demo: the words written and read, in hex"
	@tclsh scripts/macro_check.tcl words build/demo/spec/function/tt/samples.txt

unit:
	tclsh tests/all.tcl

# Each whole-macro run (function, access, energy) holds about 3.3 GB, and signoff starts the runs
# in the order of the rows, the five function runs and then the access runs first. So the runs at
# once are the smaller of the cores and the available memory over 3.3 GB: seven on 8 cores and
# 24 GB, two on a two-core machine, where more runs than cores would push each function run past
# its own time-out.
SIGNOFF_CORES ?= $(shell cores=$$(nproc); runs=$$(awk '/^MemAvailable:/ {print int($$2 * 1024 / 3.3e9)}' /proc/meminfo); \
	[ -n "$$runs" ] && [ "$$runs" -lt "$$cores" ] && cores=$$runs; [ "$$cores" -lt 1 ] && cores=1; echo $$cores)
signoff: netlists layout
	@echo "signoff: $(SIGNOFF_CORES) runs at once"
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config -j $(SIGNOFF_CORES) || exit 1; done

test: unit signoff

clean:
	rm -rf build

# datasheet plots (needs gnuplot, for example Debian's gnuplot-nox)
plots: netlists layout
	signoff sim signoff/sram16x16.toml snm --corner sf_hot --samples 0 --out build/plots/snm
	signoff sim signoff/sram16x16.toml access --corner tt --out build/plots/access
	signoff sim signoff/sram16x16.toml write --corner fs_cold --samples 0 --out build/plots/write
	signoff sim signoff/sram16x16.toml offset --corner ff -j $(SIGNOFF_CORES) --out build/plots/offset
	signoff sim signoff/sram16x16.toml model -j 5 --out build/plots/model
	tclsh scripts/plot_data.tcl offset build/plots/offset/spec/offset build/plots/offset.dat
	tclsh scripts/plot_data.tcl model build/plots/model/spec/model build/plots/model.dat
	gnuplot -e "dir='build/plots'" doc/plots/plots.gp
	$(PYTHON_EXE) scripts/layout_png.py build/layout/column.gds doc/plots/column_layout.png

# Each block's shortest bench once at the crossing corners, outside CI. Every run is logged,
# failures too, and the row lines are gathered in build/crossings/summary.txt.
CROSSING_CORNERS := ss_hot ff_cold ff_low_hot sf_cold fs_hot ss_rc_low ff_rc_high
CROSSING_BENCHES := snm write write_pulse hold leakage timing offset
CROSSING_CORES ?= 6
crossings: netlists layout
	rm -rf build/crossings
	mkdir -p build/crossings
	@for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	    echo "== $$bench $$corner"; \
	    signoff sim benches/crossings.toml $$bench --corner $$corner -j $(CROSSING_CORES) --out build/crossings/$$bench-$$corner \
	        > build/crossings/$$bench-$$corner.log 2>&1 || echo "$$bench $$corner: signoff sim failed" >> build/crossings/failed.txt; \
	done; done
	grep -H "^row \|^[a-z_]* [a-z_]*: " build/crossings/*.log > build/crossings/summary.txt
	cat build/crossings/summary.txt

# bit-line capacitance of the extracted and of the schematic column, outside CI
bitline: layout
	for corner in tt fs_cold; do \
	    signoff sim signoff/column.toml bitline --corner $$corner --out build/bitline/extracted-$$corner; \
	    signoff sim signoff/column.toml bitline --corner $$corner --schematic --out build/bitline/schematic-$$corner; \
	done

# input pin capacitance at tt, outside CI
pins:
	signoff sim signoff/sram16x16.toml pins --corner tt --out build/pins

# write and read energy of each block's supply at tt, outside CI
energy-split: netlists layout
	signoff sim signoff/sram16x16.toml energy_split --corner tt --out build/energy-split
