* Write of one column cell, 1 over 0 then 0 over 1, with release and precharge as in the macro

.include $ROOT/spice/column.sp

.param tedge=80p
.param rsource=1k

* timing of the two write cycles
.param tpre1=1n twen1=1.2n twl1=1.6n twidth=1n
.param tpre2=6n twen2=6.2n twl2=6.6n
.param tstop=11n

Vdd vdd 0 {vdd}
Vss vss 0 0

* control inputs through a source resistance
* wen falls 0.3 ns after the word-line input falls and pre_n 0.2 ns later, so
* precharge never fights the driver.
Vpre pre_n_in 0 pwl(0 0 {tpre1} 0 {tpre1+tedge} {vdd} {twl1+twidth+0.5n} {vdd} {twl1+twidth+0.5n+tedge} 0
+ {tpre2} 0 {tpre2+tedge} {vdd} {twl2+twidth+0.5n} {vdd} {twl2+twidth+0.5n+tedge} 0)
Rpre pre_n_in pre_n {rsource}
Vwen wen_in 0 pwl(0 0 {twen1} 0 {twen1+tedge} {vdd} {twl1+twidth+0.3n} {vdd} {twl1+twidth+0.3n+tedge} 0
+ {twen2} 0 {twen2+tedge} {vdd} {twl2+twidth+0.3n} {vdd} {twl2+twidth+0.3n+tedge} 0)
Rwen wen_in wen {rsource}
Vdin din_in 0 pwl(0 {vdd} 4n {vdd} {4n+tedge} 0)
Rdin din_in din {rsource}
Vsae sae_in 0 0
Rsae sae_in sae {rsource}

* word-line driver, an inverter pair as at the end of the row decoder
Vwl wl_in 0 pwl(0 0 {twl1-tedge} 0 {twl1} {vdd} {twl1+twidth-tedge} {vdd} {twl1+twidth} 0
+ {twl2-tedge} 0 {twl2} {vdd} {twl2+twidth-tedge} {vdd} {twl2+twidth} 0)
Rwl wl_in wl_n_in {rsource}
Xd1p wl_b wl_n_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xd1n wl_b wl_n_in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xd2p wl0 wl_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xd2n wl0 wl_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* column under test
Xcol wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n wen din sae dout bl blb vdd vss column

* output load, one flip-flop input and 10 fF of wire
Cdout dout vss 12f

* rest of the word line, fifteen cells on precharged bit lines and about 80 um of wire
Xrow1 vdd vdd wl0 vdd vss bitcell
Xrow2 vdd vdd wl0 vdd vss bitcell
Xrow3 vdd vdd wl0 vdd vss bitcell
Xrow4 vdd vdd wl0 vdd vss bitcell
Xrow5 vdd vdd wl0 vdd vss bitcell
Xrow6 vdd vdd wl0 vdd vss bitcell
Xrow7 vdd vdd wl0 vdd vss bitcell
Xrow8 vdd vdd wl0 vdd vss bitcell
Xrow9 vdd vdd wl0 vdd vss bitcell
Xrow10 vdd vdd wl0 vdd vss bitcell
Xrow11 vdd vdd wl0 vdd vss bitcell
Xrow12 vdd vdd wl0 vdd vss bitcell
Xrow13 vdd vdd wl0 vdd vss bitcell
Xrow14 vdd vdd wl0 vdd vss bitcell
Xrow15 vdd vdd wl0 vdd vss bitcell
Cwl wl0 vss 12f

* starting state
* Cell 0 holds 0 and is written 1, then 0. The others alternate, so each write cycle
* leaves half of them without the tail that holds their low node.
.ic v(bl)={vdd} v(blb)={vdd} v(wl0)=0 v(wl_b)={vdd}
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd}
.ic v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0 v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd}
.ic v(xcol.xcell3.q)={vdd} v(xcol.xcell3.qb)=0 v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdd}
.ic v(xcol.xcell5.q)={vdd} v(xcol.xcell5.qb)=0 v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdd}
.ic v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qb)=0 v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)={vdd}
.ic v(xcol.xcell9.q)={vdd} v(xcol.xcell9.qb)=0 v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd}
.ic v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qb)=0 v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdd}
.ic v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qb)=0 v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdd}
.ic v(xcol.xcell15.q)={vdd} v(xcol.xcell15.qb)=0
.ic v(xrow1.q)={vdd} v(xrow1.qb)=0 v(xrow2.q)=0 v(xrow2.qb)={vdd} v(xrow3.q)={vdd} v(xrow3.qb)=0
.ic v(xrow4.q)=0 v(xrow4.qb)={vdd} v(xrow5.q)={vdd} v(xrow5.qb)=0 v(xrow6.q)=0 v(xrow6.qb)={vdd}
.ic v(xrow7.q)={vdd} v(xrow7.qb)=0 v(xrow8.q)=0 v(xrow8.qb)={vdd} v(xrow9.q)={vdd} v(xrow9.qb)=0
.ic v(xrow10.q)=0 v(xrow10.qb)={vdd} v(xrow11.q)={vdd} v(xrow11.qb)=0 v(xrow12.q)=0 v(xrow12.qb)={vdd}
.ic v(xrow13.q)={vdd} v(xrow13.qb)=0 v(xrow14.q)=0 v(xrow14.qb)={vdd} v(xrow15.q)={vdd} v(xrow15.qb)=0
.ic v(xcol.xsa.q)={vdd} v(xcol.xsa.qn)=0

.csparam supply={vdd}
.csparam width={twidth}
.csparam stop={tstop}

