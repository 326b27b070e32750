# ==============================================================================
# test_post.py      Tests of the testbench post-processing
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

POST = Path(__file__).resolve().parent.parent / "benches" / "post.py"


def write_complex(path, f, values):
    with open(path, "w") as handle:
        for x, value in zip(f, values):
            handle.write(f" {x:.10e}  {value.real:.10e}  {value.imag:.10e} \n")


def write_loop(folder, case, loop, out_volts):
    f = np.logspace(2, 10, 161)
    # ideal voltage and current injection ratios of a loop with no loading
    write_complex(folder / f"loop_{case}_tv.txt", f, loop(f))
    write_complex(folder / f"loop_{case}_ti.txt", f, loop(f) * 1e6 + 1e6)
    (folder / f"loop_{case}_op.txt").write_text(f" 1.2000000000e+00  {out_volts:.10e} \n")


def run_post(folder, bench):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(POST), bench], capture_output=True, text=True, env=env)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def one_pole(f):
    return 1000 / (1 + 1j * f / 1e3)


def two_pole(f):
    return 1e4 / ((1 + 1j * f / 100) * (1 + 1j * f / 3e5))


# ------------------------------------------------------------------------------
# Stability
# ------------------------------------------------------------------------------
def test_stability_worst_case_in_both_orders(tmp_path):
    for first, second in ((one_pole, two_pole), (two_pole, one_pole)):
        for name in os.listdir(tmp_path):
            os.remove(tmp_path / name)
        write_loop(tmp_path, "hg_core", first, 0.35)
        write_loop(tmp_path, "hg_krum0", second, 0.35)
        write_loop(tmp_path, "lg_core", one_pole, 0.35)
        code, figures, _ = run_post(tmp_path, "stability")
        assert code == 0
        assert abs(figures["pm_lg_deg"] - 90.0) < 0.5
        assert figures["pm_hg_deg"] < 40
        assert figures["pm_hg_deg"] == min(figures["pm_hg_core_deg"], figures["pm_hg_krum0_deg"])


def test_stability_unconverged_operating_point_drops_the_range(tmp_path):
    write_loop(tmp_path, "hg_core", one_pole, 0.35)
    write_loop(tmp_path, "hg_krum10", one_pole, 1.11)
    write_loop(tmp_path, "lg_core", one_pole, 0.35)
    code, figures, errors = run_post(tmp_path, "stability")
    assert code == 0
    assert "pm_hg_deg" not in figures
    assert "did not converge" in errors
    assert abs(figures["pm_lg_deg"] - 90.0) < 0.5


def test_stability_missing_current_injection_fails(tmp_path):
    write_loop(tmp_path, "hg_core", one_pole, 0.35)
    write_loop(tmp_path, "lg_core", one_pole, 0.35)
    os.remove(tmp_path / "loop_lg_core_ti.txt")
    code, figures, _ = run_post(tmp_path, "stability")
    assert code != 0
    assert "pm_lg_deg" not in figures


# ------------------------------------------------------------------------------
# Core stability
# ------------------------------------------------------------------------------
CORE_CASES = ("hg_core0", "hg_core10", "lg_core0", "lg_core10")


def two_pole_margin():
    low, high = 1e3, 1e8
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(middle)) > 1 else (low, middle)
    return 180 + np.degrees(np.angle(two_pole(low)))


def write_core(folder, worst=None):
    for name in os.listdir(folder):
        os.remove(folder / name)
    for case in CORE_CASES:
        write_loop(folder, case, two_pole if case == worst else one_pole, 0.35)


def test_core_stability_known_answer(tmp_path):
    write_core(tmp_path)
    code, figures, _ = run_post(tmp_path, "core_stability")
    assert code == 0
    assert abs(figures["pm_deg"] - 90.0) < 0.5
    assert all(abs(figures[f"pm_{case}_deg"] - 90.0) < 0.5 for case in CORE_CASES)


def test_core_stability_worst_case_in_both_orders(tmp_path):
    for worst in (CORE_CASES[0], CORE_CASES[-1]):
        write_core(tmp_path, worst)
        code, figures, _ = run_post(tmp_path, "core_stability")
        assert code == 0
        assert abs(figures["pm_deg"] - two_pole_margin()) < 1.0
        assert figures["pm_deg"] == figures[f"pm_{worst}_deg"]
        assert figures["pm_deg"] == min(figures[f"pm_{case}_deg"] for case in CORE_CASES)


def test_core_stability_missing_case_fails(tmp_path):
    write_core(tmp_path)
    os.remove(tmp_path / "loop_lg_core10_ti.txt")
    code, figures, errors = run_post(tmp_path, "core_stability")
    assert code != 0
    assert figures == {}
    assert "file not found" in errors


def test_core_stability_garbled_file_fails(tmp_path):
    write_core(tmp_path)
    (tmp_path / "loop_hg_core10_op.txt").write_text(" 1.2000000000e+00  3.5x00000000e-01 \n")
    code, figures, _ = run_post(tmp_path, "core_stability")
    assert code != 0
    assert figures == {}


def test_core_stability_unconverged_operating_point_fails(tmp_path):
    write_core(tmp_path)
    write_loop(tmp_path, "lg_core0", one_pole, 1.11)
    code, figures, errors = run_post(tmp_path, "core_stability")
    assert code != 0
    assert figures == {}
    assert "lg_core0" in errors


# ------------------------------------------------------------------------------
# Krummenacher stability
# ------------------------------------------------------------------------------
KRUM_CASES = tuple(f"{gain}_{state}{leak}" for state in ("krum", "acq") for gain in ("hg", "lg") for leak in (0, 10))


