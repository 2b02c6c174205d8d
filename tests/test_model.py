# ===========================================================================
# test_model.py  Real-number model on a known square law
# ===========================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
IVERILOG = "/usr/local/bin/iverilog"
VVP = "/usr/local/bin/vvp"
MODEL = ROOT / "model" / "dayspike_core_model.sv"
LAW_EDGE_TB = ROOT / "tests" / "model" / "law_edge_tb.sv"
SQUARE_LAW = ROOT / "tests" / "cases" / "model_square_law.txt"
VERILATOR_MODEL = ROOT / "build" / "model" / "verilator" / "Vdayspike_model_tb"

# The square law of the test table falls one code at 31.4 mV, and by
# 16e3 / 0.0314^2 * 0.4^2 = 2.597 MHz at 0.4 V.
EDGE_MV = 31.4
EXCURSION_MHZ = 16e3 / 0.0314 ** 2 * 0.4 ** 2 / 1e6


def figures(output):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output)}


@pytest.fixture(scope="module")
def law_edge_image(tmp_path_factory):
    image = tmp_path_factory.mktemp("model") / "law_edge.vvp"
    subprocess.run([IVERILOG, "-g2012", "-o", str(image), str(MODEL), str(LAW_EDGE_TB)], check=True)
    return image


def run_law_edge(image, params):
    return subprocess.run([VVP, "-n", str(image), f"+params={params}"], capture_output=True, text=True, timeout=60)


def test_square_law_edge_within_two_percent(law_edge_image):
    result = run_law_edge(law_edge_image, SQUARE_LAW)
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result.stdout)
    for name in ("edge_pos_mv", "edge_neg_mv"):
        assert abs(values[name] - EDGE_MV) / EDGE_MV < 0.02, values


def write_table(tmp_path, edit):
    lines = SQUARE_LAW.read_text().splitlines()
    path = tmp_path / "params.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


@pytest.mark.parametrize("case, edit", [
    ("missing key", lambda lines: [line for line in lines if not line.startswith("fine_step")]),
    ("garbled value", lambda lines: [line.replace("0.015", "one") for line in lines]),
    ("point without frequency", lambda lines: lines + ["point  0.500"]),
    ("points out of order", lambda lines: lines[:9] + [lines[10], lines[9]] + lines[11:]),
    ("no zero point", lambda lines: [line for line in lines if not line.startswith("point  +0.000")]),
    ("short of 0.45 V", lambda lines: [line for line in lines if "0.450" not in line]),
    ("unknown key", lambda lines: lines + ["gain 2"]),
    ("key given twice", lambda lines: lines + ["offset_v 0.001"]),
])
def test_bad_parameter_file_fails(law_edge_image, tmp_path, case, edit):
    result = run_law_edge(law_edge_image, write_table(tmp_path, edit))
    assert result.returncode != 0, case
    assert "model:" in result.stdout, case


def test_missing_parameter_file_fails(law_edge_image, tmp_path):
    result = run_law_edge(law_edge_image, tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "cannot open" in result.stdout


def run_verilator(mode):
    assert VERILATOR_MODEL.exists(), f"{VERILATOR_MODEL} is missing: run make model"
    result = subprocess.run([str(VERILATOR_MODEL), f"+params={SQUARE_LAW}", f"+mode={mode}"],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return figures(result.stdout)


def test_ramp_of_square_law_has_every_code():
    values = run_verilator("ramp")
    assert values["trim_failed"] == 0
    assert abs(values["trim_error_counts"]) <= 2
    assert values["missing_codes"] == 0
    assert values["monotonic_errors"] == 0
    assert abs(values["curve_zero_code_width_mv"] - EDGE_MV) < 0.5


def test_excursion_of_square_law():
    values = run_verilator("excursion")
    assert abs(values["f0_mhz"] - 64.0) < 0.032
    assert abs(values["excursion_mhz"] - EXCURSION_MHZ) / EXCURSION_MHZ < 0.01, values
