#!/usr/bin/env python3
# ===========================================================================
# measure.py  Waveform and code measurements for the benches
# ===========================================================================

import argparse
import math
import numbers
import sys
from pathlib import Path

import numpy as np

KINDS = ("zero", "positive", "full_negative", "first")
WINDOW_KEYS = ("expected", "count_logic", "periods_spice", "magnitude", "sign", "valid")
COUNT_TOLERANCE = 1
ZERO_MAGNITUDE_MAX = 2
FULL_SCALE = 127


# ===========================================================================
# Waveforms
# ===========================================================================

def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError("time and value must be one-dimensional")
    if t.size == 0 or v.size == 0:
        raise ValueError("empty waveform")
    if t.size != v.size:
        raise ValueError(f"time has {t.size} points but value has {v.size}")
    if np.isnan(t).any() or np.isnan(v).any():
        raise ValueError("waveform contains NaN")
    if (np.diff(t) < 0).any():
        raise ValueError("time is not monotonic")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Linearly interpolated times where v crosses level on the given edge."""
    t, v = _waveform(t, v)
    if edge == "rise":
        index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    elif edge == "fall":
        index = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, t_start, t_stop, edge="rise"):
    """Frequency over a whole number of periods inside [t_start, t_stop].

    Returns (frequency_hz, periods).
    """
    return edge_frequency(crossings(t, v, level, edge), t_start, t_stop, f"{edge} crossings of {level}")


def edge_frequency(edges, t_start, t_stop, name="edges"):
    """Frequency over the whole periods between the edges inside [t_start, t_stop].

    Returns (frequency_hz, periods).
    """
    if not t_stop > t_start:
        raise ValueError(f"empty interval [{t_start}, {t_stop}]")
    times = np.asarray(edges, dtype=float)
    times = times[(times >= t_start) & (times <= t_stop)]
    if times.size < 3:
        raise ValueError(
            f"only {times.size} {name} between {t_start} and {t_stop}, at least 3 are needed")
    periods = times.size - 1
    return periods / (times[-1] - times[0]), periods


def worst_case(values, reference=0.0):
    """Index and value of the entry farthest from reference (first on a tie)."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values")
    if np.isnan(values).any():
        raise ValueError("values contain NaN")
    index = int(np.argmax(np.abs(values - reference)))
    return index, float(values[index])


# ===========================================================================
# ngspice wrdata files
# ===========================================================================

def read_wrdata(path, columns):
    """Read a wrdata file holding `columns` signals.

    Both layouts are accepted: a time and value pair for every signal (the
    default), or one time column followed by the values (wr_singlescale).
    A first line of names (wr_vecnames) is skipped. Returns (t, values) with
    values shaped (columns, rows).
    """
    if columns < 1:
        raise ValueError("columns must be at least 1")
    lines = Path(path).read_text().splitlines()

    rows = []
    width = None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            if number == 1 and not rows:
                continue
            raise ValueError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if width is None:
            if len(row) not in (2 * columns, columns + 1):
                raise ValueError(
                    f"{path}:{number}: {len(row)} fields, expected {2 * columns} "
                    f"or {columns + 1} for {columns} signals")
            width = len(row)
        elif len(row) != width:
            raise ValueError(f"{path}:{number}: {len(row)} fields, expected {width}")
        rows.append(row)

    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    if np.isnan(data).any():
        raise ValueError(f"{path}: data contains NaN")

    if width == 2 * columns and columns > 1:
        if not np.array_equal(data[:, 0::2], np.repeat(data[:, :1], columns, axis=1)):
            raise ValueError(f"{path}: time columns differ between signals")
        return data[:, 0], data[:, 1::2].T
    return data[:, 0], data[:, 1:].T


# ===========================================================================
# Output codes
# ===========================================================================

def _number(window, key):
    value = window[key]
    if isinstance(value, (str, bytes)) or not isinstance(value, numbers.Real):
        raise ValueError(f"{key} must be a number, not {value!r}")
    if math.isnan(value):
        raise ValueError(f"{key} is NaN")
    return value


def code_errors(windows):
    """Number of sample windows whose logic output breaks the code rules.

    Sign convention: sign = 1 for Vdiff < 0 and sign = 0 for Vdiff > 0. The
    sign at zero input is not checked, and neither is the count of the first
    window after reset, because that count has no previous capture.
    """
    errors = 0
    for position, window in enumerate(windows):
        missing = [key for key in WINDOW_KEYS if key not in window]
        if missing:
            raise ValueError(f"window {position}: missing {', '.join(missing)}")
        expected = window["expected"]
        if not isinstance(expected, dict) or "kind" not in expected:
            raise ValueError(f"window {position}: expected needs a kind")
        kind = expected["kind"]
        if kind not in KINDS:
            raise ValueError(f"window {position}: unknown kind {kind!r}")

        count = _number(window, "count_logic")
        periods = _number(window, "periods_spice")
        magnitude = _number(window, "magnitude")
        sign = _number(window, "sign")
        valid = _number(window, "valid")

        wrong = False
        if kind != "first" and abs(count - periods) > COUNT_TOLERANCE:
            wrong = True
        if kind == "zero" and magnitude > ZERO_MAGNITUDE_MAX:
            wrong = True
        if kind == "full_negative" and (magnitude != FULL_SCALE or sign != 1):
            wrong = True
        if kind == "positive" and sign != 0:
            wrong = True
        if valid != (0 if kind == "first" else 1):
            wrong = True
        errors += wrong
    return errors


# ===========================================================================
# Command line
# ===========================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Measurements on ngspice wrdata files.")
    commands = parser.add_subparsers(dest="command", required=True)

    for name in ("frequency", "crossings"):
        command = commands.add_parser(name)
        command.add_argument("file", help="wrdata file")
        command.add_argument("--level", type=float, required=True, help="threshold in volts")
        command.add_argument("--edge", choices=("rise", "fall"), default="rise")
        command.add_argument("--columns", type=int, default=1, help="signals in the file")
        command.add_argument("--signal", type=int, default=0, help="signal to measure, from 0")
        if name == "frequency":
            command.add_argument("--from", dest="t_start", type=float, required=True)
            command.add_argument("--to", dest="t_stop", type=float, required=True)
    args = parser.parse_args(argv)

    try:
        t, values = read_wrdata(args.file, args.columns)
        if not 0 <= args.signal < args.columns:
            raise ValueError(f"signal {args.signal} is not in 0..{args.columns - 1}")
        v = values[args.signal]
        if args.command == "frequency":
            hertz, periods = frequency(t, v, args.level, args.t_start, args.t_stop, args.edge)
            print(f"frequency = {hertz:.9e}")
            print(f"periods = {periods}")
        else:
            times = crossings(t, v, args.level, args.edge)
            print(f"crossings = {times.size}")
            if times.size:
                print(f"first_crossing = {times[0]:.9e}")
                print(f"last_crossing = {times[-1]:.9e}")
    except (OSError, ValueError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
