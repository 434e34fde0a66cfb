* model bench: a column as a load on the control and word lines
* Periphery, the cells of rows 5 and 10 (row 5 holds 1, row 10 holds 0), 30 fF for the rest of each
* bit line, and the control and word-line wiring that the extracted column carries, whose values
* benches/model.tcl writes into wires.spice.
.subckt column_load pre_n wen din sae wl5 wl10 vdd vss
Xpre bl blb pre_n vdd precharge
Xwd bl blb din wen vdd vss write_driver
Xsa bl blb sae dout vdd vss sense_amp
Xrow5 bl blb wl5 vdd vss bitcell
Xrow10 bl blb wl10 vdd vss bitcell
Cbl bl vss 30f
Cblb blb vss 30f
Cwsae sae vss {c_sae_wire}
Cwpre pre_n vss {c_pre_wire}
Cwwen wen vss {c_wen_wire}
Cwwl5 wl5 vss {c_wl_wire}
Cwwl10 wl10 vss {c_wl_wire}
Cdout dout vss 10f
.ic v(bl)={vdd} v(blb)={vdd} v(xrow5.q)={vdd} v(xrow5.qb)=0 v(xrow10.q)=0 v(xrow10.qb)={vdd}
.ic v(xsa.q)=0 v(xsa.qn)={vdd}
.ends column_load
