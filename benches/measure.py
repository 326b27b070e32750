#!/usr/bin/env python3
# ==============================================================================
# measure.py        Figures from ngspice wrdata testbench outputs
# ==============================================================================

import argparse
import sys

import numpy as np


class MeasureError(Exception):
    pass


# ==============================================================================
# wrdata readers
# ==============================================================================

def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_table(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty file")

    # ngspice writes a name line only with wr_vecnames set
    header = rows[0][1]
    if not any(_is_number(token) for token in header):
        rows = rows[1:]
        if not rows:
            raise MeasureError(f"{path}: header line but no data")
        if len(header) != len(rows[0][1]):
            raise MeasureError(f"{path}:1: header has {len(header)} names for {len(rows[0][1])} columns")

    width = len(rows[0][1])
    data = np.empty((len(rows), width))
    for index, (number, tokens) in enumerate(rows):
        if len(tokens) != width:
            raise MeasureError(f"{path}:{number}: {len(tokens)} columns where {width} are expected")
        for column, token in enumerate(tokens):
            try:
                data[index, column] = float(token)
            except ValueError:
                raise MeasureError(f"{path}:{number}: non-numeric token '{token}'") from None
            if not np.isfinite(data[index, column]):
                raise MeasureError(f"{path}:{number}: NaN or infinite value '{token}'")

    numbers = np.array([number for number, _ in rows])
    return data, numbers


def _check_scale(path, scale, numbers):
    # wrdata prints ten digits, so steps of femtoseconds at an edge can repeat a time
    falling = np.flatnonzero(np.diff(scale) < 0)
    if falling.size:
        raise MeasureError(f"{path}:{numbers[falling[0] + 1]}: x does not increase "
                           f"({scale[falling[0]]:g} then {scale[falling[0] + 1]:g})")


def read_real(path, vector=0):
    data, numbers = read_table(path)
    if data.shape[1] % 2:
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected x y pairs "
                           "(wr_singlescale must be unset)")
    if not 0 <= vector < data.shape[1] // 2:
        raise MeasureError(f"{path}: no vector {vector}, file holds {data.shape[1] // 2}")
    scale = data[:, 2 * vector]
    _check_scale(path, scale, numbers)
    return scale, data[:, 2 * vector + 1]


def read_complex(path, vector=0):
    data, numbers = read_table(path)
    if data.shape[1] % 3:
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected x re im triples")
    if not 0 <= vector < data.shape[1] // 3:
        raise MeasureError(f"{path}: no vector {vector}, file holds {data.shape[1] // 3}")
    scale = data[:, 3 * vector]
    _check_scale(path, scale, numbers)
    return scale, data[:, 3 * vector + 1] + 1j * data[:, 3 * vector + 2]


# ==============================================================================
# Windows on sampled waveforms
# ==============================================================================

def _check_window(t, start, stop, what):
    # Allow a rounding slack, because wrdata prints only nine digits.
    slack = 1e-9 * (t[-1] - t[0])
    if not start < stop:
        raise MeasureError(f"{what} [{start:g}, {stop:g}] is empty or reversed")
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasureError(f"{what} [{start:g}, {stop:g}] lies outside the data [{t[0]:g}, {t[-1]:g}]")
    return max(start, t[0]), min(stop, t[-1])


def _segment(t, v, start, stop, what):
    start, stop = _check_window(t, start, stop, what)
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return times, values


def value_at(t, v, time):
    slack = 1e-9 * (t[-1] - t[0])
    if time < t[0] - slack or time > t[-1] + slack:
        raise MeasureError(f"time {time:g} lies outside the data [{t[0]:g}, {t[-1]:g}]")
    return float(np.interp(time, t, v))


def window_mean(t, v, start, stop, what="mean window"):
    times, values = _segment(t, v, start, stop, what)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (times[-1] - times[0]))


def error_at(t, v, start, stop, final):
    _, values = _segment(t, v, start, stop, "error window")
    return float(np.max(np.abs(values - final)))


# ==============================================================================
# Linearity
# ==============================================================================

