* packet per sizing step, from the charge into the held INT over the second cycle
.control
set num_threads=1
let avt = 0
let electron = 1.602176634e-19
let perturbation = 10m

* sizing steps: T1 width, common length, VB1, VB2 (T2 and T3 stay 0.42 um wide)
compose step_w1 values 0.42 0.42 1.0 1.0 2.0 1.0 0.42 1.0 0.7 1.0 0.42 0.42
compose step_l values 0.5 0.25 0.25 0.25 0.25 0.35 0.4 0.5 0.5 0.5 0.5 0.5
compose step_vb1 values 0.45 0.55 0.55 0.65 0.55 0.55 0.5 0.45 0.45 0.4 0.45 0.5
compose step_vb2 values 0.25 0.188 0.192 0.317 0.275 0.317 0.249 0.278 0.262 0.221 0.239 0.3

* cases: nominal, halved, doubled, T2 doubled, V_INT 0.3 and 0.6, VB1, VB2 and PHI2 low raised
* a raised PHI2 low level stands in for a threshold shift of T3
compose case_spill values 12n 6n 24n 12n 12n 12n 12n 12n 12n
compose case_transfer values 6n 3n 12n 6n 6n 6n 6n 6n 6n
compose case_w2 values 0.42 0.42 0.42 0.84 0.42 0.42 0.42 0.42 0.42
compose case_vint values 0.5 0.5 0.5 0.5 0.3 0.6 0.5 0.5 0.5
compose case_vb1 values 0 0 0 0 0 0 1 0 0
compose case_vb2 values 0 0 0 0 0 0 0 1 0
compose case_phi2 values 0 0 0 0 0 0 0 0 1
let cases = length(case_spill)
let packet = vector(cases)
let island = vector(2)
let step = 0
let case = 0
let w1 = 0
let l = 0
let last = length(step_w1) - 1
let level = step_vb2[last]

op
let const.avt = v(matching)

while step < length(step_w1)
  let w1 = step_w1[step]
  let l = step_l[step]
  let case = 0
  while case < cases
    alterparam w1 = $&w1
    alterparam l = $&l
    let value = step_vb1[step] + case_vb1[case]*perturbation
    alterparam vb1 = $&value
    let value = step_vb2[step] + case_vb2[case]*perturbation
    alterparam vb2 = $&value
    let value = case_phi2[case]*perturbation
    alterparam phi2_low = $&value
    let value = case_spill[case]
    alterparam spill = $&value
    let value = case_transfer[case]
    alterparam transfer = $&value
    let value = case_w2[case]
    alterparam w2 = $&value
    let value = case_vint[case]
    alterparam vint = $&value
    reset
    tran 0.02n 200n
    meas tran charge integ i(vint) from=100n to=200n
    let const.packet[case] = charge/electron
    * n12 over n23 at the end of the transfer: T2 must cut off above the T3 barrier
    if case = 0
      meas tran level12 find v(n12) at=124.55n
      meas tran level23 find v(n23) at=124.55n
      let const.island[0] = level12
      let const.island[1] = level23
    end
    let case = case + 1
  end

  let nominal = packet[0]
  let share = (packet[3] - nominal)/nominal*100
  let sweep = vector(3)
  let sweep[0] = packet[4]
  let sweep[1] = nominal
  let sweep[2] = packet[5]
  let vint_change = (maximum(sweep) - minimum(sweep))/mean(sweep)*100
  let margin = island[0] - island[1]
  let slope1 = (packet[6] - nominal)/perturbation
  let slope2 = (packet[7] - nominal)/perturbation
  let slope3 = (packet[8] - nominal)/perturbation
  let sigma1 = avt/sqrt(w1*l)
  let sigma2 = avt/sqrt(0.42*l)
  let mismatch = sqrt((slope1*sigma1)^2 + (slope2*sigma2)^2 + (slope3*sigma2)^2)/nominal*100
  let formula = avt*sqrt(1/(w1*l) + 1/(0.42*l))/(step_vb1[step] - step_vb2[step])*100
  let number = step + 1
  let p0 = packet[0]
  let p1 = packet[1]
  let p2 = packet[2]
  let p3 = packet[3]
  echo "step $&number: q0_e = $&p0 halved_e = $&p1 doubled_e = $&p2 t2_doubled_e = $&p3 t2_share_pct = $&share vint_change_pct = $&vint_change margin_v = $&margin"
  echo "step $&number: dq_dvb1 = $&slope1 dq_dvb2 = $&slope2 dq_dphi2 = $&slope3 mismatch_pct = $&mismatch formula_pct = $&formula"
  let step = step + 1
end

* VB2 lowered towards the T3 barrier at the chosen size
let value = step_w1[last]
alterparam w1 = $&value
let value = step_l[last]
alterparam l = $&value
let value = step_vb1[last]
alterparam vb1 = $&value
alterparam spill = 12n
alterparam transfer = 6n
alterparam w2 = 0.42
alterparam vint = 0.5
alterparam phi2_low = 0
while level > -0.03
  alterparam vb2 = $&level
  reset
  tran 0.02n 200n
  meas tran charge integ i(vint) from=100n to=200n
  meas tran level12 find v(n12) at=124.55n
  meas tran level23 find v(n23) at=124.55n
  let q0 = charge/electron
  let margin = level12 - level23
  echo "vb2 $&level: q0_e = $&q0 margin_v = $&margin"
  let level = level - 0.04
end
.endc
