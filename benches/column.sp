column bench: cells 0 and 15 written and read back through the column's own periphery

.include $ROOT/spice/column.sp

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdrv vdrv 0 {vdd}

* cycles start at 5 ns and every 10 ns after
* 0: write 1 to cell 0    1: write 0 to cell 15   2: read cell 0     3: read cell 15
* 4: write 0 to cell 0    5: write 1 to cell 15   6: read cell 15    7: read cell 0
* Each line is driven by a kit inverter from a source through 500 ohm, so the sources carry the
* inverted levels. The bit line is driven low 0.4 ns ahead of the word line, the word line of a
* write is 1 ns wide, and in a read sae rises 0.5 ns after the word line and before it falls.
Vwl0 wl0_s 0 PWL(0 {vdd} 6n {vdd} 6.08n 0 7n 0 7.08n {vdd} 26n {vdd} 26.08n 0 26.7n 0 26.78n {vdd}
+ 46n {vdd} 46.08n 0 47n 0 47.08n {vdd} 76n {vdd} 76.08n 0 76.7n 0 76.78n {vdd})
Vwl15 wl15_s 0 PWL(0 {vdd} 16n {vdd} 16.08n 0 17n 0 17.08n {vdd} 36n {vdd} 36.08n 0 36.7n 0 36.78n {vdd}
+ 56n {vdd} 56.08n 0 57n 0 57.08n {vdd} 66n {vdd} 66.08n 0 66.7n 0 66.78n {vdd})
Vpre pre_s 0 PWL(0 {vdd} 5.5n {vdd} 5.58n 0 7.6n 0 7.68n {vdd} 15.5n {vdd} 15.58n 0 17.6n 0 17.68n {vdd}
+ 25.5n {vdd} 25.58n 0 28.1n 0 28.18n {vdd} 35.5n {vdd} 35.58n 0 38.1n 0 38.18n {vdd}
+ 45.5n {vdd} 45.58n 0 47.6n 0 47.68n {vdd} 55.5n {vdd} 55.58n 0 57.6n 0 57.68n {vdd}
+ 65.5n {vdd} 65.58n 0 68.1n 0 68.18n {vdd} 75.5n {vdd} 75.58n 0 78.1n 0 78.18n {vdd})
Vwen wen_s 0 PWL(0 {vdd} 5.6n {vdd} 5.68n 0 7.3n 0 7.38n {vdd} 15.6n {vdd} 15.68n 0 17.3n 0 17.38n {vdd}
+ 45.6n {vdd} 45.68n 0 47.3n 0 47.38n {vdd} 55.6n {vdd} 55.68n 0 57.3n 0 57.38n {vdd})
Vsae sae_s 0 PWL(0 {vdd} 26.5n {vdd} 26.58n 0 28n 0 28.08n {vdd} 36.5n {vdd} 36.58n 0 38n 0 38.08n {vdd}
+ 66.5n {vdd} 66.58n 0 68n 0 68.08n {vdd} 76.5n {vdd} 76.58n 0 78n 0 78.08n {vdd})
Rwl0 wl0_s wl0_d 500
Rwl15 wl15_s wl15_d 500
Rpre pre_s pre_d 500
Rwen wen_s wen_d 500
Rsae sae_s sae_d 500
Xdwl0 wl0_d vss vss vdrv vdrv wl0 sky130_fd_sc_hd__inv_4
Xdwl15 wl15_d vss vss vdrv vdrv wl15 sky130_fd_sc_hd__inv_4
Xdpre pre_d vss vss vdrv vdrv pre_n sky130_fd_sc_hd__inv_4
Xdwen wen_d vss vss vdrv vdrv wen sky130_fd_sc_hd__inv_4
Xdsae sae_d vss vss vdrv vdrv sae sky130_fd_sc_hd__inv_4

* data register, clocked 2 ns ahead of each cycle
Vclk clk_s 0 PULSE(0 {vdd} 3n 0.08n 0.08n 4.9n 10n)
Vdin din_s 0 PWL(0 {vdd} 8n {vdd} 8.08n 0 48n 0 48.08n {vdd})
Rclk clk_s clk 500
Rdin din_s din_d 500
Xreg clk din_d vss vss vdrv vdrv din sky130_fd_sc_hd__dfxtp_1

* word-line and control wire across the sixteen columns of the macro
Cwl0 wl0 0 8f
Cwl15 wl15 0 8f
Cpre pre_n 0 12f
Cwen wen 0 12f
Csae sae 0 12f

* column, rows 1 to 14 idle
Xcol wl0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl15
+ pre_n wen din sae dout bl blb vdd vss column

* output load
Xload vss dout vss vss vdrv vdrv q sky130_fd_sc_hd__dfxtp_1
Cdout dout vss 10f

* initial state
* cells 0 and 15 hold the inverse of their first write, the others alternate
.ic v(xcol.xsa.q)=0 v(xcol.xsa.qn)={vdd}
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd} v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0
.ic v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd} v(xcol.xcell3.q)={vdd} v(xcol.xcell3.qb)=0
.ic v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdd} v(xcol.xcell5.q)={vdd} v(xcol.xcell5.qb)=0
.ic v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdd} v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qb)=0
.ic v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)={vdd} v(xcol.xcell9.q)={vdd} v(xcol.xcell9.qb)=0
.ic v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd} v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qb)=0
.ic v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdd} v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qb)=0
.ic v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdd} v(xcol.xcell15.q)={vdd} v(xcol.xcell15.qb)=0

.control
save v(dout) v(vdd) v(xcol.xcell1.q) v(xcol.xcell2.q) v(xcol.xcell3.q) v(xcol.xcell4.q)
+ v(xcol.xcell5.q) v(xcol.xcell6.q) v(xcol.xcell7.q) v(xcol.xcell8.q) v(xcol.xcell9.q)
+ v(xcol.xcell10.q) v(xcol.xcell11.q) v(xcol.xcell12.q) v(xcol.xcell13.q) v(xcol.xcell14.q)
tran 20p 85n
let half = v(vdd)[0] / 2

* reads, each sampled 1 ns before the next cycle
* Each read changes dout, so a read that never happened is an error.
meas tran read_cell0_1 find v(dout) at=34n
meas tran read_cell15_0 find v(dout) at=44n
meas tran read_cell15_1 find v(dout) at=74n
meas tran read_cell0_0 find v(dout) at=84n
let errors = (read_cell0_1 lt half) + (read_cell15_0 gt half) + (read_cell15_1 lt half) + (read_cell0_0 gt half)
echo "errors = $&errors"

* rows 1 to 14 never written
let n = length(v(dout)) - 1
let flipped_1 = (v(xcol.xcell1.q)[n] lt half) + (v(xcol.xcell3.q)[n] lt half) + (v(xcol.xcell5.q)[n] lt half) + (v(xcol.xcell7.q)[n] lt half) + (v(xcol.xcell9.q)[n] lt half) + (v(xcol.xcell11.q)[n] lt half) + (v(xcol.xcell13.q)[n] lt half)
let flipped_0 = (v(xcol.xcell2.q)[n] gt half) + (v(xcol.xcell4.q)[n] gt half) + (v(xcol.xcell6.q)[n] gt half) + (v(xcol.xcell8.q)[n] gt half) + (v(xcol.xcell10.q)[n] gt half) + (v(xcol.xcell12.q)[n] gt half) + (v(xcol.xcell14.q)[n] gt half)
let upsets = flipped_1 + flipped_0
echo "upsets = $&upsets"
.endc

.end
