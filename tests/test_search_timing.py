# ===========================================================================
# test_search_timing.py  Trim step timing on a clock of known period
# ===========================================================================
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import corebench  # noqa: E402

PERIOD_S = 15.6e-9
PHASE_S = 0.3e-9
STOP_S = 4e-6
WINDOW_S = corebench.SHORT_MEASURE_S
VDD = 1.8


def clock_deck(control):
    """A 64.1 MHz clock with 0.2 ns edges and the loop nodes that the timing averages.

    The search's 0.4 ns maximum step puts one point below half supply and the
    next near the top on every rising edge, as on the ring's restored clock.
    """
    return f"""* clock of known period
bclock ring_clk 0 v = 0.9 + 0.9*tanh(20*sin(2*3.141592653589793*(time - {PHASE_S:g})/{PERIOD_S:g}))
rclock ring_clk 0 1meg

.subckt loop_nodes
vsense sum_sense 0 0.5
vref sum_ref 0 0.5
.ends
.subckt core_nodes
xcm loop_nodes
.ends
xcore core_nodes

.control
set num_threads=1
{corebench.SEARCH_SAVE}
tran {corebench.MAX_STEP} {STOP_S:g} 0 {corebench.MAX_STEP}
{control}
.endc
.end
"""


def run(folder, name, control):
    deck = folder / f"{name}.sp"
    deck.write_text(clock_deck(control))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def hazard_starts(folder):
    """Window starts whose first two time points straddle a rising edge.

    Each start is the last point below half supply before an edge, written
    with the six digits that the control script uses and still above the
    point before it.
    """
    run(folder, "points", f"wrdata {folder / 'points.txt'} v(ring_clk)")
    time, value = np.loadtxt(folder / "points.txt", unpack=True)
    starts = []
    for index in range(1, time.size - 2):
        below, above = value[index] < VDD / 2, value[index + 1] >= VDD / 2
        if below and above and 1e-6 < time[index] < STOP_S - 2 * WINDOW_S:
            begin = float(f"{time[index]:.6g}")
            if time[index - 1] < begin <= time[index]:
                starts.append(begin)
    return starts


def test_window_starting_on_an_edge_reads_the_true_period(tmp_path):
    starts = hazard_starts(tmp_path)
    assert len(starts) >= 3, "the deck no longer puts an edge in the first time step of a window"
    control = "".join(corebench.timed_frequency(f"step coarse {index} fine 0", begin, begin + WINDOW_S, VDD)
                      for index, begin in enumerate(starts[:3]))
    rows = corebench.parse_steps(run(tmp_path, "timing", control))
    assert len(rows) == 3
    for row in rows:
        # the misread of the drawn core's trim was 1.1% low
        assert row[3] * PERIOD_S == pytest.approx(1.0, abs=2e-4)
        assert abs(row[5]) < corebench.STEP_SPREAD_LIMIT_PCT


def test_window_between_edges_reads_the_true_period(tmp_path):
    begin = 2e-6 + PERIOD_S / 2
    control = corebench.timed_frequency("final coarse 16 fine 0", begin, begin + 2e-6, VDD)
    rows = corebench.parse_steps(run(tmp_path, "timing", control))
    assert rows[0][3] * PERIOD_S == pytest.approx(1.0, abs=2e-4)


def test_estimates_that_disagree_fail_the_run():
    line = "step coarse 23 fine 16 6.368e+07 0.4 {spread}\n"
    assert corebench.parse_steps(line.format(spread="0.05"))[0][5] == pytest.approx(0.05)
    for spread in ("5.9", "-0.75", "nan"):
        with pytest.raises(corebench.BenchError):
            corebench.parse_steps(line.format(spread=spread))
