model bench: independent read of the transistors, sixteen columns, rows and data of its own

* Interface logic as kit cells, timing generator and row decoder as schematics, the extracted
* column as column 0 and fifteen lean columns beside it. Edges at 5 ns (reset), 15 and 25 (two
* writes of random words into two rows that the parameter runs do not use), 35 and 45 (reads
* of those rows). read_stimulus.spice, written by benches/model.tcl, holds the address and data
* sources, the lean columns and every initial state; dout starts at the inverse of the first
* word, so every bit moves in the first read.

* supplies; the macro's own carries its energy
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* clock, reset and ce through kit buffers on the bench supply
Vclk clk_s 0 PULSE(0 {vdd} 4.95n 100p 100p 4.9n 10n)
Xbclk clk_s 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4
Vrst rst_s 0 PWL(0 0 9.95n 0 10.05n {vdd})
Xbrst rst_s 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_1
Xbce rst_s 0 0 vbench vbench ce sky130_fd_sc_hd__buf_1

* interface logic, timing and decode
Xctrl clk rst_n ce we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9
+ din10 din11 din12 din13 din14 din15 clk_g we_q addr_q0 addr_q1 addr_q2 addr_q3 din_q0 din_q1
+ din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14
+ din_q15 clear vdd 0 sram16x16_ctrl
Xtiming clk_g we_q clear pre_n wl_en sae wen vdd 0 timing_gen
Xdecoder addr_q0 addr_q1 addr_q2 addr_q3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+ wl12 wl13 wl14 wl15 vdd 0 row_decoder

* column 0, extracted
Xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n wen din_q0 sae
+ dout0 bl0 blb0 vdd 0 column
Xload0 0 dout0 0 0 vbench vbench load_q sky130_fd_sc_hd__dfxtp_1
Cload0 dout0 0 10f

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

* stimulus, lean columns 1 to 15 and initial states
.include read_stimulus.spice

* As in the logic run, every latch and cell starts from its .ic and the reset edge clears the
* rest; the operating point alone took as long as the transient.
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(sae) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7) v(bl8) v(bl9) v(bl10) v(bl11) v(bl12) v(bl13) v(bl14) v(bl15) v(blb0) v(blb1) v(blb2) v(blb3) v(blb4) v(blb5) v(blb6) v(blb7) v(blb8) v(blb9) v(blb10) v(blb11) v(blb12) v(blb13) v(blb14) v(blb15) i(vdd)
tran 10p 55n 0 25p uic
wrdata read.dat v(clk) v(sae) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7) v(bl8) v(bl9) v(bl10) v(bl11) v(bl12) v(bl13) v(bl14) v(bl15) v(blb0) v(blb1) v(blb2) v(blb3) v(blb4) v(blb5) v(blb6) v(blb7) v(blb8) v(blb9) v(blb10) v(blb11) v(blb12) v(blb13) v(blb14) v(blb15) i(vdd)
.endc

.end
