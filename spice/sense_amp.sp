* sense_amp: StrongARM latch, set-reset latch and output buffer
.subckt sense_amp bl blb sae dout vdd vss

* tail
Xtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* 2 um^2 each: 2.8 mV sigma Vt from the kit's mismatch expression
Xinl dl bl tail vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinr dr blb tail vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled pairs
Xnl xl xr dl vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnr xr xl dr vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpl xl xr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpr xr xl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset switches
Xrxl xl sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xrxr xr sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xrdl dl sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xrdr dr sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* latch drivers
* Inverters isolate xl and xr from the set-reset latch. Driven straight into the latch, the
* side whose latch output had to move saw its Miller charge, a 5 mV offset that followed
* the previous read. Their trip point is held low (long PMOS, wide NMOS) because xl and xr
* fall together to about 0.8 V before they part, and both inverters must not fire then.
Xsetp setp xl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsetn setp xl vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrstp rstp xr vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xrstn rstp xr vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* set-reset latch
* NOR pair: setp rises when bl is the higher input, which clears qn and reads a 1
Xqn1p qnp setp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.235 pd=3.94 ps=1.96
Xqn2p qn q qnp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.235 as=0.487 pd=1.96 ps=3.94
Xqn1n qn setp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xqn2n qn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xq1p qp rstp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.235 pd=3.94 ps=1.96
Xq2p q qn qp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.235 as=0.487 pd=1.96 ps=3.94
Xq1n q rstp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xq2n q qn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output buffer
Xobp dout qn vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xobn dout qn vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dummy on q so that both latch nodes carry the same load
Xdmp dmy q vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdmn dmy q vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sense_amp
