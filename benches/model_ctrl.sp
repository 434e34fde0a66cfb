model bench: interface logic, clk to clk_g and to the register outputs

* Edges at 5 ns (reset), 15 (read row 5), 25 (read row 10), 35 (write 0 to row 5) and
* 45 (write 1 to row 10). Inputs move at the falling edge before.

* supplies; the logic has its own, for its energy
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}
Vbench vbench 0 {vdd}

* clock and inputs through kit buffers on the bench supply
Vclk clk_s 0 PULSE(0 {vdd} 4.95n 100p 100p 4.9n 10n)
Xbclk clk_s 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4
Vrst rst_s 0 PWL(0 0 9.95n 0 10.05n {vdd})
Xbrst rst_s 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_1
Xbce rst_s 0 0 vbench vbench ce sky130_fd_sc_hd__buf_1
Vwe we_s 0 PWL(0 0 29.95n 0 30.05n {vdd})
Xbwe we_s 0 0 vbench vbench we sky130_fd_sc_hd__buf_1
Vodd odd_s 0 PWL(0 0 9.95n 0 10.05n {vdd} 19.95n {vdd} 20.05n 0 29.95n 0 30.05n {vdd} 39.95n {vdd} 40.05n 0)
Veven even_s 0 PWL(0 0 19.95n 0 20.05n {vdd} 29.95n {vdd} 30.05n 0 39.95n 0 40.05n {vdd})
Xba0 odd_s 0 0 vbench vbench addr0 sky130_fd_sc_hd__buf_1
Xba1 even_s 0 0 vbench vbench addr1 sky130_fd_sc_hd__buf_1
Xba2 odd_s 0 0 vbench vbench addr2 sky130_fd_sc_hd__buf_1
Xba3 even_s 0 0 vbench vbench addr3 sky130_fd_sc_hd__buf_1
Vdin din_s 0 PWL(0 0 39.95n 0 40.05n {vdd})
Xbd0 din_s 0 0 vbench vbench din0 sky130_fd_sc_hd__buf_1
Xbd1 din_s 0 0 vbench vbench din1 sky130_fd_sc_hd__buf_1
Xbd2 din_s 0 0 vbench vbench din2 sky130_fd_sc_hd__buf_1
Xbd3 din_s 0 0 vbench vbench din3 sky130_fd_sc_hd__buf_1
Xbd4 din_s 0 0 vbench vbench din4 sky130_fd_sc_hd__buf_1
Xbd5 din_s 0 0 vbench vbench din5 sky130_fd_sc_hd__buf_1
Xbd6 din_s 0 0 vbench vbench din6 sky130_fd_sc_hd__buf_1
Xbd7 din_s 0 0 vbench vbench din7 sky130_fd_sc_hd__buf_1
Xbd8 din_s 0 0 vbench vbench din8 sky130_fd_sc_hd__buf_1
Xbd9 din_s 0 0 vbench vbench din9 sky130_fd_sc_hd__buf_1
Xbd10 din_s 0 0 vbench vbench din10 sky130_fd_sc_hd__buf_1
Xbd11 din_s 0 0 vbench vbench din11 sky130_fd_sc_hd__buf_1
Xbd12 din_s 0 0 vbench vbench din12 sky130_fd_sc_hd__buf_1
Xbd13 din_s 0 0 vbench vbench din13 sky130_fd_sc_hd__buf_1
Xbd14 din_s 0 0 vbench vbench din14 sky130_fd_sc_hd__buf_1
Xbd15 din_s 0 0 vbench vbench din15 sky130_fd_sc_hd__buf_1

* interface logic
Xctrl clk rst_n ce we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9
+ din10 din11 din12 din13 din14 din15 clk_g we_q addr_q0 addr_q1 addr_q2 addr_q3 din_q0 din_q1
+ din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14
+ din_q15 clear vlogic 0 sram16x16_ctrl

* its loads: the timing generator, the decoder and the sixteen write-driver inputs
Xtiming clk_g we_q clear pre_n wl_en sae wen vdd 0 timing_gen
Xdecoder addr_q0 addr_q1 addr_q2 addr_q3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+ wl12 wl13 wl14 wl15 vdd 0 row_decoder
Xwd0 vdd vdd din_q0 0 vdd 0 write_driver
Xwd1 vdd vdd din_q1 0 vdd 0 write_driver
Xwd2 vdd vdd din_q2 0 vdd 0 write_driver
Xwd3 vdd vdd din_q3 0 vdd 0 write_driver
Xwd4 vdd vdd din_q4 0 vdd 0 write_driver
Xwd5 vdd vdd din_q5 0 vdd 0 write_driver
Xwd6 vdd vdd din_q6 0 vdd 0 write_driver
Xwd7 vdd vdd din_q7 0 vdd 0 write_driver
Xwd8 vdd vdd din_q8 0 vdd 0 write_driver
Xwd9 vdd vdd din_q9 0 vdd 0 write_driver
Xwd10 vdd vdd din_q10 0 vdd 0 write_driver
Xwd11 vdd vdd din_q11 0 vdd 0 write_driver
Xwd12 vdd vdd din_q12 0 vdd 0 write_driver
Xwd13 vdd vdd din_q13 0 vdd 0 write_driver
Xwd14 vdd vdd din_q14 0 vdd 0 write_driver
Xwd15 vdd vdd din_q15 0 vdd 0 write_driver
Cpre pre_n 0 12f
Cwen wen 0 12f
Csae sae 0 12f

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(clk_g) v(we_q) v(addr_q0) v(addr_q1) v(addr_q2) v(addr_q3) v(din_q0) v(din_q15) i(vlogic)
tran 10p 50n 0 25p
wrdata ctrl.dat v(clk) v(clk_g) v(we_q) v(addr_q0) v(addr_q1) v(addr_q2) v(addr_q3) v(din_q0) v(din_q15) i(vlogic)
.endc

.end
