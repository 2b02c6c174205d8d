# ===========================================================================
# test_modelbench.py  Table schedule, parameter file and model figures
# ===========================================================================
import re
import stat
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import modelbench  # noqa: E402
from corebench import BenchError  # noqa: E402

IVERILOG = "/usr/local/bin/iverilog"
VVP = "/usr/local/bin/vvp"
VERILATOR_MODEL = ROOT / "build" / "model" / "verilator" / "Vdayspike_model_tb"
EDGE_V = 0.0314


# ---------------------------------------------------------------------------
# Schedule of the table run
# ---------------------------------------------------------------------------
def test_table_holds_the_27_points_in_order():
    points = modelbench.TABLE_POINTS
    assert len(points) == 27
    assert points == sorted(points)
    assert points[0] == -0.450 and points[-1] == 0.450
    assert {0.0, 0.008, -0.008, 0.048, -0.048, 0.1, -0.1, 0.15, -0.15} <= set(points)
    assert 0.040 not in points and 0.064 not in points


def test_windows_follow_each_other_and_the_inputs_step_by_52mv_at_most():
    windows, inputs, codes, stop = modelbench.table_schedule()
    assert len(windows) == 27 + len(modelbench.CODE_STEPS)
    assert windows[0].begin == pytest.approx(3e-6)
    for before, after in zip(windows, windows[1:]):
        assert after.begin - before.end >= modelbench.TABLE_SETTLE_S - 1e-12
    for window in windows:
        assert window.end - window.begin == pytest.approx(0.5e-6)
    assert stop == pytest.approx(windows[-1].end)
    levels = [vdiff for _, vdiff in inputs]
    assert max(abs(b - a) for a, b in zip(levels, levels[1:])) <= 0.052 + 1e-12


def test_code_steps_sit_at_zero_input_after_the_zero_point():
    windows, inputs, codes, _ = modelbench.table_schedule()
    names = [window.name for window in windows]
    zero = names.index("p000mv")
    assert names[zero + 1:zero + 5] == ["coarse12", "coarse20", "fine0", "fine32"]
    assert [(coarse, fine) for _, coarse, fine in codes] == [(12, 16), (20, 16), (16, 0), (16, 32), (16, 16)]
    # each code change ends a window, and no input step falls inside the block
    for (time, _, _), window in zip(codes, windows[zero:zero + 5]):
        assert time == pytest.approx(window.end)
    block = (codes[0][0], codes[-1][0])
    assert not [time for time, _ in inputs if block[0] <= time < block[1]]
    for window in windows[zero + 1:zero + 5]:
        assert window.vdiff == 0.0 and window.begin - 0.5e-6 >= block[0] - 1e-12


def pwl_level(source_text, name, time):
    """Level of one PWL source at a time, with vdd at 1.8 V."""
    line = next(line for line in source_text.splitlines() if line.startswith(name))
    pairs = re.findall(r"([0-9][0-9.e+-]*) \{vdd/2 \+ ([^}]+)\}", line)
    times = [float(at) for at, _ in pairs]
    levels = [0.9 + float(offset) for _, offset in pairs]
    assert times == sorted(times)
    for (t0, v0), (t1, v1) in zip(zip(times, levels), zip(times[1:], levels[1:])):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    raise AssertionError(f"{time} is outside the source")


def test_sources_hold_each_point_through_its_window():
    windows, inputs, _, stop = modelbench.table_schedule()
    text = modelbench.table_sources(inputs, stop)
    for window in windows:
        middle = (window.begin + window.end) / 2
        for probe in (window.begin, middle, window.end):
            plus = pwl_level(text, "vsourcep", probe)
            minus = pwl_level(text, "vsourcen", probe)
            assert plus - minus == pytest.approx(window.vdiff, abs=1e-9)
            assert (plus + minus) / 2 == pytest.approx(0.9, abs=1e-9)


# ---------------------------------------------------------------------------
# Timing on n1
# ---------------------------------------------------------------------------
def ring_waves(clock_divide=1):
    """ring_clk, n1 and cm_sense of a ring at 60 MHz that steps to 62 MHz at 2 us."""
    time = np.arange(0.0, 4e-6, 0.1e-9)
    hertz = np.where(time < 2e-6, 60e6, 62e6)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(hertz[:-1] * np.diff(time))))
    n1 = 0.5 + 0.4 * np.cos(phase)
    clock = 1.8 * (np.sin((phase - 1.0) / clock_divide) > 0)
    return time, np.vstack([clock, n1, np.full_like(time, 0.45)])


def test_windows_are_timed_on_n1():
    windows = [modelbench.Window("slow", 0.0, 16, 16, 0.5e-6, 1.5e-6),
               modelbench.Window("fast", 0.0, 16, 16, 2.5e-6, 3.5e-6)]
    time, values = ring_waves()
    edges = modelbench.ring_edges(time, values, 1.8, windows)
    frequencies = modelbench.window_frequencies(edges, windows)
    assert frequencies["slow"] == pytest.approx(60e6, rel=1e-5)
    assert frequencies["fast"] == pytest.approx(62e6, rel=1e-5)


