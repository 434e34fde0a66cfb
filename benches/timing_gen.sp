timing_gen bench: one access per clk_g edge, start-up and phase timing

.include $ROOT/spice/timing_gen.sp

.param clr0=1 ck1=1 latch0=1 chain0=0
.csparam vdd_c={vdd}

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* bench clock
* edges at 5, 15, 25 (50% duty), 35, 45 (10%), 55, 65 (90%), 75 (held high to 105) and 115 ns
Vclk clk_s 0 PWL(0 0 5n 0 5.08n {ck1*vdd} 10n {ck1*vdd} 10.08n 0 15n 0 15.08n {vdd} 20n {vdd} 20.08n 0
+ 25n 0 25.08n {vdd} 30n {vdd} 30.08n 0 35n 0 35.08n {vdd} 36n {vdd} 36.08n 0
+ 45n 0 45.08n {vdd} 46n {vdd} 46.08n 0 55n 0 55.08n {vdd} 64n {vdd} 64.08n 0
+ 65n 0 65.08n {vdd} 74n {vdd} 74.08n 0 75n 0 75.08n {vdd} 105n {vdd} 105.08n 0
+ 115n 0 115.08n {vdd} 120n {vdd} 120.08n 0)
Rclk clk_s clk 500

* register inputs, changed 3 ns after each edge
* row 5 (0101) and row 10 (1010) alternate, so every address bit moves on every change
Vsel sel_s 0 PWL(0 {vdd} 18n {vdd} 18.08n 0 38n 0 38.08n {vdd} 58n {vdd} 58.08n 0 68n 0 68.08n {vdd}
+ 90n {vdd} 90.08n 0)
Vwe we_s 0 PWL(0 {vdd} 18n {vdd} 18.08n 0 28n 0 28.08n {vdd} 38n {vdd} 38.08n 0 48n 0 48.08n {vdd}
+ 58n {vdd} 58.08n 0 90n 0 90.08n {vdd})
Vdin din_s 0 PWL(0 {vdd} 28n {vdd} 28.08n 0 78n 0 78.08n {vdd})
Ra0 sel_s a0_d 1k
Ra2 sel_s a2_d 1k
Vnsel nsel_s 0 PWL(0 0 18n 0 18.08n {vdd} 38n {vdd} 38.08n 0 58n 0 58.08n {vdd} 68n {vdd} 68.08n 0
+ 90n 0 90.08n {vdd})
Ra1 nsel_s a1_d 1k
Ra3 nsel_s a3_d 1k
Rwe we_s we_d 1k
Rdin din_s din_d 1k

* clear, held high over the first edge
Vclr clr_s 0 PWL(0 {clr0*vdd} 12n {clr0*vdd} 12.08n 0)
Rclr clr_s clear 1k
Vgate gate_s 0 {vdd}
Rgate gate_s gate 1k

* interface registers and clock gate
Xra0 clk a0_d vss vss vdd vdd addr0 sky130_fd_sc_hd__dfxtp_1
Xra1 clk a1_d vss vss vdd vdd addr1 sky130_fd_sc_hd__dfxtp_1
Xra2 clk a2_d vss vss vdd vdd addr2 sky130_fd_sc_hd__dfxtp_1
Xra3 clk a3_d vss vss vdd vdd addr3 sky130_fd_sc_hd__dfxtp_1
Xrwe clk we_d vss vss vdd vdd we_q sky130_fd_sc_hd__dfxtp_1
Xrdin clk din_d vss vss vdd vdd din_q sky130_fd_sc_hd__dfxtp_1
Xcg clk gate vss vss vdd vdd clk_g sky130_fd_sc_hd__dlclkp_1

* device under test
Xtg clk_g we_q clear pre_n wl_en sae wen vdd vss timing_gen
Xdec addr0 addr1 addr2 addr3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd vss row_decoder

