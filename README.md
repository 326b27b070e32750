# NiaPixelPreamp

NiaPixelPreamp is a power-pulsed charge-sensitive preamplifier for the pixel
of an X-ray hybrid imaging chip on IHP SG13G2. It is built from 1.2 V sg13_lv
devices only, with its feedback capacitors in cap_cmim. A Krummenacher network
returns the output to its baseline at constant current and compensates the
sensor leakage. The chip gates every pixel off between frames, and the
leakage-compensation state is held on a capacitor across the gate-off, so the
amplifier is ready for a hit within microseconds of enable. Every wake runs a
pre-charge, timed by one Krummenacher tail unit so that it lasts until the
tail bias is up (0.56 to 0.96 us after a warm wake), and then an acquisition
window that ends 2.3 to 2.7 us after enable, in which a boost of ten
Krummenacher units relearns the leakage current on the hold capacitor,
whatever state the capacitor held.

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
                      | one pair at IK or 3 IK, M4, held node,|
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
| low_gain | digital, static | 1 selects Cf = 18 fF and three Krummenacher units of tail current |
| low_gain_n | digital, static | complement of low_gain; any other pin state gives high gain |
| ibias | current | 1 uA sourced from vdd by the column bias DAC, cut while gated |
| vdd, vss | supply | 1.08 to 1.32 V, -40 to 40 C |

## 3. Results

The following table holds the figures of `signoff run signoff/preamp.toml`
in the clean-clone run of `bash .ci/run` on this revision's circuit (commit
0e2a748, 25 December 2026, empty HOME, 8 cores; its `spec/table.md`).
Every whole-circuit testbench simulates the extracted netlists of both drawn
cells, csa_core and krum_fb (kit junction areas and extracted wiring
capacitance), with the schematic netlists of bias_gate and range_sw. The model does not exist yet. ENC and power are specified at tt
only, and off_current is taken at 40 C at each corner.

| row | limit | unit | worst | where | status | netlists |
|---|---|---|---|---|---|---|
| enc_high_gain | at most 200 | e rms | 111 | tt | met | both cells extracted |
| linearity_high_gain | at most 5 | % | 1.40 | fast_hot | met | both cells extracted |
| linearity_low_gain | at most 5 | % | 0.80 | fast_hot | met | both cells extracted |
| baseline_shift_high_gain | at most 15 | mV | 2.74 | tt | met | both cells extracted |
| baseline_shift_low_gain | at most 15 | mV | 1.40 | tt | met | both cells extracted |
| baseline_sigma | at most 5 | mV | 11.4 | tt, 30 samples | missed (stretch) | both cells extracted |
| phase_margin_high_gain | at least 45 | deg | 63.3 | fast_hot | met | both cells extracted |
| phase_margin_low_gain | at least 45 | deg | 69.0 | fast_hot | met | both cells extracted |
| wake_baseline | at most 5 | mV | 0.71 | slow_cold, after a 50 us gate-off in high gain | met | both cells extracted |
| wake_amplitude | at most 5 | % | 0.11 | fast_hot, after a 50 us gate-off in high gain | met | both cells extracted |
| startup | at most 50 | us | 34.0 | slow_cold | met | both cells extracted |
| power_high_gain | at most 15 | uW | 12.9 | tt | met | both cells extracted |
| power_low_gain | at most 15 | uW | 12.9 | tt | met | both cells extracted |
| off_current | at most 50 | nA | 37.7 | fast_hot | met | both cells extracted |
| charge_gain_high_typical | 22.7 to 29.4 | mV/ke | 23.22 | tt | met | both cells extracted |
| charge_gain_high | 20.0 to 30.7 | mV/ke | 21.9 to 24.5 | all | met | both cells extracted |
| charge_gain_low_typical | 7.57 to 9.79 | mV/ke | 8.41 | tt | met | both cells extracted |
| charge_gain_low | 6.68 to 10.24 | mV/ke | 7.81 to 9.07 | all | met | both cells extracted |
| model_agreement | at most 5 | % | | | open, no model yet | none |

