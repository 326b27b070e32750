#!/usr/bin/env python3
# ==============================================================================
# post.py           Figures from the benches' wrdata files
# ==============================================================================

import os
import sys

import measure

HITS = {
    "hg": [(35e-6 + 5e-6 * k, q) for k, q in enumerate((1000, 2000, 4000, 6000, 8000, 10000))],
    "lg": [(35e-6 + 5e-6 * k, q) for k, q in enumerate((3000, 6000, 12000, 18000, 24000, 30000))],
}

GATE_AT = 60e-6
BASELINE_RANGE = (0.15, 0.8)
SETTLED_FROM, SETTLED_TO = 140e-6, 144.9e-6
CORE_CASES = ("hg_core0", "hg_core10", "lg_core0", "lg_core10")
KRUM_CASES = tuple(f"{gain}_{state}{leak}" for state in ("krum", "acq") for gain in ("hg", "lg") for leak in (0, 10))
BOOST_CLOSED = 0.01
SETTLED_WITHIN = 0.002


def path(name):
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------
def linearity():
    for gain, hits in HITS.items():
        t, v = measure.read_real(path(f"linearity_{gain}.txt"))
        result = measure.linearity(t, v, hits)
        print(f"error_{gain}_pct = {result['worst']:.4g}")
        print(f"slope_{gain}_mv_per_ke = {result['slope'] * 1e6:.4g}")


def loop_margin(case):
    _, out = measure.read_real(path(f"loop_{case}_op.txt"))
    if not BASELINE_RANGE[0] < out[-1] < BASELINE_RANGE[1]:
        print(f"post.py: loop_{case}: out is at {out[-1]:.3f} V in the operating point, "
              "off its baseline, so the operating point did not converge", file=sys.stderr)
        return None
    f, tv = measure.read_complex(path(f"loop_{case}_tv.txt"))
    f_i, ti = measure.read_complex(path(f"loop_{case}_ti.txt"))
    if len(f) != len(f_i) or not (f == f_i).all():
        raise measure.MeasureError(f"loop_{case}: the two injections have different frequencies")
    return measure.phase_margin(f, measure.middlebrook(tv, ti))["margin"]


def stability():
    worst, failed = {}, set()
    for name in sorted(os.listdir(path(""))):
        if not (name.startswith("loop_") and name.endswith("_tv.txt")):
            continue
        case = name[len("loop_"):-len("_tv.txt")]
        gain = case.split("_")[0]
        margin = loop_margin(case)
        if margin is None:
            failed.add(gain)
            continue
        print(f"pm_{case}_deg = {margin:.4g}")
        worst[gain] = min(worst.get(gain, 360.0), margin)

    # A range with a case that could not be measured prints no margin, so its
    # row fails as not measured instead of passing on the other cases.
    for gain in ("hg", "lg"):
        if gain not in worst and gain not in failed:
            raise measure.MeasureError(f"no loop-gain files for range {gain}")
        if gain not in failed:
            print(f"pm_{gain}_deg = {worst[gain]:.4g}")


def lowest_margin(cases):
    margins = {case: loop_margin(case) for case in cases}
    unsettled = [case for case, margin in margins.items() if margin is None]
    if unsettled:
        raise measure.MeasureError(f"operating point off its baseline in {', '.join(unsettled)}")
    for case, margin in margins.items():
        print(f"pm_{case}_deg = {margin:.4g}")
    print(f"pm_deg = {min(margins.values()):.4g}")


def core_stability():
    lowest_margin(CORE_CASES)


def settled_operating_point(case):
    # The node sets come from the end of a settling transient, so Newton must
    # land on that state. A gap means the transient had not settled, or Newton
    # found another operating point.
    name = f"loop_{case}_op.txt"
    values = [measure.read_real(path(name), vector)[1][-1] for vector in range(4)]
    op_out, op_hold, settled_out, settled_hold = values
    for node, found, settled in (("out", op_out, settled_out), ("the hold node", op_hold, settled_hold)):
        if not abs(found - settled) < SETTLED_WITHIN:
            raise measure.MeasureError(f"loop_{case}: the operating point puts {node} at {found:.4f} V, "
                                       f"the settling transient at {settled:.4f} V")


def krummenacher_stability():
    for case in KRUM_CASES:
        settled_operating_point(case)

    # In the acquisition state the boost must conduct, so hb and the hold node
    # are joined through the closed bus switch.
    for case in KRUM_CASES:
        if "_acq" in case:
            _, step = measure.read_real(path(f"loop_{case}_boost.txt"))
            if not abs(step[-1]) < BOOST_CLOSED:
                raise measure.MeasureError(f"loop_{case}: hb is {step[-1] * 1e3:.1f} mV off the hold node, "
                                           "so the boost switch is open")
    lowest_margin(KRUM_CASES)


def wake():
    t, v = measure.read_real(path("wake.txt"))
    # the settled baseline is taken at the end of the run, after the wake, so
    # that an output stuck at a rail during start-up cannot pass as settled
    settled = measure.window_mean(t, v, SETTLED_FROM, SETTLED_TO)
    startup, done = measure.settling_time(t, v, 0.0, GATE_AT - 0.1e-6, 0.005, settled)
    print(f"startup_us = {startup * 1e6:.4g}")
    print(f"startup_settled = {int(done)}")


if __name__ == "__main__":
    benches = {"linearity": linearity, "stability": stability, "core_stability": core_stability,
               "krummenacher_stability": krummenacher_stability, "wake": wake}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        sys.exit(f"usage: post.py {{{','.join(benches)}}}")
    try:
        benches[sys.argv[1]]()
    except measure.MeasureError as error:
        sys.exit(f"post.py {sys.argv[1]}: {error}")
