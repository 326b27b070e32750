#!/usr/bin/env python3
# ==============================================================================
# make_cases.py     Synthetic wrdata inputs and their known answers
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

OUT = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent
EXPECTED = {}


def write(name, *columns):
    rows = np.column_stack(columns)
    with open(OUT / name, "w") as handle:
        for row in rows:
            handle.write(" ".join(f"{value: .8e}" for value in row) + " \n")


def write_complex(name, f, values):
    write(name, f, values.real, values.imag)


def write_text(name, text):
    (OUT / name).write_text(text)


# ==============================================================================
# Linearity
# ==============================================================================

# Charges 1..5 ke with a quadratic bow orthogonal to the fitted line, so the
# fit is exactly 16 mV/ke through zero and the worst error is 3 % at 1 ke.
GAIN         = 16e-6                         # V per electron
BOW          = 0.015 * 1000 * GAIN           # V per unit of the pattern
PATTERN      = np.array([2, -1, -2, -1, 2])
LEVELS       = np.array([0.600, 0.604, 0.598, 0.606, 0.602])
HIT_NS       = np.array([5000, 10000, 15000, 20000, 25000])
SHAPING_NS   = 200


def pulse_train(charges_in_time_order, polarity):
    fine = np.concatenate([np.arange(hit, hit + 1500, 10) for hit in HIT_NS])
    grid_ns = np.unique(np.concatenate((np.arange(0, 30001, 250), fine, HIT_NS - 2000 + 100)))
    t = grid_ns * 1e-9
    v = np.full(t.shape, LEVELS[0])
    for index, hit in enumerate(HIT_NS):
        charge = charges_in_time_order[index]
        amplitude = GAIN * charge + BOW * PATTERN[charge // 1000 - 1]
        if index:
            # baseline moves to the next level over 100 ns, 2 us before the hit
            start = (hit - 2000) * 1e-9
            ramp = np.clip((t - start) / 100e-9, 0, 1)
            v += ramp * (LEVELS[index] - LEVELS[index - 1])
        x = np.clip(grid_ns - hit, 0, None) / SHAPING_NS
        v += polarity * amplitude * x * np.exp(1 - x)
    return t, v


def hits_text(charges):
    return ",".join(f"{hit * 1e-9:g}:{charge}" for hit, charge in zip(HIT_NS, charges))


rising = [1000, 2000, 3000, 4000, 5000]
write("lin_bow_rising.txt", *pulse_train(rising, 1))
write("lin_bow_falling.txt", *pulse_train(rising[::-1], 1))
write("lin_bow_negative.txt", *pulse_train(rising, -1))
EXPECTED["lin_hits_rising"] = hits_text(rising)
EXPECTED["lin_hits_falling"] = hits_text(rising[::-1])
EXPECTED["lin_worst_pct"] = 3.0
EXPECTED["lin_slope_mv_per_ke"] = GAIN * 1e6
EXPECTED["lin_worst_amplitude_mv"] = (GAIN * 1000 + BOW * 2) * 1e3


# ==============================================================================
# Phase margin
# ==============================================================================

f = 10 ** np.arange(1, 9.001, 0.05)
s = 2j * np.pi * f


def poles(gain, *frequencies):
    loop = gain * np.ones_like(s)
    for pole in frequencies:
        loop = loop / (1 + s / (2 * np.pi * pole))
    return loop


def two_pole_answer(gain, p1, p2):
    # |T| = 1 is a quadratic in fc^2
    roots = np.roots([1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - gain ** 2])
    crossing = np.sqrt(roots[roots > 0][0].real)
    return 180 - np.degrees(np.arctan(crossing / p1) + np.arctan(crossing / p2)), crossing


one_pole = poles(1000, 1e3)
write_complex("pm_one_pole.txt", f, one_pole)
EXPECTED["pm_one_pole"] = 180 - np.degrees(np.arctan(np.sqrt(1000 ** 2 - 1)))
EXPECTED["pm_one_pole_fc_hz"] = 1e3 * np.sqrt(1000 ** 2 - 1)

write_complex("pm_two_pole.txt", f, poles(1000, 1e3, 1e6))
EXPECTED["pm_two_pole"], EXPECTED["pm_two_pole_fc_hz"] = two_pole_answer(1000, 1e3, 1e6)

write_complex("pm_three_pole.txt", f, poles(2 * np.sqrt(2), 1e6, 1e6, 1e6))
EXPECTED["pm_three_pole"] = 45.0
EXPECTED["pm_three_pole_fc_hz"] = 1e6

# Source and load impedances at the injection point: R = 1 kohm, C = 80 pF.
loop = poles(1e4, 100, 3e5)
ratio = s * 1e3 * 80e-12
write_complex("pm_mb_tv.txt", f, loop * (1 + ratio) + ratio)
write_complex("pm_mb_ti.txt", f, loop * (1 + 1 / ratio) + 1 / ratio)
write_complex("pm_mb_ti_short.txt", f[:-1], (loop * (1 + 1 / ratio) + 1 / ratio)[:-1])
EXPECTED["pm_mb"], EXPECTED["pm_mb_fc_hz"] = two_pole_answer(1e4, 100, 3e5)

# Band-pass loop with piecewise-linear dB and phase on grid knots; the
# crossings fall on phase plateaus, so the margins are exactly 60 and 45.
x = np.log10(f)
gain_db = np.interp(x, [0, 4, 8, 9], [-21, 30, -33, -48.75])
for label, first, second in (("a", -120, -135), ("b", -135, -120)):
    phase = np.interp(x, [0, 1, 3, 5, 7, 9], [0, first, first, second, second, -200])
    write_complex(f"pm_two_cross_{label}.txt", f, 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase)))
