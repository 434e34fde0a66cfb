* Macro write pulse against the flip time of a cell, one write cycle with both directions

.include $ROOT/spice/timing_gen.sp

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* clear until 0.1 ns, then a clock edge at 0.25 ns through the kit clock gate
Vclr clr_s 0 PWL(0 {vdd} 0.1n {vdd} 0.18n 0)
Rclr clr_s clear 1k
Vclk clk_s 0 PWL(0 0 0.25n 0 0.33n {vdd})
Rclk clk_s clk 500
Vgate gate_s 0 {vdd}
Rgate gate_s gate 1k
Xgate clk gate vss vss vdd vdd clk_g sky130_fd_sc_hd__dlclkp_1

* register outputs: a write, data 1 in column one and 0 in column zero
Vwe we_s 0 {vdd}
Rwe we_s we_q 1k
Vdin_one din_one_s 0 {vdd}
Rdin_one din_one_s din_one 1k
Vdin_zero din_zero_s 0 0
Rdin_zero din_zero_s din_zero 1k

* timing and decode, row 0
Xtiming clk_g we_q clear pre_n wl_en sae wen vdd vss timing_gen
Xdecoder vss vss vss vss wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd vss row_decoder

* written columns, drawn: column one writes 1 over 0 in its cell 0, column zero writes 0 over 1
Xone wl0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ pre_n wen din_one sae dout_one bl_one blb_one vdd vss column
Xzero wl0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ pre_n wen din_zero sae dout_zero bl_zero blb_zero vdd vss column
Cdout_one dout_one vss 12f
Cdout_zero dout_zero vss 12f

* the other fourteen columns and the drawn wiring of all sixteen, lumped
* Input loads of the schematic blocks at tt (charge of a full swing): a cell's word line
* 1.11 fF, precharge 2.64 fF, write driver 3.27 fF, sense amplifier 8.26 fF. Wiring a column
* from the extraction: word line 1.6 fF, pre_n 0.76 fF, wen 0.58 fF, sae 9.5 fF.
Cwl0 wl0 vss {14 * (1.11f + 1.6f)}
Cpre pre_n vss {14 * (2.64f + 0.76f)}
Cwen wen vss {14 * (3.27f + 0.58f)}
Csae sae vss {14 * (8.26f + 9.5f)}
Cwl1 wl1 vss 43.4f
Cwl2 wl2 vss 43.4f
Cwl3 wl3 vss 43.4f
Cwl4 wl4 vss 43.4f
Cwl5 wl5 vss 43.4f
Cwl6 wl6 vss 43.4f
Cwl7 wl7 vss 43.4f
Cwl8 wl8 vss 43.4f
Cwl9 wl9 vss 43.4f
Cwl10 wl10 vss 43.4f
Cwl11 wl11 vss 43.4f
Cwl12 wl12 vss 43.4f
Cwl13 wl13 vss 43.4f
Cwl14 wl14 vss 43.4f
Cwl15 wl15 vss 43.4f

