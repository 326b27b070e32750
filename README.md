# NiaPixelPreamp

NiaPixelPreamp is a power-pulsed charge-sensitive preamplifier for the pixel
of an X-ray hybrid imaging chip on IHP SG13G2. It is built from 1.2 V sg13_lv
devices only, with its feedback capacitors in cap_cmim. A Krummenacher network
returns the output to its baseline at constant current and compensates the
sensor leakage. The chip gates every pixel off between frames, and the
leakage-compensation state is held on a capacitor across the gate-off, so the
amplifier is ready for a hit within microseconds of enable.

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
                      | three unit pairs, M4, held node       |
                      +------------------+---------------------+
                                         | vbk vbk6 vref hold prech
 ibias ----------+ bias_gate (reference, gated mirrors, vref replica,
 en -------------+            pre-charge one-shot, controls)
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

RESULTS_TABLE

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
| `make test` | netlists, runs the measurement tests and `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

`bash .ci/run` installs the Python packages that the tests use and runs
`make test` from a clean build.

## 5. Files

| folder | contents |
|---|---|
| `xschem/` | leaf-cell schematics, netlisted by the Makefile into `build/xschem/` |
| `spice/` | the hand-written top level |
| `benches/` | ngspice testbenches and their post-processing |
| `model/` | measurement code used by the testbenches |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, their inputs and planted faults |
| `tools/` | the xschem netlist rules and the schematic drafting tool |
| `doc/` | design review and design notes |
