* sense_amp: StrongARM latch, set-reset latch and output buffer
.subckt sense_amp bl blb sae dout vdd vss

* tail
* Strong enough for a 0.6 ns read at fs_cold. In standby it is off with the
* pair's source near vdd-Vt, about 1 nA at ff.
Xtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* input pair
* 2 um^2 each, 3.0 mV sigma Vt
Xinl dl bl tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xinr dr blb tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cross-coupled pairs
* Short channels for fast regeneration; their mismatch is divided by the first-phase gain.
* The NMOS pair is lvt because at ss and -40 C a regular pair sat near threshold where xl and
* xr meet, and an input under 2 mV was still undecided when sae fell.
Xnl xl xr dl vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xnr xr xl dr vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpl xl xr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpr xr xl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset switches
Xrxl xl sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xrxr xr sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xrdl dl sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xrdr dr sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* latch drivers
* setp is xr passed by a PMOS that xl gates, so it rises only once xl is low and xr is
* still high. While xl and xr fall together it is held at 0, and the set-reset latch,
* whatever it stores, loads both sides alike.
Xsetp setp xl xr vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsetn setp xl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrstp rstp xr xl vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrstn rstp xr vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* set-reset latch
* Each side is pulled down directly by its own driver and pulled up through an inverter of the
* other, so a read of either value moves dout after one gate and the buffer. A NOR latch raised
* qn through two series hvt PMOS, which at ss with the drawn wiring took longer than sae is high.
Xsip setb setp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsin setb setp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrip rstb rstp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrin rstb rstp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xqu q setb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xqd q rstp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xqnu qn rstb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xqnd qn setp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* keeper
* long and narrow, so the drivers win at once
Xkqp q qn vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xkqn q qn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xknp qn q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xknn qn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output buffer
Xobp dout qn vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xobn dout qn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dummy on q, so both latch nodes carry the same load
Xdmp dmy q vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdmn dmy q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sense_amp
