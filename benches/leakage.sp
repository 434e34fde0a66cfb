* Standby leakage of the 16-column array, taken from a transient

.include $ROOT/spice/column.sp

.param rsource=1k
.param tstop=30n

Vdd vdd 0 {vdd}
Vss vss 0 0

* standby controls: precharge on, word lines, wen and sae low
Vpre pre_n_in 0 0
Rpre pre_n_in pre_n {rsource}
Vwen wen_in 0 0
Rwen wen_in wen {rsource}
Vsae sae_in 0 0
Rsae sae_in sae {rsource}
Vwl wl_in 0 0
Rwl wl_in wl {rsource}

* last written word on the data inputs, alternating bits
Vdin1 din1_in 0 {vdd}
Rdin1 din1_in din1 {rsource}
Vdin0 din0_in 0 0
Rdin0 din0_in din0 {rsource}

* array
Xcol0 wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl pre_n wen din0 sae dout0 bl0 blb0 vdd vss column
Xcol1 wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl pre_n wen din1 sae dout1 bl1 blb1 vdd vss column
Xcol2 wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl pre_n wen din0 sae dout2 bl2 blb2 vdd vss column
Xcol3 wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl pre_n wen din1 sae dout3 bl3 blb3 vdd vss column
Xcol4 wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl pre_n wen din0 sae dout4 bl4 blb4 vdd vss column
Xcol5 wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl pre_n wen din1 sae dout5 bl5 blb5 vdd vss column
Xcol6 wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl pre_n wen din0 sae dout6 bl6 blb6 vdd vss column
Xcol7 wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl pre_n wen din1 sae dout7 bl7 blb7 vdd vss column
Xcol8 wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl pre_n wen din0 sae dout8 bl8 blb8 vdd vss column
Xcol9 wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl pre_n wen din1 sae dout9 bl9 blb9 vdd vss column
Xcol10 wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl pre_n wen din0 sae dout10 bl10 blb10 vdd vss column
Xcol11 wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl pre_n wen din1 sae dout11 bl11 blb11 vdd vss column
Xcol12 wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl pre_n wen din0 sae dout12 bl12 blb12 vdd vss column
Xcol13 wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl pre_n wen din1 sae dout13 bl13 blb13 vdd vss column
Xcol14 wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl pre_n wen din0 sae dout14 bl14 blb14 vdd vss column
Xcol15 wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl pre_n wen din1 sae dout15 bl15 blb15 vdd vss column

* output loads, one flip-flop input and 10 fF of wire each
Cdout0 dout0 vss 12f
Cdout1 dout1 vss 12f
Cdout2 dout2 vss 12f
Cdout3 dout3 vss 12f
Cdout4 dout4 vss 12f
Cdout5 dout5 vss 12f
Cdout6 dout6 vss 12f
Cdout7 dout7 vss 12f
Cdout8 dout8 vss 12f
Cdout9 dout9 vss 12f
Cdout10 dout10 vss 12f
Cdout11 dout11 vss 12f
Cdout12 dout12 vss 12f
Cdout13 dout13 vss 12f
Cdout14 dout14 vss 12f
Cdout15 dout15 vss 12f