def linearity(t, v, hits, baseline_width=50e-9, baseline_gap=5e-9, polarity=1):
    if len(hits) < 3:
        raise MeasureError(f"{len(hits)} hits given, at least 3 are needed for a line fit")
    times = np.array([time for time, _ in hits])
    charges = np.array([charge for _, charge in hits])
    if np.any(np.diff(times) <= 0):
        raise MeasureError("hits must be given in increasing time order")
    if np.unique(charges).size < 2:
        raise MeasureError("hits need at least two different charges")

    amplitudes = np.empty(len(hits))
    for index, time in enumerate(times):
        baseline = window_mean(t, v, time - baseline_gap - baseline_width, time - baseline_gap,
                               f"baseline window of hit {index + 1}")
        stop = times[index + 1] if index + 1 < len(times) else t[-1]
        _, values = _segment(t, v, time, stop, f"peak window of hit {index + 1}")
        amplitudes[index] = np.max(polarity * (values - baseline))

    slope, offset = np.polyfit(charges, amplitudes, 1)
    if slope <= 0:
        raise MeasureError(f"amplitude falls with charge ({slope * 1e6:.3g} mV/ke), check the output polarity")
    line = slope * charges + offset
    if np.any(line <= 0):
        raise MeasureError(f"fitted line is not positive at charge {charges[np.argmin(line)]:g} "
                           "(check the output polarity)")
    errors = 100 * np.abs(amplitudes - line) / line
    return {"worst": float(errors.max()), "worst_index": int(errors.argmax()),
            "slope": float(slope), "offset": float(offset),
            "charges": charges, "amplitudes": amplitudes, "errors": errors}


# ==============================================================================
# Loop gain and phase margin
# ==============================================================================

def middlebrook(tv, ti):
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasureError("Tv + Ti + 2 is zero, the double-injection data are inconsistent")
    return (tv * ti - 1) / denominator


def phase_margin(f, loop):
    if f[0] <= 0:
        raise MeasureError("frequencies must be positive")
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is zero at some frequency")
    gain_db = 20 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(loop)))

    # A sign-inverted T and a sweep that starts above two poles look the same
    # here, so both are refused rather than guessed.
    if abs(phase[0]) > 135:
        raise MeasureError(f"loop gain phase is {phase[0]:.1f} deg at {f[0]:g} Hz, expected near 0 "
                           "(T must be the return ratio -v(y)/v(x), sweep must start below the poles)")

    above = gain_db > 0
    edges = np.flatnonzero(above[:-1] != above[1:])
    if edges.size == 0:
        raise MeasureError(f"loop gain never crosses 0 dB between {f[0]:g} and {f[-1]:g} Hz "
                           f"(it spans {gain_db.min():.1f} to {gain_db.max():.1f} dB)")

    log_f = np.log10(f)
    crossings = []
    for k in edges:
        share = gain_db[k] / (gain_db[k] - gain_db[k + 1])
        crossing = 10 ** (log_f[k] + share * (log_f[k + 1] - log_f[k]))
        margin = 180 + phase[k] + share * (phase[k + 1] - phase[k])
        crossings.append((float(margin), float(crossing)))
    margin, crossing = min(crossings)
    return {"margin": margin, "crossing": crossing, "crossings": crossings}


# ==============================================================================
# Settling
# ==============================================================================

def settling_time(t, v, start, stop, band, final):
    if band <= 0:
        raise MeasureError(f"band must be positive, got {band:g}")
    times, values = _segment(t, v, start, stop, "settling window")
    deviation = values - final
    outside = np.flatnonzero(np.abs(deviation) > band)
    if outside.size == 0:
        return 0.0, True
    last = outside[-1]
    if last == times.size - 1:
        return float(times[-1] - times[0]), False

    # The band edge is crossed on the side of the last excursion.
    edge = np.copysign(band, deviation[last])
    share = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    leave = times[last] + share * (times[last + 1] - times[last])
    return float(leave - times[0]), True