def write_operating_point(folder, case, out, hold, settled_out, settled_hold):
    columns = "".join(f" 1.2000000000e+00  {value:.10e} " for value in (out, hold, settled_out, settled_hold))
    (folder / f"loop_{case}_op.txt").write_text(columns + "\n")


def write_krum(folder, worst=None, boost_volts=0.0):
    for name in os.listdir(folder):
        os.remove(folder / name)
    for case in KRUM_CASES:
        write_loop(folder, case, two_pole if case == worst else one_pole, 0.35)
        write_operating_point(folder, case, 0.35, 0.75, 0.35, 0.75)
        if "_acq" in case:
            (folder / f"loop_{case}_boost.txt").write_text(f" 1.2000000000e+00  {boost_volts:.10e} \n")


def test_krummenacher_stability_known_answer(tmp_path):
    write_krum(tmp_path)
    code, figures, _ = run_post(tmp_path, "krummenacher_stability")
    assert code == 0
    assert abs(figures["pm_deg"] - 90.0) < 0.5
    assert all(abs(figures[f"pm_{case}_deg"] - 90.0) < 0.5 for case in KRUM_CASES)


def test_krummenacher_stability_worst_case_in_both_orders(tmp_path):
    for worst in (KRUM_CASES[0], KRUM_CASES[-1]):
        write_krum(tmp_path, worst)
        code, figures, _ = run_post(tmp_path, "krummenacher_stability")
        assert code == 0
        assert abs(figures["pm_deg"] - two_pole_margin()) < 1.0
        assert figures["pm_deg"] == figures[f"pm_{worst}_deg"]


def test_krummenacher_stability_missing_case_fails(tmp_path):
    write_krum(tmp_path)
    os.remove(tmp_path / "loop_lg_acq10_tv.txt")
    code, figures, errors = run_post(tmp_path, "krummenacher_stability")
    assert code != 0
    assert figures == {}
    assert "file not found" in errors


def test_krummenacher_stability_garbled_file_fails(tmp_path):
    write_krum(tmp_path)
    (tmp_path / "loop_hg_acq0_boost.txt").write_text(" 1.2000000000e+00  0.0x0 \n")
    code, figures, _ = run_post(tmp_path, "krummenacher_stability")
    assert code != 0
    assert figures == {}


def test_krummenacher_stability_open_boost_fails(tmp_path):
    write_krum(tmp_path, boost_volts=0.2)
    code, figures, errors = run_post(tmp_path, "krummenacher_stability")
    assert code != 0
    assert figures == {}
    assert "boost switch is open" in errors


def test_krummenacher_stability_small_settling_gap_passes(tmp_path):
    write_krum(tmp_path)
    write_operating_point(tmp_path, "lg_acq10", 0.3515, 0.7485, 0.35, 0.75)
    code, figures, _ = run_post(tmp_path, "krummenacher_stability")
    assert code == 0
    assert abs(figures["pm_deg"] - 90.0) < 0.5


def test_krummenacher_stability_unsettled_operating_point_fails_either_way(tmp_path):
    for found, settled in ((0.3525, 0.35), (0.35, 0.3525)):
        write_krum(tmp_path)
        write_operating_point(tmp_path, "hg_krum0", found, 0.75, settled, 0.75)
        code, figures, errors = run_post(tmp_path, "krummenacher_stability")
        assert code != 0
        assert figures == {}
        assert "hg_krum0" in errors and "out at" in errors


def test_krummenacher_stability_hold_node_off_the_transient_fails(tmp_path):
    for found, settled in ((0.84, 0.75), (0.75, 0.84)):
        write_krum(tmp_path)
        write_operating_point(tmp_path, "lg_acq10", 0.35, found, 0.35, settled)
        code, figures, errors = run_post(tmp_path, "krummenacher_stability")
        assert code != 0
        assert figures == {}
        assert "lg_acq10" in errors and "hold node" in errors


def test_krummenacher_stability_missing_transient_values_fail(tmp_path):
    write_krum(tmp_path)
    (tmp_path / "loop_hg_krum10_op.txt").write_text(" 1.2000000000e+00  3.5000000000e-01 \n")
    code, figures, errors = run_post(tmp_path, "krummenacher_stability")
    assert code != 0
    assert figures == {}
    assert "no vector" in errors


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------
def write_wake(folder, t, v):
    with open(folder / "wake.txt", "w") as handle:
        for x, y in zip(t, v):
            handle.write(f" {x:.10e}  {y:.10e} \n")


def test_startup_exponential(tmp_path):
    t = np.linspace(0, 150e-6, 30001)
    v = 0.35 + 0.3 * np.exp(-t / 4e-6)
    write_wake(tmp_path, t, v)
    code, figures, _ = run_post(tmp_path, "wake")
    assert code == 0
    assert abs(figures["startup_us"] - 4 * np.log(0.3 / 0.005)) < 0.05
    assert figures["startup_settled"] == 1


def test_startup_stuck_at_a_rail_is_not_settled(tmp_path):
    t = np.linspace(0, 150e-6, 30001)
    v = np.where(t < 110e-6, 0.007, 0.35)
    write_wake(tmp_path, t, v)
    code, figures, _ = run_post(tmp_path, "wake")
    assert code == 0
    assert figures["startup_settled"] == 0
    assert figures["startup_us"] > 59


def test_startup_garbled_file_fails(tmp_path):
    (tmp_path / "wake.txt").write_text(" 0.0  0.35 \n 1e-6  0.3x5 \n")
    code, figures, _ = run_post(tmp_path, "wake")
    assert code != 0
    assert figures == {}