The project's own rows of that run, all from the same netlists, are
summarised below. Those missed stand in `signoff/pending` with their
reasons.

| rows | testbench | result |
|---|---|---|
| range_pins_both_high | range_pins | met at every corner |
| acq_end_first, acq_end_wake, acq_gated | bias_start | met, the window ends 2.27 to 3.06 us after enable |
| first and warm vbk and vbk6 errors | bias_start | met except warm_vbk_error (0.609 mV at tt, read where the window ends) |
| first_vref_error, warm_vref_error | bias_start | missed (4.25 and 1.67 mV at fast_hot) |
| acq_end_hold_step, acq_end_hit_1, acq_end_hit_3 | acq_edge | met (at most 0.42, 3.19 and 3.39 mV) |
| acq_end_hit_2, acq_end_hit_4 | acq_edge | missed, hits just before the end of the window (18.2 mV at tt, 168 mV at slow_cold) |
| full_scale_high_gain, full_scale_low_gain | full_scale | missed, 5.25 mV at tt and 5.17 mV at slow_cold |
| first_enable rows | wake_first | high-gain baseline met at one corner (1.78 mV); 653 mV at slow_cold; low gain missed (17.0 mV at best) |
| range change rows | wake_range | to low gain met; to high gain 5.46 to 7.06 mV |
| lifted_hold, hold_at_vdd | wake_hold | each met at one corner; lifted hold 124.7 mV at tt, hold at vdd 652 mV at slow_cold |
| warm_0na, warm_1na, warm_10na | wake_warm | met at every corner (at most 4.01 mV) |
| gated_leak rows (leakage stepped while gated: 10 to 0, 0 to 10, 1 to 2 nA) | wake_leak | 1 to 2 nA met; 10 to 0 nA 404 mV and 0 to 10 nA 26.7 mV missed |
| gate_off_2ms rows | gate_off | 10 nA 7.44 mV at fast_hot, 0 nA 235 mV at fast_hot, missed; at 10 nA a gate-off of 500 us already misses the wake baseline with fast devices at 40 C, in both ranges (not a row of this run) |
| own mismatch rows, 10 samples at tt | mismatch_shift, mismatch_gain, linearity, mismatch_wake | shift, linearity and charge gain met (charge gain 23.02 mV/ke at the lowest sample); wake after a first enable and a warm wake missed (816 and 69.8 mV) |

The verdict of that run is SIGNOFF OPEN. In the same run
`signoff/csa_core.toml` and `signoff/krum_fb.toml` gave SIGNOFF PASS, and
the whole CI run took 27 min 37 s of wall time on 8 cores. The
Krummenacher margins are those of the break at sense with the acquisition
clamp on its own pin (design notes, section 39).
The corner crossings, run outside CI on the earlier circuit with krum_fb as
its schematic, are recorded in `doc/crossings.rst`.

The core csa_core is drawn in Magic by `layout/csa_core.tcl` (picture in
`doc/csa_core_layout.png`). Its input device, 6 x 0.25 um, is split into two
halves placed mirrored about the axis of the NMOS cascode above it. The
Krummenacher cell krum_fb is drawn by `layout/krum_fb.tcl` (picture in
`doc/krum_fb_layout.png`), with the pair and the boost pair common-centroid
with dummies and M4 among the seven fingers of its clamp replica. One pair
serves both ranges: the tail sources and M6 legs of units 2 and 3 join it in
low gain, so no pair is ever off with a floating tail (DR-20, design notes,
section 36). Every whole-circuit testbench simulates both cells from their
extraction. The following table holds the figures of the drawn cells.

| item | csa_core | krum_fb |
|---|---|---|
| DRC, kit KLayout deck | 0 violations | 0 violations |
| LVS against the schematic | match | match |
| area | 223.8 um2 | 4698.8 um2 |
| phase margin, extracted (deg) | 81.1, 89.1, 85.2 at tt, slow_cold, fast_hot; the slow_cold figure is high gain alone, because the low-gain cases there are not read (stability_phase_unwrap) | 47.7, 46.1, 47.6 at tt, slow_cold, fast_hot |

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
