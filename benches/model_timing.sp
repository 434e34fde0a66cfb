model bench: timing generator and row decoder, with the sixteen columns as loads

* Edges at 5 ns (clear), 15 (read row 5), 25 (read row 10), 35 (write 0 to row 5) and
* 45 (write 1 to row 10), through kit registers and the kit clock gate as in the interface logic.

* supplies; the timing generator and decoder have their own, for their energy
Vdd vdd 0 {vdd}
Vtiming vtiming 0 {vdd}
Vbench vbench 0 {vdd}

* clock, register inputs and clear through kit cells on the bench supply
Vclk clk_s 0 PULSE(0 {vdd} 4.95n 100p 100p 4.9n 10n)
Xbclk clk_s 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4
Xgate clk vbench 0 0 vbench vbench clk_g sky130_fd_sc_hd__dlclkp_1
Vclr clr_s 0 PWL(0 {vdd} 9.95n {vdd} 10.05n 0)
Xbclr clr_s 0 0 vbench vbench clear sky130_fd_sc_hd__buf_1
Vwe we_s 0 PWL(0 0 29.95n 0 30.05n {vdd})
Vodd odd_s 0 PWL(0 0 9.95n 0 10.05n {vdd} 19.95n {vdd} 20.05n 0 29.95n 0 30.05n {vdd} 39.95n {vdd} 40.05n 0)
Veven even_s 0 PWL(0 0 19.95n 0 20.05n {vdd} 29.95n {vdd} 30.05n 0 39.95n 0 40.05n {vdd})
Vdin din_s 0 PWL(0 0 39.95n 0 40.05n {vdd})
Xrwe clk we_s 0 0 vbench vbench we_q sky130_fd_sc_hd__dfxtp_1
Xra0 clk odd_s 0 0 vbench vbench addr_q0 sky130_fd_sc_hd__dfxtp_1
Xra1 clk even_s 0 0 vbench vbench addr_q1 sky130_fd_sc_hd__dfxtp_1
Xra2 clk odd_s 0 0 vbench vbench addr_q2 sky130_fd_sc_hd__dfxtp_1
Xra3 clk even_s 0 0 vbench vbench addr_q3 sky130_fd_sc_hd__dfxtp_1
Xrd clk din_s 0 0 vbench vbench din_q sky130_fd_sc_hd__dfxtp_1
Xro clk din_s 0 0 vbench vbench din_other sky130_fd_sc_hd__dfxtp_1

* blocks under test
Xtiming clk_g we_q clear pre_n wl_en sae wen vtiming 0 timing_gen
Xdecoder addr_q0 addr_q1 addr_q2 addr_q3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+ wl12 wl13 wl14 wl15 vtiming 0 row_decoder

* line wire, as in the top level
Cpre pre_n 0 12f
Cwen wen 0 12f
Csae sae 0 12f
Cwl0 wl0 0 8f
Cwl1 wl1 0 8f
Cwl2 wl2 0 8f
Cwl3 wl3 0 8f
Cwl4 wl4 0 8f
Cwl5 wl5 0 8f
Cwl6 wl6 0 8f
Cwl7 wl7 0 8f
Cwl8 wl8 0 8f
Cwl9 wl9 0 8f
Cwl10 wl10 0 8f
Cwl11 wl11 0 8f
Cwl12 wl12 0 8f
Cwl13 wl13 0 8f
Cwl14 wl14 0 8f
Cwl15 wl15 0 8f

* The sixteen columns as loads (benches/model_loads.sp). din_q, which the column run replays,
* drives one write driver as in the macro; the other fifteen share a register.

Xload0 pre_n wen din_q sae wl5 wl10 vdd 0 column_load
Xload1 pre_n wen din_other sae wl5 wl10 vdd 0 column_load
Xload2 pre_n wen din_other sae wl5 wl10 vdd 0 column_load
Xload3 pre_n wen din_other sae wl5 wl10 vdd 0 column_load
Xload4 pre_n wen din_other sae wl5 wl10 vdd 0 column_load
Xload5 pre_n wen din_other sae wl5 wl10 vdd 0 column_load
Xload6 pre_n wen din_other sae wl5 wl10 vdd 0 column_load
Xload7 pre_n wen din_other sae wl5 wl10 vdd 0 column_load
Xload8 pre_n wen din_other sae wl5 wl10 vdd 0 column_load
Xload9 pre_n wen din_other sae wl5 wl10 vdd 0 column_load
Xload10 pre_n wen din_other sae wl5 wl10 vdd 0 column_load
Xload11 pre_n wen din_other sae wl5 wl10 vdd 0 column_load
Xload12 pre_n wen din_other sae wl5 wl10 vdd 0 column_load
Xload13 pre_n wen din_other sae wl5 wl10 vdd 0 column_load
Xload14 pre_n wen din_other sae wl5 wl10 vdd 0 column_load
Xload15 pre_n wen din_other sae wl5 wl10 vdd 0 column_load

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(clk_g) v(din_q) v(pre_n) v(wl_en) v(sae) v(wen) v(wl5) v(wl10) i(vtiming)
tran 10p 55n 0 25p
wrdata timing.dat v(clk) v(clk_g) v(din_q) v(pre_n) v(wl_en) v(sae) v(wen) v(wl5) v(wl10) i(vtiming)
.endc

.end
