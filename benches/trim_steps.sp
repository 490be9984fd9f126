mirdo trim_steps: the divider alone through all 32 F codes, gates at 0 V or the input

* TOP at the regulated output and BOT at the pnp emitter, which falls about
* 1.65 mV/K from 0.69 V at 27 C
vtop top 0 1.6
bbot bot 0 v = 0.69 - 1.65m * (temper - 27)
xdut top bot tapu tapl g0 g1 g2 g3 g4 0 mirdo_trim

* the codes count from -16 to 15, one every 10 us after the first 10 us; each
* gate is driven to 0 or the input through 64 kohm (G4 takes the complement of
* bit 4). The trim inputs pull a gate up through a pb unit, about 20 nA, so in
* the regulator an edge takes some 25 us; the steps are read settled, so the
* faster bench edge changes no figure
vb0 d0 0 pulse(0 {vdd} 20u 10n 10n {10u - 10n} 20u)
vb1 d1 0 pulse(0 {vdd} 30u 10n 10n {20u - 10n} 40u)
vb2 d2 0 pulse(0 {vdd} 50u 10n 10n {40u - 10n} 80u)
vb3 d3 0 pulse(0 {vdd} 90u 10n 10n {80u - 10n} 160u)
vb4 d4 0 pwl(0 0 170u 0 {170u + 10n} {vdd})
rb0 d0 g0 64k
rb1 d1 g1 64k
rb2 d2 g2 64k
rb3 d3 g3 64k
rb4 d4 g4 64k

* a step is 0.5% of a 0.14 V tap span, which the default tolerance blurs
.option reltol=1e-5
.nodeset v(tapu)=1.53 v(tapl)=1.37

.control
save top bot tapu tapl
tran 100n 340u 0 500n
let t_first = 10e-6
let t_hold = 10e-6
let f_code = (v(top) - v(bot))/(v(tapu) - v(tapl))
source benches/lib/taps.ctl
source benches/lib/codes.ctl
echo "step_min_pct = $&step_min_pct"
echo "step_max_pct = $&step_max_pct"
echo "f_nominal = $&f_nominal"
.endc
.end
