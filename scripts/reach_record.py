#!/usr/bin/env python3
# ===========================================================================
# reach_record.py  Coarse reach statistics of mismatch samples
# ===========================================================================
import argparse
import math
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from corebench import REACH_TOP_EQUIVALENT  # noqa: E402

BENCH = "reach"
FIGURES = ("f_low_mhz", "f_mid_mhz", "f_high_mhz", "untrimmed_error_pct", "coarse_estimate")
SIGMAS = 3
# Two codes inside either end of the range: coarse 2, and coarse 29 with
# every fine unit, two codes below the search's top of 31/32.
FAST_LIMIT = 2
SLOW_LIMIT = REACH_TOP_EQUIVALENT


class RecordError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Sample logs
# ---------------------------------------------------------------------------
def sample_log(run_dir, corner, sample):
    """Where signoff sim leaves the command log of one sample (seeds 1 to N)."""
    return Path(run_dir) / "spec" / BENCH / f"{corner}_sample_{sample}" / "command.log"


def read_figures(log):
    try:
        text = Path(log).read_text()
    except FileNotFoundError:
        raise RecordError(f"{log}: no such log") from None
    figures = {}
    for name in FIGURES:
        lines = re.findall(rf"(?m)^{name}\s*=(.*)$", text)
        if not lines:
            raise RecordError(f"{log}: holds no {name}")
        if len(lines) > 1:
            raise RecordError(f"{log}: {name} printed {len(lines)} times")
        try:
            value = float(lines[0])
        except ValueError:
            raise RecordError(f"{log}: garbled {name} line: {name} ={lines[0]}") from None
        if not math.isfinite(value):
            raise RecordError(f"{log}: {name} is {value}")
        figures[name] = value
    return figures


def read_samples(run_dir, corner, count):
    found = sorted(int(match[1]) for folder in (Path(run_dir) / "spec" / BENCH).glob(f"{corner}_sample_*")
                   if (match := re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", folder.name)))
    if len(found) < count:
        raise RecordError(f"{corner}: found {len(found)} sample folders in {run_dir}, not {count}")
    return [read_figures(sample_log(run_dir, corner, sample)) for sample in range(1, count + 1)]


# ---------------------------------------------------------------------------
# Statistics
# ---------------------------------------------------------------------------
def spread(values):
    if len(values) < 2:
        raise RecordError(f"a sigma needs two samples or more, not {len(values)}")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return mean, sigma, mean - SIGMAS * sigma, mean + SIGMAS * sigma


def spared(side, low, high):
    return high <= SLOW_LIMIT if side == "slow" else low >= FAST_LIMIT


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
def report(side, corner, samples):
    estimates = [sample["coarse_estimate"] for sample in samples]
    mean, sigma, low, high = spread(estimates)
    ok = spared(side, low, high)
    lines = [f"{corner} ({side} side), {len(samples)} samples",
             f"  {'sample':>6}  {'f_low':>8}  {'f_mid':>8}  {'f_high':>8}  {'error %':>8}  {'coarse':>7}"]
    for number, sample in enumerate(samples, 1):
        lines.append(f"  {number:>6}  {sample['f_low_mhz']:8.3f}  {sample['f_mid_mhz']:8.3f}  "
                     f"{sample['f_high_mhz']:8.3f}  {sample['untrimmed_error_pct']:+8.2f}  "
                     f"{sample['coarse_estimate']:7.2f}")
    lines.append(f"  mean {mean:.2f}  sigma {sigma:.2f}  mean - 3 sigma {low:.2f}  mean + 3 sigma {high:.2f}")
    if side == "slow":
        lines.append(f"  two codes spared: {'yes' if ok else 'no'} (mean + 3 sigma {high:.2f}, at most {SLOW_LIMIT:.2f})")
    else:
        lines.append(f"  two codes spared: {'yes' if ok else 'no'} (mean - 3 sigma {low:.2f}, at least {FAST_LIMIT:.2f})")
    return "\n".join(lines), ok


def main(argv=None):
    parser = argparse.ArgumentParser(description="coarse reach of the reach bench's mismatch samples")
    parser.add_argument("--samples", type=int, required=True, help="samples that each run must hold")
    parser.add_argument("--slow", nargs=2, metavar=("CORNER", "DIR"), required=True,
                        help="slow corner and the --out folder of its signoff sim run")
    parser.add_argument("--fast", nargs=2, metavar=("CORNER", "DIR"), required=True,
                        help="fast corner and the --out folder of its signoff sim run")
    args = parser.parse_args(argv)
    try:
        results = [report(side, corner, read_samples(run_dir, corner, args.samples))
                   for side, (corner, run_dir) in (("slow", args.slow), ("fast", args.fast))]
    except RecordError as error:
        print(f"reach_record: {error}", file=sys.stderr)
        return 1
    print("\n\n".join(text for text, _ in results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