* starting state
* Checkerboard data, and the output latches hold the last word read.
.ic v(bl0)={vdd} v(blb0)={vdd}
.ic v(xcol0.xcell0.q)=0 v(xcol0.xcell0.qb)={vdd} v(xcol0.xcell1.q)={vdd} v(xcol0.xcell1.qb)=0 v(xcol0.xcell2.q)=0 v(xcol0.xcell2.qb)={vdd} v(xcol0.xcell3.q)={vdd} v(xcol0.xcell3.qb)=0
.ic v(xcol0.xcell4.q)=0 v(xcol0.xcell4.qb)={vdd} v(xcol0.xcell5.q)={vdd} v(xcol0.xcell5.qb)=0 v(xcol0.xcell6.q)=0 v(xcol0.xcell6.qb)={vdd} v(xcol0.xcell7.q)={vdd} v(xcol0.xcell7.qb)=0
.ic v(xcol0.xcell8.q)=0 v(xcol0.xcell8.qb)={vdd} v(xcol0.xcell9.q)={vdd} v(xcol0.xcell9.qb)=0 v(xcol0.xcell10.q)=0 v(xcol0.xcell10.qb)={vdd} v(xcol0.xcell11.q)={vdd} v(xcol0.xcell11.qb)=0
.ic v(xcol0.xcell12.q)=0 v(xcol0.xcell12.qb)={vdd} v(xcol0.xcell13.q)={vdd} v(xcol0.xcell13.qb)=0 v(xcol0.xcell14.q)=0 v(xcol0.xcell14.qb)={vdd} v(xcol0.xcell15.q)={vdd} v(xcol0.xcell15.qb)=0
.ic v(xcol0.xsa.q)=0 v(xcol0.xsa.qn)={vdd}
.ic v(bl1)={vdd} v(blb1)={vdd}
.ic v(xcol1.xcell0.q)={vdd} v(xcol1.xcell0.qb)=0 v(xcol1.xcell1.q)=0 v(xcol1.xcell1.qb)={vdd} v(xcol1.xcell2.q)={vdd} v(xcol1.xcell2.qb)=0 v(xcol1.xcell3.q)=0 v(xcol1.xcell3.qb)={vdd}
.ic v(xcol1.xcell4.q)={vdd} v(xcol1.xcell4.qb)=0 v(xcol1.xcell5.q)=0 v(xcol1.xcell5.qb)={vdd} v(xcol1.xcell6.q)={vdd} v(xcol1.xcell6.qb)=0 v(xcol1.xcell7.q)=0 v(xcol1.xcell7.qb)={vdd}
.ic v(xcol1.xcell8.q)={vdd} v(xcol1.xcell8.qb)=0 v(xcol1.xcell9.q)=0 v(xcol1.xcell9.qb)={vdd} v(xcol1.xcell10.q)={vdd} v(xcol1.xcell10.qb)=0 v(xcol1.xcell11.q)=0 v(xcol1.xcell11.qb)={vdd}
.ic v(xcol1.xcell12.q)={vdd} v(xcol1.xcell12.qb)=0 v(xcol1.xcell13.q)=0 v(xcol1.xcell13.qb)={vdd} v(xcol1.xcell14.q)={vdd} v(xcol1.xcell14.qb)=0 v(xcol1.xcell15.q)=0 v(xcol1.xcell15.qb)={vdd}
.ic v(xcol1.xsa.q)={vdd} v(xcol1.xsa.qn)=0
.ic v(bl2)={vdd} v(blb2)={vdd}
.ic v(xcol2.xcell0.q)=0 v(xcol2.xcell0.qb)={vdd} v(xcol2.xcell1.q)={vdd} v(xcol2.xcell1.qb)=0 v(xcol2.xcell2.q)=0 v(xcol2.xcell2.qb)={vdd} v(xcol2.xcell3.q)={vdd} v(xcol2.xcell3.qb)=0
.ic v(xcol2.xcell4.q)=0 v(xcol2.xcell4.qb)={vdd} v(xcol2.xcell5.q)={vdd} v(xcol2.xcell5.qb)=0 v(xcol2.xcell6.q)=0 v(xcol2.xcell6.qb)={vdd} v(xcol2.xcell7.q)={vdd} v(xcol2.xcell7.qb)=0
.ic v(xcol2.xcell8.q)=0 v(xcol2.xcell8.qb)={vdd} v(xcol2.xcell9.q)={vdd} v(xcol2.xcell9.qb)=0 v(xcol2.xcell10.q)=0 v(xcol2.xcell10.qb)={vdd} v(xcol2.xcell11.q)={vdd} v(xcol2.xcell11.qb)=0
.ic v(xcol2.xcell12.q)=0 v(xcol2.xcell12.qb)={vdd} v(xcol2.xcell13.q)={vdd} v(xcol2.xcell13.qb)=0 v(xcol2.xcell14.q)=0 v(xcol2.xcell14.qb)={vdd} v(xcol2.xcell15.q)={vdd} v(xcol2.xcell15.qb)=0
.ic v(xcol2.xsa.q)=0 v(xcol2.xsa.qn)={vdd}
.ic v(bl3)={vdd} v(blb3)={vdd}
.ic v(xcol3.xcell0.q)={vdd} v(xcol3.xcell0.qb)=0 v(xcol3.xcell1.q)=0 v(xcol3.xcell1.qb)={vdd} v(xcol3.xcell2.q)={vdd} v(xcol3.xcell2.qb)=0 v(xcol3.xcell3.q)=0 v(xcol3.xcell3.qb)={vdd}
.ic v(xcol3.xcell4.q)={vdd} v(xcol3.xcell4.qb)=0 v(xcol3.xcell5.q)=0 v(xcol3.xcell5.qb)={vdd} v(xcol3.xcell6.q)={vdd} v(xcol3.xcell6.qb)=0 v(xcol3.xcell7.q)=0 v(xcol3.xcell7.qb)={vdd}
.ic v(xcol3.xcell8.q)={vdd} v(xcol3.xcell8.qb)=0 v(xcol3.xcell9.q)=0 v(xcol3.xcell9.qb)={vdd} v(xcol3.xcell10.q)={vdd} v(xcol3.xcell10.qb)=0 v(xcol3.xcell11.q)=0 v(xcol3.xcell11.qb)={vdd}
.ic v(xcol3.xcell12.q)={vdd} v(xcol3.xcell12.qb)=0 v(xcol3.xcell13.q)=0 v(xcol3.xcell13.qb)={vdd} v(xcol3.xcell14.q)={vdd} v(xcol3.xcell14.qb)=0 v(xcol3.xcell15.q)=0 v(xcol3.xcell15.qb)={vdd}
.ic v(xcol3.xsa.q)={vdd} v(xcol3.xsa.qn)=0
.ic v(bl4)={vdd} v(blb4)={vdd}
.ic v(xcol4.xcell0.q)=0 v(xcol4.xcell0.qb)={vdd} v(xcol4.xcell1.q)={vdd} v(xcol4.xcell1.qb)=0 v(xcol4.xcell2.q)=0 v(xcol4.xcell2.qb)={vdd} v(xcol4.xcell3.q)={vdd} v(xcol4.xcell3.qb)=0
.ic v(xcol4.xcell4.q)=0 v(xcol4.xcell4.qb)={vdd} v(xcol4.xcell5.q)={vdd} v(xcol4.xcell5.qb)=0 v(xcol4.xcell6.q)=0 v(xcol4.xcell6.qb)={vdd} v(xcol4.xcell7.q)={vdd} v(xcol4.xcell7.qb)=0
.ic v(xcol4.xcell8.q)=0 v(xcol4.xcell8.qb)={vdd} v(xcol4.xcell9.q)={vdd} v(xcol4.xcell9.qb)=0 v(xcol4.xcell10.q)=0 v(xcol4.xcell10.qb)={vdd} v(xcol4.xcell11.q)={vdd} v(xcol4.xcell11.qb)=0
.ic v(xcol4.xcell12.q)=0 v(xcol4.xcell12.qb)={vdd} v(xcol4.xcell13.q)={vdd} v(xcol4.xcell13.qb)=0 v(xcol4.xcell14.q)=0 v(xcol4.xcell14.qb)={vdd} v(xcol4.xcell15.q)={vdd} v(xcol4.xcell15.qb)=0
.ic v(xcol4.xsa.q)=0 v(xcol4.xsa.qn)={vdd}
.ic v(bl5)={vdd} v(blb5)={vdd}
.ic v(xcol5.xcell0.q)={vdd} v(xcol5.xcell0.qb)=0 v(xcol5.xcell1.q)=0 v(xcol5.xcell1.qb)={vdd} v(xcol5.xcell2.q)={vdd} v(xcol5.xcell2.qb)=0 v(xcol5.xcell3.q)=0 v(xcol5.xcell3.qb)={vdd}
.ic v(xcol5.xcell4.q)={vdd} v(xcol5.xcell4.qb)=0 v(xcol5.xcell5.q)=0 v(xcol5.xcell5.qb)={vdd} v(xcol5.xcell6.q)={vdd} v(xcol5.xcell6.qb)=0 v(xcol5.xcell7.q)=0 v(xcol5.xcell7.qb)={vdd}
.ic v(xcol5.xcell8.q)={vdd} v(xcol5.xcell8.qb)=0 v(xcol5.xcell9.q)=0 v(xcol5.xcell9.qb)={vdd} v(xcol5.xcell10.q)={vdd} v(xcol5.xcell10.qb)=0 v(xcol5.xcell11.q)=0 v(xcol5.xcell11.qb)={vdd}
.ic v(xcol5.xcell12.q)={vdd} v(xcol5.xcell12.qb)=0 v(xcol5.xcell13.q)=0 v(xcol5.xcell13.qb)={vdd} v(xcol5.xcell14.q)={vdd} v(xcol5.xcell14.qb)=0 v(xcol5.xcell15.q)=0 v(xcol5.xcell15.qb)={vdd}
.ic v(xcol5.xsa.q)={vdd} v(xcol5.xsa.qn)=0
.ic v(bl6)={vdd} v(blb6)={vdd}
.ic v(xcol6.xcell0.q)=0 v(xcol6.xcell0.qb)={vdd} v(xcol6.xcell1.q)={vdd} v(xcol6.xcell1.qb)=0 v(xcol6.xcell2.q)=0 v(xcol6.xcell2.qb)={vdd} v(xcol6.xcell3.q)={vdd} v(xcol6.xcell3.qb)=0
.ic v(xcol6.xcell4.q)=0 v(xcol6.xcell4.qb)={vdd} v(xcol6.xcell5.q)={vdd} v(xcol6.xcell5.qb)=0 v(xcol6.xcell6.q)=0 v(xcol6.xcell6.qb)={vdd} v(xcol6.xcell7.q)={vdd} v(xcol6.xcell7.qb)=0
.ic v(xcol6.xcell8.q)=0 v(xcol6.xcell8.qb)={vdd} v(xcol6.xcell9.q)={vdd} v(xcol6.xcell9.qb)=0 v(xcol6.xcell10.q)=0 v(xcol6.xcell10.qb)={vdd} v(xcol6.xcell11.q)={vdd} v(xcol6.xcell11.qb)=0
.ic v(xcol6.xcell12.q)=0 v(xcol6.xcell12.qb)={vdd} v(xcol6.xcell13.q)={vdd} v(xcol6.xcell13.qb)=0 v(xcol6.xcell14.q)=0 v(xcol6.xcell14.qb)={vdd} v(xcol6.xcell15.q)={vdd} v(xcol6.xcell15.qb)=0
.ic v(xcol6.xsa.q)=0 v(xcol6.xsa.qn)={vdd}
.ic v(bl7)={vdd} v(blb7)={vdd}
.ic v(xcol7.xcell0.q)={vdd} v(xcol7.xcell0.qb)=0 v(xcol7.xcell1.q)=0 v(xcol7.xcell1.qb)={vdd} v(xcol7.xcell2.q)={vdd} v(xcol7.xcell2.qb)=0 v(xcol7.xcell3.q)=0 v(xcol7.xcell3.qb)={vdd}
.ic v(xcol7.xcell4.q)={vdd} v(xcol7.xcell4.qb)=0 v(xcol7.xcell5.q)=0 v(xcol7.xcell5.qb)={vdd} v(xcol7.xcell6.q)={vdd} v(xcol7.xcell6.qb)=0 v(xcol7.xcell7.q)=0 v(xcol7.xcell7.qb)={vdd}
.ic v(xcol7.xcell8.q)={vdd} v(xcol7.xcell8.qb)=0 v(xcol7.xcell9.q)=0 v(xcol7.xcell9.qb)={vdd} v(xcol7.xcell10.q)={vdd} v(xcol7.xcell10.qb)=0 v(xcol7.xcell11.q)=0 v(xcol7.xcell11.qb)={vdd}
.ic v(xcol7.xcell12.q)={vdd} v(xcol7.xcell12.qb)=0 v(xcol7.xcell13.q)=0 v(xcol7.xcell13.qb)={vdd} v(xcol7.xcell14.q)={vdd} v(xcol7.xcell14.qb)=0 v(xcol7.xcell15.q)=0 v(xcol7.xcell15.qb)={vdd}
.ic v(xcol7.xsa.q)={vdd} v(xcol7.xsa.qn)=0
.ic v(bl8)={vdd} v(blb8)={vdd}
.ic v(xcol8.xcell0.q)=0 v(xcol8.xcell0.qb)={vdd} v(xcol8.xcell1.q)={vdd} v(xcol8.xcell1.qb)=0 v(xcol8.xcell2.q)=0 v(xcol8.xcell2.qb)={vdd} v(xcol8.xcell3.q)={vdd} v(xcol8.xcell3.qb)=0
.ic v(xcol8.xcell4.q)=0 v(xcol8.xcell4.qb)={vdd} v(xcol8.xcell5.q)={vdd} v(xcol8.xcell5.qb)=0 v(xcol8.xcell6.q)=0 v(xcol8.xcell6.qb)={vdd} v(xcol8.xcell7.q)={vdd} v(xcol8.xcell7.qb)=0
.ic v(xcol8.xcell8.q)=0 v(xcol8.xcell8.qb)={vdd} v(xcol8.xcell9.q)={vdd} v(xcol8.xcell9.qb)=0 v(xcol8.xcell10.q)=0 v(xcol8.xcell10.qb)={vdd} v(xcol8.xcell11.q)={vdd} v(xcol8.xcell11.qb)=0
.ic v(xcol8.xcell12.q)=0 v(xcol8.xcell12.qb)={vdd} v(xcol8.xcell13.q)={vdd} v(xcol8.xcell13.qb)=0 v(xcol8.xcell14.q)=0 v(xcol8.xcell14.qb)={vdd} v(xcol8.xcell15.q)={vdd} v(xcol8.xcell15.qb)=0
.ic v(xcol8.xsa.q)=0 v(xcol8.xsa.qn)={vdd}
.ic v(bl9)={vdd} v(blb9)={vdd}
.ic v(xcol9.xcell0.q)={vdd} v(xcol9.xcell0.qb)=0 v(xcol9.xcell1.q)=0 v(xcol9.xcell1.qb)={vdd} v(xcol9.xcell2.q)={vdd} v(xcol9.xcell2.qb)=0 v(xcol9.xcell3.q)=0 v(xcol9.xcell3.qb)={vdd}
.ic v(xcol9.xcell4.q)={vdd} v(xcol9.xcell4.qb)=0 v(xcol9.xcell5.q)=0 v(xcol9.xcell5.qb)={vdd} v(xcol9.xcell6.q)={vdd} v(xcol9.xcell6.qb)=0 v(xcol9.xcell7.q)=0 v(xcol9.xcell7.qb)={vdd}
.ic v(xcol9.xcell8.q)={vdd} v(xcol9.xcell8.qb)=0 v(xcol9.xcell9.q)=0 v(xcol9.xcell9.qb)={vdd} v(xcol9.xcell10.q)={vdd} v(xcol9.xcell10.qb)=0 v(xcol9.xcell11.q)=0 v(xcol9.xcell11.qb)={vdd}
.ic v(xcol9.xcell12.q)={vdd} v(xcol9.xcell12.qb)=0 v(xcol9.xcell13.q)=0 v(xcol9.xcell13.qb)={vdd} v(xcol9.xcell14.q)={vdd} v(xcol9.xcell14.qb)=0 v(xcol9.xcell15.q)=0 v(xcol9.xcell15.qb)={vdd}
.ic v(xcol9.xsa.q)={vdd} v(xcol9.xsa.qn)=0
.ic v(bl10)={vdd} v(blb10)={vdd}
.ic v(xcol10.xcell0.q)=0 v(xcol10.xcell0.qb)={vdd} v(xcol10.xcell1.q)={vdd} v(xcol10.xcell1.qb)=0 v(xcol10.xcell2.q)=0 v(xcol10.xcell2.qb)={vdd} v(xcol10.xcell3.q)={vdd} v(xcol10.xcell3.qb)=0
.ic v(xcol10.xcell4.q)=0 v(xcol10.xcell4.qb)={vdd} v(xcol10.xcell5.q)={vdd} v(xcol10.xcell5.qb)=0 v(xcol10.xcell6.q)=0 v(xcol10.xcell6.qb)={vdd} v(xcol10.xcell7.q)={vdd} v(xcol10.xcell7.qb)=0
.ic v(xcol10.xcell8.q)=0 v(xcol10.xcell8.qb)={vdd} v(xcol10.xcell9.q)={vdd} v(xcol10.xcell9.qb)=0 v(xcol10.xcell10.q)=0 v(xcol10.xcell10.qb)={vdd} v(xcol10.xcell11.q)={vdd} v(xcol10.xcell11.qb)=0
.ic v(xcol10.xcell12.q)=0 v(xcol10.xcell12.qb)={vdd} v(xcol10.xcell13.q)={vdd} v(xcol10.xcell13.qb)=0 v(xcol10.xcell14.q)=0 v(xcol10.xcell14.qb)={vdd} v(xcol10.xcell15.q)={vdd} v(xcol10.xcell15.qb)=0
.ic v(xcol10.xsa.q)=0 v(xcol10.xsa.qn)={vdd}
.ic v(bl11)={vdd} v(blb11)={vdd}
.ic v(xcol11.xcell0.q)={vdd} v(xcol11.xcell0.qb)=0 v(xcol11.xcell1.q)=0 v(xcol11.xcell1.qb)={vdd} v(xcol11.xcell2.q)={vdd} v(xcol11.xcell2.qb)=0 v(xcol11.xcell3.q)=0 v(xcol11.xcell3.qb)={vdd}
.ic v(xcol11.xcell4.q)={vdd} v(xcol11.xcell4.qb)=0 v(xcol11.xcell5.q)=0 v(xcol11.xcell5.qb)={vdd} v(xcol11.xcell6.q)={vdd} v(xcol11.xcell6.qb)=0 v(xcol11.xcell7.q)=0 v(xcol11.xcell7.qb)={vdd}
.ic v(xcol11.xcell8.q)={vdd} v(xcol11.xcell8.qb)=0 v(xcol11.xcell9.q)=0 v(xcol11.xcell9.qb)={vdd} v(xcol11.xcell10.q)={vdd} v(xcol11.xcell10.qb)=0 v(xcol11.xcell11.q)=0 v(xcol11.xcell11.qb)={vdd}
.ic v(xcol11.xcell12.q)={vdd} v(xcol11.xcell12.qb)=0 v(xcol11.xcell13.q)=0 v(xcol11.xcell13.qb)={vdd} v(xcol11.xcell14.q)={vdd} v(xcol11.xcell14.qb)=0 v(xcol11.xcell15.q)=0 v(xcol11.xcell15.qb)={vdd}
.ic v(xcol11.xsa.q)={vdd} v(xcol11.xsa.qn)=0
.ic v(bl12)={vdd} v(blb12)={vdd}
.ic v(xcol12.xcell0.q)=0 v(xcol12.xcell0.qb)={vdd} v(xcol12.xcell1.q)={vdd} v(xcol12.xcell1.qb)=0 v(xcol12.xcell2.q)=0 v(xcol12.xcell2.qb)={vdd} v(xcol12.xcell3.q)={vdd} v(xcol12.xcell3.qb)=0
.ic v(xcol12.xcell4.q)=0 v(xcol12.xcell4.qb)={vdd} v(xcol12.xcell5.q)={vdd} v(xcol12.xcell5.qb)=0 v(xcol12.xcell6.q)=0 v(xcol12.xcell6.qb)={vdd} v(xcol12.xcell7.q)={vdd} v(xcol12.xcell7.qb)=0
.ic v(xcol12.xcell8.q)=0 v(xcol12.xcell8.qb)={vdd} v(xcol12.xcell9.q)={vdd} v(xcol12.xcell9.qb)=0 v(xcol12.xcell10.q)=0 v(xcol12.xcell10.qb)={vdd} v(xcol12.xcell11.q)={vdd} v(xcol12.xcell11.qb)=0
.ic v(xcol12.xcell12.q)=0 v(xcol12.xcell12.qb)={vdd} v(xcol12.xcell13.q)={vdd} v(xcol12.xcell13.qb)=0 v(xcol12.xcell14.q)=0 v(xcol12.xcell14.qb)={vdd} v(xcol12.xcell15.q)={vdd} v(xcol12.xcell15.qb)=0
.ic v(xcol12.xsa.q)=0 v(xcol12.xsa.qn)={vdd}
.ic v(bl13)={vdd} v(blb13)={vdd}
.ic v(xcol13.xcell0.q)={vdd} v(xcol13.xcell0.qb)=0 v(xcol13.xcell1.q)=0 v(xcol13.xcell1.qb)={vdd} v(xcol13.xcell2.q)={vdd} v(xcol13.xcell2.qb)=0 v(xcol13.xcell3.q)=0 v(xcol13.xcell3.qb)={vdd}
.ic v(xcol13.xcell4.q)={vdd} v(xcol13.xcell4.qb)=0 v(xcol13.xcell5.q)=0 v(xcol13.xcell5.qb)={vdd} v(xcol13.xcell6.q)={vdd} v(xcol13.xcell6.qb)=0 v(xcol13.xcell7.q)=0 v(xcol13.xcell7.qb)={vdd}
.ic v(xcol13.xcell8.q)={vdd} v(xcol13.xcell8.qb)=0 v(xcol13.xcell9.q)=0 v(xcol13.xcell9.qb)={vdd} v(xcol13.xcell10.q)={vdd} v(xcol13.xcell10.qb)=0 v(xcol13.xcell11.q)=0 v(xcol13.xcell11.qb)={vdd}
.ic v(xcol13.xcell12.q)={vdd} v(xcol13.xcell12.qb)=0 v(xcol13.xcell13.q)=0 v(xcol13.xcell13.qb)={vdd} v(xcol13.xcell14.q)={vdd} v(xcol13.xcell14.qb)=0 v(xcol13.xcell15.q)=0 v(xcol13.xcell15.qb)={vdd}
.ic v(xcol13.xsa.q)={vdd} v(xcol13.xsa.qn)=0
.ic v(bl14)={vdd} v(blb14)={vdd}
.ic v(xcol14.xcell0.q)=0 v(xcol14.xcell0.qb)={vdd} v(xcol14.xcell1.q)={vdd} v(xcol14.xcell1.qb)=0 v(xcol14.xcell2.q)=0 v(xcol14.xcell2.qb)={vdd} v(xcol14.xcell3.q)={vdd} v(xcol14.xcell3.qb)=0
.ic v(xcol14.xcell4.q)=0 v(xcol14.xcell4.qb)={vdd} v(xcol14.xcell5.q)={vdd} v(xcol14.xcell5.qb)=0 v(xcol14.xcell6.q)=0 v(xcol14.xcell6.qb)={vdd} v(xcol14.xcell7.q)={vdd} v(xcol14.xcell7.qb)=0
.ic v(xcol14.xcell8.q)=0 v(xcol14.xcell8.qb)={vdd} v(xcol14.xcell9.q)={vdd} v(xcol14.xcell9.qb)=0 v(xcol14.xcell10.q)=0 v(xcol14.xcell10.qb)={vdd} v(xcol14.xcell11.q)={vdd} v(xcol14.xcell11.qb)=0
.ic v(xcol14.xcell12.q)=0 v(xcol14.xcell12.qb)={vdd} v(xcol14.xcell13.q)={vdd} v(xcol14.xcell13.qb)=0 v(xcol14.xcell14.q)=0 v(xcol14.xcell14.qb)={vdd} v(xcol14.xcell15.q)={vdd} v(xcol14.xcell15.qb)=0
.ic v(xcol14.xsa.q)=0 v(xcol14.xsa.qn)={vdd}
.ic v(bl15)={vdd} v(blb15)={vdd}
.ic v(xcol15.xcell0.q)={vdd} v(xcol15.xcell0.qb)=0 v(xcol15.xcell1.q)=0 v(xcol15.xcell1.qb)={vdd} v(xcol15.xcell2.q)={vdd} v(xcol15.xcell2.qb)=0 v(xcol15.xcell3.q)=0 v(xcol15.xcell3.qb)={vdd}
.ic v(xcol15.xcell4.q)={vdd} v(xcol15.xcell4.qb)=0 v(xcol15.xcell5.q)=0 v(xcol15.xcell5.qb)={vdd} v(xcol15.xcell6.q)={vdd} v(xcol15.xcell6.qb)=0 v(xcol15.xcell7.q)=0 v(xcol15.xcell7.qb)={vdd}
.ic v(xcol15.xcell8.q)={vdd} v(xcol15.xcell8.qb)=0 v(xcol15.xcell9.q)=0 v(xcol15.xcell9.qb)={vdd} v(xcol15.xcell10.q)={vdd} v(xcol15.xcell10.qb)=0 v(xcol15.xcell11.q)=0 v(xcol15.xcell11.qb)={vdd}
.ic v(xcol15.xcell12.q)={vdd} v(xcol15.xcell12.qb)=0 v(xcol15.xcell13.q)=0 v(xcol15.xcell13.qb)={vdd} v(xcol15.xcell14.q)={vdd} v(xcol15.xcell14.qb)=0 v(xcol15.xcell15.q)=0 v(xcol15.xcell15.qb)={vdd}
.ic v(xcol15.xsa.q)={vdd} v(xcol15.xsa.qn)=0

.csparam stop={tstop}

.control
set noaskquit
save i(vdd)
tran 50p $&stop 0 100p

* mean supply current over the last third, against the third before it
let t_late = 2 * stop / 3
let t_mid = stop / 3
meas tran i_late avg i(vdd) from=$&t_late to=$&stop
meas tran i_mid avg i(vdd) from=$&t_mid to=$&t_late
let array_ua = -1e6 * i_late
let drift_pct = 100 * (i_late - i_mid) / i_late
let per_cell_na = 1e3 * array_ua / 256
echo "array_ua = $&array_ua"
echo "per_cell_na = $&per_cell_na"
echo "settling_pct = $&drift_pct"
.endc

.end
