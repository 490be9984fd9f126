* feedback ratio f that makes vbe + f dvgs flat at 27 c, over a dc temperature sweep of sweep_span
.control
let d_dvgs = deriv(dvgs)
let d_vbe = deriv(vbe)
meas dc m_sd find d_dvgs at=27
meas dc m_sv find d_vbe at=27
meas dc m_dv find dvgs at=27
meas dc m_vb find vbe at=27
if m_sd <= 0
  echo "zeroslope: dvgs does not rise with temperature"
  quit 1
end
let f_zero = -m_sv/m_sd
let vout_zero = m_vb + f_zero*m_dv
let vout_t = vbe + f_zero*dvgs
meas dc m_hi max vout_t
meas dc m_lo min vout_t
let box_ppm = 1e6*(m_hi - m_lo)/(vout_zero*sweep_span)
let dvgs_27_mv = m_dv*1000
let vbe_27 = m_vb
.endc
