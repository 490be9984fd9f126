* f_code sampled at the end of each of 32 holds of t_hold from t_first,
* codes -16 to 15 in that order; steps as a share of F at code 0
.control
let f = vector(32)
let n = 0
while n < 32
  let t_sample = t_first + (n + 1)*t_hold - 0.1*t_hold
  meas tran m_f find f_code at=$&t_sample
  let f[n] = m_f
  let n = n + 1
end
if vecmin(f) < 1 or vecmax(f) > 50
  echo "codes: feedback ratio out of range"
  quit 1
end
let steps = 100*(f[1,31] - f[0,30])/f[16]
let step_min_pct = vecmin(steps)
let step_max_pct = vecmax(steps)
let f_nominal = f[16]
.endc