def final_value(t, v, text):
    kind, _, rest = text.partition(":")
    try:
        numbers = [float(item) for item in rest.split(":")]
    except ValueError:
        raise MeasureError(f"bad final value '{text}', use mean:TA:TB or value:V") from None
    if kind == "mean" and len(numbers) == 2:
        return window_mean(t, v, numbers[0], numbers[1], "final-value window")
    if kind == "value" and len(numbers) == 1:
        return numbers[0]
    raise MeasureError(f"bad final value '{text}', use mean:TA:TB or value:V")


# ==============================================================================
# Command line
# ==============================================================================

def parse_hits(text):
    hits = []
    for item in text.split(","):
        try:
            time, charge = item.split(":")
            hits.append((float(time), float(charge)))
        except ValueError:
            raise MeasureError(f"bad hit '{item}', use time:charge") from None
    return hits


def run_linearity(args):
    t, v = read_real(args.file, args.vector)
    result = linearity(t, v, parse_hits(args.hits), args.baseline_width, args.baseline_gap,
                       -1 if args.polarity == "neg" else 1)
    figures = [(args.name, result["worst"]),
               (f"{args.name}_slope_mv_per_ke", result["slope"] * 1e6)]
    for charge, amplitude in zip(result["charges"], result["amplitudes"]):
        figures.append((f"{args.name}_q{charge:.0f}", amplitude * 1e3))
    return figures


def run_phase_margin(args):
    if args.tfile:
        f, loop = read_complex(args.tfile, args.vector)
    elif args.tv and args.ti:
        f, tv = read_complex(args.tv, args.vector)
        f_ti, ti = read_complex(args.ti, args.vector)
        if f.size != f_ti.size or not np.allclose(f, f_ti, rtol=1e-6, atol=0):
            raise MeasureError(f"{args.tv} and {args.ti} do not hold the same frequencies")
        loop = middlebrook(tv, ti)
    else:
        raise MeasureError("give --tfile, or both --tv and --ti")
    result = phase_margin(f, loop)
    return [(args.name, result["margin"]),
            (f"{args.name}_fc_hz", result["crossing"]),
            (f"{args.name}_crossings", len(result["crossings"]))]


def run_settle(args):
    t, v = read_real(args.file, args.vector)
    final = final_value(t, v, args.final)
    time, settled = settling_time(t, v, args.t0, args.t1, args.band, final)
    return [(args.name, time), (f"{args.name}_settled", int(settled))]


def run_value_at(args):
    t, v = read_real(args.file, args.vector)
    return [(args.name, value_at(t, v, args.at))]


def run_error_at(args):
    t, v = read_real(args.file, args.vector)
    final = final_value(t, v, args.final)
    return [(args.name, error_at(t, v, args.start, args.stop, final))]


def build_parser():
    parser = argparse.ArgumentParser(prog="measure.py")
    commands = parser.add_subparsers(dest="command", required=True)

    def command(name, handler, takes_file=True):
        sub = commands.add_parser(name)
        if takes_file:
            sub.add_argument("file")
        sub.add_argument("--name", required=True)
        sub.add_argument("--vector", type=int, default=0)
        sub.set_defaults(handler=handler)
        return sub

    sub = command("linearity", run_linearity)
    sub.add_argument("--hits", required=True)
    sub.add_argument("--baseline-width", type=float, default=50e-9)
    sub.add_argument("--baseline-gap", type=float, default=5e-9)
    sub.add_argument("--polarity", choices=("pos", "neg"), default="pos")

    sub = command("phase_margin", run_phase_margin, takes_file=False)
    sub.add_argument("--tfile")
    sub.add_argument("--tv")
    sub.add_argument("--ti")

    sub = command("settle", run_settle)
    sub.add_argument("--t0", type=float, required=True)
    sub.add_argument("--t1", type=float, required=True)
    sub.add_argument("--band", type=float, required=True)
    sub.add_argument("--final", required=True)

    sub = command("value_at", run_value_at)
    sub.add_argument("--at", type=float, required=True)

    sub = command("error_at", run_error_at)
    sub.add_argument("--from", dest="start", type=float, required=True)
    sub.add_argument("--to", dest="stop", type=float, required=True)
    sub.add_argument("--final", required=True)
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        figures = args.handler(args)
    except MeasureError as error:
        print(f"measure.py: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
