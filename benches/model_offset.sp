model bench: sense amplifier offset of the extracted column, no mismatch

.param dv = 0

* Both bit lines sit 50 mV below vdd with dv between them, through 2 kOhm. sae rises at 1 ns.
Vdd vdd 0 {vdd}
Vbl blsrc 0 {vdd - 0.05 + dv/2}
Vblb blbsrc 0 {vdd - 0.05 - dv/2}
Rbl blsrc bl 2k
Rblb blbsrc blb 2k
Vsae sae 0 PWL(0 0 1n 0 1.1n {vdd})
Xcol 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0 sae dout bl blb vdd 0 column
Xload 0 dout 0 0 vdd vdd load_q sky130_fd_sc_hd__dfxtp_1
Cload dout 0 10f

* dout starts at 0, so a decision for 1 moves it
.ic v(xcol.xsa_q)=0 v(xcol.xsa_qn)={vdd}
.ic v(xcol.xcell0_q)=0 v(xcol.xcell0_qb)={vdd} v(xcol.xcell1_q)={vdd} v(xcol.xcell1_qb)=0
.ic v(xcol.xcell2_q)=0 v(xcol.xcell2_qb)={vdd} v(xcol.xcell3_q)={vdd} v(xcol.xcell3_qb)=0
.ic v(xcol.xcell4_q)=0 v(xcol.xcell4_qb)={vdd} v(xcol.xcell5_q)={vdd} v(xcol.xcell5_qb)=0
.ic v(xcol.xcell6_q)=0 v(xcol.xcell6_qb)={vdd} v(xcol.xcell7_q)={vdd} v(xcol.xcell7_qb)=0
.ic v(xcol.xcell8_q)=0 v(xcol.xcell8_qb)={vdd} v(xcol.xcell9_q)={vdd} v(xcol.xcell9_qb)=0
.ic v(xcol.xcell10_q)=0 v(xcol.xcell10_qb)={vdd} v(xcol.xcell11_q)={vdd} v(xcol.xcell11_qb)=0
.ic v(xcol.xcell12_q)=0 v(xcol.xcell12_qb)={vdd} v(xcol.xcell13_q)={vdd} v(xcol.xcell13_qb)=0
.ic v(xcol.xcell14_q)=0 v(xcol.xcell14_qb)={vdd} v(xcol.xcell15_q)={vdd} v(xcol.xcell15_qb)=0

.control
save v(dout) v(vdd)

* bisection on dv over +-16 mV, 6 steps
set lo = -0.016
set hi = 0.016
repeat 6
  let mid = ($lo + $hi) / 2
  set mid = "$&mid"
  alterparam dv = $mid
  reset
  tran 10p 2.4n 0 25p
  let vout = v(dout)[length(v(dout)) - 1]
  let vsup = v(vdd)[0]
  if vout > vsup / 2
    set hi = $mid
  else
    set lo = $mid
  end
  destroy
end
echo "offset_low_v = $lo"
echo "offset_high_v = $hi"
echo "offset_range_v = 0.016"
.endc

.end
