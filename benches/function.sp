mirdo function: whole regulator at the nominal code
* run by benches/settled.tcl, which powers the circuit up first
.include spice/mirdo.spice
.include benches/lib/fixtures.spice

vsup sup 0 dc {vdd} pwl(0 0 10u {vdd})
rsup sup vin 1
xdut vin vout 0 f0 f1 f2 f3 f4 b0 b1 b2 mirdo
xload vout 0 bench_load

* nominal code: every pin low
xf0 f0 0 bench_tie level=0
xf1 f1 0 bench_tie level=0
xf2 f2 0 bench_tie level=0
xf3 f3 0 bench_tie level=0
xf4 f4 0 bench_tie level=0
xb0 b0 0 bench_tie level=0
xb1 b1 0 bench_tie level=0
xb2 b2 0 bench_tie level=0

.control
let vo = v(vout)
let vtap = v(xdut.xcore.tapu) - v(xdut.xcore.tapl)
let vtop = v(vin)
* an operating point outside the supply is a false one
if vo < 0 or vo > vtop or vtap < 0
  echo "function: operating point out of range"
  quit 1
end
echo "vout = $&vo"
echo "dvgs = $&vtap"
print v(xdut.xcore.emit) v(xdut.xcore.gate) v(xdut.xcore.vb)
.endc
.end
