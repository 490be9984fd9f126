# mirdo

mirdo is a capless low-dropout regulator IP in SKY130 for the always-on domain
of a microcontroller. It makes 1.6 V from a 1.9 V to 3.7 V input for loads of
0 to 100 uA, with 30 pF of on-chip decoupling, no external capacitor and no
separate bandgap, from -40 C to 85 C, and draws about 2.7 uA. Its error
amplifier is also its reference: an unequal 5 V input pair in moderate
inversion adds a PTAT gate-source difference dVGS to the VBE of a pnp_05v5,
and the feedback divider scales dVGS alone, so VOUT = VBE + F dVGS. F (5 bits)
and the bias resistors R4 and R5 (3 bits) are trimmed once at 27 C.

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

Every figure is from the CI run of `.ci/run` on commit 8b1ed43 in a clean
clone (`signoff run signoff/mirdo.toml`, every row met, verdict
`SIGNOFF PASS`). The runs on commits
7cf1014 and 45b1852, before the model, gave the same figure in every other
row. The regulator ran with
mirdo_ea_core and mirdo_trim extracted from their layouts (capacitance only)
and the other cells from their schematics: "extracted core and trim array,
rest schematic". Each figure is the worst over its row's corners (tt 3.3 V
27 C; ss, sf and fs 1.9 V -40 C; ff 3.7 V 85 C), temperatures, inputs and
loads, and for the mismatch rows over 20 fixed-seed samples at tt or sf.

The schematic column is from `signoff sim signoff/mirdo.toml BENCH
--schematic` over every bench of the same commit, and is given where a row
moved by more than a tenth of its margin. The mismatch rows moved most: the
kit draws each sample's mismatch in the netlist's device order, and the
extracted netlist orders and counts its devices differently, so the two runs
are two different sets of 20 samples.

| Row | Extracted core and trim array, rest schematic | Schematic | Limit | Bench |
|---|---|---|---|---|
| function_typical | 1.6066 V (0 A), 1.6012 V (100 uA) | | 1.52 V to 1.68 V | function, tt |
| output_low / output_high | 1.5788 V (ff) / 1.6028 V (fs) | | 1.52 V / 1.68 V | trim |
| output_low_mismatch / _high | 1.5754 V / 1.6035 V | | 1.52 V / 1.68 V | trim, 20 samples at tt |
| output_low_mismatch_sf / _high_sf | 1.5766 V / 1.6051 V | | 1.52 V / 1.68 V | trim, 20 samples at sf |
| drift | 77.7 ppm/C (sf) | | 150 ppm/C | trim |
| drift_mismatch | 99.4 ppm/C (tt, sample 17) | 136.4 ppm/C (sample 9) | 150 ppm/C | trim, 20 samples at tt |
| drift_mismatch_sf | 103.5 ppm/C (sf, sample 19) | 134.3 ppm/C (sample 9) | 150 ppm/C | trim, 20 samples at sf |
| drift_stretch, drift_stretch_mismatch | 69.7 to 103.5 ppm/C, not met | 69.7 to 136.4 ppm/C | 60 ppm/C (stretch) | trim |
| untrimmed | 1.5629 V (fs) to 1.6158 V (ff) at 27 C, 3.3 V | | reported | trim |
| untrimmed_sigma | 17.9 mV (tt) | 26.9 mV | reported | trim, 20 samples at tt |
| quiescent | 2.664 uA | | 4 uA | quiescent, tt |
| quiescent_corners | 2.457 uA to 2.706 uA | | reported | quiescent |
| dropout | 68.2 mV (fs, -40 C) | | 300 mV | dropout |
| phase_margin | 77.6 deg (ff, 85 C, 3.7 V, no load) | | 45 deg | loop |
| startup | 69.8 us (sf, 85 C, 100 uA) | | 100 us | startup |
| bias_startup | 54.7 us (sf, 85 C, 10 us ramp) | | 100 us | bias_startup |
| psr_stretch | 7.0 dB (fs, 85 C, 1.9 V), not met | | 24 dB (stretch) | psr |
| model_agreement | 2.68 mV (sf, 1.9 V, 100 uA, -40 C); 2.02 mV to 2.68 mV | | 10 mV | model |
| startup_peak (own) | 1.620 V (ff, 85 C, no load) | | 1.95 V | startup, trimmed F code |
| load_release_peak (own) | 1.837 V (tt, 85 C) | | 1.95 V | load_release, trimmed F code |
| line_step_peak (own) | 1.870 V (sf, 85 C, 100 uA) | | 1.95 V | line_step, trimmed F code |
| trim_step_min / _max (own) | 0.506% / 0.535% (sf) | | 0.25% / 0.75% | codes, sf and fs |
| tail_headroom (own) | 269 mV (fs, -40 C) | | 150 mV | dropout |
| pair_headroom (own) | 370 mV (sf, -40 C) | | 150 mV | dropout |
| bias_restart.settle_us (own) | 70.2 us (sf, 85 C) | | 100 us | bias_restart |
| bias_restart.vout_peak (own) | 1.872 V (sf, 85 C) | 1.880 V (ff, -20 C) | 1.95 V | bias_restart |
| trim_pin_current (own) | 79.6 nA (ff, -40 C) | | 100 nA | trim_pin |
| characterise_f (own) | 5.62 | | reported | characterise, tt |

