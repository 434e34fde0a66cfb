* Macro write pulse against the flip time of a cell, with the real timing generator and decoder

.include $ROOT/spice/column.sp

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* bench clock through the kit clock gate, rising at 2 and 12 ns
Vclk clk_s 0 PULSE(0 {vdd} 2n 80p 80p 4.92n 10n)
Rclk clk_s clk 500
Vgate gate_s 0 {vdd}
Rgate gate_s gate 1k
Xgate clk gate vss vss vdd vdd clk_g sky130_fd_sc_hd__dlclkp_1

* register outputs: write 1, then 0, into row 0
Vwe we_s 0 {vdd}
Rwe we_s we_d 1k
Xwe clk we_d vss vss vdd vdd we_q sky130_fd_sc_hd__dfxtp_1
Vdin din_s 0 PWL(0 {vdd} 7n {vdd} 7.08n 0)
Rdin din_s din_d 1k
Xdin clk din_d vss vss vdd vdd din sky130_fd_sc_hd__dfxtp_1
Vclr clr_s 0 0
Rclr clr_s clear 1k

* data of the other fifteen columns, each from its own register in the macro
Vdin_other din_other_s 0 PWL(0 {vdd} 7n {vdd} 7.08n 0)
Rdin_other din_other_s din_other 1k

* timing and decode
Xtiming clk_g we_q clear pre_n wl_en sae wen vdd vss timing_gen
Xdecoder vss vss vss vss wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd vss row_decoder

* column under test
Xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen din sae dout bl blb
+ vdd vss column
Cdout dout vss 12f

* the other fifteen columns on the control lines and on word line 0
* Each has its periphery, its row-0 cell, which starts at 0, and 30 fF for the rest of its bit line.
* Its data comes from its own source, as each column has its own din register in the macro.
.subckt other_column pre_n wen din sae wl vdd vss
Xpre bl blb pre_n vdd precharge
Xwd bl blb din wen vdd vss write_driver
Xsa bl blb sae dout vdd vss sense_amp
Xcell bl blb wl vdd vss bitcell
Cbl bl vss 30f
Cblb blb vss 30f
.ic v(xcell.q)=0 v(xcell.qb)={vdd}
.ends other_column

Xother1 pre_n wen din_other sae wl0 vdd vss other_column
Xother2 pre_n wen din_other sae wl0 vdd vss other_column
Xother3 pre_n wen din_other sae wl0 vdd vss other_column
Xother4 pre_n wen din_other sae wl0 vdd vss other_column
Xother5 pre_n wen din_other sae wl0 vdd vss other_column
Xother6 pre_n wen din_other sae wl0 vdd vss other_column
Xother7 pre_n wen din_other sae wl0 vdd vss other_column
Xother8 pre_n wen din_other sae wl0 vdd vss other_column
Xother9 pre_n wen din_other sae wl0 vdd vss other_column
Xother10 pre_n wen din_other sae wl0 vdd vss other_column
Xother11 pre_n wen din_other sae wl0 vdd vss other_column
Xother12 pre_n wen din_other sae wl0 vdd vss other_column
Xother13 pre_n wen din_other sae wl0 vdd vss other_column
Xother14 pre_n wen din_other sae wl0 vdd vss other_column
Xother15 pre_n wen din_other sae wl0 vdd vss other_column

* control-line and word-line wire, as in the top level
Cwpre pre_n vss 12f
Cwwen wen vss 12f
Cwsae sae vss 12f
Cwwl0 wl0 vss 8f

* starting state: cell 0 of the column under test holds 0, its others alternate
.ic v(bl)={vdd} v(blb)={vdd}
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd}
.ic v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0 v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd}
.ic v(xcol.xcell3.q)={vdd} v(xcol.xcell3.qb)=0 v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdd}
.ic v(xcol.xcell5.q)={vdd} v(xcol.xcell5.qb)=0 v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdd}
.ic v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qb)=0 v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)={vdd}
.ic v(xcol.xcell9.q)={vdd} v(xcol.xcell9.qb)=0 v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd}
.ic v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qb)=0 v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdd}
.ic v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qb)=0 v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdd}
.ic v(xcol.xcell15.q)={vdd} v(xcol.xcell15.qb)=0

.csparam supply={vdd}

.control
set noaskquit
save wl0 xcol.xcell0.q xcol.xcell0.qb
tran 10p 22n 0 20p

let half = supply / 2
let high90 = 0.9 * supply

* word-line pulses of the two writes
meas tran wl_rise1 when v(wl0)=half rise=1
meas tran wl_fall1 when v(wl0)=half fall=1
meas tran wl_rise2 when v(wl0)=half rise=2
meas tran wl_fall2 when v(wl0)=half fall=2

* raised node passing 90%
meas tran q_high when v(xcol.xcell0.q)=high90 rise=1 td=$&wl_rise1
meas tran qb_high when v(xcol.xcell0.qb)=high90 rise=1 td=$&wl_rise2

let width_1 = 1e9 * (wl_fall1 - wl_rise1)
let width_0 = 1e9 * (wl_fall2 - wl_rise2)
let flip_1 = 1e9 * (q_high - wl_rise1)
let flip_0 = 1e9 * (qb_high - wl_rise2)
let ratio_1 = width_1 / flip_1
let ratio_0 = width_0 / flip_0
echo "width_1_ns = $&width_1"
echo "width_0_ns = $&width_0"
echo "flip_1_ns = $&flip_1"
echo "flip_0_ns = $&flip_0"
echo "ratio_1 = $&ratio_1"
echo "ratio_0 = $&ratio_0"
.endc

.end
