* Read static noise margin of one bitcell, butterfly in 45-degree coordinates

* supply, word line and both bit lines held at vdd
Vdd vdd 0 {vdd}
Vss vss 0 0
Xc vdd vdd vdd vdd vss bitcell

* half-cell forcing
* Each latch node is forced through its own resistor, which is set to 1 ohm while that
* node is swept and to 1e15 ohm while the other one is, so both half-cell curves come
* from the same mismatch draw. The curves use the node voltages, not the source values.
Vforce_q force_q 0 0
Rforce_q force_q xc.q 1e15
Vforce_qb force_qb 0 0
Rforce_qb force_qb xc.qb 1e15
.csparam supply={vdd}

.control
set noaskquit

* q forced, qb read
alter rforce_q = 1
alter rforce_qb = 1e15
dc vforce_q 0 $&supply 2m
set first = $curplot
let q_a = v(xc.q)
let qb_a = v(xc.qb)
wrdata butterfly_q.dat q_a qb_a

* qb forced, q read
alter rforce_q = 1e15
alter rforce_qb = 1
dc vforce_qb 0 $&supply 2m
let q_b = v(xc.q)
let qb_b = v(xc.qb)
wrdata butterfly_qb.dat q_b qb_b
let q_a = {$first}.q_a
let qb_a = {$first}.qb_a

* rotate by 45 degrees
* Curve a is increasing in u along its sweep, curve b decreasing, so b is walked
* from its end while curve a is walked from its start.
let root2 = sqrt(2)
let u_a = (q_a - qb_a) / root2
let v_a = (q_a + qb_a) / root2
let u_b = (q_b - qb_b) / root2
let v_b = (q_b + qb_b) / root2
let n_a = length(u_a)
let n_b = length(u_b)

* separation along the diagonal, left lobe (q low) and right lobe (q high)
let left = -1e3
let right = -1e3
let i = 0
let j = n_b - 1
while i < n_a
  let u = u_a[i]
  while j > 0
    if u_b[j-1] < u
      let j = j - 1
    else
      break
    end
  end
  if j > 0
    if u_b[j] <= u
      let lower = u_b[j]
      let upper = u_b[j-1]
      let weight = (u - lower) / (upper - lower)
      let v_interp = v_b[j] + weight * (v_b[j-1] - v_b[j])
      let gap = v_a[i] - v_interp
      if u <= 0
        if gap > left
          let left = gap
        end
      else
        if -gap > right
          let right = -gap
        end
      end
    end
  end
  let i = i + 1
end

* A vanished lobe leaves its side with the wrong sign, so its margin is negative.
let lobe_left = 1e3 * left / root2
let lobe_right = 1e3 * right / root2
let read_snm = lobe_left
if lobe_right < lobe_left
  let read_snm = lobe_right
end
echo "lobe_left_mv = $&lobe_left"
echo "lobe_right_mv = $&lobe_right"
echo "read_snm_mv = $&read_snm"
.endc

.end
