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
-40 C; ff 3.7 V 85 C) and at each row's temperatures, inputs and loads. None
is from an extracted layout yet. Each figure is the worst over its row, from
the run named; "sim" runs are `signoff sim signoff/mirdo.toml BENCH --corner C`
on each corner in turn.

| Row | Worst figure | Limit | Run | Source |
|---|---|---|---|---|
| function_typical | 1.601 V to 1.607 V | 1.52 V to 1.68 V | `make typical` (function, tt) | schematic |
| output_low / output_high | 1.573 V / 1.603 V | 1.52 V / 1.68 V | trim sim, five corners | schematic |
| output_low_mismatch / _high | 1.571 V / 1.604 V | 1.52 V / 1.68 V | trim sim, tt, 20 samples | schematic |
| drift | 119.7 ppm/C (sf) | 150 ppm/C | trim sim, five corners | schematic |
| drift_mismatch | 139.3 ppm/C (sample 7) | 150 ppm/C | trim sim, tt, 20 samples | schematic |
| drift_stretch, _mismatch | 72.9 to 139.3 ppm/C, not met | 60 ppm/C (stretch) | trim sim | schematic |
| untrimmed | 1.540 V (sf) to 1.617 V (ff) | reported | trim sim | schematic |
| untrimmed_sigma | 27.1 mV | reported | trim sim, tt, 20 samples | schematic |
| quiescent | 2.65 uA | 4 uA | quiescent sim, tt | schematic |
| quiescent_corners | 2.37 uA to 2.70 uA | reported | quiescent sim | schematic |
| dropout | 72.7 mV (fs, -40 C) | 300 mV | dropout sim | schematic |
| phase_margin | 76.4 deg (ff, 85 C, 3.7 V, no load) | 45 deg | loop sim | schematic |
| startup | 79.8 us (fs, 85 C, 100 uA) | 100 us | startup sim | schematic |
| bias_startup | 41.5 us (fs, 85 C, 10 us ramp) | 100 us | bias_startup sim | schematic |
| psr_stretch | 7.0 dB (sf, 85 C, 1.9 V), not met | 24 dB (stretch) | psr sim | schematic |
| model_agreement | not built | 10 mV | pending | |
| startup_peak (own) | 1.856 V (sf, -40 C, no load) | 1.95 V | startup sim | schematic |
| load_release_peak (own) | 1.845 V (ff, 85 C) | 1.95 V | load_release sim | schematic |
| line_step_peak (own) | 1.884 V (fs, -40 C, no load) | 1.95 V | line_step sim | schematic |
| trim_step_min / _max (own) | 0.507% / 0.534% | 0.25% / 0.75% | codes sim, sf and fs | schematic |
| tail_headroom (own) | 280 mV (fs, -40 C) | 150 mV | dropout sim | schematic |
| pair_headroom (own) | 384 mV (sf, -40 C) | 150 mV | dropout sim | schematic |
| characterise_f (own) | 5.62 | reported | characterise sim, tt | schematic |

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
make check        # netlists, the project's tests, signoff run, then signoff/pending
```

`.ci/run` installs what it needs and calls `make check`. `make plots` redraws
the curves of the datasheet (needs gnuplot).

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: mirdo_bias, mirdo_ea_core, mirdo_vbe, mirdo_driver, mirdo_pass, mirdo_trim, mirdo_trim_in |
| `spice/` | the levels above them: mirdo_core (with its SENSE port) and mirdo |
| `benches/` | testbenches, one per bench of `signoff/mirdo.toml`; `benches/lib/` holds the measurement scripts and fixtures |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code (`tclsh tests/all.tcl`), with their inputs in `tests/cases/` |
| `doc/` | the datasheet, block notes, the design review, failure notes and the curves |

## Documents

- [Datasheet](doc/datasheet.rst)
- [Design review](doc/design_review.rst)
- Block notes: [core](doc/blocks/mirdo_core.rst), [bias](doc/blocks/mirdo_bias.rst),
  [divider and trim](doc/blocks/mirdo_trim.rst), [trim inputs](doc/blocks/mirdo_trim_in.rst),
  [trim bench](doc/blocks/trim_bench.rst)
- [Design failures](doc/failures/)

## CI time

To be measured by the next full run.
