#!/usr/bin/env python3
# ===========================================================================
# plot_settling.py  PNG of the ring's settling after trim code steps
# ===========================================================================
import argparse
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import corebench  # noqa: E402
import measure  # noqa: E402

CORNERS = {"tt": "#000000", "ss_cold": "#1f5fbf", "ff_hot": "#d62728"}
TITLES = ["Coarse 16/0 to 8/0", "Coarse 8/0 to 24/0", "Fine 24/0 to 24/16"]

# ---------------------------------------------------------------------------
# Layout in pixels, axes in us and percent
# ---------------------------------------------------------------------------
WIDTH, HEIGHT = 1200, 460
LEFT, TOP, GAP = 84, 104, 76
PANEL_WIDTH, PANEL_HEIGHT = 316, 300
X_RANGE = (0.0, 3.0)
Y_RANGE = (-0.06, 0.06)
X_TICKS = [0.0, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0]
Y_TICKS = [-0.06, -0.04, -0.02, 0.0, 0.02, 0.04, 0.06]
BANDS = [0.01, 0.05]


def read_corner(path):
    """Time after each step in us and the running average's deviation in percent."""
    time, values = measure.read_wrdata(path, len(corebench.SETTLING_SAVE))
    edges = corebench.ring_edges(time, values)
    steps, stop = corebench.settling_times()
    curves = []
    for step, end in zip(steps, steps[1:] + [stop]):
        _, after, deviation = corebench.step_deviation(edges, step, end)
        curves.append((after * 1e6, deviation * 100))
    return curves


def clipped(points, low, high):
    """Runs of a polyline inside low <= y <= high, cut where it leaves the band."""
    runs, run = [], []
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if y0 == y1:
            t0, t1 = (0.0, 1.0) if low <= y0 <= high else (1.0, 0.0)
        else:
            ta, tb = (low - y0) / (y1 - y0), (high - y0) / (y1 - y0)
            t0, t1 = max(0.0, min(ta, tb)), min(1.0, max(ta, tb))
        if t0 > t1:
            if run:
                runs.append(run)
            run = []
            continue
        start = (x0 + t0 * (x1 - x0), y0 + t0 * (y1 - y0))
        if not run or t0 > 0:
            if run:
                runs.append(run)
            run = [start]
        run.append((x0 + t1 * (x1 - x0), y0 + t1 * (y1 - y0)))
        if t1 < 1:
            runs.append(run)
            run = []
    if run:
        runs.append(run)
    return [run for run in runs if len(run) > 1]


def panel_drawing(index, curves):
    left = LEFT + index * (PANEL_WIDTH + GAP)

    def px(x):
        return left + (x - X_RANGE[0]) / (X_RANGE[1] - X_RANGE[0]) * PANEL_WIDTH

    def py(y):
        return TOP + (Y_RANGE[1] - y) / (Y_RANGE[1] - Y_RANGE[0]) * PANEL_HEIGHT

    lines = []

    # search window after its 0.5 us wait
    begin = corebench.STEP_SETTLE_S * 1e6
    end = begin + corebench.SHORT_MEASURE_S * 1e6
    lines += ["stroke none", "fill #ececec",
              f"rectangle {px(begin):.1f},{TOP} {px(end):.1f},{TOP + PANEL_HEIGHT}"]

    # tolerance bands
    lines += ["fill none", "stroke #888888", "stroke-width 1", "stroke-dasharray 5 4"]
    for band in BANDS:
        for sign in (1, -1):
            lines.append(f"line {left},{py(sign * band):.1f} {left + PANEL_WIDTH},{py(sign * band):.1f}")
    lines += ["stroke-dasharray none", "stroke #bbbbbb",
              f"line {left},{py(0):.1f} {left + PANEL_WIDTH},{py(0):.1f}"]

    # curves
    lines.append("stroke-width 1.3")
    for corner, (after, deviation) in curves:
        lines.append(f"stroke {CORNERS[corner]}")
        points = [(px(x), py(y)) for x, y in zip(after, deviation) if x <= X_RANGE[1]]
        for run in clipped(points, TOP, TOP + PANEL_HEIGHT):
            lines.append("polyline " + " ".join(f"{x:.1f},{y:.1f}" for x, y in run))

    # frame and ticks
    lines += ["stroke #000000", "stroke-width 1",
              f"rectangle {left},{TOP} {left + PANEL_WIDTH},{TOP + PANEL_HEIGHT}"]
    for x in X_TICKS:
        lines.append(f"line {px(x):.1f},{TOP + PANEL_HEIGHT} {px(x):.1f},{TOP + PANEL_HEIGHT - 5}")
    for y in Y_TICKS:
        lines.append(f"line {left},{py(y):.1f} {left + 5},{py(y):.1f}")
    lines += ["stroke none", "fill #000000", "font-size 13", "text-anchor middle"]
    for x in X_TICKS:
        lines.append(f"text {px(x):.1f},{TOP + PANEL_HEIGHT + 17} '{x:g}'")
    lines.append(f"text {left + PANEL_WIDTH / 2:.1f},{TOP + PANEL_HEIGHT + 36} 'Time after the step (µs)'")
    lines += ["font-size 14", f"text {left + PANEL_WIDTH / 2:.1f},{TOP - 10} '{TITLES[index]}'"]
    lines += ["font-size 13", "text-anchor end"]
    for y in Y_TICKS:
        lines.append(f"text {left - 6},{py(y) + 4:.1f} '{y:+.2f}' " if y else f"text {left - 6},{py(y) + 4:.1f} '0'")
    return lines