* line wire, about 80 um of metal across 16 columns
Cpre pre_n 0 12f
Cwen wen 0 12f
Csae sae 0 12f
Cwl_en wl_en 0 5f
* din of column 0 comes straight from its register, the other columns from a buffer
Xdbuf din_q vss vss vdd vdd din_b sky130_fd_sc_hd__buf_4

* column slice: rows 5 and 10 as real cells, precharge, write driver and sense amplifier
* the other fourteen cells and 70 um of wire are lumped in 35 fF per bit line
.subckt slice bl blb pre_n wen din sae dout wl5 wl10 vdd vss
Xrow5 bl blb wl5 vdd vss bitcell
Xrow10 bl blb wl10 vdd vss bitcell
Xpre bl blb pre_n vdd precharge
Xwd bl blb din wen vdd vss write_driver
Xsa bl blb sae dout vdd vss sense_amp
Cbl bl 0 35f
Cblb blb 0 35f
Cout dout 0 10f
* drawn sae wiring of one column, summed from its extraction
Csaew sae 0 9.5f
.ic v(bl)={vdd} v(blb)={vdd} v(xrow5.q)=0 v(xrow5.qb)={vdd} v(xrow10.q)={vdd} v(xrow10.qb)=0
.ic v(xsa.q)=0 v(xsa.qn)={vdd} v(dout)=0
.ends slice

* word-line load of a row without real cells: 32 access gates and 50 um of wire
.subckt wl_load wl vdd
X0 vdd wl vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.061 as=0.122 pd=0.71 ps=1.42
X1 vdd wl vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.061 as=0.122 pd=0.71 ps=1.42
X2 vdd wl vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.061 as=0.122 pd=0.71 ps=1.42
X3 vdd wl vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.061 as=0.122 pd=0.71 ps=1.42
X4 vdd wl vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.061 as=0.122 pd=0.71 ps=1.42
X5 vdd wl vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.061 as=0.122 pd=0.71 ps=1.42
X6 vdd wl vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.061 as=0.122 pd=0.71 ps=1.42
X7 vdd wl vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.061 as=0.122 pd=0.71 ps=1.42
X8 vdd wl vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.061 as=0.122 pd=0.71 ps=1.42
X9 vdd wl vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.061 as=0.122 pd=0.71 ps=1.42
X10 vdd wl vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.061 as=0.122 pd=0.71 ps=1.42
X11 vdd wl vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.061 as=0.122 pd=0.71 ps=1.42
X12 vdd wl vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.061 as=0.122 pd=0.71 ps=1.42
X13 vdd wl vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.061 as=0.122 pd=0.71 ps=1.42
X14 vdd wl vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.061 as=0.122 pd=0.71 ps=1.42
X15 vdd wl vdd 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.061 as=0.122 pd=0.71 ps=1.42
X16 vdd wl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.061 as=0.122 pd=0.71 ps=1.42
X17 vdd wl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.061 as=0.122 pd=0.71 ps=1.42
X18 vdd wl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.061 as=0.122 pd=0.71 ps=1.42
X19 vdd wl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.061 as=0.122 pd=0.71 ps=1.42
X20 vdd wl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.061 as=0.122 pd=0.71 ps=1.42
X21 vdd wl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.061 as=0.122 pd=0.71 ps=1.42
X22 vdd wl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.061 as=0.122 pd=0.71 ps=1.42
X23 vdd wl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.061 as=0.122 pd=0.71 ps=1.42
X24 vdd wl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.061 as=0.122 pd=0.71 ps=1.42
X25 vdd wl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.061 as=0.122 pd=0.71 ps=1.42
X26 vdd wl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.061 as=0.122 pd=0.71 ps=1.42
X27 vdd wl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.061 as=0.122 pd=0.71 ps=1.42
X28 vdd wl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.061 as=0.122 pd=0.71 ps=1.42
X29 vdd wl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.061 as=0.122 pd=0.71 ps=1.42
X30 vdd wl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.061 as=0.122 pd=0.71 ps=1.42
X31 vdd wl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.061 as=0.122 pd=0.71 ps=1.42
Cw wl 0 8f
.ends wl_load

