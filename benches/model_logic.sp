model bench: interface logic, timing generator and row decoder, with sixteen columns as loads

* Edges at 5 ns (reset), 15 (read row 5, which holds 1) and 25 (write 1 into row 10). Inputs
* move at the falling edge before.

* supplies; the logic, and the timing generator with the decoder, have their own for their energy
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}
Vtiming vtiming 0 {vdd}
Vbench vbench 0 {vdd}

* clock and inputs through kit buffers on the bench supply
Vclk clk_s 0 PULSE(0 {vdd} 4.95n 100p 100p 4.9n 10n)
Xbclk clk_s 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4
Vrst rst_s 0 PWL(0 0 9.95n 0 10.05n {vdd})
Xbrst rst_s 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_1
Xbce rst_s 0 0 vbench vbench ce sky130_fd_sc_hd__buf_1
Vwrite write_s 0 PWL(0 0 19.95n 0 20.05n {vdd})
Xbwe write_s 0 0 vbench vbench we sky130_fd_sc_hd__buf_1
Vodd odd_s 0 PWL(0 0 9.95n 0 10.05n {vdd} 19.95n {vdd} 20.05n 0)
Xba0 odd_s 0 0 vbench vbench addr0 sky130_fd_sc_hd__buf_1
Xba1 write_s 0 0 vbench vbench addr1 sky130_fd_sc_hd__buf_1
Xba2 odd_s 0 0 vbench vbench addr2 sky130_fd_sc_hd__buf_1
Xba3 write_s 0 0 vbench vbench addr3 sky130_fd_sc_hd__buf_1
Xbd0 write_s 0 0 vbench vbench din0 sky130_fd_sc_hd__buf_1
Xbd1 write_s 0 0 vbench vbench din1 sky130_fd_sc_hd__buf_1
Xbd2 write_s 0 0 vbench vbench din2 sky130_fd_sc_hd__buf_1
Xbd3 write_s 0 0 vbench vbench din3 sky130_fd_sc_hd__buf_1
Xbd4 write_s 0 0 vbench vbench din4 sky130_fd_sc_hd__buf_1
Xbd5 write_s 0 0 vbench vbench din5 sky130_fd_sc_hd__buf_1
Xbd6 write_s 0 0 vbench vbench din6 sky130_fd_sc_hd__buf_1
Xbd7 write_s 0 0 vbench vbench din7 sky130_fd_sc_hd__buf_1
Xbd8 write_s 0 0 vbench vbench din8 sky130_fd_sc_hd__buf_1
Xbd9 write_s 0 0 vbench vbench din9 sky130_fd_sc_hd__buf_1
Xbd10 write_s 0 0 vbench vbench din10 sky130_fd_sc_hd__buf_1
Xbd11 write_s 0 0 vbench vbench din11 sky130_fd_sc_hd__buf_1
Xbd12 write_s 0 0 vbench vbench din12 sky130_fd_sc_hd__buf_1
Xbd13 write_s 0 0 vbench vbench din13 sky130_fd_sc_hd__buf_1
Xbd14 write_s 0 0 vbench vbench din14 sky130_fd_sc_hd__buf_1
Xbd15 write_s 0 0 vbench vbench din15 sky130_fd_sc_hd__buf_1

* blocks under test
Xctrl clk rst_n ce we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9
+ din10 din11 din12 din13 din14 din15 clk_g we_q addr_q0 addr_q1 addr_q2 addr_q3 din_q0 din_q1
+ din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14
+ din_q15 clear vlogic 0 sram16x16_ctrl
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

* sixteen load columns on rows 5 and 10, with their initial states
.include logic_loads.spice

* Every latch and cell has its .ic and the reset edge clears the rest, so the run starts from
* those values rather than from an operating point, which took longer than the whole transient.
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(clk_g) v(we_q) v(addr_q0) v(addr_q1) v(addr_q2) v(addr_q3) v(din_q0) v(din_q15) v(pre_n) v(wl_en) v(sae) v(wen) v(wl5) v(wl10) i(vlogic) i(vtiming)
tran 10p 35n 0 25p uic
wrdata logic.dat v(clk) v(clk_g) v(we_q) v(addr_q0) v(addr_q1) v(addr_q2) v(addr_q3) v(din_q0) v(din_q15) v(pre_n) v(wl_en) v(sae) v(wen) v(wl5) v(wl10) i(vlogic) i(vtiming)
.endc

.end