.control
set noaskquit
save wl0 bl blb pre_n xcol.xcell0.q xcol.xcell0.qb
+ xcol.xcell1.q xcol.xcell1.qb xcol.xcell2.q xcol.xcell2.qb xcol.xcell3.q xcol.xcell3.qb
+ xcol.xcell4.q xcol.xcell4.qb xcol.xcell5.q xcol.xcell5.qb xcol.xcell6.q xcol.xcell6.qb
+ xcol.xcell7.q xcol.xcell7.qb xcol.xcell8.q xcol.xcell8.qb xcol.xcell9.q xcol.xcell9.qb
+ xcol.xcell10.q xcol.xcell10.qb xcol.xcell11.q xcol.xcell11.qb xcol.xcell12.q xcol.xcell12.qb
+ xcol.xcell13.q xcol.xcell13.qb xcol.xcell14.q xcol.xcell14.qb xcol.xcell15.q xcol.xcell15.qb
tran 5p $&stop 0 10p

wrdata write.dat v(wl0) v(xcol.xcell0.q) v(xcol.xcell0.qb) v(bl) v(blb)

let half = supply / 2
let low10 = supply / 10
let high90 = 0.9 * supply

* word-line edges
meas tran wl_rise1 when v(wl0)=half rise=1
meas tran wl_fall1 when v(wl0)=half fall=1
meas tran wl_rise2 when v(wl0)=half rise=2
meas tran wl_fall2 when v(wl0)=half fall=2

* driven bit line at 10% ahead of the word line
meas tran blb_low when v(blb)=low10 fall=1
meas tran bl_low when v(bl)=low10 fall=1
let ahead1 = 1e9 * (wl_rise1 - blb_low)
let ahead2 = 1e9 * (wl_rise2 - bl_low)

* raised node passing 90%
meas tran q_high when v(xcol.xcell0.q)=high90 rise=1 td=$&wl_rise1
meas tran qb_high when v(xcol.xcell0.qb)=high90 rise=1 td=$&wl_rise2
let flip1 = 1e9 * (q_high - wl_rise1)
let flip2 = 1e9 * (qb_high - wl_rise2)

* stored differential 1 ns after each pulse; signed so a wrong state reads negative
let tsettle1 = wl_fall1 + 1e-9
let tsettle2 = wl_fall2 + 1e-9
let stored = v(xcol.xcell0.q) - v(xcol.xcell0.qb)
meas tran diff1 find stored at=$&tsettle1
meas tran diff2 find stored at=$&tsettle2
let settled1 = 100 * diff1 / supply
let settled2 = -100 * diff2 / supply

* cell nodes as plain vectors for the loops below, because a probe path that the loop
* builds from its index is one that signoff cannot map onto the extracted column
let q1 = v(xcol.xcell1.q)
let qb1 = v(xcol.xcell1.qb)
let q2 = v(xcol.xcell2.q)
let qb2 = v(xcol.xcell2.qb)
let q3 = v(xcol.xcell3.q)
let qb3 = v(xcol.xcell3.qb)
let q4 = v(xcol.xcell4.q)
let qb4 = v(xcol.xcell4.qb)
let q5 = v(xcol.xcell5.q)
let qb5 = v(xcol.xcell5.qb)
let q6 = v(xcol.xcell6.q)
let qb6 = v(xcol.xcell6.qb)
let q7 = v(xcol.xcell7.q)
let qb7 = v(xcol.xcell7.qb)
let q8 = v(xcol.xcell8.q)
let qb8 = v(xcol.xcell8.qb)
let q9 = v(xcol.xcell9.q)
let qb9 = v(xcol.xcell9.qb)
let q10 = v(xcol.xcell10.q)
let qb10 = v(xcol.xcell10.qb)
let q11 = v(xcol.xcell11.q)
let qb11 = v(xcol.xcell11.qb)
let q12 = v(xcol.xcell12.q)
let qb12 = v(xcol.xcell12.qb)
let q13 = v(xcol.xcell13.q)
let qb13 = v(xcol.xcell13.qb)
let q14 = v(xcol.xcell14.q)
let qb14 = v(xcol.xcell14.qb)
let q15 = v(xcol.xcell15.q)
let qb15 = v(xcol.xcell15.qb)

* other cells of the column, state at the start and at the end
let n = length(time)
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let start = q{$k}[0] - qb{$k}[0]
  let final = q{$k}[n-1] - qb{$k}[n-1]
  echo "cell_start_$k = $&start"
  echo "cell_end_$k = $&final"
end

* precharge restore of the driven bit line
meas tran pre_on1 when v(pre_n)=half fall=1
meas tran blb_back when v(blb)=high90 rise=1 td=$&wl_fall1
meas tran pre_on2 when v(pre_n)=half fall=2
meas tran bl_back when v(bl)=high90 rise=1 td=$&wl_fall2
let restore1 = 1e9 * (blb_back - pre_on1)
let restore2 = 1e9 * (bl_back - pre_on2)

let pulse1 = 1e9 * (wl_fall1 - wl_rise1)
let pulse2 = 1e9 * (wl_fall2 - wl_rise2)
echo "flip_1_ns = $&flip1"
echo "flip_0_ns = $&flip2"
echo "settled_1_pct = $&settled1"
echo "settled_0_pct = $&settled2"
echo "ahead_1_ns = $&ahead1"
echo "ahead_0_ns = $&ahead2"
echo "pulse_1_ns = $&pulse1"
echo "pulse_0_ns = $&pulse2"
echo "restore_1_ns = $&restore1"
echo "restore_0_ns = $&restore2"
.endc

.end
