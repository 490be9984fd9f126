* the taps lie in order between the divider's ends at the end of each of the
* 32 holds that codes.ctl samples; a false solution of the behavioural
* resistors breaks the order (a gate edge can kick a tap past TOP for a moment)
.control
let gap_top = v(top) - v(tapu)
let gap_span = v(tapu) - v(tapl)
let gap_bot = v(tapl) - v(bot)
let n = 0
while n < 32
  let t_sample = t_first + (n + 1)*t_hold - 0.1*t_hold
  meas tran m_gap_top find gap_top at=$&t_sample
  meas tran m_gap_span find gap_span at=$&t_sample
  meas tran m_gap_bot find gap_bot at=$&t_sample
  if m_gap_top <= 0 or m_gap_span <= 0 or m_gap_bot <= 0
    echo "taps: tap voltages out of order in hold $&n"
    quit 1
  end
  let n = n + 1
end
.endc