def test_ring_clk_that_loses_periods_fails():
    windows = [modelbench.Window("slow", 0.0, 16, 16, 0.5e-6, 1.5e-6)]
    time, values = ring_waves(clock_divide=2)
    with pytest.raises(BenchError):
        modelbench.ring_edges(time, values, 1.8, windows)


# ---------------------------------------------------------------------------
# Code steps
# ---------------------------------------------------------------------------
def test_code_steps_of_known_frequencies():
    frequencies = {"p000mv": 64e6, "coarse12": 64e6 * (1 - 4 * 0.015), "coarse20": 64e6 * (1 + 4 * 0.015),
                   "fine0": 64e6 * (1 - 16 * 0.0006), "fine32": 64e6 * (1 + 16 * 0.0006)}
    coarse, fine = modelbench.code_steps(frequencies)
    assert coarse == pytest.approx(0.015, rel=1e-9)
    assert fine == pytest.approx(0.0006, rel=1e-9)


def test_swapped_code_steps_come_out_negative_and_the_file_refuses_them():
    frequencies = {"p000mv": 64e6, "coarse12": 68e6, "coarse20": 60e6, "fine0": 64.6e6, "fine32": 63.4e6}
    coarse, fine = modelbench.code_steps(frequencies)
    assert coarse < 0 and fine < 0
    with pytest.raises(BenchError):
        modelbench.params_text("tt", coarse, 0.0006, 0.0, {0.0: 64e6})
    with pytest.raises(BenchError):
        modelbench.params_text("tt", 0.015, fine, 0.0, {0.0: 64e6})


# ---------------------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------------------
KNOWN_TEXT = """\
# dayspike_core model parameters, corner tt, written by scripts/modelbench.py
corner        tt
table_coarse  16
table_fine    16
coarse_step   0.01512
fine_step     0.000611
offset_v      -0.00031
target_count  4000
point  -0.450  6.0913e7
point  -0.008  6.400123e7
point   0.000  6.4e7
point   0.400  6.121e7
"""


def test_known_table_gives_the_known_text():
    table = {0.400: 61.21e6, -0.450: 60.913e6, 0.0: 64e6, -0.008: 64001234.4}
    text = modelbench.params_text("tt", 0.01512, 0.000611, -0.00031, table)
    assert text == KNOWN_TEXT


def test_file_refuses_a_missing_or_garbled_value():
    table = {0.0: 64e6}
    for bad in (float("nan"), float("inf"), None, "0.015"):
        with pytest.raises(BenchError):
            modelbench.params_text("tt", bad, 0.0006, 0.0, table)
        with pytest.raises(BenchError):
            modelbench.params_text("tt", 0.015, 0.0006, bad, table)
    with pytest.raises(BenchError):
        modelbench.params_text("tt", 0.015, 0.0006, 0.0, {})
    with pytest.raises(BenchError):
        modelbench.params_text("tt", 0.015, 0.0006, 0.0, {0.0: float("nan")})
    with pytest.raises(BenchError):
        modelbench.params_text("tt", 0.015, 0.0006, 0.0, {0.0: -64e6})


def test_number_forms():
    assert modelbench.scientific(60912345.6, 7) == "6.091235e7"
    assert modelbench.scientific(64e6, 7) == "6.4e7"
    assert modelbench.plain_float(1e-5) == "1e-5"
    assert modelbench.plain_float(0.0151234567) == "0.0151235"


# ---------------------------------------------------------------------------
# Comparator
# ---------------------------------------------------------------------------
def test_offset_is_read_in_volts():
    assert modelbench.parse_offset("junk\noffset_mv = -3.125000e-01\n") == pytest.approx(-0.0003125)
    assert modelbench.parse_offset("offset_mv = 4.2\n") == pytest.approx(0.0042)


@pytest.mark.parametrize("log", ["", "offset = 1\n", "offset_mv = nan\n", "offset_mv = 0.3mv\n",
                                 "offset_mv = 1\noffset_mv = 2\n"])
def test_missing_or_garbled_offset_fails(log):
    with pytest.raises(BenchError):
        modelbench.parse_offset(log)


