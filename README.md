# NiaPixelPreamp

NiaPixelPreamp is a power-pulsed charge-sensitive preamplifier for the pixel
of an X-ray hybrid imaging chip on IHP SG13G2. It is built from 1.2 V sg13_lv
devices only, with its feedback capacitors in cap_cmim. A Krummenacher network
returns the output to its baseline at constant current and compensates the
sensor leakage. The chip gates every pixel off between frames, and the
leakage-compensation state is held on a capacitor across the gate-off, so the
amplifier is ready for a hit within microseconds of enable. Every wake runs a
pre-charge of about 0.5 us and then an acquisition window of about 2 us, in
which a boost of ten Krummenacher units relearns the leakage current on the
hold capacitor, whatever state the capacitor held.

## 1. Block diagram

The amplifier contains four leaf cells, entered in xschem, under a top level
written in SPICE (`spice/preamp.spice`).

```
                 +------------------- range_sw ---------------------+
                 | Cf 6 fF, + 12 fF through a T-switch, reset       |
                 +----+---------------------------------------+-----+
                      |                                       |
 detector  in --------+------- csa_core (telescopic) ---------+------ out
                      |              | vbp vcp vcn            |
                      +-- krum_fb ---|------------------------+
                      | three unit pairs, M4, held node,      |
                      | acquisition boost and clamp           |
                      +------------------+---------------------+
                                         | vbk vbk6 vref hold prech acq
 ibias ----------+ bias_gate (reference, gated mirrors, vref replica,
 en -------------+            pre-charge and acquisition timers, controls)
 low_gain, low_gain_n ---> range_sw (decode) ---> krum_fb
```

## 2. Ports

The top-level subcircuit `preamp` has the following ports.

| port | type | description |
|---|---|---|
| in | analog | detector node, about 0.34 V when enabled |
| out | analog | output to the discriminator, rises by Q/Cf above its baseline |
| en | digital, static per frame | 1 powers the pixel, 0 gates it off |
| low_gain | digital, static | 1 selects Cf = 18 fF and three Krummenacher units |
| low_gain_n | digital, static | complement of low_gain; any other pin state gives high gain |
| ibias | current | 1 uA sourced from vdd by the column bias DAC, cut while gated |
| vdd, vss | supply | 1.08 to 1.32 V, -40 to 40 C |

## 3. Results

The following table holds the figures of `signoff run signoff/preamp.toml`
in a run of `make signoff` on this revision, made on 24 December 2026 (its
`spec/table.md`). Every figure is marked by the netlists it comes from:
"csa_core extracted" means the extracted netlist of the drawn core csa_core
with the schematic netlists of bias_gate, range_sw and krum_fb (kit junction
areas, and the estimated wire loads in the bias_gate and krum_fb
schematics). The model does not exist yet. ENC and power are specified at
tt only, and off_current is taken at 40 C at each corner.

| row | limit | unit | worst | where | status | netlists |
|---|---|---|---|---|---|---|
| enc_high_gain | at most 200 | e rms | 107 | tt | met | csa_core extracted |
| linearity_high_gain | at most 5 | % | 1.66 | fast_hot | met | csa_core extracted |
| linearity_low_gain | at most 5 | % | 2.19 | slow_cold | met | csa_core extracted |
| baseline_shift_high_gain | at most 15 | mV | 2.06 | tt | met | csa_core extracted |
| baseline_shift_low_gain | at most 15 | mV | 1.42 | tt | met | csa_core extracted |
| baseline_sigma | at most 5 | mV | 12.3 | tt, 30 samples | missed (stretch) | csa_core extracted |
| phase_margin_high_gain | at least 45 | deg | 71.8 | fast_hot | met | csa_core extracted |
| phase_margin_low_gain | at least 45 | deg | 67.9 | fast_hot | met | csa_core extracted |
| wake_baseline | at most 5 | mV | 3.38 | fast_hot | met | csa_core extracted |
| wake_amplitude | at most 5 | % | 0.03 | tt | met | csa_core extracted |
| startup | at most 50 | us | 40.0 | slow_cold | met | csa_core extracted |
| power_high_gain | at most 15 | uW | 12.9 | tt | met | csa_core extracted |
| power_low_gain | at most 15 | uW | 12.9 | tt | met | csa_core extracted |
| off_current | at most 50 | nA | 38.4 | fast_hot | met | csa_core extracted |
| charge_gain_high_typical | 22.7 to 29.4 | mV/ke | 23.2 | tt | met | csa_core extracted |
| charge_gain_high | 20.0 to 30.7 | mV/ke | 21.9 to 23.9 | all | met | csa_core extracted |
| charge_gain_low_typical | 7.57 to 9.79 | mV/ke | 8.42 | tt | met | csa_core extracted |
| charge_gain_low | 6.68 to 10.24 | mV/ke | 7.91 to 9.10 | all | met | csa_core extracted |
| model_agreement | at most 5 | % | | | open, no model yet | none |

The project's own rows of that run, all from the same netlists (csa_core
extracted, the other cells schematic), are summarised below. Those missed
stand in `signoff/pending` with their reasons.

