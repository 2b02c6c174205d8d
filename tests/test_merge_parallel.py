# ===========================================================================
# test_merge_parallel.py  Finger merging of extracted netlists
# ===========================================================================
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "merge_parallel.py"
CASE = ROOT / "tests" / "cases" / "merge_parallel_input.spice"


def merge(source, tmp_path):
    output = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), "-o", str(output)],
                            capture_output=True, text=True)
    return result, output


def test_parallel_fingers_become_one_instance(tmp_path):
    result, output = merge(CASE, tmp_path)
    assert result.returncode == 0, result.stderr
    devices = [line.split() for line in output.read_text().splitlines() if line.startswith("X")]
    fets = [d for d in devices if "fet" in d[5]]
    assert len(fets) == 2
    pair = next(d for d in fets if d[1:5] == ["a", "g", "vss", "vss"])
    params = dict(item.split("=") for item in pair[6:])
    assert params["m"] == "2" and params["mult"] == "2"
    assert params["w"] == "1" and params["l"] == "2"
    # junctions summed with the reversed finger turned round, then shared
    assert float(params["ad"]) == pytest.approx((0.29 + 0.29) / 2)
    assert float(params["as"]) == pytest.approx((1.16 + 0.0) / 2)


def test_dummy_dropped_and_the_rest_kept(tmp_path):
    result, output = merge(CASE, tmp_path)
    text = output.read_text()
    assert "vss vss vss vss" not in text
    assert "X4 a b vss sky130_fd_pr__res_high_po_0p35 l=150" in text
    assert "Cw0 a vss 1.2e-15" in text
    assert "1 dummies dropped" in text.splitlines()[0]


def test_unexpected_parameter_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(CASE.read_text().replace("w=1 l=2\nX2", "w=1 l=2 nf=2\nX2"))
    result, _ = merge(bad, tmp_path)
    assert result.returncode != 0
    assert "unexpected parameters" in result.stderr + result.stdout
