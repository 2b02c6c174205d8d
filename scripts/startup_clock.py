#!/usr/bin/env python3
# ===========================================================================
# startup_clock.py  Clock settling time after a supply ramp
# ===========================================================================
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

FINAL_SPAN_S = 4e-6
TOLERANCE = 0.01
# Periods averaged in each reading. Edge times carry about 0.2 ns of
# time-step error, 2% of one period, so single periods can't resolve 1%.
PERIODS_PER_READING = 10


def settling_time(time, clock, level, tolerance=TOLERANCE, final_span=FINAL_SPAN_S,
                  periods=PERIODS_PER_READING):
    """First time after which every reading of the clock frequency stays within tolerance of its final value."""
    edges = measure.crossings(time, clock, level, "rise")
    if len(edges) < 4 * periods:
        raise ValueError(f"the clock made only {len(edges)} rising edges")
    readings = [(edges[index + periods], (edges[index + periods] - edges[index]) / periods)
                for index in range(len(edges) - periods)]
    end = edges[-1]
    final = [period for stamp, period in readings if stamp >= end - final_span]
    if len(final) < periods:
        raise ValueError("too few periods in the final span")
    reference = sum(final) / len(final)
    settled = edges[0]
    for stamp, period in readings:
        if abs(period - reference) > tolerance * reference:
            settled = stamp
    if settled >= end - final_span:
        raise ValueError("the clock had not settled before the final span")
    return settled, 1.0 / reference


def duty_cycle(time, clock, level, final_span=FINAL_SPAN_S):
    """High time over period, averaged over the whole periods of the final span."""
    rises = measure.crossings(time, clock, level, "rise")
    falls = measure.crossings(time, clock, level, "fall")
    begin = rises[-1] - final_span
    rises = [edge for edge in rises if edge >= begin]
    if len(rises) < 2:
        raise ValueError("too few rising edges in the final span")
    high = 0.0
    for start, stop in zip(rises, rises[1:]):
        fall = next((edge for edge in falls if start < edge < stop), None)
        if fall is None:
            raise ValueError(f"no falling edge between {start:.4g} and {stop:.4g} s")
        high += fall - start
    return high / (rises[-1] - rises[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="clock settling time after a supply ramp")
    parser.add_argument("wave", help="wrdata file of the restored clock")
    parser.add_argument("--vdd", type=float, required=True, help="supply in V; the clock is read at half of it")
    args = parser.parse_args(argv)
    try:
        time, values = measure.read_wrdata(args.wave, 1)
        clock = values[0]
        settled, frequency = settling_time(time, clock, args.vdd / 2)
        duty = duty_cycle(time, clock, args.vdd / 2)
    except (ValueError, OSError) as error:
        print(f"startup_clock: {error}", file=sys.stderr)
        return 1
    print(f"clock_us = {settled * 1e6:.4g}")
    print(f"clock_final_mhz = {frequency / 1e6:.6g}")
    print(f"clock_duty_pct = {duty * 100:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
