* model bench: a lean column for the places of the macro's other columns
* Periphery, the cells of two rows, and a capacitor on each bit line that brings it to the
* extracted column's C_bl (c_rest, from the bitline run). The control and word-line wiring is
* that of the extracted column, whose values benches/model.tcl writes into wires.spice. dout
* carries a kit flip-flop's D pin (1.68 fF in its typical Liberty) and 10 fF of wire.
.subckt column_load pre_n wen din sae wla wlb dout bl blb vdd vss params: c_rest=0
Xpre bl blb pre_n vdd precharge
Xwd bl blb din wen vdd vss write_driver
Xsa bl blb sae dout vdd vss sense_amp
Xrowa bl blb wla vdd vss bitcell
Xrowb bl blb wlb vdd vss bitcell
Cbl bl vss {c_rest}
Cblb blb vss {c_rest}
Cwsae sae vss {c_sae_wire}
Cwpre pre_n vss {c_pre_wire}
Cwwen wen vss {c_wen_wire}
Cwwla wla vss {c_wl_wire}
Cwwlb wlb vss {c_wl_wire}
Cdout dout vss 11.68f
.ends column_load
