* precharge: bit-line pull-ups and equaliser, on while pre_n is low
.subckt precharge bl blb pre_n vdd

* pull-ups
* Sized for the idle phase, not for speed. A written bit line is back at 90% about
* 0.65 ns after pre_n falls at ss.
Xpu1 bl pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpu2 blb pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* equaliser
Xeq bl pre_n blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends precharge
