* offset: sense amplifier input offset and delay on one column

.include $ROOT/spice/column.sp

.param cmdrop = 0.05
.param dv = 0
.param splitmv = 0
.param qinit = 0

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vdrv vdrv 0 {vdd}

* bit-line drive
* Both lines sit cmdrop below vdd with dv between them for the offset search. The read runs
* set cmdrop to 0 and pull one line down by split, first blb (read 1), then bl (read 0).
Vbl blsrc 0 PWL(0 {vdd-cmdrop+dv/2} 3.5n {vdd-cmdrop+dv/2} 3.58n {vdd-cmdrop+dv/2-splitmv/1000})
Vblb blbsrc 0 PWL(0 {vdd-cmdrop-dv/2-splitmv/1000} 3.5n {vdd-cmdrop-dv/2-splitmv/1000} 3.58n {vdd-cmdrop-dv/2})
Rbl blsrc bl 2k
Rblb blbsrc blb 2k

* sense enable
Vsaen saensrc 0 PWL(0 {vdd} 1n {vdd} 1.08n 0 2.5n 0 2.58n {vdd} 4.5n {vdd} 4.58n 0 6n 0 6.08n {vdd})
Rsaen saensrc saen 500
Xsaedrv saen vss vss vdrv vdrv sae sky130_fd_sc_hd__inv_2

* column, idle except for its sense amplifier
Xcol vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd vss vss sae dout bl blb vdd vss column

* output load
Xload vss dout vss vss vdrv vdrv q sky130_fd_sc_hd__dfxtp_1
Cdout dout vss 10f

* initial state
.ic v(xcol.xsa.q)={qinit*vdd} v(xcol.xsa.qn)={(1-qinit)*vdd}
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd} v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0
.ic v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd} v(xcol.xcell3.q)={vdd} v(xcol.xcell3.qb)=0
.ic v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdd} v(xcol.xcell5.q)={vdd} v(xcol.xcell5.qb)=0
.ic v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdd} v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qb)=0
.ic v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)={vdd} v(xcol.xcell9.q)={vdd} v(xcol.xcell9.qb)=0
.ic v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd} v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qb)=0
.ic v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdd} v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qb)=0
.ic v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdd} v(xcol.xcell15.q)={vdd} v(xcol.xcell15.qb)=0

.control
save v(dout) v(sae) v(vdd) i(vdd)

* offset search, from each stored state
* Bisection on dv over +-64 mV, 10 steps, for a 0.125 mV final bracket. The stored state is
* set through qinit, so dout ends at the decision either way.
foreach state 0 1
  alterparam qinit = $state
  set lo = -0.064
  set hi = 0.064
  repeat 10
    let mid = ($lo + $hi) / 2
    set mid = "$&mid"
    alterparam dv = $mid
    reset
    tran 5p 2.4n
    let vout = v(dout)[length(v(dout)) - 1]
    let vsup = v(vdd)[0]
    if vout > vsup / 2
      set hi = $mid
    else
      set lo = $mid
    end
    destroy
  end
  let offset_$state = 1000 * ($lo + $hi) / 2
  let inside_$state = ($lo gt -0.0635) * ($hi lt 0.0635)
end

* A bracket left at an end of the range means that the decision never changed, so the
* offset is not printed and the run fails. A decision that is still open when sae falls
* leaves dout at its old value, so a slow latch shows as a gap between the two histories.
* offset_mv is the history further from zero; offset_mid_mv carries any systematic part.
echo "offset_from_0_mv = $&offset_0"
echo "offset_from_1_mv = $&offset_1"
if inside_0 * inside_1 gt 0.5
  let gap = abs(offset_0 - offset_1)
  let middle = (offset_0 + offset_1) / 2
  if abs(offset_0) ge abs(offset_1)
    let worse = offset_0
  else
    let worse = offset_1
  end
  echo "offset_gap_mv = $&gap"
  echo "offset_mid_mv = $&middle"
  echo "offset_mv = $&worse"
else
  echo "offset search left its range"
end

* read delay and energy
* Two reads a run at each split: blb low reads a 1, then bl low reads a 0
alterparam qinit = 0
alterparam dv = 0
alterparam cmdrop = 0
foreach splitmv 60 100
  alterparam splitmv = $splitmv
  reset
  tran 5p 7n
  let vhalf = v(vdd)[0] / 2
  meas tran sae_one when v(sae)=$&vhalf rise=1
  meas tran dout_one when v(dout)=$&vhalf rise=1
  meas tran sae_zero when v(sae)=$&vhalf rise=2
  meas tran dout_zero when v(dout)=$&vhalf fall=1
  meas tran charge integ i(vdd) from=0.9n to=3.4n
  let one = 1e9 * (dout_one - sae_one)
  let zero = 1e9 * (dout_zero - sae_zero)
  let energy = -1e15 * charge * v(vdd)[0]
  echo "delay_read1_ns_$splitmv = $&one"
  echo "delay_read0_ns_$splitmv = $&zero"
  echo "energy_fj_$splitmv = $&energy"
  destroy
end
.endc

.end