| rows | testbench | result |
|---|---|---|
| range_pins_both_high | range_pins | met at every corner |
| acq_end_first, acq_end_wake, acq_gated | bias_start | met, the window ends 2.26 to 3.06 us after enable |
| first and warm vbk and vbk6 errors | bias_start | met (at most 0.26 mV) |
| first_vref_error, warm_vref_error | bias_start | missed (13.5 mV at slow_cold, 1.37 mV at tt) |
| acq_end_hold_step, acq_end_hit_1, acq_end_hit_3 | acq_edge | met (at most 0.36, 0.90 and 3.75 mV) |
| acq_end_hit_2, acq_end_hit_4 | acq_edge | missed, hits just before the end of the window (17.0 and 197 mV at slow_cold) |
| full_scale_high_gain, full_scale_low_gain | full_scale | 5.11 mV missed and 4.85 mV met |
| first_enable rows | wake_first | met in low gain at tt only; 11.0 mV at tt and 636 mV at slow_cold in high gain |
| range change rows | wake_range | met except 5.19 mV to low gain at fast_hot |
| lifted_hold, hold_at_vdd | wake_hold | lifted hold met at tt; 49.5 and 131.8 mV at slow_cold |
| warm_0na, warm_1na, warm_10na | wake_warm | met at every corner (at most 3.86 mV) |
| gated_leak rows (leakage stepped while gated: 10 to 0, 0 to 10, 1 to 2 nA) | wake_leak | missed: 285.2 mV at slow_cold (10 to 0 nA), 127.8 mV at slow_cold (0 to 10 nA), 5.01 mV at fast_hot (1 to 2 nA) |
| gate_off_2ms rows | gate_off | 10 nA met at every corner; 0 nA missed (171 mV at fast_hot) |
| own mismatch rows, 10 samples at tt | mismatch_shift, mismatch_gain, linearity, mismatch_wake | shift, linearity and charge gain met; wake after a first enable and a warm wake missed (16.5 and 7.4 mV) |

The verdict of that run is SIGNOFF OPEN. In the same run
`signoff/csa_core.toml` and `signoff/krum_fb.toml` gave SIGNOFF PASS (lowest
core margins 81.5, 75.9 and 85.8 deg and lowest Krummenacher margins 49.4,
47.5 and 58.4 deg at tt, slow_cold and fast_hot, each cell extracted); the
`make signoff` run took 26 min 56 s of wall time on 8 cores. The
Krummenacher margins are those of the break at sense with the acquisition
clamp on its own pin (design notes, section 39).
The corner crossings, run outside CI, are recorded in
`doc/crossings.rst`.

The core csa_core is drawn in Magic by `layout/csa_core.tcl` (picture in
`doc/csa_core_layout.png`), and every whole-circuit testbench simulates its
extracted netlist. The input device is split into two halves placed mirrored
about the axis of the NMOS cascode above it. The Krummenacher cell krum_fb is
drawn by `layout/krum_fb.tcl` (picture in `doc/krum_fb_layout.png`), with the
pairs and the boost pair common-centroid with dummies and M4 among the seven
fingers of its clamp replica. Its configuration `signoff/krum_fb.toml` checks
DRC, LVS and the Krummenacher loop on the extracted cell. The whole-circuit
testbenches still simulate the krum_fb schematic. Extracted, its off
low-gain tails float (DR-20), the high-gain charge gain at tt is 22.66 mV/ke
(limit 22.7) and the warm wakes reach 7.1 mV at fast_hot (design notes,
section 34); five drawn fixes were run and missed locked rows, the
Krummenacher margin or the gated current, the last of them one pair for both
ranges, with no off pair, which missed the first enable at slow_cold and
wake_baseline at fast_hot (section 36). The drawn cell extracted also misses
wake_baseline at fast_hot (6.43 mV). The
following table holds the figures of the drawn cells (`make signoff` run
above, extracted netlists).

| item | csa_core | krum_fb |
|---|---|---|
| DRC, kit KLayout deck | 0 violations | 0 violations |
| LVS against the schematic | match | match |
| area | 223.8 um2 | 4709.9 um2 |
| phase margin, extracted (deg) | 81.5, 75.9, 85.8 at tt, slow_cold, fast_hot | 49.4, 47.5, 58.4 at tt, slow_cold, fast_hot |

## 4. Use

The project needs the `signoff` command of this machine, which runs the
testbenches at every corner and holds each figure to the specification. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`, with its
reason.

Two commands do everything on a fresh machine with the PDK under `$PDK_ROOT`:

| command | what it does |
|---|---|
| `make run` | netlists the schematics, draws the layouts and simulates the whole amplifier at typical, printing its charge gain, pulse shape and ENC |
| `make test` | netlists, draws the layouts, runs the measurement tests and `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make layout` | draws csa_core and krum_fb in Magic into `build/gds/` |
| `make crossings` | runs the function, wake and bias_start testbenches, outside CI, at the crossing corners of `tools/crossings.toml` (ff at 1.08 V and 40 C, ss at 1.32 V and 40 C, ss devices with bcs passives at slow_cold, ff devices with wcs passives at fast_hot) |
| `make records` | runs the time-over-threshold and overload testbenches, outside CI, at tt and fast_hot (`tools/records.toml`; figures in `doc/records.rst`) |
| `make pictures` | renders the layout pictures in `doc/` with KLayout (`$PYTHON_EXE` must hold the klayout module) |

`bash .ci/run` installs the Python packages that the tests use and runs
`make test` from a clean build.

## 5. Files

| folder | contents |
|---|---|
| `xschem/` | leaf-cell schematics, netlisted by the Makefile into `build/xschem/` |
| `layout/` | Magic scripts of the drawn cells, written to `build/gds/` |
| `spice/` | the hand-written top level |
| `benches/` | ngspice testbenches, their post-processing and measurement code |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, their inputs and planted faults |
| `tools/` | the xschem netlist and Magic layout rules, the layout picture script, the crossing corners and the records configuration |
| `doc/` | design review, design notes, corner crossings, time-over-threshold and overload records, and the layout pictures |
