model bench: read access of the transistors along the model's path

* Interface logic as kit cells, timing generator and row decoder as schematics, the extracted
* column as dout0 and fifteen columns as loads. Edges at 5 ns (reset), 15 (read row 5, which
* holds 1) and 25 (read row 10, which holds 0); dout starts at 0.

* supplies
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* clock and inputs through kit buffers on the bench supply
Vclk clk_s 0 PULSE(0 {vdd} 4.95n 100p 100p 4.9n 10n)
Xbclk clk_s 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4
Vrst rst_s 0 PWL(0 0 9.95n 0 10.05n {vdd})
Xbrst rst_s 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_1
Xbce rst_s 0 0 vbench vbench ce sky130_fd_sc_hd__buf_1
Xbwe 0 0 0 vbench vbench we sky130_fd_sc_hd__buf_1
Vodd odd_s 0 PWL(0 0 9.95n 0 10.05n {vdd} 19.95n {vdd} 20.05n 0)
Veven even_s 0 PWL(0 0 19.95n 0 20.05n {vdd})
Xba0 odd_s 0 0 vbench vbench addr0 sky130_fd_sc_hd__buf_1
Xba1 even_s 0 0 vbench vbench addr1 sky130_fd_sc_hd__buf_1
Xba2 odd_s 0 0 vbench vbench addr2 sky130_fd_sc_hd__buf_1
Xba3 even_s 0 0 vbench vbench addr3 sky130_fd_sc_hd__buf_1
Xbd 0 0 0 vbench vbench din sky130_fd_sc_hd__buf_1

* interface logic, timing and decode
Xctrl clk rst_n ce we addr0 addr1 addr2 addr3 din din din din din din din din din din din din din
+ din din din clk_g we_q addr_q0 addr_q1 addr_q2 addr_q3 din_q0 din_q1 din_q2 din_q3 din_q4
+ din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15 clear
+ vdd 0 sram16x16_ctrl
Xtiming clk_g we_q clear pre_n wl_en sae wen vdd 0 timing_gen
Xdecoder addr_q0 addr_q1 addr_q2 addr_q3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+ wl12 wl13 wl14 wl15 vdd 0 row_decoder

* column 0, extracted
Xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen din_q0 sae
+ dout bl blb vdd 0 column
Xload 0 dout 0 0 vbench vbench load_q sky130_fd_sc_hd__dfxtp_1
Cload dout 0 10f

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

* the other fifteen columns as loads (benches/model_loads.sp)

Xload1 pre_n wen din_q1 sae wl5 wl10 vdd 0 column_load
Xload2 pre_n wen din_q2 sae wl5 wl10 vdd 0 column_load
Xload3 pre_n wen din_q3 sae wl5 wl10 vdd 0 column_load
Xload4 pre_n wen din_q4 sae wl5 wl10 vdd 0 column_load
Xload5 pre_n wen din_q5 sae wl5 wl10 vdd 0 column_load
Xload6 pre_n wen din_q6 sae wl5 wl10 vdd 0 column_load
Xload7 pre_n wen din_q7 sae wl5 wl10 vdd 0 column_load
Xload8 pre_n wen din_q8 sae wl5 wl10 vdd 0 column_load
Xload9 pre_n wen din_q9 sae wl5 wl10 vdd 0 column_load
Xload10 pre_n wen din_q10 sae wl5 wl10 vdd 0 column_load
Xload11 pre_n wen din_q11 sae wl5 wl10 vdd 0 column_load
Xload12 pre_n wen din_q12 sae wl5 wl10 vdd 0 column_load
Xload13 pre_n wen din_q13 sae wl5 wl10 vdd 0 column_load
Xload14 pre_n wen din_q14 sae wl5 wl10 vdd 0 column_load
Xload15 pre_n wen din_q15 sae wl5 wl10 vdd 0 column_load

* row 5 of the extracted column holds 1 and row 10 holds 0, the other rows alternate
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
save v(clk) v(clk_g) v(wl5) v(wl10) v(sae) v(bl) v(blb) v(dout)
tran 10p 32n 0 25p
wrdata read.dat v(clk) v(clk_g) v(wl5) v(wl10) v(sae) v(bl) v(blb) v(dout)
.endc

.end
