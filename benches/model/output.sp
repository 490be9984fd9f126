mirdo model blocks: pnp and divider on a 1.6 V sense point, bias generator, pass device in dropout

.param vin=3.3 vsense=1.6 code=0 vbcode=0
.func bit(c, i) = floor((c + 64) / pow(2, i)) - 2 * floor((c + 64) / pow(2, i + 1))
.option reltol=1e-5
.csparam code_bench = {code}

* bias generator as mirdo_core drives it, sign bit of r4 not inverted
vsup vin 0 {vin}
vg0 g0 0 {vin * (1 - bit(vbcode, 0))}
vg1 g1 0 {vin * (1 - bit(vbcode, 1))}
vg2 g2 0 {vin * bit(vbcode, 2)}
xbias vin 0 g0 g1 g2 vb pb xn mirdo_bias

* one vb unit, whose current stands for the bias
vunit unit 0 0.5
xunit unit vb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pnp feed and divider on the sense point; the divider current is read in vdiv
vsense sense 0 {vsense}
xvbe sense 0 vb emit mirdo_vbe
xtrim sense bottom tapu tapl gf0 gf1 gf2 gf3 gf4 0 mirdo_trim
vdiv bottom emit 0

* f switch gates at input level, sign bit inverted as in mirdo_core
vgf0 gf0 0 {vin * bit(code, 0)}
vgf1 gf1 0 {vin * bit(code, 1)}
vgf2 gf2 0 {vin * bit(code, 2)}
vgf3 gf3 0 {vin * bit(code, 3)}
vgf4 gf4 0 {vin * (1 - bit(code, 4))}

* pass device with its gate at vss, 1.5 V in and 100 uA out
vdrop dropin 0 1.5
xpass dropin 0 dropout mirdo_pass
idrop dropout 0 100u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save sense emit tapu tapl dropout i(vunit) i(vdiv) i(vsense)
dc temp -40 85 5
let ratio = (v(sense) - v(emit)) / (v(tapu) - v(tapl))
let iunit = -i(vunit)
let idiv = i(vdiv)
let ipnp = -i(vsense)
let rpass = (1.5 - v(dropout)) / 100u
wrdata output_sweep.txt emit tapu tapl ratio iunit idiv ipnp rpass

* F codes at 27 C
foreach k -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$k
  reset
  option temp=27
  op
  let ratio = (v(sense) - v(emit)) / (v(tapu) - v(tapl))
  let emit = v(emit)
  let idiv = i(vdiv)
  echo point code $k
  print ratio emit idiv
end

* Vb codes at 27 C and the bench's F code
alterparam code=$&code_bench
foreach k -4 -3 -2 -1 0 1 2 3
  alterparam vbcode=$k
  reset
  option temp=27
  op
  let emit = v(emit)
  let iunit = -i(vunit)
  echo point vb $k
  print emit iunit
end
.endc
.end