* columns
Xc0 bl0 blb0 pre_n wen din_q sae dout0 wl5 wl10 vdd vss slice
Xc1 bl1 blb1 pre_n wen din_b sae dout1 wl5 wl10 vdd vss slice
Xc2 bl2 blb2 pre_n wen din_b sae dout2 wl5 wl10 vdd vss slice
Xc3 bl3 blb3 pre_n wen din_b sae dout3 wl5 wl10 vdd vss slice
Xc4 bl4 blb4 pre_n wen din_b sae dout4 wl5 wl10 vdd vss slice
Xc5 bl5 blb5 pre_n wen din_b sae dout5 wl5 wl10 vdd vss slice
Xc6 bl6 blb6 pre_n wen din_b sae dout6 wl5 wl10 vdd vss slice
Xc7 bl7 blb7 pre_n wen din_b sae dout7 wl5 wl10 vdd vss slice
Xc8 bl8 blb8 pre_n wen din_b sae dout8 wl5 wl10 vdd vss slice
Xc9 bl9 blb9 pre_n wen din_b sae dout9 wl5 wl10 vdd vss slice
Xc10 bl10 blb10 pre_n wen din_b sae dout10 wl5 wl10 vdd vss slice
Xc11 bl11 blb11 pre_n wen din_b sae dout11 wl5 wl10 vdd vss slice
Xc12 bl12 blb12 pre_n wen din_b sae dout12 wl5 wl10 vdd vss slice
Xc13 bl13 blb13 pre_n wen din_b sae dout13 wl5 wl10 vdd vss slice
Xc14 bl14 blb14 pre_n wen din_b sae dout14 wl5 wl10 vdd vss slice
Xc15 bl15 blb15 pre_n wen din_b sae dout15 wl5 wl10 vdd vss slice

* rows without real cells; the cells of rows 5 and 10 carry their own gates
Cw5 wl5 0 8f
Cw10 wl10 0 8f
Xl0 wl0 vdd wl_load
Xl1 wl1 vdd wl_load
Xl2 wl2 vdd wl_load
Xl3 wl3 vdd wl_load
Xl4 wl4 vdd wl_load
Xl6 wl6 vdd wl_load
Xl7 wl7 vdd wl_load
Xl8 wl8 vdd wl_load
Xl9 wl9 vdd wl_load
Xl11 wl11 vdd wl_load
Xl12 wl12 vdd wl_load
Xl13 wl13 vdd wl_load
Xl14 wl14 vdd wl_load
Xl15 wl15 vdd wl_load

* initial state
* the access latch starts set and the chain after it clear (the third run swaps them),
* the clock gate open, the registers holding row 5 and a write
.ic v(xtg.rep_b)={(1-chain0)*vdd} v(xtg.rep)={chain0*vdd} v(xtg.t_open)={chain0*vdd}
.ic v(xtg.t_sense)={chain0*vdd} v(xtg.t_write)={chain0*vdd}
.ic v(xtg.t_release)={chain0*vdd} v(xtg.end)={chain0*vdd} v(pre_n)={chain0*vdd}
.ic v(xtg.go)={latch0*vdd} v(xtg.xreg.a_1108_47)={latch0*vdd} v(xtg.xreg.a_1283_21)={(1-latch0)*vdd}
.ic v(xtg.xreg.a_543_47)=0 v(xtg.xreg.a_761_289)={vdd}
.ic v(xcg.a_476_413)=0 v(xcg.a_642_307)={vdd}
.ic v(addr0)={vdd} v(xra0.a_891_413)={vdd} v(xra0.a_1059_315)=0
.ic v(addr1)=0 v(xra1.a_891_413)=0 v(xra1.a_1059_315)={vdd}
.ic v(addr2)={vdd} v(xra2.a_891_413)={vdd} v(xra2.a_1059_315)=0
.ic v(addr3)=0 v(xra3.a_891_413)=0 v(xra3.a_1059_315)={vdd}
.ic v(we_q)={vdd} v(xrwe.a_891_413)={vdd} v(xrwe.a_1059_315)=0
.ic v(din_q)={vdd} v(xrdin.a_891_413)={vdd} v(xrdin.a_1059_315)=0