EXPECTED["pm_two_cross"] = 45.0
EXPECTED["pm_two_cross_a_fc_hz"] = 10 ** (4 + 4 * 30 / 63)
EXPECTED["pm_two_cross_b_fc_hz"] = 10 ** (4 * 21 / 51)

write_complex("pm_no_cross.txt", f[f <= 1e5], one_pole[f <= 1e5])
write_complex("pm_inverted.txt", f, -one_pole)


# ==============================================================================
# Settling
# ==============================================================================

FINAL = 0.6
START = 1e-6

# exponential, tau = 1 us, 100 mV step, 5 mV band
t = np.arange(0, 1001) * 20e-9
write("settle_exp.txt", t, FINAL + 0.1 * np.exp(-np.clip(t - START, 0, None) / 1e-6))
EXPECTED["settle_exp"] = 1e-6 * np.log(0.1 / 0.005)

# same with tau = 10 us, still 15 mV out at 20 us
t = np.arange(0, 201) * 100e-9
write("settle_never.txt", t, FINAL + 0.1 * np.exp(-np.clip(t - START, 0, None) / 10e-6))
EXPECTED["settle_never"] = 20e-6 - START


def ringing(t):
    late = np.clip(t - START, 0, None)
    return FINAL + 0.1 * np.exp(-late / 1e-6) * np.cos(2 * np.pi * 2.2e6 * late)


# reference from a 0.1 ns grid refined by bisection
t = np.arange(0, 1001) * 10e-9
write("settle_ring.txt", t, ringing(t))
dense = np.arange(START, 10e-6, 0.1e-9)
last = dense[np.flatnonzero(np.abs(ringing(dense) - FINAL) > 0.005)[-1]]
low, high = last, last + 0.1e-9
for _ in range(60):
    middle = 0.5 * (low + high)
    low, high = (middle, high) if abs(ringing(middle) - FINAL) > 0.005 else (low, middle)
EXPECTED["settle_ring"] = low - START

# An undershoot and an overshoot of unequal height, in both orders.
t = np.arange(0, 201) * 50e-9
for label, first, second in (("a", 0.020, 0.010), ("b", 0.010, 0.020)):
    knots = [0, 2e-6, 2.5e-6, 3e-6, 6e-6, 6.5e-6, 7e-6, 10e-6]
    write(f"settle_pulses_{label}.txt", t, FINAL + np.interp(t, knots, [0, 0, -first, 0, 0, second, 0, 0]))
    EXPECTED[f"settle_pulses_{label}"] = 7e-6 - 0.5e-6 * 0.005 / second - START
    EXPECTED[f"settle_pulses_{label}_late_error"] = second
EXPECTED["settle_pulses_error"] = 0.020


# ==============================================================================
# Damaged and edge-case files
# ==============================================================================

good = "".join(f" {k * 1e-9:.8e}  {0.6 + 0.001 * k:.8e} \n" for k in range(6))
lines = good.splitlines(keepends=True)
write_text("ok_header.txt", " time            v(out)         \n" + good)
write_text("ok_repeat.txt", "".join(lines[:3]) + lines[2] + "".join(lines[3:]))
write_text("bad_empty.txt", "")
write_text("bad_header_only.txt", " time            v(out)         \n")
write_text("bad_token.txt", "".join(lines[:3]) + " 3.00000000e-09  6.03O00000e-01 \n" + "".join(lines[4:]))
write_text("bad_cut_number.txt", good + " 6.00000000e-09  6.00600000e")
write_text("bad_cut_row.txt", good + " 6.00000000e-09")
write_text("bad_columns.txt", "".join(lines[:2]) + lines[2].rstrip() + "  1.0 \n" + "".join(lines[3:]))
write_text("bad_nan.txt", "".join(lines[:3]) + " 3.00000000e-09 -nan \n" + "".join(lines[4:]))
write_text("bad_order.txt", "".join(lines[:3]) + " 1.50000000e-09  6.00150000e-01 \n" + "".join(lines[3:]))

with open(OUT / "expected.txt", "w") as handle:
    for key, value in EXPECTED.items():
        handle.write(f"{key} = {value if isinstance(value, str) else format(value, '.10g')}\n")
