* settle time and peak of vector vout after an input edge at settle_from
.control
* the run must end flat, or its last value is not the final one
let vlast = vout[length(vout) - 1]
meas tran m_tail_hi max vout from=$&settle_flat
meas tran m_tail_lo min vout from=$&settle_flat
let wander = m_tail_hi - m_tail_lo
if wander > 0.005 * abs(vlast)
  echo "settle: output still moving at the end of the run"
  quit 1
end
let settle_err = abs(vout - vlast) - 0.02 * abs(vlast)
meas tran m_settle_at when settle_err=0 fall=last
let settle_us = (m_settle_at - settle_from) * 1e6
meas tran m_peak max vout
let vout_peak = m_peak
echo "settle_us = $&settle_us"
echo "vout_peak = $&vout_peak"
echo "vout_final = $&vlast"
.endc