.save v(clk) v(clk_g) v(clear) v(pre_n) v(wl_en) v(sae) v(wen) v(we_q) v(xtg.go) v(xtg.rst_b)
.save v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11)
.save v(wl12) v(wl13) v(wl14) v(wl15) v(bl0) v(blb0) v(dout0) v(dout15)
.save v(xdec.la_n1) v(xdec.la_n2) v(xdec.a2b) v(xdec.a3b) v(xc0.xwd.din_n)
.tran 50p 125n

.control
run
let h = vdd_c/2
let n = length(time)
let tt = time[1,n-1]
echo "supply = $&vdd_c"

* rising crossings of wl_en and pre_n
let xe = v(wl_en) gt h
let xp = v(pre_n) gt h
let re = (xe[1,n-1] - xe[0,n-2]) gt 0.5
let rp = (xp[1,n-1] - xp[0,n-2]) gt 0.5

* rises per clk edge window, against the accesses expected there
* The first edge comes while clear is high and must start nothing. Word lines are counted one
* by one: the selected row's rises past 50% are its accesses, and any other row that rises
* past 10% of vdd is a stray (row 16 stands for none).
compose ws values 0 15e-9 25e-9 35e-9 45e-9 55e-9 65e-9 75e-9 115e-9
compose wf values 15e-9 25e-9 35e-9 45e-9 55e-9 65e-9 75e-9 115e-9 125e-9
compose wx values 0 1 1 1 1 1 1 1 1
compose wrow values 16 5 10 10 5 5 10 5 10
let lo = vdd_c/10
let edges = length(ws)
echo "edges = $&edges"
let k = 0
while k < edges
  let in = (tt ge ws[k]) * (tt lt wf[k])
  let ce = mean(re*in)*length(in)
  let cp = mean(rp*in)*length(in)
  let cw = 0
  let cs = 0
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if wrow[k] = $row
      let xw = v(wl$row) gt h
      let rw = (xw[1,n-1] - xw[0,n-2]) gt 0.5
      let cw = mean(rw*in)*length(in)
    else
      let xw = v(wl$row) gt lo
      let rw = (xw[1,n-1] - xw[0,n-2]) gt 0.5
      let cs = cs + mean(rw*in)*length(in)
    end
  end
  let cx = wx[k]
  echo "accesses_$&k = $&cx"
  echo "rises_wl_en_$&k = $&ce"
  echo "rises_wl_$&k = $&cw"
  echo "rises_pre_n_$&k = $&cp"
  echo "stray_$&k = $&cs"
  let k = k + 1
end

* write at 15 ns, row 5
meas tran w_clk when v(clk)=h rise=1 td=15n
meas tran w_pre when v(pre_n)=h rise=1 td=15n
meas tran w_wen when v(wen)=h rise=1 td=15n
meas tran w_bl when v(blb0)='0.1*vdd_c' fall=1 td=15n
meas tran w_wlen when v(wl_en)=h rise=1 td=15n
meas tran w_wlr when v(wl5)=h rise=1 td=15n
meas tran w_wlf when v(wl5)=h fall=1 td=15n
meas tran w_wenf when v(wen)=h fall=1 td=15n
meas tran w_pref when v(pre_n)=h fall=1 td=15n
meas tran w_blr when v(blb0)='0.9*vdd_c' rise=1 td=15n
meas tran w_rst when v(xtg.rst_b)=h rise=1 td=15n

