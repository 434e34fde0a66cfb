model bench: sense delay of the extracted column against the split, bit lines set

* Four cases, each a copy of the logic run's read window for pre_n and sae with the word lines
* low: a small and a large split, each read as 1 and then as 0. A bench current pulse on one
* bit line sets the split after the precharge lets go and ends 0.15 ns before sae, so the bit
* lines float when the sense amplifier fires. sense_stimulus.spice, written by benches/model.tcl,
* holds those sources and the control block, whose run length follows from the cases.
.include sense_stimulus.spice

Vdd vdd 0 {vdd}
Xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n 0 0 sae dout bl blb vdd 0 column
Xload 0 dout 0 0 vdd vdd load_q sky130_fd_sc_hd__dfxtp_1
Cload dout 0 10f

* cells alternate; dout starts at 0
.ic v(bl)={vdd} v(blb)={vdd} v(xcol.xsa_q)=0 v(xcol.xsa_qn)={vdd}
.ic v(xcol.xcell0_q)=0 v(xcol.xcell0_qb)={vdd} v(xcol.xcell1_q)={vdd} v(xcol.xcell1_qb)=0
.ic v(xcol.xcell2_q)=0 v(xcol.xcell2_qb)={vdd} v(xcol.xcell3_q)={vdd} v(xcol.xcell3_qb)=0
.ic v(xcol.xcell4_q)=0 v(xcol.xcell4_qb)={vdd} v(xcol.xcell5_q)={vdd} v(xcol.xcell5_qb)=0
.ic v(xcol.xcell6_q)=0 v(xcol.xcell6_qb)={vdd} v(xcol.xcell7_q)={vdd} v(xcol.xcell7_qb)=0
.ic v(xcol.xcell8_q)=0 v(xcol.xcell8_qb)={vdd} v(xcol.xcell9_q)={vdd} v(xcol.xcell9_qb)=0
.ic v(xcol.xcell10_q)=0 v(xcol.xcell10_qb)={vdd} v(xcol.xcell11_q)={vdd} v(xcol.xcell11_qb)=0
.ic v(xcol.xcell12_q)=0 v(xcol.xcell12_qb)={vdd} v(xcol.xcell13_q)={vdd} v(xcol.xcell13_qb)=0
.ic v(xcol.xcell14_q)=0 v(xcol.xcell14_qb)={vdd} v(xcol.xcell15_q)={vdd} v(xcol.xcell15_qb)=0

.end
