* offset: sense amplifier input offset on one column, bit lines floating

.include $ROOT/spice/column.sp
.include $ROOT/spice/timing_gen.sp

.param qinit = 0
.param tedge = 80p

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbench bench 0 {vdd}

* precharge release, through a copy of the timing generator's pre_n output stage
Vpre pre_in 0 PWL(0 0 20p 0 {20p + tedge} {vdd})
Rpre pre_in pre_s 500
Xpre_a pre_s vss vss bench bench pre_a sky130_fd_sc_hd__inv_1
Xpre_p pre_n pre_a vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpre_n pre_n pre_a vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* split, from a cell that holds 1 (row 0) or 0 (row 1)
* The search alters these sources. The other fifteen columns load each word line with 40 fF.
Vone one_in 0 PWL(0 0 0.1n 0 {0.1n + tedge} 0)
Rone one_in one 500
Vzero zero_in 0 PWL(0 0 0.1n 0 {0.1n + tedge} 0)
Rzero zero_in zero 500
Vshut shut_in 0 PWL(0 {vdd} 0.1n {vdd} {0.1n + tedge} 0)
Rshut shut_in shut 500
Xwl0 one shut vss vss bench bench wl0 sky130_fd_sc_hd__and2_4
Xwl1 zero shut vss vss bench bench wl1 sky130_fd_sc_hd__and2_4
Cwl0 wl0 vss 40f
Cwl1 wl1 vss 40f

* sense enable, a copy of the timing generator's path from t_sense, which it must follow
Vread read_in 0 PWL(0 0 0.3n 0 {0.3n + tedge} {vdd})
Rread read_in read_s 500
Xsense read_s vss vss bench bench t_sense sky130_fd_sc_hd__buf_2
Xwrite t_sense t_write vdd vss delay_stage l_slow=0.64
Xrelease t_write t_release vdd vss delay_stage l_slow=0.66
Xrelease_n t_release vss vss vdd vdd t_release_n sky130_fd_sc_hd__inv_1
Xsae_g t_sense vdd t_release_n vss vss vdd vdd sae_n sky130_fd_sc_hd__nand3_1
Xs1p sae_a sae_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs1n sae_a sae_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xs2p sae_b sae_a vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xs2n sae_b sae_a vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xs3p sae sae_b vdd vdd sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xs3n sae sae_b vss vss sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* column under test
Xcol wl0 wl1 vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ pre_n vss vss sae dout bl blb vdd vss column

* other fifteen columns on pre_n and sae
* Each adds its precharge gates (2.64 fF) or its sense amplifier's sae input (8.26 fF), the
* charge of a full swing on the schematic blocks at tt, and its drawn wiring from the
* extraction (0.76 fF and 9.5 fF).
Cpre_other pre_n vss {15 * (2.64f + 0.76f)}
Csae_other sae vss {15 * (8.26f + 9.5f)}

* output load
Xload vss dout vss vss bench bench q sky130_fd_sc_hd__dfxtp_1
Cdout dout vss 10f

* the generator's read-off gate on sae, placed last so that the column keeps its mismatch draws
Xclose sae vdd vss vss vdd vdd read_off_n sky130_fd_sc_hd__nand2_1

* initial state
.ic v(bl)={vdd} v(blb)={vdd} v(pre_n)=0
.ic v(xcol.xsa.q)={qinit*vdd} v(xcol.xsa.qn)={(1-qinit)*vdd}
.ic v(xcol.xcell0.q)={vdd} v(xcol.xcell0.qb)=0 v(xcol.xcell1.q)=0 v(xcol.xcell1.qb)={vdd}
.ic v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd} v(xcol.xcell3.q)={vdd} v(xcol.xcell3.qb)=0
.ic v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdd} v(xcol.xcell5.q)={vdd} v(xcol.xcell5.qb)=0
.ic v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdd} v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qb)=0
.ic v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)={vdd} v(xcol.xcell9.q)={vdd} v(xcol.xcell9.qb)=0
.ic v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd} v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qb)=0
.ic v(xcol.xcell12.q)=0 v(xcol.xcell12.qb)={vdd} v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qb)=0
.ic v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdd} v(xcol.xcell15.q)={vdd} v(xcol.xcell15.qb)=0

