* loop gain by Middlebrook's two injections at one probe
* v_driving, v_driven: the two sides of the probe in the voltage-injection run
* i_probe: probe source current, driven side to driving side, in the current-injection run
.control
let tv = -v_driving/v_driven
let i_in = -i_probe
let ti = -i_in/(i_in + 1)
let loop_t = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop_t)
let loop_ph = 180/pi*cph(loop_t)

* negative feedback at low frequency: real part large and positive
let t_low = real(loop_t[0])
if t_low < 10
  echo "loopgain: no negative feedback at the lowest frequency"
  quit 1
end
meas ac m_ugf when loop_db=0 fall=1
meas ac m_ph find loop_ph at=m_ugf
let pm_deg = 180 + m_ph
let ugf_khz = m_ugf/1000
let gain_db = loop_db[0]
.endc
