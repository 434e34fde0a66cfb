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
* Each has its periphery, the row-0 cell and 30 fF for the rest of its bit line.
Xpre1 bl1 blb1 pre_n vdd precharge
Xwd1 bl1 blb1 din_other wen vdd vss write_driver
Xsa1 bl1 blb1 sae dout1 vdd vss sense_amp
Xcell1 bl1 blb1 wl0 vdd vss bitcell
Cbl1 bl1 vss 30f
Cblb1 blb1 vss 30f
Xpre2 bl2 blb2 pre_n vdd precharge
Xwd2 bl2 blb2 din_other wen vdd vss write_driver
Xsa2 bl2 blb2 sae dout2 vdd vss sense_amp
Xcell2 bl2 blb2 wl0 vdd vss bitcell
Cbl2 bl2 vss 30f
Cblb2 blb2 vss 30f
Xpre3 bl3 blb3 pre_n vdd precharge
Xwd3 bl3 blb3 din_other wen vdd vss write_driver
Xsa3 bl3 blb3 sae dout3 vdd vss sense_amp
Xcell3 bl3 blb3 wl0 vdd vss bitcell
Cbl3 bl3 vss 30f
Cblb3 blb3 vss 30f
Xpre4 bl4 blb4 pre_n vdd precharge
Xwd4 bl4 blb4 din_other wen vdd vss write_driver
Xsa4 bl4 blb4 sae dout4 vdd vss sense_amp
Xcell4 bl4 blb4 wl0 vdd vss bitcell
Cbl4 bl4 vss 30f
Cblb4 blb4 vss 30f
Xpre5 bl5 blb5 pre_n vdd precharge
Xwd5 bl5 blb5 din_other wen vdd vss write_driver
Xsa5 bl5 blb5 sae dout5 vdd vss sense_amp
Xcell5 bl5 blb5 wl0 vdd vss bitcell
Cbl5 bl5 vss 30f
Cblb5 blb5 vss 30f
Xpre6 bl6 blb6 pre_n vdd precharge
Xwd6 bl6 blb6 din_other wen vdd vss write_driver
Xsa6 bl6 blb6 sae dout6 vdd vss sense_amp
Xcell6 bl6 blb6 wl0 vdd vss bitcell
Cbl6 bl6 vss 30f
Cblb6 blb6 vss 30f
Xpre7 bl7 blb7 pre_n vdd precharge
Xwd7 bl7 blb7 din_other wen vdd vss write_driver
Xsa7 bl7 blb7 sae dout7 vdd vss sense_amp
Xcell7 bl7 blb7 wl0 vdd vss bitcell
Cbl7 bl7 vss 30f
Cblb7 blb7 vss 30f
Xpre8 bl8 blb8 pre_n vdd precharge
Xwd8 bl8 blb8 din_other wen vdd vss write_driver
Xsa8 bl8 blb8 sae dout8 vdd vss sense_amp
Xcell8 bl8 blb8 wl0 vdd vss bitcell
Cbl8 bl8 vss 30f
Cblb8 blb8 vss 30f
Xpre9 bl9 blb9 pre_n vdd precharge
Xwd9 bl9 blb9 din_other wen vdd vss write_driver
Xsa9 bl9 blb9 sae dout9 vdd vss sense_amp
Xcell9 bl9 blb9 wl0 vdd vss bitcell
Cbl9 bl9 vss 30f
Cblb9 blb9 vss 30f
Xpre10 bl10 blb10 pre_n vdd precharge
Xwd10 bl10 blb10 din_other wen vdd vss write_driver
Xsa10 bl10 blb10 sae dout10 vdd vss sense_amp
Xcell10 bl10 blb10 wl0 vdd vss bitcell
Cbl10 bl10 vss 30f
Cblb10 blb10 vss 30f
Xpre11 bl11 blb11 pre_n vdd precharge
Xwd11 bl11 blb11 din_other wen vdd vss write_driver
Xsa11 bl11 blb11 sae dout11 vdd vss sense_amp
Xcell11 bl11 blb11 wl0 vdd vss bitcell
Cbl11 bl11 vss 30f
Cblb11 blb11 vss 30f
Xpre12 bl12 blb12 pre_n vdd precharge
Xwd12 bl12 blb12 din_other wen vdd vss write_driver
Xsa12 bl12 blb12 sae dout12 vdd vss sense_amp
Xcell12 bl12 blb12 wl0 vdd vss bitcell
Cbl12 bl12 vss 30f
Cblb12 blb12 vss 30f
Xpre13 bl13 blb13 pre_n vdd precharge
Xwd13 bl13 blb13 din_other wen vdd vss write_driver
Xsa13 bl13 blb13 sae dout13 vdd vss sense_amp
Xcell13 bl13 blb13 wl0 vdd vss bitcell
Cbl13 bl13 vss 30f
Cblb13 blb13 vss 30f
Xpre14 bl14 blb14 pre_n vdd precharge
Xwd14 bl14 blb14 din_other wen vdd vss write_driver
Xsa14 bl14 blb14 sae dout14 vdd vss sense_amp
Xcell14 bl14 blb14 wl0 vdd vss bitcell
Cbl14 bl14 vss 30f
Cblb14 blb14 vss 30f
Xpre15 bl15 blb15 pre_n vdd precharge
Xwd15 bl15 blb15 din_other wen vdd vss write_driver
Xsa15 bl15 blb15 sae dout15 vdd vss sense_amp
Xcell15 bl15 blb15 wl0 vdd vss bitcell
Cbl15 bl15 vss 30f
Cblb15 blb15 vss 30f

* control-line and word-line wire, as in the top level
Cwpre pre_n vss 12f
Cwwen wen vss 12f
Cwsae sae vss 12f
Cwwl0 wl0 vss 8f

* starting state: cell 0 of the column holds 0, the others alternate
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
.ic v(xcell1.q)=0 v(xcell1.qb)={vdd} v(xcell2.q)=0 v(xcell2.qb)={vdd} v(xcell3.q)=0 v(xcell3.qb)={vdd}
.ic v(xcell4.q)=0 v(xcell4.qb)={vdd} v(xcell5.q)=0 v(xcell5.qb)={vdd} v(xcell6.q)=0 v(xcell6.qb)={vdd}
.ic v(xcell7.q)=0 v(xcell7.qb)={vdd} v(xcell8.q)=0 v(xcell8.qb)={vdd} v(xcell9.q)=0 v(xcell9.qb)={vdd}
.ic v(xcell10.q)=0 v(xcell10.qb)={vdd} v(xcell11.q)=0 v(xcell11.qb)={vdd} v(xcell12.q)=0 v(xcell12.qb)={vdd}
.ic v(xcell13.q)=0 v(xcell13.qb)={vdd} v(xcell14.q)=0 v(xcell14.qb)={vdd} v(xcell15.q)=0 v(xcell15.qb)={vdd}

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
