* amplitude of tone_in and tone_out at tone_f by correlation over tone_from..tone_to
* (a whole number of periods), and the rejection between them in db
.control
let t = time
let c_in_s = tone_in*sin(2*pi*tone_f*t)
let c_in_c = tone_in*cos(2*pi*tone_f*t)
let c_out_s = tone_out*sin(2*pi*tone_f*t)
let c_out_c = tone_out*cos(2*pi*tone_f*t)
meas tran m_in_s integ c_in_s from=$&tone_from to=$&tone_to
meas tran m_in_c integ c_in_c from=$&tone_from to=$&tone_to
meas tran m_out_s integ c_out_s from=$&tone_from to=$&tone_to
meas tran m_out_c integ c_out_c from=$&tone_from to=$&tone_to
let span = tone_to - tone_from
let amp_in = 2/span*sqrt(m_in_s^2 + m_in_c^2)
let amp_out = 2/span*sqrt(m_out_s^2 + m_out_c^2)
* a tone lost in numerical noise, 100 db down, leaves the figure undecided
if amp_in < 1e-4 or amp_out < 1e-5*amp_in
  echo "tone: no tone found"
  quit 1
end
let tone_db = 20*log10(amp_in/amp_out)
.endc
