* timing_gen: self-timed access from the rising edge of clk_g, phases from a delay chain

* One tap of the delay chain: four inverters, the second with a long PMOS and the third with a long
* NMOS, so a rising input comes out late and a falling one early. The chain then clears in about
* half the time it takes to run, which keeps the access inside its cycle at ss. Minimum widths
* hold the energy of a tap near 0.04 pJ a cycle at tt, against 0.06 to 0.08 pJ for a kit
* clkdlybuf4s cell of the same delay with its layout parasitics.
.subckt delay_stage a y vdd vss l_slow=0.5
Xp1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
Xn1 n1 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
Xp2 n2 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l={l_slow} ad=0.109 as=0.109 pd=1.36 ps=1.36
Xn2 n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
Xp3 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
Xn3 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={l_slow} ad=0.109 as=0.109 pd=1.36 ps=1.36
* output stage sized for a tap load of one kit gate and the next stage
Xp4 y n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.218 as=0.218 pd=2.2 ps=2.2
Xn4 y n3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.109 as=0.109 pd=1.36 ps=1.36
Cw1 n1 vss 0.3f
Cw2 n2 vss 0.3f
Cw3 n3 vss 0.3f
.ends delay_stage

.subckt timing_gen clk_g we_q clear pre_n wl_en sae wen vdd vss

* access latch
* D tied high, so only a rising clk_g sets it and a clock held high cannot start a second access.
* It is the same kind of register as the address and data registers, and clocked later by clk_g.
Xreg clk_g vdd rst_b vss vss vdd vdd go sky130_fd_sc_hd__dfrtp_1

* end of access or clear
Xrst end clear vss vss vdd vdd rst_b sky130_fd_sc_hd__nor2_1

* replica of the address inverter and low predecode gate, with their loads
* The inverter and its load stay full size, so go carries an address register's load. The
* predecode gate and its NOR2 load are at half scale (two inputs for four), the same delay for
* half the energy, and Xrl5 makes up the gate's lighter inputs on rep_b.
Xrip rep_b go vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xrin rep_b go vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xrl0p vdd rep_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
Xrl0n vss rep_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
Xrl5p vdd rep_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
Xrl5n vss rep_b vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
Xrn0p rep vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
Xrn1p rep rep_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
Xrn0n rep vdd rep_s vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.088 pd=1.84 ps=0.91
Xrn1n rep_s rep_b vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.088 as=0.183 pd=0.91 ps=1.84
* two NOR2 inputs, half a predecode line
Xrl1p vdd rep vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xrl2p vdd rep vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xrl1n vss rep vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xrl2n vss rep vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* delay chain taps
* The read word line opens at t_open and closes once sae is up, the write word line is open from
* t_open to t_write, which gives about 1 ns at fs_cold for a write flip budgeted at 0.5 ns.
* Xda after the replica holds the address margin above 0.2 ns and lets the driven bit line reach 0 first.
* Rising delays at tt: 0.22, 0.37, 0.41, 0.42 and 0.14 ns.
Xda rep t_open vdd vss delay_stage l_slow=0.31
Xds t_open t_sense vdd vss delay_stage l_slow=0.58
Xdw t_sense t_write vdd vss delay_stage l_slow=0.64
Xde t_write t_release vdd vss delay_stage l_slow=0.66
Xdx t_release end vdd vss delay_stage l_slow=0.15

* tap decode
Xird we_q vss vss vdd vdd rd sky130_fd_sc_hd__inv_1
Xiwr t_write vss vss vdd vdd t_write_n sky130_fd_sc_hd__inv_1
Xirl t_release vss vss vdd vdd t_release_n sky130_fd_sc_hd__inv_1

* read word line closed by sae itself
* The gate takes sae off the line that reaches the sixteen sense amplifiers, so the word line
* can only fall after sae has risen there, whatever the corner or the load on sae. A tap of the
* delay chain raced the sae driver and lost at sf, 1.62 V, -40 C.
Xnrd sae rd vss vss vdd vdd read_off_n sky130_fd_sc_hd__nand2_1

* precharge release, 16 precharge blocks
* clear also holds pre_n low, so a latch that powers up set cannot lift the precharge
Xicl clear vss vss vdd vdd clear_n sky130_fd_sc_hd__inv_1
Xpa pre_a go vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpb pre_a clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpe pre_a go pre_s vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.118 pd=2.26 ps=1.12
Xpf pre_s clear_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.118 as=0.244 pd=1.12 ps=2.26
Xpc pre_n pre_a vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpd pre_n pre_a vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* word-line enable
* clear_n holds it off while the generator is cleared. A latch that powers up set starts the
* chain for the 0.25 ns that the reset takes, and at ss and 105 C that pulse reached t_open.
Xwg t_open read_off_n t_write_n clear_n vss vss vdd vdd wl_en_n sky130_fd_sc_hd__nand4_1
Xwp wl_en wl_en_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xwn wl_en wl_en_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense enable, 16 sense amplifiers
* sae stays high to t_release, two delay cells, so the output latch has taken the result
* before the StrongARM resets at every corner
Xsg t_sense rd t_release_n vss vss vdd vdd sae_n sky130_fd_sc_hd__nand3_1
Xs1p sae_a sae_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs1n sae_a sae_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xs2p sae_b sae_a vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xs2n sae_b sae_a vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* sized for the drawn sae line, 9.5 fF of wiring a column on top of the sixteen sense amplifiers
Xs3p sae sae_b vdd vdd sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xs3n sae sae_b vss vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* write enable, 16 write drivers
* launched from pre_n itself, so the drivers never pull against the precharge
Xegp wen_n we_q vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xegq wen_n pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xegr wen_n t_release_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xegs wen_n pre_n wen_s1 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.28 pd=4.58 ps=2.28
Xegt wen_s1 we_q wen_s2 vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.28 as=0.28 pd=2.28 ps=2.28
Xegu wen_s2 t_release_n vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.28 as=0.58 pd=2.28 ps=4.58
Xedp wen wen_n vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xedn wen wen_n vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends timing_gen