def test_comparator_deck_runs_without_mismatch(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.temp 27\n")
    env = {"header": str(header), "netlist": str(tmp_path / "cells.spice")}
    text = modelbench.comparator_deck(env)
    assert text.splitlines()[0] == modelbench.COMPARATOR_DECK.read_text().splitlines()[0]
    assert ".param MC_MM_SWITCH=0" in text
    assert f".include {tmp_path / 'cells.spice'}" in text
    assert not re.search(r"(?mi)^\.param\s+mc_mm_switch\s*=\s*1", text)
    assert "print offset_mv" in text and "set num_threads=1" in text


# ---------------------------------------------------------------------------
# Model figures
# ---------------------------------------------------------------------------
RAMP_LOG = """\
- dayspike_model_tb.sv:10: Verilog $finish
trim_coarse = 21
trim_fine = 6
missing_codes = 0
monotonic_errors = 0
zero_code_width_mv = 28.4
curve_zero_code_width_mv = 28.1
"""


def test_model_figures_parse():
    figures = modelbench.parse_figures(RAMP_LOG, modelbench.MODEL_FIGURES["ramp"])
    assert figures == {"trim_coarse": 21, "trim_fine": 6, "missing_codes": 0, "monotonic_errors": 0,
                       "zero_code_width_mv": 28.4, "curve_zero_code_width_mv": 28.1}


@pytest.mark.parametrize("change", [("missing_codes = 0\n", ""), ("= 0\nmonotonic", "= x\nmonotonic"),
                                    ("28.4", "nan"), ("trim_fine = 6\n", "trim_fine = 6\ntrim_fine = 7\n")])
def test_missing_or_garbled_model_figure_fails(change):
    with pytest.raises(BenchError):
        modelbench.parse_figures(RAMP_LOG.replace(*change), modelbench.MODEL_FIGURES["ramp"])


def test_zero_code_width_may_be_reported_not_reached():
    log = RAMP_LOG.replace("zero_code_width_mv = 28.4\n", "zero_code_width_neg_mv not reached\n")
    figures = modelbench.parse_figures(log, modelbench.MODEL_FIGURES["ramp"])
    assert "zero_code_width_mv" not in figures and figures["missing_codes"] == 0
    with pytest.raises(BenchError):
        modelbench.parse_figures(RAMP_LOG.replace("zero_code_width_mv = 28.4\n", ""),
                                 modelbench.MODEL_FIGURES["ramp"])


def fake_model(folder, text):
    path = folder / "fake_model"
    path.write_text("#!/bin/sh\n" + text)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return path


def test_model_run_passes_on_its_figures(tmp_path):
    binary = fake_model(tmp_path, 'case "$2" in +mode=excursion) ;; *) exit 3 ;; esac\n'
                                  'echo "trim_coarse = 20"; echo "trim_fine = 11"; echo "f0_mhz = 64.01"\n'
                                  'echo "f400_mhz = 60.96"; echo "excursion_mhz = 3.05"\n')
    figures = modelbench.run_model(tmp_path / "params.txt", "excursion", tmp_path, binary)
    assert figures["excursion_mhz"] == pytest.approx(3.05)
    assert (tmp_path / "model_excursion.log").exists()


def test_model_run_fails_when_missing_silent_or_refused(tmp_path):
    with pytest.raises(BenchError):
        modelbench.run_model(tmp_path / "params.txt", "ramp", tmp_path, tmp_path / "no_model")
    with pytest.raises(BenchError):
        modelbench.run_model(tmp_path / "params.txt", "ramp", tmp_path, fake_model(tmp_path, "exit 0\n"))
    refused = fake_model(tmp_path, f"cat <<'EOF'\n{RAMP_LOG}EOF\nexit 1\n")
    with pytest.raises(BenchError):
        modelbench.run_model(tmp_path / "params.txt", "ramp", tmp_path, refused)


def test_excursion_error():
    assert modelbench.excursion_error_pct(3.1, 3.0) == pytest.approx(3.3333, rel=1e-4)
    assert modelbench.excursion_error_pct(2.9, 3.0) == pytest.approx(-3.3333, rel=1e-4)
    with pytest.raises(BenchError):
        modelbench.excursion_error_pct(3.0, 0.0)


# ---------------------------------------------------------------------------
# Written file read by the model
# ---------------------------------------------------------------------------
def square_law_file(tmp_path):
    """A square law that falls one code at 31.4 mV, written by the bench's own writer."""
    gain = 16e3 / EDGE_V ** 2
    table = {vdiff: 64e6 - gain * vdiff * vdiff for vdiff in modelbench.TABLE_POINTS}
    path = tmp_path / "model_params.txt"
    path.write_text(modelbench.params_text("tt", 0.015, 0.0006, 1e-5, table))
    return path


def test_written_file_gives_the_law_edge_in_icarus(tmp_path):
    image = tmp_path / "law_edge.vvp"
    subprocess.run([IVERILOG, "-g2012", "-o", str(image), str(ROOT / "model" / "dayspike_core_model.sv"),
                    str(ROOT / "tests" / "model" / "law_edge_tb.sv")], check=True)
    result = subprocess.run([VVP, "-n", str(image), f"+params={square_law_file(tmp_path)}"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    edges = dict(re.findall(r"(?m)^(edge_\w+_mv) = (\S+)$", result.stdout))
    for name in ("edge_pos_mv", "edge_neg_mv"):
        assert float(edges[name]) == pytest.approx(EDGE_V * 1000, rel=0.02)


def test_written_file_gives_the_excursion_in_verilator(tmp_path):
    assert VERILATOR_MODEL.exists(), f"{VERILATOR_MODEL} is missing: run make model"
    figures = modelbench.run_model(square_law_file(tmp_path), "excursion", tmp_path, VERILATOR_MODEL)
    assert figures["f0_mhz"] == pytest.approx(64.0, abs=0.032)
    assert figures["excursion_mhz"] == pytest.approx(16e3 / EDGE_V ** 2 * 0.4 ** 2 / 1e6, rel=0.01)
