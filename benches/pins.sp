pins bench: input capacitance of each macro pin, from the charge of a full swing

.include $ROOT/spice/sram16x16_ctrl.sp

* The pins reach the interface logic alone, so the bench holds that block with its extracted wiring.
* Every pin swings once each way on its own through 500 Ohm with 100 ps edges, clk held low, ce low
* and rst_n high, so no register output moves. clk swings last with ce low, so clk_g stays low.

Vdd vdd 0 {vdd}

Xdut clk rst_n ce we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7
+ din8 din9 din10 din11 din12 din13 din14 din15 clk_g we_q addr_q0 addr_q1 addr_q2 addr_q3
+ din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11
+ din_q12 din_q13 din_q14 din_q15 clear vdd 0 sram16x16_ctrl

* settling clock edge at 2 ns, then one pin every 10 ns from 10 ns: up at the start, down 5 ns later
Vclk clk_source 0 PWL(0 0 2n 0 2.1n {vdd} 4n {vdd} 4.1n 0 250n 0 250.1n {vdd} 255n {vdd} 255.1n 0)
Rclk clk_source clk 500
Vrst_n rst_n_source 0 PWL(0 {vdd} 230n {vdd} 230.1n 0 235n 0 235.1n {vdd})
Rrst_n rst_n_source rst_n 500
Vce ce_source 0 PWL(0 0 220n 0 220.1n {vdd} 225n {vdd} 225.1n 0)
Rce ce_source ce 500
Vwe we_source 0 PWL(0 0 210n 0 210.1n {vdd} 215n {vdd} 215.1n 0)
Rwe we_source we 500
Vaddr0 addr0_source 0 PWL(0 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0)
Raddr0 addr0_source addr0 500
Vaddr1 addr1_source 0 PWL(0 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0)
Raddr1 addr1_source addr1 500
Vaddr2 addr2_source 0 PWL(0 0 30n 0 30.1n {vdd} 35n {vdd} 35.1n 0)
Raddr2 addr2_source addr2 500
Vaddr3 addr3_source 0 PWL(0 0 40n 0 40.1n {vdd} 45n {vdd} 45.1n 0)
Raddr3 addr3_source addr3 500
Vdin0 din0_source 0 PWL(0 0 50n 0 50.1n {vdd} 55n {vdd} 55.1n 0)
Rdin0 din0_source din0 500
Vdin1 din1_source 0 PWL(0 0 60n 0 60.1n {vdd} 65n {vdd} 65.1n 0)
Rdin1 din1_source din1 500
Vdin2 din2_source 0 PWL(0 0 70n 0 70.1n {vdd} 75n {vdd} 75.1n 0)
Rdin2 din2_source din2 500
Vdin3 din3_source 0 PWL(0 0 80n 0 80.1n {vdd} 85n {vdd} 85.1n 0)
Rdin3 din3_source din3 500
Vdin4 din4_source 0 PWL(0 0 90n 0 90.1n {vdd} 95n {vdd} 95.1n 0)
Rdin4 din4_source din4 500
Vdin5 din5_source 0 PWL(0 0 100n 0 100.1n {vdd} 105n {vdd} 105.1n 0)
Rdin5 din5_source din5 500
Vdin6 din6_source 0 PWL(0 0 110n 0 110.1n {vdd} 115n {vdd} 115.1n 0)
Rdin6 din6_source din6 500
Vdin7 din7_source 0 PWL(0 0 120n 0 120.1n {vdd} 125n {vdd} 125.1n 0)
Rdin7 din7_source din7 500
Vdin8 din8_source 0 PWL(0 0 130n 0 130.1n {vdd} 135n {vdd} 135.1n 0)
Rdin8 din8_source din8 500
Vdin9 din9_source 0 PWL(0 0 140n 0 140.1n {vdd} 145n {vdd} 145.1n 0)
Rdin9 din9_source din9 500
Vdin10 din10_source 0 PWL(0 0 150n 0 150.1n {vdd} 155n {vdd} 155.1n 0)
Rdin10 din10_source din10 500
Vdin11 din11_source 0 PWL(0 0 160n 0 160.1n {vdd} 165n {vdd} 165.1n 0)
Rdin11 din11_source din11 500
Vdin12 din12_source 0 PWL(0 0 170n 0 170.1n {vdd} 175n {vdd} 175.1n 0)
Rdin12 din12_source din12 500
Vdin13 din13_source 0 PWL(0 0 180n 0 180.1n {vdd} 185n {vdd} 185.1n 0)
Rdin13 din13_source din13 500
Vdin14 din14_source 0 PWL(0 0 190n 0 190.1n {vdd} 195n {vdd} 195.1n 0)
Rdin14 din14_source din14 500
Vdin15 din15_source 0 PWL(0 0 200n 0 200.1n {vdd} 205n {vdd} 205.1n 0)
Rdin15 din15_source din15 500

