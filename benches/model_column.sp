model bench: extracted column driven by the control lines of the logic run

* replay.sp holds the sources of pre_n, wen, sae, wl5, wl10 and din, built from the read and
* the write cycle of the logic run: reads of rows 5 and 10 at 5 and 15 ns, writes at 25 and 35 ns.
.include replay.sp

* supplies; the column has its own, for its energy
Vcolumn vcolumn 0 {vdd}
Vbench vbench 0 {vdd}

Xcol 0 0 0 0 0 wl5 0 0 0 0 wl10 0 0 0 0 0 pre_n wen din sae dout bl blb vcolumn 0 column

* output load: a flip-flop input and 10 fF of wire
Xload 0 dout 0 0 vbench vbench load_q sky130_fd_sc_hd__dfxtp_1
Cload dout 0 10f

* row 5 holds 1 and row 10 holds 0, the other rows alternate; dout starts at 0
.ic v(bl)={vdd} v(blb)={vdd} v(xcol.xsa_q)=0 v(xcol.xsa_qn)={vdd}
.ic v(xcol.xcell0_q)=0 v(xcol.xcell0_qb)={vdd} v(xcol.xcell1_q)={vdd} v(xcol.xcell1_qb)=0
.ic v(xcol.xcell2_q)=0 v(xcol.xcell2_qb)={vdd} v(xcol.xcell3_q)={vdd} v(xcol.xcell3_qb)=0
.ic v(xcol.xcell4_q)=0 v(xcol.xcell4_qb)={vdd} v(xcol.xcell5_q)={vdd} v(xcol.xcell5_qb)=0
.ic v(xcol.xcell6_q)=0 v(xcol.xcell6_qb)={vdd} v(xcol.xcell7_q)={vdd} v(xcol.xcell7_qb)=0
.ic v(xcol.xcell8_q)=0 v(xcol.xcell8_qb)={vdd} v(xcol.xcell9_q)={vdd} v(xcol.xcell9_qb)=0
.ic v(xcol.xcell10_q)=0 v(xcol.xcell10_qb)={vdd} v(xcol.xcell11_q)={vdd} v(xcol.xcell11_qb)=0
.ic v(xcol.xcell12_q)=0 v(xcol.xcell12_qb)={vdd} v(xcol.xcell13_q)={vdd} v(xcol.xcell13_qb)=0
.ic v(xcol.xcell14_q)=0 v(xcol.xcell14_qb)={vdd} v(xcol.xcell15_q)={vdd} v(xcol.xcell15_qb)=0

.control
set wr_singlescale
set wr_vecnames
save v(wl5) v(wl10) v(sae) v(bl) v(blb) v(dout) v(xcol.xcell5_q) v(xcol.xcell5_qb) v(xcol.xcell10_q) v(xcol.xcell10_qb) i(vcolumn)
tran 10p 44n 0 25p
wrdata column.dat v(wl5) v(wl10) v(sae) v(bl) v(blb) v(dout) v(xcol.xcell5_q) v(xcol.xcell5_qb) v(xcol.xcell10_q) v(xcol.xcell10_qb) i(vcolumn)
.endc

.end
