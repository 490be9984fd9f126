mirdo psr: rejection of a 10 mv input tone at 10 khz
.include spice/mirdo.spice
.include benches/lib/fixtures.spice

* power up, settle, then ripple the input for six periods
vsup sup rip pwl(0 0 10u {vdd})
vrip rip 0 sin(0 10m 10k 200u)
rsup sup vin 1
xdut vin out 0 0 0 0 0 0 0 0 0 mirdo
xload out 0 bench_load

.control
save out vin xdut.xcore.tapu
tran 200n 800u 0 500n uic
* a newton step can land on a false solution of the divider's behavioural
* resistors (output or upper tap above the input); run again with shorter
* steps if so
let above = v(out) - v(vin)
let tap_above = v(xdut.xcore.tapu) - v(vin)
if vecmax(above) > 0.1 or vecmax(tap_above) > 0.1
  echo "false solution with 0.5 us steps, run again with 0.2 us"
  tran 200n 800u 0 200n uic
end
let tone_in = v(vin)
let tone_out = v(out)
let vout = v(out)
let vsupply = v(vin)
source benches/lib/sane.ctl
let vtap = v(xdut.xcore.tapu)
source benches/lib/tap_supply.ctl
let tone_f = 10e3
let tone_from = 300e-6
let tone_to = 800e-6
source benches/lib/tone.ctl
let psr_db = tone_db
echo "psr_db = $&psr_db"
.endc
.end
