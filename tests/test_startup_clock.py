# ===========================================================================
# test_startup_clock.py  Clock settling time after a supply ramp
# ===========================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import startup_clock  # noqa: E402


def clock(periods, edge=0.2e-9, step=0.05e-9):
    """A square wave of 0 to 1.8 V whose period follows the given list."""
    times, levels, now = [0.0], [0.0], 0.0
    for period in periods:
        for level in (1.8, 0.0):
            times += [now + edge / 2, now + period / 2]
            levels += [level, level]
            now += period / 2
    grid = np.arange(0.0, now, step)
    return grid, np.interp(grid, times, levels)


def test_settling_time_of_a_known_clock():
    final = 1 / 64e6
    slow = [final * 1.2] * 200
    fine = [final] * 400
    time, level = clock(slow + fine)
    settled, frequency = startup_clock.settling_time(time, level, 0.9)
    start_of_fine = sum(slow)
    assert frequency == pytest.approx(64e6, rel=1e-3)
    assert settled == pytest.approx(start_of_fine, abs=12 * final)


def test_a_late_glitch_moves_the_settling_time():
    final = 1 / 64e6
    periods = [final] * 300 + [final * 1.15] + [final] * 400
    time, level = clock(periods)
    settled, _ = startup_clock.settling_time(time, level, 0.9)
    assert settled == pytest.approx(sum(periods[:301]), abs=12 * final)


def test_a_dead_or_unsettled_clock_fails():
    time = np.linspace(0, 10e-6, 1000)
    with pytest.raises(ValueError):
        startup_clock.settling_time(time, np.zeros_like(time), 0.9)
    final = 1 / 64e6
    drifting = [final * (1 + 0.2 * k / 600) for k in range(600)]
    time, level = clock(drifting)
    with pytest.raises(ValueError):
        startup_clock.settling_time(time, level, 0.9)


def test_single_period_jitter_is_averaged_out():
    final = 1 / 64e6
    jittered = [final * (1.02 if index % 2 else 0.98) for index in range(800)]
    time, level = clock([final * 1.3] * 100 + jittered)
    settled, frequency = startup_clock.settling_time(time, level, 0.9)
    assert frequency == pytest.approx(64e6, rel=2e-3)
    assert settled == pytest.approx(100 * final * 1.3, abs=12 * final)


def test_duty_cycle_of_a_known_clock():
    final = 1 / 64e6
    times, levels, now = [0.0], [0.0], 0.0
    for _ in range(400):
        times += [now + 0.1e-9, now + 0.4 * final, now + 0.4 * final + 0.1e-9, now + final]
        levels += [1.8, 1.8, 0.0, 0.0]
        now += final
    grid = np.arange(0.0, now, 0.02e-9)
    duty = startup_clock.duty_cycle(grid, np.interp(grid, times, levels), 0.9)
    assert duty == pytest.approx(0.4, abs=0.005)
