# ===========================================================================
# test_measure.py  Tests of the waveform and code measurements
# ===========================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import measure  # noqa: E402

VDD = 1.8
LEVEL = 0.9


# ===========================================================================
# Synthetic waveforms
# ===========================================================================

def trapezoid(t, hertz, duty=0.5, edge=0.5e-9, delay=0.0):
    """Square wave with linear edges, rising through mid-level at delay."""
    period = 1.0 / hertz
    phase = np.mod(t - delay + edge / 2, period)
    high = duty * period
    v = np.where(phase < edge, phase / edge, 1.0)
    v = np.where((phase >= high) & (phase < high + edge), 1.0 - (phase - high) / edge, v)
    v = np.where(phase >= high + edge, 0.0, v)
    return VDD * v


def uneven_time(t_stop, step_min, step_max, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(step_min, step_max, size=int(t_stop / step_min) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_stop]


# ===========================================================================
# Crossings and frequency
# ===========================================================================

def test_square_wave_48_mhz_uneven_sampling():
    t = uneven_time(8e-6, 20e-12, 80e-12)
    v = trapezoid(t, 48.0e6, delay=1.3e-9)

    hertz, periods = measure.frequency(t, v, LEVEL, 2e-6, 7e-6)

    assert abs(hertz - 48.0e6) < 1e3
    assert periods == 239


def test_duty_cycle_separates_rise_and_fall():
    hertz = 10e6
    t = np.arange(0, 2e-6, 10e-12)
    v = trapezoid(t, hertz, duty=0.3, delay=5e-9)

    rise = measure.crossings(t, v, LEVEL, "rise")
    fall = measure.crossings(t, v, LEVEL, "fall")

    assert rise[0] == pytest.approx(5e-9, abs=1e-12)
    assert fall[0] == pytest.approx(5e-9 + 0.3 / hertz, abs=1e-12)
    assert rise.size == fall.size == 20
    assert measure.frequency(t, v, LEVEL, 0, 2e-6, "fall")[0] == pytest.approx(hertz, rel=1e-9)


def test_sine_reads_its_frequency():
    hertz = 1.234e6
    t = np.arange(0, 20 / hertz, 1 / (hertz * 400))
    v = LEVEL + 0.5 * np.sin(2 * np.pi * hertz * t + 0.3)

    measured, periods = measure.frequency(t, v, LEVEL, 0, t[-1])

    assert measured == pytest.approx(hertz, rel=1e-9)
    assert periods == 19


def test_ramp_has_one_rising_and_no_falling_crossing():
    t = np.linspace(0, 1e-9, 11)
    v = np.linspace(0, VDD, 11)

    assert measure.crossings(t, v, 0.45).tolist() == pytest.approx([0.25e-9])
    assert measure.crossings(t, v, 0.45, "fall").size == 0
    assert measure.crossings(t, VDD - v, 0.45, "fall").tolist() == pytest.approx([0.75e-9])


def test_window_limits_the_periods():
    t = np.arange(0, 1e-6, 1e-11)
    v = trapezoid(t, 20e6, delay=10e-9)

    hertz, periods = measure.frequency(t, v, LEVEL, 100e-9, 300e-9)

    assert periods == 3
    assert hertz == pytest.approx(20e6, rel=1e-9)


@pytest.mark.parametrize("t, v, message", [
    ([], [], "empty"),
    ([0, 1, 2], [0, 1], "points"),
    ([0, 2, 1, 3], [0, 1, 0, 1], "monotonic"),
    ([0, 1, 2, 3], [0, np.nan, 0, 1], "NaN"),
    ([0, 1, np.nan, 3], [0, 1, 0, 1], "NaN"),
])
def test_bad_waveforms_raise(t, v, message):
    with pytest.raises(ValueError, match=message):
        measure.frequency(t, v, 0.5, 0, 3)
    with pytest.raises(ValueError, match=message):
        measure.crossings(t, v, 0.5)


def test_too_few_crossings_raise():
    t = np.arange(0, 1e-6, 1e-11)
    v = trapezoid(t, 2e6, delay=10e-9)

    with pytest.raises(ValueError, match="at least 3"):
        measure.frequency(t, v, LEVEL, 0, 0.8e-6)
    with pytest.raises(ValueError, match="interval"):
        measure.frequency(t, v, LEVEL, 1e-6, 1e-6)
    with pytest.raises(ValueError, match="edge"):
        measure.crossings(t, v, LEVEL, "both")


# ===========================================================================
# Worst case
# ===========================================================================

@pytest.mark.parametrize("values, index, value", [
    ([47.1e6, 48.0e6, 49.6e6], 2, 49.6e6),
    ([49.6e6, 48.0e6, 47.1e6], 0, 49.6e6),
    ([48.5e6, 46.0e6], 1, 46.0e6),
    ([46.0e6, 48.5e6], 0, 46.0e6),
])
def test_worst_case_in_both_orders(values, index, value):
    assert measure.worst_case(values, reference=48.0e6) == (index, value)


def test_worst_case_default_reference_and_bad_input():
    assert measure.worst_case([0.2, -0.7, 0.5]) == (1, -0.7)
    assert measure.worst_case([-0.7, 0.2, 0.5]) == (0, -0.7)
    with pytest.raises(ValueError):
        measure.worst_case([])
    with pytest.raises(ValueError):
        measure.worst_case([1.0, np.nan])


# ===========================================================================
# wrdata files
# ===========================================================================

def write(tmp_path, text, name="wave.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_wrdata_pairs(tmp_path):
    path = write(tmp_path, " 0.0e+00  1.0e-01  0.0e+00  5.0e-01\n"
                           " 1.0e-09  2.0e-01  1.0e-09  6.0e-01\n"
                           "\n"
                           " 2.0e-09  3.0e-01  2.0e-09  7.0e-01\n")

    t, values = measure.read_wrdata(path, 2)

    assert t.tolist() == [0.0, 1e-9, 2e-9]
    assert values.shape == (2, 3)
    assert values[0].tolist() == [0.1, 0.2, 0.3]
    assert values[1].tolist() == [0.5, 0.6, 0.7]


def test_wrdata_single_scale_with_names(tmp_path):
    path = write(tmp_path, "time v(a) v(b)\n0 1 2\n1e-9 3 4\n")

    t, (a, b) = measure.read_wrdata(path, 2)

    assert t.tolist() == [0.0, 1e-9]
    assert a.tolist() == [1.0, 3.0]
    assert b.tolist() == [2.0, 4.0]


@pytest.mark.parametrize("text, message", [
    ("0 1\n1e-9 x\n", "not a number"),
    ("0 1\n1e-9\n", "fields"),
    ("0 1 2\n", "fields"),
    ("", "no data"),
    ("time v(a)\n", "no data"),
    ("0 nan\n", "NaN"),
])
def test_wrdata_garbled_raises(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        measure.read_wrdata(write(tmp_path, text), 1)


def test_wrdata_mismatched_time_columns_raise(tmp_path):
    path = write(tmp_path, "0 1 0 2\n1e-9 1 2e-9 2\n")
    with pytest.raises(ValueError, match="time columns"):
        measure.read_wrdata(path, 2)


def test_wrdata_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "absent.txt", 1)


# ===========================================================================
# Code errors
# ===========================================================================

def window(kind, count=3000, periods=3000, magnitude=0, sign=0, valid=1):
    return {"expected": {"kind": kind}, "count_logic": count, "periods_spice": periods,
            "magnitude": magnitude, "sign": sign, "valid": valid}


def good_windows():
    return [
        window("first", count=120, periods=0, valid=0),
        window("zero", magnitude=2, sign=1),
        window("zero", count=2999, periods=3000, magnitude=1, sign=0),
        window("positive", count=2900, periods=2901, magnitude=100, sign=0),
        window("full_negative", count=2000, periods=2000, magnitude=127, sign=1),
    ]


def test_good_windows_have_no_errors():
    assert measure.code_errors(good_windows()) == 0
    assert measure.code_errors([]) == 0


@pytest.mark.parametrize("position, change", [
    (1, {"count_logic": 3002}),
    (1, {"count_logic": 2998}),
    (1, {"magnitude": 3}),
    (3, {"sign": 1}),
    (4, {"sign": 0}),
    (4, {"magnitude": 126}),
    (0, {"valid": 1}),
    (2, {"valid": 0}),
])
def test_each_rule_counts_one_error(position, change):
    windows = good_windows()
    windows[position].update(change)
    assert measure.code_errors(windows) == 1


def test_errors_add_up_per_window():
    windows = good_windows()
    windows[1].update(magnitude=5, count_logic=3010)
    windows[3]["sign"] = 1
    assert measure.code_errors(windows) == 2


@pytest.mark.parametrize("change", [
    {"magnitude": "7"},
    {"count_logic": None},
    {"sign": float("nan")},
    {"expected": {"kind": "negative"}},
    {"expected": {}},
])
def test_bad_window_values_raise(change):
    windows = good_windows()
    windows[2].update(change)
    with pytest.raises(ValueError):
        measure.code_errors(windows)


def test_missing_key_raises():
    windows = good_windows()
    del windows[3]["periods_spice"]
    with pytest.raises(ValueError, match="periods_spice"):
        measure.code_errors(windows)


# ===========================================================================
# Command line
# ===========================================================================

def test_command_line_frequency(tmp_path, capsys):
    t = np.arange(0, 4.2e-6, 100e-12)
    v = trapezoid(t, 48.0e6, delay=0.7e-9)
    path = tmp_path / "ring.txt"
    np.savetxt(path, np.column_stack((t, v)))

    status = measure.main(["frequency", str(path), "--level", "0.9", "--from", "2e-6", "--to", "4e-6"])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())

    assert status == 0
    assert abs(float(lines["frequency"]) - 48.0e6) < 1e3
    assert int(lines["periods"]) == 95


def test_command_line_reports_errors(tmp_path, capsys):
    status = measure.main(["frequency", str(tmp_path / "absent.txt"), "--level", "0.9",
                           "--from", "0", "--to", "1e-6"])
    assert status == 1
    assert "measure:" in capsys.readouterr().err
