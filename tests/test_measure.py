# ==============================================================================
# test_measure.py   Known-answer tests of the wrdata post-processor
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

HERE   = Path(__file__).resolve().parent
CASES  = HERE / "cases"
SCRIPT = HERE.parent / "benches" / "measure.py"

sys.dont_write_bytecode = True
sys.path.insert(0, str(SCRIPT.parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def load_expected():
    table = {}
    for line in (CASES / "expected.txt").read_text().splitlines():
        key, _, value = line.partition(" = ")
        table[key] = value if ":" in value else float(value)
    return table


EXPECTED = load_expected()


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, cwd=HERE)


def figures(*arguments):
    result = run(*arguments)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


def refused(*arguments):
    result = run(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    return result.stderr


# ==============================================================================
# Case files
# ==============================================================================

def tokens_match(left, right):
    try:
        return np.isclose(float(left), float(right), rtol=1e-7, atol=1e-15, equal_nan=True)
    except ValueError:
        return left == right


def test_cases_match_generator(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(tmp_path)], check=True)
    for made in sorted(tmp_path.iterdir()):
        committed = (CASES / made.name).read_text().split()
        fresh = made.read_text().split()
        assert len(committed) == len(fresh), made.name
        assert all(tokens_match(a, b) for a, b in zip(committed, fresh)), made.name


# ==============================================================================
# Readers
# ==============================================================================

BAD_FILES = [
    ("missing.txt",         "file not found"),
    ("bad_empty.txt",       "empty file"),
    ("bad_header_only.txt", "no data"),
    ("bad_token.txt",       ":4: non-numeric token '6.03O00000e-01'"),
    ("bad_cut_number.txt",  ":7: non-numeric token"),
    ("bad_cut_row.txt",     ":7: 1 columns where 2"),
    ("bad_columns.txt",     ":3: 3 columns where 2"),
    ("bad_nan.txt",         ":4: NaN"),
    ("bad_order.txt",       ":4: x does not increase"),
]


@pytest.mark.parametrize("name, message", BAD_FILES)
def test_bad_file_raises(name, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_real(CASES / name)
    assert message in refused("value_at", CASES / name, "--at", 1e-9, "--name", "v")


def test_real_file_as_complex_raises():
    with pytest.raises(MeasureError, match="x re im triples"):
        measure.read_complex(CASES / "settle_exp.txt")
    assert "triples" in refused("phase_margin", "--tfile", CASES / "settle_exp.txt", "--name", "pm")


def test_header_line_is_skipped():
    t, v = measure.read_real(CASES / "ok_header.txt")
    assert t.size == 6
    assert figures("value_at", CASES / "ok_header.txt", "--at", 2.5e-9, "--name", "v")["v"] == pytest.approx(0.6025)


def test_repeated_time_is_read():
    t, v = measure.read_real(CASES / "ok_repeat.txt")
    assert t.size == 7
    assert figures("value_at", CASES / "ok_repeat.txt", "--at", 3.5e-9, "--name", "v")["v"] == pytest.approx(0.6035)


def test_ngspice_ac_columns_are_re_im():
    f, h = measure.read_complex(CASES / "ngspice_ac.txt")
    assert np.abs(h - 1 / (1 + 2j * np.pi * f * 1e-6)).max() < 1e-6


def test_ngspice_rc_step_settles():
    found = figures("settle", CASES / "ngspice_tran.txt", "--t0", 1e-6, "--t1", 12e-6,
                    "--band", 0.01, "--final", "value:1", "--name", "ts")
    assert found["ts"] == pytest.approx(1e-6 * np.log(100), rel=0.01)


# ==============================================================================
# Linearity
# ==============================================================================

@pytest.mark.parametrize("name, order, polarity, worst_index", [
    ("lin_bow_rising.txt",   "rising",  "pos", 0),
    ("lin_bow_falling.txt",  "falling", "pos", 4),
    ("lin_bow_negative.txt", "rising",  "neg", 0),
])
def test_linearity_bow(name, order, polarity, worst_index):
    hits = EXPECTED[f"lin_hits_{order}"]
    found = figures("linearity", CASES / name, "--hits", hits, "--name", "err", "--polarity", polarity)
    assert found["err"] == pytest.approx(EXPECTED["lin_worst_pct"], abs=0.02)
    assert found["err_slope_mv_per_ke"] == pytest.approx(EXPECTED["lin_slope_mv_per_ke"], abs=0.01)
    assert found["err_q1000"] == pytest.approx(EXPECTED["lin_worst_amplitude_mv"], abs=0.01)

    t, v = measure.read_real(CASES / name)
    result = measure.linearity(t, v, measure.parse_hits(hits), polarity=-1 if polarity == "neg" else 1)
    assert result["worst_index"] == worst_index


def test_linearity_wrong_polarity_raises():
    assert "polarity" in refused("linearity", CASES / "lin_bow_negative.txt",
                                 "--hits", EXPECTED["lin_hits_rising"], "--name", "err")


@pytest.mark.parametrize("hits, message", [
    ("1e-05:2000,5e-06:1000,1.5e-05:3000", "increasing time order"),
    ("5e-06:1000,1e-05:2000",              "at least 3"),
    ("2e-08:1000,1e-05:2000,1.5e-05:3000", "outside the data"),
    ("5e-06:1000,1e-05:2000,3.5e-05:3000", "outside the data"),
    ("5e-06:1000,1e-05:1000,1.5e-05:1000", "two different charges"),
    ("5e-06:1000,1e-05,1.5e-05:3000",      "bad hit"),
])
def test_linearity_bad_hits_raise(hits, message):
    t, v = measure.read_real(CASES / "lin_bow_rising.txt")
    with pytest.raises(MeasureError, match=message):
        measure.linearity(t, v, measure.parse_hits(hits))
    assert message in refused("linearity", CASES / "lin_bow_rising.txt", "--hits", hits, "--name", "err")


# ==============================================================================
# Phase margin
# ==============================================================================

@pytest.mark.parametrize("case, file", [
    ("pm_one_pole",   "pm_one_pole.txt"),
    ("pm_two_pole",   "pm_two_pole.txt"),
    ("pm_three_pole", "pm_three_pole.txt"),
])
def test_phase_margin_analytic(case, file):
    found = figures("phase_margin", "--tfile", CASES / file, "--name", "pm")
    assert found["pm"] == pytest.approx(EXPECTED[case], abs=0.05)
    assert found["pm_fc_hz"] == pytest.approx(EXPECTED[f"{case}_fc_hz"], rel=1e-3)
    assert found["pm_crossings"] == 1


def test_phase_margin_middlebrook():
    found = figures("phase_margin", "--tv", CASES / "pm_mb_tv.txt", "--ti", CASES / "pm_mb_ti.txt", "--name", "pm")
    assert found["pm"] == pytest.approx(EXPECTED["pm_mb"], abs=0.05)
    assert found["pm_fc_hz"] == pytest.approx(EXPECTED["pm_mb_fc_hz"], rel=1e-3)

    # voltage injection alone is far off here, so the combination is exercised
    alone = figures("phase_margin", "--tfile", CASES / "pm_mb_tv.txt", "--name", "pm")
    assert abs(alone["pm"] - EXPECTED["pm_mb"]) > 10


@pytest.mark.parametrize("label", ["a", "b"])
def test_phase_margin_two_crossings(label):
    found = figures("phase_margin", "--tfile", CASES / f"pm_two_cross_{label}.txt", "--name", "pm")
    assert found["pm"] == pytest.approx(EXPECTED["pm_two_cross"], abs=0.01)
    assert found["pm_fc_hz"] == pytest.approx(EXPECTED[f"pm_two_cross_{label}_fc_hz"], rel=1e-4)
    assert found["pm_crossings"] == 2


@pytest.mark.parametrize("arguments, message", [
    (("--tfile", "pm_no_cross.txt"),                      "never crosses 0 dB"),
    (("--tfile", "pm_inverted.txt"),                      "expected near 0"),
    (("--tv", "pm_mb_tv.txt", "--ti", "pm_mb_ti_short.txt"), "same frequencies"),
    (("--tv", "pm_mb_tv.txt"),                            "give --tfile"),
])
def test_phase_margin_refused(arguments, message):
    arguments = [CASES / item if item.endswith(".txt") else item for item in arguments]
    assert message in refused("phase_margin", *arguments, "--name", "pm")


# ==============================================================================
# Settling
# ==============================================================================

def settle(file, t1, final, band=0.005):
    return figures("settle", CASES / file, "--t0", 1e-6, "--t1", t1, "--band", band,
                   "--final", final, "--name", "ts")


@pytest.mark.parametrize("final", ["mean:15e-6:20e-6", "value:0.6"])
def test_settle_exponential(final):
    found = settle("settle_exp.txt", 20e-6, final)
    assert found["ts"] == pytest.approx(EXPECTED["settle_exp"], abs=5e-9)
    assert found["ts_settled"] == 1


def test_settle_inside_band_from_start():
    found = settle("settle_exp.txt", 20e-6, "value:0.6", band=0.5)
    assert found == {"ts": 0, "ts_settled": 1}


def test_settle_ringing_last_excursion():
    found = settle("settle_ring.txt", 10e-6, "value:0.6")
    assert found["ts"] == pytest.approx(EXPECTED["settle_ring"], abs=2e-9)


@pytest.mark.parametrize("label", ["a", "b"])
def test_settle_two_excursions(label):
    found = settle(f"settle_pulses_{label}.txt", 10e-6, "value:0.6")
    assert found["ts"] == pytest.approx(EXPECTED[f"settle_pulses_{label}"], abs=1e-10)

    file = CASES / f"settle_pulses_{label}.txt"
    whole = figures("error_at", file, "--from", 1e-6, "--to", 10e-6, "--final", "value:0.6", "--name", "e")
    late = figures("error_at", file, "--from", 5e-6, "--to", 10e-6, "--final", "value:0.6", "--name", "e")
    assert whole["e"] == pytest.approx(EXPECTED["settle_pulses_error"], abs=1e-8)
    assert late["e"] == pytest.approx(EXPECTED[f"settle_pulses_{label}_late_error"], abs=1e-8)


def test_settle_never():
    found = settle("settle_never.txt", 20e-6, "value:0.6")
    assert found["ts"] == pytest.approx(EXPECTED["settle_never"], rel=1e-9)
    assert found["ts_settled"] == 0


def test_value_at_interpolates():
    found = figures("value_at", CASES / "settle_pulses_a.txt", "--at", 2.25e-6, "--name", "v")
    assert found["v"] == pytest.approx(0.59, abs=1e-8)


@pytest.mark.parametrize("arguments, message", [
    (("settle", "--t0", 1e-6, "--t1", 25e-6, "--band", 0.005, "--final", "value:0.6"), "outside the data"),
    (("settle", "--t0", 1e-6, "--t1", 20e-6, "--band", 0.005, "--final", "mean:15e-6:30e-6"), "outside the data"),
    (("settle", "--t0", 5e-6, "--t1", 1e-6, "--band", 0.005, "--final", "value:0.6"), "empty or reversed"),
    (("settle", "--t0", 1e-6, "--t1", 20e-6, "--band", 0, "--final", "value:0.6"), "band must be positive"),
    (("settle", "--t0", 1e-6, "--t1", 20e-6, "--band", 0.005, "--final", "last"), "bad final value"),
    (("value_at", "--at", 21e-6), "outside the data"),
    (("error_at", "--from=-1e-06", "--to", 2e-6, "--final", "value:0.6"), "outside the data"),
])
def test_settle_refused(arguments, message):
    command, *rest = arguments
    assert message in refused(command, CASES / "settle_exp.txt", *rest, "--name", "ts")


def test_windows_outside_data_raise():
    t, v = measure.read_real(CASES / "settle_exp.txt")
    with pytest.raises(MeasureError, match="outside the data"):
        measure.value_at(t, v, -1e-9)
    with pytest.raises(MeasureError, match="outside the data"):
        measure.settling_time(t, v, 1e-6, 21e-6, 0.005, 0.6)
    with pytest.raises(MeasureError, match="outside the data"):
        measure.error_at(t, v, 19e-6, 21e-6, 0.6)


def test_window_mean_is_time_weighted():
    t, v = measure.read_real(CASES / "settle_pulses_a.txt")
    assert measure.window_mean(t, v, 2e-6, 3e-6) == pytest.approx(0.590, abs=1e-9)
    assert measure.window_mean(t, v, 2.25e-6, 2.75e-6) == pytest.approx(0.585, abs=1e-9)
