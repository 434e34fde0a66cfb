# sram16x16 build and checks

KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATED := spice/sram16x16_ctrl.sp spice/sram16x16.sp benches/function.sp benches/access.sp benches/energy.sp

.PHONY: all netlists demo test unit signoff plots clean

all: netlists

netlists: $(GENERATED)

build/ctrl/sram16x16_ctrl.json: rtl/sram16x16_ctrl.sv scripts/synth_ctrl.tcl
	mkdir -p build/ctrl
	TMPDIR=/tmp yosys -q -l build/ctrl/yosys.log -c scripts/synth_ctrl.tcl

spice/sram16x16_ctrl.sp: build/ctrl/sram16x16_ctrl.json scripts/ctrl_netlist.tcl
	tclsh scripts/ctrl_netlist.tcl $< $(KIT_CELLS) $@

spice/sram16x16.sp: scripts/top_netlist.tcl
	tclsh scripts/top_netlist.tcl $@

benches/function.sp benches/access.sp benches/energy.sp &: scripts/macro_benches.tcl
	tclsh scripts/macro_benches.tcl benches

# write and read the whole array at the typical corner
demo: netlists
	signoff sim signoff/sram16x16.toml function --corner tt

unit:
	tclsh tests/all.tcl

signoff: netlists
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

test: unit signoff

clean:
	rm -rf build

# datasheet plots (needs gnuplot, for example Debian's gnuplot-nox)
plots: netlists
	signoff sim signoff/sram16x16.toml snm --corner sf_hot --samples 0 --out build/plots/snm
	signoff sim signoff/sram16x16.toml access --corner tt --out build/plots/access
	signoff sim signoff/sram16x16.toml write --corner fs_cold --samples 0 --out build/plots/write
	gnuplot -e "dir='build/plots'" doc/plots/plots.gp
