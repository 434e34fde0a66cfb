model bench: bit-line capacitance of the extracted column and of a bare load column

* Each bl falls over 2 ns and rises again; blb stays at vdd. Precharge and write driver are off
* and every word line is low. The load column has no bit-line capacitor here, so its charge
* gives the capacitance of its devices alone.
Vbl bl 0 PWL(0 {vdd} 1n {vdd} 3n 0 5n 0 7n {vdd} 9n {vdd})
Vblb blb 0 {vdd}
Vbare bare_bl 0 PWL(0 {vdd} 1n {vdd} 3n 0 5n 0 7n {vdd} 9n {vdd})
Vbareb bare_blb 0 {vdd}
Vdd vdd 0 {vdd}
Xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0 0 dout bl blb vdd 0 column
Xload 0 dout 0 0 vdd vdd load_q sky130_fd_sc_hd__dfxtp_1
Cload dout 0 10f
Xbare vdd 0 0 0 0 0 bare_dout bare_bl bare_blb vdd 0 column_load c_rest=0

* cells alternate
.ic v(xcol.xcell0_q)=0 v(xcol.xcell0_qb)={vdd} v(xcol.xcell1_q)={vdd} v(xcol.xcell1_qb)=0
.ic v(xcol.xcell2_q)=0 v(xcol.xcell2_qb)={vdd} v(xcol.xcell3_q)={vdd} v(xcol.xcell3_qb)=0
.ic v(xcol.xcell4_q)=0 v(xcol.xcell4_qb)={vdd} v(xcol.xcell5_q)={vdd} v(xcol.xcell5_qb)=0
.ic v(xcol.xcell6_q)=0 v(xcol.xcell6_qb)={vdd} v(xcol.xcell7_q)={vdd} v(xcol.xcell7_qb)=0
.ic v(xcol.xcell8_q)=0 v(xcol.xcell8_qb)={vdd} v(xcol.xcell9_q)={vdd} v(xcol.xcell9_qb)=0
.ic v(xcol.xcell10_q)=0 v(xcol.xcell10_qb)={vdd} v(xcol.xcell11_q)={vdd} v(xcol.xcell11_qb)=0
.ic v(xcol.xcell12_q)=0 v(xcol.xcell12_qb)={vdd} v(xcol.xcell13_q)={vdd} v(xcol.xcell13_qb)=0
.ic v(xcol.xcell14_q)=0 v(xcol.xcell14_qb)={vdd} v(xcol.xcell15_q)={vdd} v(xcol.xcell15_qb)=0
.ic v(xcol.xsa_q)=0 v(xcol.xsa_qn)={vdd}
.ic v(xbare.xrowa.q)={vdd} v(xbare.xrowa.qb)=0 v(xbare.xrowb.q)=0 v(xbare.xrowb.qb)={vdd}
.ic v(xbare.xsa.q)=0 v(xbare.xsa.qn)={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(bl) i(vbl) i(vbare)
tran 10p 9n 0 25p
wrdata bitline.dat v(bl) i(vbl) i(vbare)
.endc

.end
