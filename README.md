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

The following table holds the figures of the sign-off run of 23 December 2026
(`signoff run signoff/preamp.toml`, its `spec/table.md` and `spec/values.csv`).
Every figure comes from the schematic netlists with the kit's junction areas
and estimated wire loads. No layout was drawn for that run, and the model's figures do
not exist yet. ENC and power are specified at tt only, and off_current is
taken at 40 C at each corner. The last four rows are the project's own. Three of
them are missed and stand in `signoff/pending` with the model row.

| row | limit | unit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|---|
| enc_high_gain | at most 200 | e rms | 109 |  |  | met |
| linearity_high_gain | at most 5 | % | 1.59 | 0.969 | 2.73 | met |
| linearity_low_gain | at most 5 | % | 1.27 | 3.73 | 0.88 | met |
| baseline_shift_high_gain | at most 15 | mV | 2.86 | 2.66 | 1.8 | met |
| baseline_shift_low_gain | at most 15 | mV | 2.1 | 1.89 | 1.65 | met |
| baseline_sigma | at most 5 | mV | 21.9 |  |  | missed (stretch) |
| phase_margin_high_gain | at least 45 | deg | 76.1 | 78.6 | 73.6 | met |
| phase_margin_low_gain | at least 45 | deg | 69.5 | 73 | 68.6 | met |
| wake_baseline | at most 5 | mV | 1.58 | 0.114 | 2.2 | met |
| wake_amplitude | at most 5 | % | 0.00671 | 0.0123 | 0.101 | met |
| startup | at most 50 | us | 22.6 | 35.2 | 11.6 | met |
| power_high_gain | at most 15 | uW | 11.8 |  |  | met |
| power_low_gain | at most 15 | uW | 11.8 |  |  | met |
| off_current | at most 50 | nA | 21.8 | 17.9 | 45.7 | met |
| charge_gain_high_typical | 22.7 to 29.4 | mV/ke | 23.3 |  |  | met |
| charge_gain_high | 20.0 to 30.7 | mV/ke | 23.3 | 22.1 | 24 | met |
| charge_gain_low_typical | 7.57 to 9.79 | mV/ke | 8.57 |  |  | met |
| charge_gain_low | 6.68 to 10.24 | mV/ke | 8.57 | 8.18 | 9.18 | met |
| model_agreement | at most 5 | % |  |  |  | open, no model yet |
| range_pins_both_high | 20 to 30.7 | mV/ke | 23.5 | 22.3 | 24.2 | met |
| first_enable | at most 5 | mV | 841 | 588 | 111 | missed, listed |
| range_change_wake | at most 5 | mV | 3.17 | 6.24 | 255 | missed, listed |
| lifted_hold_wake | at most 5 | mV | 352 | 587 | 22.3 | missed, listed |

The stretch row baseline_sigma (30 mismatch samples at tt) gates nothing. The
verdict of that run is SIGNOFF OPEN.

The core csa_core is drawn in Magic by `layout/csa_core.tcl` (picture in
`doc/csa_core_layout.png`), and every whole-circuit testbench simulates its
extracted netlist. The input device is split into two halves placed mirrored
about the axis of the NMOS cascode above it. The following table holds the
figures of `signoff run signoff/csa_core.toml`, whose verdict is SIGNOFF PASS,
and of the function testbench at tt with the extracted core.

| item | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| DRC, kit KLayout deck | no violation | 0 |  |  | met |
| LVS against the schematic | match | 4 devices, 7 ports |  |  | met |
| area | | 223.8 um2 |  |  | |
| wiring capacitance | | 22.5 fF |  |  | |
| phase_margin_core (deg) | at least 45 | 79.1 | 73.1 | 84.4 | met |
| charge_gain_high_typical (mV/ke) | 22.7 to 29.4 | 23.1 |  |  | met |
| charge_gain_low_typical (mV/ke) | 7.57 to 9.79 | 8.60 |  |  | met |

## 4. Use

The project needs the `signoff` command of this machine, which runs the
testbenches at every corner and holds each figure to the specification. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in `signoff/pending`, with its
reason.

Two commands do everything on a fresh machine with the PDK under `$PDK_ROOT`:

| command | what it does |
|---|---|
| `make run` | netlists the schematics and simulates the whole amplifier at typical, printing its charge gain, pulse shape and ENC |
| `make test` | netlists, draws the layouts, runs the measurement tests and `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |
| `make layout` | draws the core in Magic into `build/gds/csa_core.gds` |
| `make pictures` | renders the layout picture in `doc/` with KLayout (`$PYTHON_EXE` must hold the klayout module) |

`bash .ci/run` installs the Python packages that the tests use and runs
`make test` from a clean build.

## 5. Files

| folder | contents |
|---|---|
| `xschem/` | leaf-cell schematics, netlisted by the Makefile into `build/xschem/` |
| `layout/` | Magic scripts of the drawn cells, written to `build/gds/` |
| `spice/` | the hand-written top level |
| `benches/` | ngspice testbenches and their post-processing |
| `model/` | measurement code used by the testbenches |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, their inputs and planted faults |
| `tools/` | the xschem netlist and Magic layout rules and the layout picture script |
| `doc/` | design review, design notes and the layout picture |
