# mirdo

mirdo is a capless low-dropout regulator IP in SKY130 for the always-on domain
of a microcontroller. It makes 1.6 V from a 1.9 V to 3.7 V input for loads of
0 to 100 uA, with 30 pF of on-chip decoupling, no external capacitor and no
separate bandgap, from -40 C to 85 C, and draws about 2.7 uA. Its error
amplifier is also its reference: an unequal 5 V input pair in moderate
inversion adds a PTAT gate-source difference dVGS to the VBE of a pnp_05v5,
and the feedback divider scales dVGS alone, so VOUT = VBE + F dVGS. F (5 bits)
and the bias resistor R4 (3 bits) are trimmed once at 27 C.

```
                 TRIM_VB[2:0]          TRIM_F[4:0]
                      |                     |
                mirdo_trim_in x3      mirdo_trim_in x5
                      |                     |
 VIN --+--------------|---------------------|-------------------+
       |              v                     |                   |
       |        +-----------+  VB, PB       |            +-------------+
       +------->| mirdo_bias|----------+    |            |  mirdo_pass |---+--> VOUT
       |        +-----------+          |    |            +-------------+   |
       |                               v    |                   ^ gate     |
       |   TAPU, TAPL  +---------------+    |            +-------------+   |
       |  +----------->| mirdo_ea_core |--PU, A--------->| mirdo_driver|<--+ Cc, Rc
       |  |            +---------------+                 +-------------+   |
       |  |                                                                |
       |  |  +------------+        SENSE (= VOUT in mirdo)                 |
       |  +--| mirdo_trim |<-----------------------------------------------+
       |     +------------+                                                |
       |           | emitter   +-----------+  1.25 uA from SENSE           |
       |           +-----------| mirdo_vbe |<------------------------------+
       |                       +-----------+
```

## Results

All figures are from the schematic, with the kit's models, at the five
corners of the sign-off configuration (tt 3.3 V 27 C; ss, sf and fs 1.9 V
-40 C; ff 3.7 V 85 C), at each row's temperatures, inputs and loads, and for
the mismatch rows over 20 fixed-seed samples at tt. None is from an extracted
layout yet. Each figure is the worst over its row, from the CI run of
`signoff run signoff/mirdo.toml` (verdict `SIGNOFF OPEN`, 19 of 20 rows met,
the model not built).

| Row | Worst figure | Limit | Bench | Source |
|---|---|---|---|---|
| function_typical | 1.607 V (0 A), 1.601 V (100 uA) | 1.52 V to 1.68 V | function, tt | schematic |
| output_low / output_high | 1.573 V (sf) / 1.603 V (tt) | 1.52 V / 1.68 V | trim | schematic |
| output_low_mismatch / _high | 1.571 V / 1.604 V | 1.52 V / 1.68 V | trim, 20 samples | schematic |
| drift | 119.7 ppm/C (sf) | 150 ppm/C | trim | schematic |
| drift_mismatch | 139.3 ppm/C (sample 7) | 150 ppm/C | trim, 20 samples | schematic |
| drift_stretch, drift_stretch_mismatch | 72.9 to 139.3 ppm/C, not met | 60 ppm/C (stretch) | trim | schematic |
| untrimmed | 1.540 V (sf) to 1.617 V (ff) | reported | trim | schematic |
| untrimmed_sigma | 27.1 mV | reported | trim, 20 samples | schematic |
| quiescent | 2.65 uA | 4 uA | quiescent, tt | schematic |
| quiescent_corners | 2.37 uA to 2.70 uA | reported | quiescent | schematic |
| dropout | 72.7 mV (fs, -40 C) | 300 mV | dropout | schematic |
| phase_margin | 76.4 deg (ff, 85 C, 3.7 V, no load) | 45 deg | loop | schematic |
| startup | 80.0 us (fs, 85 C, 100 uA) | 100 us | startup | schematic |
| bias_startup | 41.5 us (fs, 85 C, 10 us ramp) | 100 us | bias_startup | schematic |
| psr_stretch | 7.0 dB (sf, 85 C, 1.9 V), not met | 24 dB (stretch) | psr | schematic |
| model_agreement | not built | 10 mV | none yet | |
| startup_peak (own) | 1.842 V (sf, -40 C, no load) | 1.95 V | startup | schematic |
| load_release_peak (own) | 1.848 V (ff, 85 C) | 1.95 V | load_release | schematic |
| line_step_peak (own) | 1.884 V (fs, -40 C, 100 uA) | 1.95 V | line_step | schematic |
| trim_step_min / _max (own) | 0.507% / 0.534% (sf) | 0.25% / 0.75% | codes, sf and fs | schematic |
| tail_headroom (own) | 280 mV (fs, -40 C) | 150 mV | dropout | schematic |
| pair_headroom (own) | 384 mV (sf, -40 C) | 150 mV | dropout | schematic |
| characterise_f (own) | 5.62 | reported | characterise, tt | schematic |