def drawing(corners, revision):
    lines = [f"viewbox 0 0 {WIDTH} {HEIGHT}", "fill #ffffff", f"rectangle 0,0 {WIDTH},{HEIGHT}",
             "font DejaVu-Sans", "fill #000000", "text-anchor middle", "font-size 16",
             f"text {WIDTH / 2},24 'Ring frequency after trim code steps, 16-period average, percent off the "
             f"last 1 µs of each hold'",
             "font-size 13",
             f"text {WIDTH / 2},46 'make trim-settling at revision {revision}, extracted ring, restorer stage "
             f"and common-mode loop, other blocks schematic, timed on n1'"]

    # legend
    x = WIDTH / 2 - 300
    lines.append("text-anchor start")
    for corner, colour in CORNERS.items():
        lines += ["stroke-width 2", f"stroke {colour}", f"line {x},66 {x + 26},66", "stroke none",
                  "fill #000000", f"text {x + 32},71 '{corner}'"]
        x += 110
    lines += ["fill #ececec", f"rectangle {x},59 {x + 26},73", "fill #000000",
              f"text {x + 32},71 'search window'", "stroke #888888", "stroke-dasharray 5 4",
              f"line {x + 150},66 {x + 176},66", "stroke none", "stroke-dasharray none",
              f"text {x + 182},71 '0.01% and 0.05%'"]

    for index in range(len(TITLES)):
        curves = [(corner, records[index]) for corner, records in corners.items()]
        lines += panel_drawing(index, curves)
    lines += ["fill #000000", "font-size 13", "text-anchor middle",
              f"translate 18,{TOP + PANEL_HEIGHT / 2}", "rotate -90", "text 0,0 'Deviation (%)'"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Plot the settling bench's runs.")
    parser.add_argument("--revision", required=True, help="revision that the runs were made at")
    parser.add_argument("--records", default="build/records", help="folder of make trim-settling")
    parser.add_argument("--out", default="doc/trim_settling.png")
    args = parser.parse_args()

    magick = shutil.which("magick")
    if magick is None:
        print("plot_settling: ImageMagick's magick is not installed", file=sys.stderr)
        return 1
    corners = {}
    try:
        for corner in CORNERS:
            path = Path(args.records) / f"settling_{corner}" / "spec" / "settling" / corner / corebench.SETTLING_WAVE
            corners[corner] = read_corner(path)
    except (OSError, ValueError, corebench.BenchError) as error:
        print(f"plot_settling: {error}", file=sys.stderr)
        return 1

    # ImageMagick's policy refuses @file in -draw, so the drawing is read as an MVG image
    with tempfile.TemporaryDirectory() as folder:
        source = Path(folder) / "settling.mvg"
        source.write_text(drawing(corners, args.revision))
        subprocess.run([magick, f"mvg:{source}", "-strip", "-colors", "64", f"PNG8:{args.out}"], check=True)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