* cell one holds 0 and is written 1, cell zero holds 1 and is written 0
.ic v(bl_one)={vdd} v(blb_one)={vdd} v(bl_zero)={vdd} v(blb_zero)={vdd}
.ic v(xone.xcell0.q)=0 v(xone.xcell0.qb)={vdd} v(xzero.xcell0.q)={vdd} v(xzero.xcell0.qb)=0
* the other cells alternate
.ic v(xone.xcell1.q)={vdd} v(xone.xcell1.qb)=0 v(xone.xcell2.q)=0 v(xone.xcell2.qb)={vdd} v(xone.xcell3.q)={vdd} v(xone.xcell3.qb)=0
.ic v(xone.xcell4.q)=0 v(xone.xcell4.qb)={vdd} v(xone.xcell5.q)={vdd} v(xone.xcell5.qb)=0 v(xone.xcell6.q)=0 v(xone.xcell6.qb)={vdd}
.ic v(xone.xcell7.q)={vdd} v(xone.xcell7.qb)=0 v(xone.xcell8.q)=0 v(xone.xcell8.qb)={vdd} v(xone.xcell9.q)={vdd} v(xone.xcell9.qb)=0
.ic v(xone.xcell10.q)=0 v(xone.xcell10.qb)={vdd} v(xone.xcell11.q)={vdd} v(xone.xcell11.qb)=0 v(xone.xcell12.q)=0 v(xone.xcell12.qb)={vdd}
.ic v(xone.xcell13.q)={vdd} v(xone.xcell13.qb)=0 v(xone.xcell14.q)=0 v(xone.xcell14.qb)={vdd} v(xone.xcell15.q)={vdd} v(xone.xcell15.qb)=0
.ic v(xone.xsa.q)=0 v(xone.xsa.qn)={vdd}
.ic v(xzero.xcell1.q)={vdd} v(xzero.xcell1.qb)=0 v(xzero.xcell2.q)=0 v(xzero.xcell2.qb)={vdd} v(xzero.xcell3.q)={vdd} v(xzero.xcell3.qb)=0
.ic v(xzero.xcell4.q)=0 v(xzero.xcell4.qb)={vdd} v(xzero.xcell5.q)={vdd} v(xzero.xcell5.qb)=0 v(xzero.xcell6.q)=0 v(xzero.xcell6.qb)={vdd}
.ic v(xzero.xcell7.q)={vdd} v(xzero.xcell7.qb)=0 v(xzero.xcell8.q)=0 v(xzero.xcell8.qb)={vdd} v(xzero.xcell9.q)={vdd} v(xzero.xcell9.qb)=0
.ic v(xzero.xcell10.q)=0 v(xzero.xcell10.qb)={vdd} v(xzero.xcell11.q)={vdd} v(xzero.xcell11.qb)=0 v(xzero.xcell12.q)=0 v(xzero.xcell12.qb)={vdd}
.ic v(xzero.xcell13.q)={vdd} v(xzero.xcell13.qb)=0 v(xzero.xcell14.q)=0 v(xzero.xcell14.qb)={vdd} v(xzero.xcell15.q)={vdd} v(xzero.xcell15.qb)=0
.ic v(xzero.xsa.q)=0 v(xzero.xsa.qn)={vdd}

.csparam supply={vdd}

* Newton from the .ic starting point does not converge under KLU, so go to gmin stepping at once
.options noopiter

.control
set noaskquit
save wl0 xone.xcell0.q xzero.xcell0.qb
let half = supply / 2
let high90 = 0.9 * supply

* The tran stops once the word line has fallen, or 0.3 ns later for a cell that has not yet
* flipped.
stop when v(wl0) > $&half
tran 20p 8n
let opened = time[length(time) - 1]
delete all
stop when v(wl0) < $&half
resume
let after = time ge opened
let flipped = (maximum(v(xone.xcell0.q) * after) gt high90) * (maximum(v(xzero.xcell0.qb) * after) gt high90)
if flipped = 0
  let later = time[length(time) - 1] + 0.3e-9
  delete all
  stop when time > $&later
  resume
end

meas tran wl_rise when v(wl0)=half rise=1
meas tran wl_fall when v(wl0)=half fall=1

* raised node passing 90%
meas tran q_high when v(xone.xcell0.q)=high90 rise=1 td=$&wl_rise
meas tran qb_high when v(xzero.xcell0.qb)=high90 rise=1 td=$&wl_rise

let width = 1e9 * (wl_fall - wl_rise)
let flip_1 = 1e9 * (q_high - wl_rise)
let flip_0 = 1e9 * (qb_high - wl_rise)
let ratio_1 = width / flip_1
let ratio_0 = width / flip_0
echo "width_1_ns = $&width"
echo "width_0_ns = $&width"
echo "flip_1_ns = $&flip_1"
echo "flip_0_ns = $&flip_0"
echo "ratio_1 = $&ratio_1"
echo "ratio_0 = $&ratio_0"
.endc

.end
