# ===========================================================================
# test_reach_record.py  Coarse reach statistics of mismatch samples
# ===========================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import reach_record  # noqa: E402


def write_run(run_dir, corner, estimates):
    for sample, estimate in enumerate(estimates, 1):
        log = reach_record.sample_log(run_dir, corner, sample)
        log.parent.mkdir(parents=True)
        log.write_text(f"f_low_mhz = 51.2\nf_mid_mhz = 60.8\nf_high_mhz = 70.1\n"
                       f"untrimmed_error_pct = -5.0\ncoarse_estimate = {estimate}\n"
                       f"reach_with_spares = 1\ncpu_s = 95.1\n")


# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------
def test_known_values_in_both_orders(tmp_path):
    for order, estimates in (("forward", [22, 24, 26]), ("reverse", [26, 24, 22])):
        write_run(tmp_path / order, "ss_tester", estimates)
        samples = reach_record.read_samples(tmp_path / order, "ss_tester", 3)
        values = [sample["coarse_estimate"] for sample in samples]
        assert values == estimates
        assert reach_record.spread(values) == pytest.approx((24, 2, 18, 30))


def test_limits_of_each_side():
    assert reach_record.SLOW_LIMIT == pytest.approx(30.28)
    assert reach_record.spared("slow", 18, 30.28)
    assert not reach_record.spared("slow", 18, 30.3)
    assert reach_record.spared("fast", 2, 12)
    assert not reach_record.spared("fast", 1.99, 12)


def test_report_gives_the_verdict(tmp_path):
    write_run(tmp_path, "ff_tester", [8, 10, 12])
    text, ok = reach_record.report("fast", "ff_tester", reach_record.read_samples(tmp_path, "ff_tester", 3))
    assert ok
    assert "mean 10.00  sigma 2.00  mean - 3 sigma 4.00  mean + 3 sigma 16.00" in text


# ---------------------------------------------------------------------------
# Broken runs
# ---------------------------------------------------------------------------
def test_missing_log_fails(tmp_path):
    write_run(tmp_path, "ss_tester", [22, 24, 26])
    reach_record.sample_log(tmp_path, "ss_tester", 2).unlink()
    with pytest.raises(reach_record.RecordError, match="no such log"):
        reach_record.read_samples(tmp_path, "ss_tester", 3)


def test_garbled_or_absent_estimate_fails(tmp_path):
    write_run(tmp_path, "ss_tester", [22, "2x.4", 26])
    with pytest.raises(reach_record.RecordError, match="garbled coarse_estimate"):
        reach_record.read_samples(tmp_path, "ss_tester", 3)
    log = reach_record.sample_log(tmp_path, "ss_tester", 2)
    log.write_text("reach: ngspice reach: exit 1\n")
    with pytest.raises(reach_record.RecordError, match="holds no"):
        reach_record.read_samples(tmp_path, "ss_tester", 3)


def test_fewer_samples_than_asked_fail(tmp_path, capsys):
    write_run(tmp_path / "ss", "ss_tester", [22, 24, 26])
    write_run(tmp_path / "ff", "ff_tester", [8, 10, 12])
    status = reach_record.main(["--samples", "10", "--slow", "ss_tester", str(tmp_path / "ss"),
                                "--fast", "ff_tester", str(tmp_path / "ff")])
    assert status == 1
    assert "found 3 sample folders" in capsys.readouterr().err
