* Column hold with bl driven low for 10 ns and no word line open

.include $ROOT/spice/column.sp

.param tedge=80p
.param rsource=1k
.param tpre=1n twen=1.2n thold=10n
.param tstop=16n

Vdd vdd 0 {vdd}
Vss vss 0 0

* controls through a source resistance, din low so the driver pulls bl
* wen is held 0.3 ns past the 10 ns so that bl stays below 10% for the whole window.
Vpre pre_n_in 0 pwl(0 0 {tpre} 0 {tpre+tedge} {vdd} {twen+thold+0.5n} {vdd} {twen+thold+0.5n+tedge} 0)
Rpre pre_n_in pre_n {rsource}
Vwen wen_in 0 pwl(0 0 {twen} 0 {twen+tedge} {vdd} {twen+thold+0.3n} {vdd} {twen+thold+0.3n+tedge} 0)
Rwen wen_in wen {rsource}
Vdin din_in 0 0
Rdin din_in din {rsource}
Vsae sae_in 0 0
Rsae sae_in sae {rsource}
Vwl wl_in 0 0
Rwl wl_in wl {rsource}

Xcol wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl pre_n wen din sae dout bl blb vdd vss column

* output load, one flip-flop input and 10 fF of wire
Cdout dout vss 12f

* starting state
* Cell 0 holds 0, as if just written on this bit line. The other fifteen hold 1, so
* the low bl turns off the tail under their qb pull-down and qb floats.
.ic v(bl)={vdd} v(blb)={vdd}
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd}
.ic v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0 v(xcol.xcell2.q)={vdd} v(xcol.xcell2.qb)=0
.ic v(xcol.xcell3.q)={vdd} v(xcol.xcell3.qb)=0 v(xcol.xcell4.q)={vdd} v(xcol.xcell4.qb)=0
.ic v(xcol.xcell5.q)={vdd} v(xcol.xcell5.qb)=0 v(xcol.xcell6.q)={vdd} v(xcol.xcell6.qb)=0
.ic v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qb)=0 v(xcol.xcell8.q)={vdd} v(xcol.xcell8.qb)=0
.ic v(xcol.xcell9.q)={vdd} v(xcol.xcell9.qb)=0 v(xcol.xcell10.q)={vdd} v(xcol.xcell10.qb)=0
.ic v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qb)=0 v(xcol.xcell12.q)={vdd} v(xcol.xcell12.qb)=0
.ic v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qb)=0 v(xcol.xcell14.q)={vdd} v(xcol.xcell14.qb)=0
.ic v(xcol.xcell15.q)={vdd} v(xcol.xcell15.qb)=0
.ic v(xcol.xsa.q)={vdd} v(xcol.xsa.qn)=0

.csparam supply={vdd}
.csparam hold={thold}
.csparam stop={tstop}

.control
set noaskquit
save bl
+ xcol.xcell0.q xcol.xcell0.qb xcol.xcell1.q xcol.xcell1.qb xcol.xcell2.q xcol.xcell2.qb
+ xcol.xcell3.q xcol.xcell3.qb xcol.xcell4.q xcol.xcell4.qb xcol.xcell5.q xcol.xcell5.qb
+ xcol.xcell6.q xcol.xcell6.qb xcol.xcell7.q xcol.xcell7.qb xcol.xcell8.q xcol.xcell8.qb
+ xcol.xcell9.q xcol.xcell9.qb xcol.xcell10.q xcol.xcell10.qb xcol.xcell11.q xcol.xcell11.qb
+ xcol.xcell12.q xcol.xcell12.qb xcol.xcell13.q xcol.xcell13.qb xcol.xcell14.q xcol.xcell14.qb
+ xcol.xcell15.q xcol.xcell15.qb
tran 10p $&stop 0 50p

* low period of bl
let low10 = supply / 10
meas tran bl_low when v(bl)=low10 fall=1
meas tran bl_release when v(bl)=low10 rise=1
let low_ns = 1e9 * (bl_release - bl_low)
let t_end = bl_low + hold

* floating qb over the low period, worst of the fifteen
* The window opens 0.5 ns after bl passes 10%, once bl has settled, because its fall
* couples qb about 60 mV below vss through the tail.
let t_start = bl_low + 0.5e-9
let n = length(time)
* cell nodes as plain vectors for the loops below, because a probe path that the loop
* builds from its index is one that signoff cannot map onto the extracted column
let q0 = v(xcol.xcell0.q)
let qb0 = v(xcol.xcell0.qb)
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

foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let node = qb{$k}
  meas tran qb_start find node at=$&t_start
  meas tran qb_end find node at=$&t_end
  let drift = 1e3 * (qb_end - qb_start)
  echo "drift_{$k}_mv = $&drift"
end

* state of every cell at the start and at the end
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let start = q{$k}[0] - qb{$k}[0]
  let final = q{$k}[n-1] - qb{$k}[n-1]
  echo "cell_start_$k = $&start"
  echo "cell_end_$k = $&final"
end

echo "low_ns = $&low_ns"
.endc

.end
