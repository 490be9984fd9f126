* worst settle time of vector vout over a list of events, each from event_at
* to the end of its window at event_end, where the output must be flat
.control
let n_events = length(event_at)
if length(event_end) <> n_events
  echo "settle: event_at and event_end differ in length"
  quit 1
end
let t_last = time[length(time) - 1]
let settle_us = 0
let k = 0
while k < n_events
  let number = k + 1

  * one event is a scalar, which cannot be indexed
  if n_events > 1
    let t_from = event_at[k]
    let t_to = event_end[k]
  else
    let t_from = event_at
    let t_to = event_end
  end
  let t_flat = t_to - settle_tail
  if t_flat <= t_from or t_to >= t_last
    echo "settle: event window outside the run or shorter than its flat tail"
    quit 1
  end

  * a failed measure keeps its old value, so each one starts from an impossible value
  let m_final = -1e30
  let m_tail_hi = -1e30
  let m_tail_lo = 1e30
  meas tran m_final find vout at=$&t_to
  meas tran m_tail_hi max vout from=$&t_flat to=$&t_to
  meas tran m_tail_lo min vout from=$&t_flat to=$&t_to
  if m_final < -1e29 or m_tail_hi < -1e29 or m_tail_lo > 1e29
    echo "settle: no output in the window of event $&number"
    quit 1
  end

  * the window must end flat, or its last value is not the final one
  let wander = m_tail_hi - m_tail_lo
  if wander > 0.005 * abs(m_final)
    echo "settle: output still moving at the end of event $&number"
    quit 1
  end

  * last entry into 2% of final, or 0 where the output never left the band
  let settle_err = abs(vout - m_final) - 0.02 * abs(m_final)
  let m_err_max = -1e30
  meas tran m_err_max max settle_err from=$&t_from to=$&t_to
  if m_err_max < -1e29
    echo "settle: no output in the window of event $&number"
    quit 1
  end
  let window_us = 0
  if m_err_max > 0
    let m_settle_at = -1
    meas tran m_settle_at when settle_err=0 fall=last from=$&t_from to=$&t_to
    if m_settle_at < t_from
      echo "settle: no entry into the band after event $&number"
      quit 1
    end
    let window_us = (m_settle_at - t_from) * 1e6
  end
  let m_window_peak = -1e30
  meas tran m_window_peak max vout from=$&t_from to=$&t_to
  echo settle_event$&number{_us} = $&window_us
  echo peak_event$&number{_v} = $&m_window_peak
  if window_us > settle_us
    let settle_us = window_us
  end
  let k = k + 1
end

let m_peak = -1e30
meas tran m_peak max vout
if m_peak < -1e29
  echo "settle: no output"
  quit 1
end
let vout_peak = m_peak
echo "settle_us = $&settle_us"
echo "vout_peak = $&vout_peak"
.endc