What is not built yet, and every row it leaves open, is in
[signoff/pending](signoff/pending), which CI prints.

## Sign-off

The project's sign-off is `signoff`, a tool that the project needs and does
not contain: `signoff run signoff/mirdo.toml` runs every bench at every corner
and mismatch sample and holds each figure to the limits in
`signoff/mirdo.limits.toml`, an exact copy of the locked limits. Only a last
line of `SIGNOFF PASS` is signed off. While the model, the layouts and the
planted faults are missing, the verdict is `SIGNOFF OPEN`.

## Use

On a machine with the kit under `PDK_ROOT` (default `/opt/pdk`), ngspice,
xschem and signoff:

```
make typical      # the regulator at typical, 3.3 V, 27 C: prints VOUT at 0 and 100 uA
make layout       # the drawn cells' GDS, from layout/*.tcl by Magic, into build/layout
make check        # netlists, layouts, the project's tests, signoff run, then signoff/pending
```

`.ci/run` installs what it needs and calls `make check`. `make plots` redraws
the curves of the datasheet (needs gnuplot), and `make layout-plots` the
pictures of the drawn cells (needs klayout).

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: mirdo_bias, mirdo_ea_core, mirdo_vbe, mirdo_driver, mirdo_pass, mirdo_trim, mirdo_trim_in |
| `spice/` | the levels above them: mirdo_core (with its SENSE port) and mirdo |
| `layout/` | Magic scripts of the drawn cells: mirdo_trim, mirdo_ea_core |
| `benches/` | testbenches, one per bench of `signoff/mirdo.toml`; `benches/lib/` holds the measurement scripts and fixtures |
| `signoff/` | the sign-off configurations (mirdo, and mirdo_trim and mirdo_ea_core for their layouts), the locked limits and the pending list |
| `tests/` | tests of the measurement code (`tclsh tests/all.tcl`), with their inputs in `tests/cases/` |
| `doc/` | the datasheet, block notes, the design review, failure notes and the curves |

## Documents

- [Datasheet](doc/datasheet.rst)
- [Design review](doc/design_review.rst)
- Block notes: [core](doc/blocks/mirdo_core.rst), [bias](doc/blocks/mirdo_bias.rst),
  [error amplifier](doc/blocks/mirdo_ea_core.rst),
  [divider and trim](doc/blocks/mirdo_trim.rst), [trim inputs](doc/blocks/mirdo_trim_in.rst),
  [trim bench](doc/blocks/trim_bench.rst)
- [Design failures](doc/failures/)
- [Attempts at unmet rows](doc/attempts/)

## CI time

`.ci/run` (netlists, 164 tests and the whole sign-off run) took 1447 s, 24
minutes, on a machine with 8 cores. The trim bench is most of it: 25 runs of
about 5 minutes each on one core. On 2 cores the run was not timed; by the
same count it would take about an hour and a half.