The drawn cells pass their own configurations: `signoff run
signoff/mirdo_ea_core.toml` and `signoff run signoff/mirdo_trim.toml` end
`SIGNOFF PASS` (DRC in KLayout and Magic, LVS, extraction, and their own rows:
dVGS at balance 131 mV to 203 mV over temperature, and every F step 0.25% to
0.75% at 1.9 V). Each block's shortest bench was also run at ten crossed
corners outside CI; the datasheet gives the results.

What is not built yet, every row it leaves open, and the stretch rows not met are in
[signoff/pending](signoff/pending), which CI prints.

## Sign-off

The project's sign-off is `signoff`, a tool that the project needs and does
not contain: `signoff run signoff/mirdo.toml` runs every bench at every corner
and mismatch sample and holds each figure to the limits in
`signoff/mirdo.limits.toml`, an exact copy of the locked limits. Only a last
line of `SIGNOFF PASS` is signed off.

## Use

On a machine with the kit under `PDK_ROOT` (default `/opt/pdk`), ngspice,
xschem, Magic, OpenVAF (`openvaf`) and signoff:

```
make typical      # the regulator at typical, 3.3 V, 27 C: prints VOUT at 0 and 100 uA
make layout       # the drawn cells' GDS, from layout/*.tcl by Magic, into build/layout
make model        # the Verilog-A model, compiled by openvaf into build/model/mirdo.osdi
make check        # netlists, layouts, the project's tests, signoff run, then signoff/pending
make crossed CROSSED_JOBS=4   # each block's shortest bench at the crossed corners (not in CI)
```

`.ci/run` installs what it needs from Debian and calls `make check`. It stops
with a message where ngspice, xschem, Magic, signoff or openvaf is missing,
because they come with the machine image: OpenVAF in particular is served by
none of PyPI, crates.io and Debian. `make plots` redraws
the curves of the datasheet (needs gnuplot), and `make layout-plots` the
pictures of the drawn cells (needs klayout).

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: mirdo_bias, mirdo_ea_core, mirdo_vbe, mirdo_driver, mirdo_pass, mirdo_trim, mirdo_trim_in |
| `spice/` | the levels above them: mirdo_core (with its SENSE port) and mirdo |
| `layout/` | Magic scripts of the drawn cells: mirdo_trim, mirdo_ea_core |
| `model/` | the behavioural model of mirdo in Verilog-A (mirdo.va) |
| `benches/` | testbenches, one per bench of `signoff/mirdo.toml`; `benches/lib/` holds the measurement scripts and fixtures, `benches/crossed/` the crossed corners |
| `signoff/` | the sign-off configurations (mirdo, and mirdo_trim and mirdo_ea_core for their layouts), the locked limits and the pending list |
| `tests/` | tests of the measurement code (`tclsh tests/all.tcl`), with their inputs in `tests/cases/` |
| `doc/` | the datasheet, block notes, the design review, failure notes and the curves |

## Documents

- [Datasheet](doc/datasheet.rst)
- [Design review](doc/design_review.rst)
- Block notes: [core](doc/blocks/mirdo_core.rst), [bias](doc/blocks/mirdo_bias.rst),
  [error amplifier](doc/blocks/mirdo_ea_core.rst),
  [divider and trim](doc/blocks/mirdo_trim.rst), [trim inputs](doc/blocks/mirdo_trim_in.rst),
  [trim bench](doc/blocks/trim_bench.rst), [behavioural model](doc/blocks/model.rst)
- [Design failures](doc/failures/)
- [Attempts at unmet rows](doc/attempts/)

## CI time

`.ci/run` (netlists, layouts, the model, the tests and the three sign-off
runs) on commit 98a12b3, in a clean clone with an empty HOME, took 36.8
minutes of wall time and 212.9 CPU-minutes (user plus system time of every
child) on a machine with 8 cores and nothing else running. It ended
`SIGNOFF PASS` for all three configurations, with both planted faults of
`signoff/mirdo.toml` caught. The budget is 180 CPU-minutes, so this run is
over it by 33 CPU-minutes. The run on 8b1ed43, whose circuits and benches are
the same, took 28.2 minutes and 153.3 CPU-minutes with other simulations on
two cores beside it, and the difference has not been explained. No run on 2
cores was made. At 212.9 CPU-minutes it would need at least 107 minutes of
wall time there.
The trim bench is the largest share; each bench's CPU time is in
[doc/benches.rst](doc/benches.rst).
