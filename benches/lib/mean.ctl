* mean of vector iin over mean_from..mean_to; both halves must agree
.control
let mid = (mean_from + mean_to) / 2
meas tran m_first avg iin from=$&mean_from to=$&mid
meas tran m_second avg iin from=$&mid to=$&mean_to
let drift = abs(m_second - m_first)
if drift > 0.01 * abs(m_second)
  echo "mean: still moving over the window"
  quit 1
end
let mean_value = (m_first + m_second) / 2
.endc