.csparam supply={vdd}
.csparam edge={tedge}

* With every cell set by .ic, Newton from the starting point does not converge under KLU and
* ngspice falls back on gmin stepping anyway, so skip the direct attempt. trtol=1 holds the
* StrongARM's first phase, a differential of microvolts, at the 30 ps step limit.
.options noopiter trtol=1

.control
save v(sae) v(bl) v(blb) v(wl0) v(wl1) v(xcol.xsa.q) v(xcol.xsa.setp) v(xcol.xsa.rstp)
let half = supply / 2
let low = supply / 10
let opened = 0.1e-9
let reach = 300e-12
let resolution = 0.125e-3
let finest = 1e-5
let knee = 0.02e-3
let near = 8e-3
let fault = 0

* offset search from each stored state of the output latch
* A read at control u opens the word line of row 0 (u > 0) or row 1 (u < 0) for |u| times
* reach. The search halves the bracket of splits at sae, taking u for the middle split from
* the two reads that bound it, on a log scale, since the split grows exponentially with a
* short pulse, or on a linear one, since it grows linearly with a long one. A read that lands
* far from the split it aimed at switches the scale. A bracket wider than 16 mV is cut 8 mV
* from its end nearer zero, where most offsets lie. The second history starts from the first
* one's bracket and steps outward, doubling, only if the decision has moved.
foreach state 0 1
  if $state = 1
    alterparam qinit = 1
    reset
  end
  let count = 0
  let limit = 20
  let lo_known = 0
  let hi_known = 0
  let lo_u = -1
  let hi_u = 1
  let lo_s = 0
  let hi_s = 0
  let step = 2 * resolution
  let slope = 0
  let last_u = 0
  let last_s = 0
  let done = 0
  let logarithmic = 1
  let middle = 0
  let width = 1
  while done = 0

    * next control
    let u = 0
    if $state = 1 and count = 0
      let u = first_lo
    end
    if $state = 1 and count = 1
      let u = first_hi
    end
    let aimed = 0
    if count ge 1 + $state and lo_known and hi_known
      let middle = (lo_s + hi_s) / 2
      if hi_s - lo_s gt 2 * near
        if abs(lo_s) lt abs(hi_s)
          let middle = lo_s + near
        else
          let middle = hi_s - near
        end
      end
      let fraction = (middle - lo_s) / (hi_s - lo_s)
      if logarithmic
        let lo_t = ((lo_s gt 0) - (lo_s lt 0)) * ln(1 + abs(lo_s) / knee)
        let hi_t = ((hi_s gt 0) - (hi_s lt 0)) * ln(1 + abs(hi_s) / knee)
        let middle_t = ((middle gt 0) - (middle lt 0)) * ln(1 + abs(middle) / knee)
        let fraction = (middle_t - lo_t) / (hi_t - lo_t)
      end
      let fraction = fraction * (fraction ge 0.02) * (fraction le 0.98) + 0.02 * (fraction lt 0.02) + 0.98 * (fraction gt 0.98)
      let u = lo_u + fraction * (hi_u - lo_u)
      let aimed = 1
      let width = hi_s - lo_s
    end
    if count ge 1 + $state and lo_known + hi_known = 1
      if $state = 1 and slope gt 0
        let u = lo_known * (lo_u + step / slope) + hi_known * (hi_u - step / slope)
        let step = 2 * step
      else
        let u = lo_known * (lo_u + 1) / 2 + hi_known * (hi_u - 1) / 2
        if abs(u) gt 0.9
          let u = (u gt 0) - (u lt 0)
        end
      end
      let u = u * (abs(u) le 1) + (u gt 1) - (u lt -1)
    end

    * one read
    let shut = opened + abs(u) * reach
    let shut_end = shut + edge
    let open_end = opened + edge
    let level_one = supply * (u gt 0)
    let level_zero = supply * (u lt 0)
    alter @vone[pwl] = [ 0 0 $&opened 0 $&open_end $&level_one ]
    alter @vzero[pwl] = [ 0 0 $&opened 0 $&open_end $&level_zero ]
    alter @vshut[pwl] = [ 0 $&supply $&shut $&supply $&shut_end 0 ]

    * The tran stops once the output latch has flipped, or once the driver of the value it
    * already holds has fired, since it cannot move after that.
    delete all
    if $state = 0
      stop when v(xcol.xsa.q) > $&half
      stop when v(xcol.xsa.rstp) > $&half
    else
      stop when v(xcol.xsa.q) < $&half
      stop when v(xcol.xsa.setp) > $&half
    end
    tran 30p 3n

    * split at sae, decision, word lines closed
    meas tran sae_rise when v(sae)=$&half rise=1
    let difference = v(bl) - v(blb)
    let lines = v(wl0) + v(wl1)
    meas tran split find difference at=$&sae_rise
    meas tran line find lines at=$&sae_rise
    let decision = v(xcol.xsa.q)[length(time) - 1] gt half
    let open_at_sense = line gt low
    set new_s = "$&split"
    set new_d = "$&decision"
    set new_open = "$&open_at_sense"
    destroy
    let new_s = $new_s
    let new_d = $new_d
    let fault = fault + $new_open
    let count = count + 1

    * A read that lands far from the split it aimed at switches the scale of the next one.
    if aimed and abs(new_s - middle) gt width / 4
      let logarithmic = 1 - logarithmic
    end

    * bracket
    if count gt 1 and u ne last_u
      let slope = (new_s - last_s) / (u - last_u)
    end
    let last_u = u
    let last_s = new_s
    if new_d and (hi_known = 0 or u lt hi_u)
      let hi_known = 1
      let hi_u = u
      let hi_s = new_s
    end
    if new_d = 0 and (lo_known = 0 or u gt lo_u)
      let lo_known = 1
      let lo_u = u
      let lo_s = new_s
    end

    * converged, out of range or out of reads
    * The split is not smooth in the pulse width below a few femtoseconds, where the time steps
    * shift and it can jump by 0.3 mV, so a bracket of pulse widths that narrow is the answer too.
    if lo_known and hi_known
      if abs(hi_s - lo_s) le resolution or abs(hi_u - lo_u) lt finest
        let done = 1
      end
    end
    if (lo_known = 0 and hi_u le -1) or (hi_known = 0 and lo_u ge 1)
      let done = 2
    end
    if count ge limit and done = 0
      let done = 3
    end
  end

  let offset_$state = 500 * (lo_s + hi_s)
  let bracket_$state = 1000 * abs(hi_s - lo_s)
  let found_$state = done = 1
  if $state = 0
    let first_lo = lo_u
    let first_hi = hi_u
  end
end

* offset_mv is the history further from zero. A search that left its range or ran out of reads,
* or a read whose word line was still open at sae, prints no offset, so the run fails.
echo "offset_from_0_mv = $&offset_0"
echo "offset_from_1_mv = $&offset_1"
if found_0 * found_1 * (fault = 0) gt 0.5
  let gap = abs(offset_0 - offset_1)
  let middle = (offset_0 + offset_1) / 2
  if abs(offset_0) ge abs(offset_1)
    let worse = offset_0
  else
    let worse = offset_1
  end
  let bracket = bracket_0 * (bracket_0 ge bracket_1) + bracket_1 * (bracket_1 gt bracket_0)
  echo "offset_bracket_mv = $&bracket"
  echo "offset_gap_mv = $&gap"
  echo "offset_mid_mv = $&middle"
  echo "offset_mv = $&worse"
else
  echo "offset search failed"
end
.endc

.end