.control
save v(vdd) i(vaddr0) i(vaddr1) i(vaddr2) i(vaddr3) i(vdin0) i(vdin1) i(vdin2) i(vdin3) i(vdin4) i(vdin5) i(vdin6) i(vdin7) i(vdin8) i(vdin9) i(vdin10) i(vdin11) i(vdin12) i(vdin13) i(vdin14) i(vdin15) i(vwe) i(vce) i(vrst_n) i(vclk)
tran 10p 260n 0 0.2n
let supply = v(vdd)[0]
meas tran rise_addr0 integ i(vaddr0) from=9n to=14n
meas tran fall_addr0 integ i(vaddr0) from=14n to=19n
let addr0_ff = (abs(fall_addr0) + abs(rise_addr0)) / 2 / supply * 1e15
echo addr0_ff = $&addr0_ff
meas tran rise_addr1 integ i(vaddr1) from=19n to=24n
meas tran fall_addr1 integ i(vaddr1) from=24n to=29n
let addr1_ff = (abs(fall_addr1) + abs(rise_addr1)) / 2 / supply * 1e15
echo addr1_ff = $&addr1_ff
meas tran rise_addr2 integ i(vaddr2) from=29n to=34n
meas tran fall_addr2 integ i(vaddr2) from=34n to=39n
let addr2_ff = (abs(fall_addr2) + abs(rise_addr2)) / 2 / supply * 1e15
echo addr2_ff = $&addr2_ff
meas tran rise_addr3 integ i(vaddr3) from=39n to=44n
meas tran fall_addr3 integ i(vaddr3) from=44n to=49n
let addr3_ff = (abs(fall_addr3) + abs(rise_addr3)) / 2 / supply * 1e15
echo addr3_ff = $&addr3_ff
meas tran rise_din0 integ i(vdin0) from=49n to=54n
meas tran fall_din0 integ i(vdin0) from=54n to=59n
let din0_ff = (abs(fall_din0) + abs(rise_din0)) / 2 / supply * 1e15
echo din0_ff = $&din0_ff
meas tran rise_din1 integ i(vdin1) from=59n to=64n
meas tran fall_din1 integ i(vdin1) from=64n to=69n
let din1_ff = (abs(fall_din1) + abs(rise_din1)) / 2 / supply * 1e15
echo din1_ff = $&din1_ff
meas tran rise_din2 integ i(vdin2) from=69n to=74n
meas tran fall_din2 integ i(vdin2) from=74n to=79n
let din2_ff = (abs(fall_din2) + abs(rise_din2)) / 2 / supply * 1e15
echo din2_ff = $&din2_ff
meas tran rise_din3 integ i(vdin3) from=79n to=84n
meas tran fall_din3 integ i(vdin3) from=84n to=89n
let din3_ff = (abs(fall_din3) + abs(rise_din3)) / 2 / supply * 1e15
echo din3_ff = $&din3_ff
meas tran rise_din4 integ i(vdin4) from=89n to=94n
meas tran fall_din4 integ i(vdin4) from=94n to=99n
let din4_ff = (abs(fall_din4) + abs(rise_din4)) / 2 / supply * 1e15
echo din4_ff = $&din4_ff
meas tran rise_din5 integ i(vdin5) from=99n to=104n
meas tran fall_din5 integ i(vdin5) from=104n to=109n
let din5_ff = (abs(fall_din5) + abs(rise_din5)) / 2 / supply * 1e15
echo din5_ff = $&din5_ff
meas tran rise_din6 integ i(vdin6) from=109n to=114n
meas tran fall_din6 integ i(vdin6) from=114n to=119n
let din6_ff = (abs(fall_din6) + abs(rise_din6)) / 2 / supply * 1e15
echo din6_ff = $&din6_ff
meas tran rise_din7 integ i(vdin7) from=119n to=124n
meas tran fall_din7 integ i(vdin7) from=124n to=129n
let din7_ff = (abs(fall_din7) + abs(rise_din7)) / 2 / supply * 1e15
echo din7_ff = $&din7_ff
meas tran rise_din8 integ i(vdin8) from=129n to=134n
meas tran fall_din8 integ i(vdin8) from=134n to=139n
let din8_ff = (abs(fall_din8) + abs(rise_din8)) / 2 / supply * 1e15
echo din8_ff = $&din8_ff
meas tran rise_din9 integ i(vdin9) from=139n to=144n
meas tran fall_din9 integ i(vdin9) from=144n to=149n
let din9_ff = (abs(fall_din9) + abs(rise_din9)) / 2 / supply * 1e15
echo din9_ff = $&din9_ff
meas tran rise_din10 integ i(vdin10) from=149n to=154n
meas tran fall_din10 integ i(vdin10) from=154n to=159n
let din10_ff = (abs(fall_din10) + abs(rise_din10)) / 2 / supply * 1e15
echo din10_ff = $&din10_ff
meas tran rise_din11 integ i(vdin11) from=159n to=164n
meas tran fall_din11 integ i(vdin11) from=164n to=169n
let din11_ff = (abs(fall_din11) + abs(rise_din11)) / 2 / supply * 1e15
echo din11_ff = $&din11_ff
meas tran rise_din12 integ i(vdin12) from=169n to=174n
meas tran fall_din12 integ i(vdin12) from=174n to=179n
let din12_ff = (abs(fall_din12) + abs(rise_din12)) / 2 / supply * 1e15
echo din12_ff = $&din12_ff
meas tran rise_din13 integ i(vdin13) from=179n to=184n
meas tran fall_din13 integ i(vdin13) from=184n to=189n
let din13_ff = (abs(fall_din13) + abs(rise_din13)) / 2 / supply * 1e15
echo din13_ff = $&din13_ff
meas tran rise_din14 integ i(vdin14) from=189n to=194n
meas tran fall_din14 integ i(vdin14) from=194n to=199n
let din14_ff = (abs(fall_din14) + abs(rise_din14)) / 2 / supply * 1e15
echo din14_ff = $&din14_ff
meas tran rise_din15 integ i(vdin15) from=199n to=204n
meas tran fall_din15 integ i(vdin15) from=204n to=209n
let din15_ff = (abs(fall_din15) + abs(rise_din15)) / 2 / supply * 1e15
echo din15_ff = $&din15_ff
meas tran rise_we integ i(vwe) from=209n to=214n
meas tran fall_we integ i(vwe) from=214n to=219n
let we_ff = (abs(fall_we) + abs(rise_we)) / 2 / supply * 1e15
echo we_ff = $&we_ff
meas tran rise_ce integ i(vce) from=219n to=224n
meas tran fall_ce integ i(vce) from=224n to=229n
let ce_ff = (abs(fall_ce) + abs(rise_ce)) / 2 / supply * 1e15
echo ce_ff = $&ce_ff
meas tran rise_rst_n integ i(vrst_n) from=229n to=234n
meas tran fall_rst_n integ i(vrst_n) from=234n to=239n
let rst_n_ff = (abs(fall_rst_n) + abs(rise_rst_n)) / 2 / supply * 1e15
echo rst_n_ff = $&rst_n_ff
meas tran rise_clk integ i(vclk) from=249n to=254n
meas tran fall_clk integ i(vclk) from=254n to=259n
let clk_ff = (abs(fall_clk) + abs(rise_clk)) / 2 / supply * 1e15
echo clk_ff = $&clk_ff
.endc
.end
