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


def settling_time(time, clock, level, tolerance=TOLERANCE, final_span=FINAL_SPAN_S):
    """First time after which every clock period stays within tolerance of the final period."""
    edges = measure.crossings(time, clock, level, "rise")
    if len(edges) < 10:
        raise ValueError(f"the clock made only {len(edges)} rising edges")
    periods = [(later, later - earlier) for earlier, later in zip(edges, edges[1:])]
    end = edges[-1]
    final = [period for stamp, period in periods if stamp >= end - final_span]
    if len(final) < 5:
        raise ValueError("too few periods in the final span")
    reference = sum(final) / len(final)
    settled = edges[0]
    for stamp, period in periods:
        if abs(period - reference) > tolerance * reference:
            settled = stamp
    if settled >= end - final_span:
        raise ValueError("the clock had not settled before the final span")
    return settled, 1.0 / reference


def main(argv=None):
    parser = argparse.ArgumentParser(description="clock settling time after a supply ramp")
    parser.add_argument("wave", help="wrdata file of the restored clock")
    parser.add_argument("--vdd", type=float, required=True, help="supply in V; the clock is read at half of it")
    args = parser.parse_args(argv)
    try:
        time, clock = measure.read_wrdata(args.wave, 2)
        settled, frequency = settling_time(time, clock, args.vdd / 2)
    except (ValueError, OSError) as error:
        print(f"startup_clock: {error}", file=sys.stderr)
        return 1
    print(f"clock_us = {settled * 1e6:.4g}")
    print(f"clock_final_mhz = {frequency / 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
