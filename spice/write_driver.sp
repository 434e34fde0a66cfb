* write_driver: wen-gated NMOS pull-downs with a cross-coupled PMOS keeper
.subckt write_driver bl blb din wen vdd vss

* data inverter
* hvt because din can rest high in standby, where a regular pfet leaks about 100 nA at ff
Xdinp din_n din vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xdinn din_n din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* pull-down stacks
* 2 um stacks bring the 42 fF bit line to 10% about 0.2 ns after wen at ss and fs_cold
Xenl bl wen nl vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.28 pd=4.58 ps=2.28
Xdl nl din_n vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.28 as=0.58 pd=2.28 ps=4.58
Xenr blb wen nr vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.28 pd=4.58 ps=2.28
Xdr nr din vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.28 as=0.58 pd=2.28 ps=4.58

* keeper
* holds the undriven bit line at vdd against the raised cell's access device
Xkl bl blb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xkr blb bl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends write_driver
