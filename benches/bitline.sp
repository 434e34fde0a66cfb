bitline bench: charge drawn by a bit line swung from vdd to 0 with the column idle

.include $ROOT/spice/column.sp

Vdd vdd 0 {vdd}
Vss vss 0 0

* bl falls over 2 ns and rises again, as the write driver and precharge swing it; blb stays
* at vdd. Precharge and write driver are off and every word line is low.
Vbl bl 0 PWL(0 {vdd} 1n {vdd} 3n 0 5n 0 7n {vdd} 9n {vdd})
Vblb blb 0 {vdd}
Xcol vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd vss vss vss dout bl blb vdd vss column
Cdout dout vss 10f

* cells alternate
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd} v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0
.ic v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd} v(xcol.xcell3.q)={vdd} v(xcol.xcell3.qb)=0
.ic v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdd} v(xcol.xcell5.q)={vdd} v(xcol.xcell5.qb)=0
.ic v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdd} v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qb)=0
.ic v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)={vdd} v(xcol.xcell9.q)={vdd} v(xcol.xcell9.qb)=0
.ic v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd} v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qb)=0
.ic v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdd} v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qb)=0
.ic v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdd} v(xcol.xcell15.q)={vdd} v(xcol.xcell15.qb)=0
.ic v(xcol.xsa.q)=0 v(xcol.xsa.qn)={vdd}

.control
save v(bl) i(vbl)
tran 5p 9n
meas tran fall_charge integ i(vbl) from=1n to=4n
meas tran rise_charge integ i(vbl) from=5n to=8n
let swing = v(bl)[0]
let fall_ff = 1e15 * abs(fall_charge) / swing
let rise_ff = 1e15 * abs(rise_charge) / swing
echo "fall_ff = $&fall_ff"
echo "rise_ff = $&rise_ff"
.endc

.end