* read at 25 ns, row 10
meas tran r_clk when v(clk)=h rise=1 td=25n
meas tran r_pre when v(pre_n)=h rise=1 td=25n
meas tran r_wlen when v(wl_en)=h rise=1 td=25n
meas tran r_wlr when v(wl10)=h rise=1 td=25n
meas tran r_wlf when v(wl10)=h fall=1 td=25n
meas tran r_sae when v(sae)=h rise=1 td=25n
meas tran r_saef when v(sae)=h fall=1 td=25n
meas tran r_split find v(bl0) when v(sae)=h rise=1 td=25n
meas tran r_splitb find v(blb0) when v(sae)=h rise=1 td=25n
meas tran r_a2 when v(xdec.a2b)=h cross=1 td=25n
meas tran r_a3 when v(xdec.a3b)=h cross=1 td=25n
meas tran r_la1 when v(xdec.la_n1)=h rise=1 td=25n
meas tran r_la2 when v(xdec.la_n2)=h fall=1 td=25n

* write at 35 ns, din falls
meas tran d_din when v(xc0.xwd.din_n)=h rise=1 td=35n
meas tran d_wen when v(wen)=h rise=1 td=35n

* read data as read_BIT_EDGE: row 10 holds 1 at 25 ns, row 5 holds 1 at 45 ns, then 0 at 65 and 75 ns
meas tran read_1_25 find v(dout0) at=33n
meas tran read_1_45 find v(dout0) at=53n
meas tran read_0_65 find v(dout15) at=73n
meas tran read_0_75 find v(dout15) at=85n

* start-up with clear low, once from each pair of opposite states; each must idle with no word line left high
alterparam clr0=0
alterparam ck1=0
reset
tran 50p 14n
let h = vdd_c/2
let n = length(time)
let wlsum = v(wl0)+v(wl1)+v(wl2)+v(wl3)+v(wl4)+v(wl5)+v(wl6)+v(wl7)+v(wl8)+v(wl9)+v(wl10)+v(wl11)+v(wl12)+v(wl13)+v(wl14)+v(wl15)
let xw = wlsum gt h
let rw = (xw[1,n-1] - xw[0,n-2]) gt 0.5
let p1 = mean(rw)*length(rw)
let go0 = v(xtg.go)[0]
echo "set start: latch $&go0 V"
let idle_set_go = v(xtg.go)[n-1]
let idle_set_wl_en = v(wl_en)[n-1]
let idle_set_wl = wlsum[n-1]
let idle_set_sae = v(sae)[n-1]
let idle_set_wen = v(wen)[n-1]
let idle_set_pre_n = v(pre_n)[n-1]
let idle_set_rst_b = v(xtg.rst_b)[n-1]
print idle_set_go idle_set_wl_en idle_set_wl idle_set_sae idle_set_wen idle_set_pre_n idle_set_rst_b
set pulses_run = "$&p1"

alterparam latch0=0
alterparam chain0=1
reset
tran 50p 14n
let n = length(time)
let wlsum = v(wl0)+v(wl1)+v(wl2)+v(wl3)+v(wl4)+v(wl5)+v(wl6)+v(wl7)+v(wl8)+v(wl9)+v(wl10)+v(wl11)+v(wl12)+v(wl13)+v(wl14)+v(wl15)
let go0 = v(xtg.go)[0]
let rst0 = v(xtg.rst_b)[0]
echo "opposite start: latch $&go0 V, latch reset $&rst0 V"
let idle_opposite_go = v(xtg.go)[n-1]
let idle_opposite_wl_en = v(wl_en)[n-1]
let idle_opposite_wl = wlsum[n-1]
let idle_opposite_sae = v(sae)[n-1]
let idle_opposite_wen = v(wen)[n-1]
let idle_opposite_pre_n = v(pre_n)[n-1]
let idle_opposite_rst_b = v(xtg.rst_b)[n-1]
print idle_opposite_go idle_opposite_wl_en idle_opposite_wl idle_opposite_sae idle_opposite_wen idle_opposite_pre_n idle_opposite_rst_b
echo "startup_pulses = $pulses_run"
.endc
.end
