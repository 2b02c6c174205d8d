#!/usr/bin/env python3
# ===========================================================================
# corebench.py  Command benches on the analog core
# ===========================================================================
"""Trim search, frequency curve, drift and conversion benches.

Each bench writes its own ngspice decks around dayspike_core, includes the
sign-off header and netlist, and prints its figures as 'name = value'.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------------------
# Operating point
# ---------------------------------------------------------------------------
TARGET_HZ = 51.2e6
TARGET_COUNT = 3200
WINDOW_S = 62.5e-6
CODE_HZ = 1.0 / WINDOW_S
TRIM_LIMIT_HZ = 32e3

SETTLE_S = 2e-6
SHORT_MEASURE_S = 1e-6
FULL_MEASURE_S = 5e-6
MAX_STEP = "0.05n"

NOMINAL_COARSE = 16
NOMINAL_FINE = 16


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Environment
# ---------------------------------------------------------------------------
def signoff_env():
    names = ("HEADER", "NETLIST", "DIR", "VDD", "TEMP", "CORNER")
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError("not run by signoff: SIGNOFF_" + ", SIGNOFF_".join(missing) + " unset")
    env = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}
    env["vdd"] = float(env["vdd"])
    env["temp"] = float(env["temp"])
    env["dir"] = Path(env["dir"])
    return env


def header_at(env, temp):
    """The sign-off header with its temperature replaced, for a run at another temperature."""
    text = Path(env["header"]).read_text()
    if not re.search(r"(?m)^\.temp\s", text):
        raise BenchError("the sign-off header has no .temp line")
    return re.sub(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", text)


# ---------------------------------------------------------------------------
# Testbench around the core
# ---------------------------------------------------------------------------
def trim_sources():
    lines = ["* trim pins: coarse is binary, fine is a thermometer count"]
    for bit in range(5):
        lines.append(f"vcoarse{bit} coarse{bit} 0 {{vdd*(floor(ncoarse/{2**bit}) - 2*floor(ncoarse/{2**(bit+1)}))}}")
    for unit in range(32):
        lines.append(f"vfine{unit} fine{unit} 0 {{nfine > {unit} ? vdd : 0}}")
    return "\n".join(lines)


def core_instance(ring_clk="ring_clk", sign="sign"):
    coarse = " ".join(f"coarse{bit}" for bit in range(4, -1, -1))
    fine = " ".join(f"fine{unit}" for unit in range(31, -1, -1))
    return f"xcore vdd 0 vip vin sample {ring_clk} {sign}\n+ {coarse}\n+ {fine}\n+ dayspike_core"


# The logic's clock pin and sign synchronizer, as the first inverters of
# sky130_fd_sc_hd__clkbuf_2 and __dfxtp_1.
LOGIC_LOAD = """* next stages: the logic's clock and sign inputs
xclkloadp clk_load ring_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xclkloadn clk_load ring_clk 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsgnloadp sgn_load sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsgnloadn sgn_load sign 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_clk ring_clk 0 10f
cwire_sign sign 0 5f
cclk_load clk_load 0 2f
csgn_load sgn_load 0 2f
"""


def testbench(vdd, input_source, sample_source="vsample sample 0 0", logic_load=True):
    """Core with its supply, inputs through 1 kOhm and 2 pF, trim pins and loads."""
    load = ""
    if logic_load:
        load = LOGIC_LOAD
    return f"""
.include {ROOT}/circuits/dayspike_core.spice
.param vdd={vdd} ncoarse={NOMINAL_COARSE} nfine={NOMINAL_FINE} vdiff=0 vcm_offset=0

* supply
vsupply vdd 0 {{vdd}}

* inputs through the source impedance
{input_source}
rsourcep sourcep vip 1k
rsourcen sourcen vin 1k
cinputp vip 0 2p
cinputn vin 0 2p

{trim_sources()}
{sample_source}

{core_instance()}
{load}
.ic v(xcore.n1)=0.2 v(xcore.n2)=1.4 v(xcore.n3)=0.2
"""


def static_inputs():
    return ("vsourcep sourcep 0 {vdd/2 + vcm_offset + vdiff/2}\n"
            "vsourcen sourcen 0 {vdd/2 + vcm_offset - vdiff/2}")


# ---------------------------------------------------------------------------
# Trim search in ngspice's control language
# ---------------------------------------------------------------------------
def measure_block(label, settle, window, vdd):
    """Run one transient at the present codes and echo its frequency and common-mode error."""
    periods = max(int(window * TARGET_HZ * 0.97), 10)
    stop = settle + window
    return f"""  reset
  tran {MAX_STEP} {stop:.4g}
  meas tran tfirst when v(ring_clk)={vdd / 2:.4g} rise=1 td={settle:.4g}
  meas tran tlast when v(ring_clk)={vdd / 2:.4g} rise={periods + 1} td={settle:.4g}
  meas tran cmsense avg v(xcore.cm_sense) from={settle:.4g} to={stop:.4g}
  meas tran cmref avg v(xcore.xcm.vcm_ref) from={settle:.4g} to={stop:.4g}
  let freq = {periods}/(tlast-tfirst)
  let cmerror = (cmsense-cmref)*1000
  echo "{label} $&freq $&cmerror"
"""


def trim_control(settle, window, vdd):
    """Coarse bits from the MSB with fine at 0, then the fine count, then the nearer of it and the next."""
    target = f"{TARGET_HZ:.6g}"
    step = measure_block("step coarse $trial fine 0", settle, window, vdd)
    fine_step = measure_block("step coarse $coarse fine $trial", settle, window, vdd)
    return f"""
set coarse = 0
foreach bit 16 8 4 2 1
  let trial = $coarse + $bit
  set trial = "$&trial"
  alterparam ncoarse = $trial
  alterparam nfine = 0
{step}  let keep = freq <= {target}
  if keep
    set coarse = $trial
  end
end
alterparam ncoarse = $coarse
set fine = 0
foreach bit 16 8 4 2 1
  let trial = $fine + $bit
  set trial = "$&trial"
  alterparam nfine = $trial
{fine_step}  let keep = freq <= {target}
  if keep
    set fine = $trial
  end
end
foreach offset 0 1
  let trial = $fine + $offset
  set trial = "$&trial"
  alterparam nfine = $trial
{measure_block("final coarse $coarse fine $trial", settle, window, vdd)}end
"""


def parse_steps(log):
    """Rows of (kind, coarse, fine, frequency, cm error) echoed by the control script."""
    rows = []
    for match in re.finditer(r"(?m)^(step|final) coarse (\S+) fine (\S+) (\S+) (\S+)\s*$", log):
        kind, coarse, fine, freq, cm_error = match.groups()
        try:
            rows.append((kind, int(float(coarse)), int(float(fine)), float(freq), float(cm_error)))
        except ValueError as error:
            raise BenchError(f"garbled trim line: {match.group(0)!r}") from error
    return rows


def choose_trim(rows):
    """The nearer of the two final candidates; the search fails only on the trim limit."""
    finals = [row for row in rows if row[0] == "final"]
    if len(finals) != 2:
        raise BenchError(f"trim search ended with {len(finals)} final measurements, not 2")
    best = min(finals, key=lambda row: abs(row[3] - TARGET_HZ))
    return best[1], best[2], best[3]


# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------
ERROR_LINE = re.compile(r"(?mi)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                        r"no such vector|out of interval|could not find a valid modelname")


def run_ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    log.write_text(output)
    errors = [line for line in output.splitlines() if ERROR_LINE.search(line)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice {name}: exit {done.returncode}; " + "; ".join(errors[:3]))
    return output


def deck(env, title, body, control, header=None):
    header_text = header if header is not None else Path(env["header"]).read_text()
    return (f"* {title}\n{header_text}\n.include {env['netlist']}\n{body}\n"
            f".control\nset num_threads=1\noption nopage\n{control}\n.endc\n.end\n")


def run_trim(env, window, temp=None):
    header = header_at(env, temp) if temp is not None else None
    body = testbench(env["vdd"], static_inputs())
    text = deck(env, "trim search", body, trim_control(SETTLE_S, window, env["vdd"]), header)
    rows = parse_steps(run_ngspice(env["dir"], "trim_search", text))
    coarse, fine, freq = choose_trim(rows)
    return coarse, fine, freq, rows


def print_figure(name, value):
    print(f"{name} = {value:.6g}")


def print_trim(coarse, fine, freq, rows):
    for index, row in enumerate(rows):
        print_figure(f"trim_step{index}_cm_error_mv", row[4])
    print_figure("trim_coarse", coarse)
    print_figure("trim_fine", fine)
    print_figure("trim_f0_mhz", freq / 1e6)


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------
def bench_trim(env):
    coarse, fine, freq, rows = run_trim(env, FULL_MEASURE_S)
    print_trim(coarse, fine, freq, rows)
    print_figure("f0_error_khz", (freq - TARGET_HZ) / 1e3)


def bench_trim_drift(env):
    coarse, fine, freq27, rows = run_trim(env, SHORT_MEASURE_S, temp=27)
    print_trim(coarse, fine, freq27, rows)
    body = testbench(env["vdd"], static_inputs()).replace(
        f"ncoarse={NOMINAL_COARSE} nfine={NOMINAL_FINE}", f"ncoarse={coarse} nfine={fine}")
    control = measure_block("final coarse 0 fine 0", SETTLE_S, FULL_MEASURE_S, env["vdd"])
    text = deck(env, "drift at the trimmed code", body, control.replace("  reset\n", ""))
    rows = parse_steps(run_ngspice(env["dir"], "drift", text))
    if len(rows) != 1:
        raise BenchError("the drift run gave no frequency")
    freq = rows[0][3]
    print_figure("count_27c", freq27 * WINDOW_S)
    print_figure("count_at_temp", freq * WINDOW_S)
    print_figure("count_drift", (freq - freq27) * WINDOW_S)


# Points of the curve, in V, each held for one settling and one measurement
CURVE_POINTS = [0.0, 0.008, 0.016, 0.024, 0.032, 0.040, 0.048, 0.100, 0.150, 0.200, 0.250,
                0.300, 0.350, 0.390, 0.400, 0.410, 0.450, -0.008, -0.016, -0.032, -0.048,
                -0.400, -0.450]
CM_POINTS = [0.005, -0.005]
CURVE_SETTLE_S = 0.7e-6
CURVE_WINDOW_S = 1.0e-6


def staircase(points, cm_points, start):
    """PWL sources holding each point for a settling time and a measurement window."""
    hold = CURVE_SETTLE_S + CURVE_WINDOW_S
    steps = [(value, 0.0) for value in points] + [(0.0, offset) for offset in cm_points]
    plus, minus, windows = [], [], []
    for index, (vdiff, offset) in enumerate(steps):
        begin = start + index * hold
        edge = 1e-9 if index else 0.0
        for source, sign in ((plus, 1), (minus, -1)):
            level = f"{{vdd/2 + {offset:.4g} + {sign * vdiff / 2:.5g}}}"
            source.append(f"{begin + edge:.6g} {level}")
            source.append(f"{begin + hold:.6g} {level}")
        windows.append((vdiff, offset, begin + CURVE_SETTLE_S, begin + hold))
    source_text = (f"vsourcep sourcep 0 pwl({' '.join(plus)})\n"
                   f"vsourcen sourcen 0 pwl({' '.join(minus)})")
    return source_text, windows, start + len(steps) * hold


def zero_code_width(curve):
    """Vdiff where the frequency has fallen one code, interpolated in Vdiff squared."""
    f0 = curve[0.0]
    points = sorted((vdiff, f0 - freq) for vdiff, freq in curve.items() if vdiff >= 0)
    for (v_low, drop_low), (v_high, drop_high) in zip(points, points[1:]):
        if drop_low < CODE_HZ <= drop_high:
            share = (CODE_HZ - drop_low) / (drop_high - drop_low)
            return (v_low**2 + share * (v_high**2 - v_low**2)) ** 0.5
    raise BenchError("the curve never falls by one code within the measured points")


def bench_vco_curve(env):
    coarse, fine, freq, rows = run_trim(env, SHORT_MEASURE_S)
    print_trim(coarse, fine, freq, rows)
    sources, windows, stop = staircase(CURVE_POINTS, CM_POINTS, SETTLE_S)
    body = testbench(env["vdd"], sources).replace(
        f"ncoarse={NOMINAL_COARSE} nfine={NOMINAL_FINE}", f"ncoarse={coarse} nfine={fine}")
    wave = env["dir"] / "curve.txt"
    control = (f"save v(ring_clk) v(xcore.top) v(xcore.bot) v(xcore.n1)\n"
               f"tran {MAX_STEP} {stop:.6g}\n"
               f"meas tran top_v avg v(xcore.top) from={SETTLE_S:.4g} to={stop:.6g}\n"
               f"meas tran bot_v avg v(xcore.bot) from={SETTLE_S:.4g} to={stop:.6g}\n"
               f"meas tran low_v min v(xcore.n1) from={SETTLE_S:.4g} to={SETTLE_S + CURVE_WINDOW_S:.6g}\n"
               f"wrdata {wave} v(ring_clk)\n")
    output = run_ngspice(env["dir"], "curve", deck(env, "frequency curve", body, control))
    time, clock = measure.read_wrdata(wave, 2)
    curve, cm_shift = {}, {}
    for vdiff, offset, begin, end in windows:
        hz, _ = measure.frequency(time, clock, env["vdd"] / 2, begin, end)
        if offset:
            cm_shift[offset] = hz
        else:
            curve[vdiff] = hz
    for name in ("top_v", "bot_v", "low_v"):
        match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", output)
        if not match:
            raise BenchError(f"the curve run printed no {name}")
        print_figure(name, float(match.group(1)))
    for vdiff, hz in sorted(curve.items()):
        label = f"{'m' if vdiff < 0 else 'p'}{abs(vdiff) * 1000:03.0f}mv"
        print_figure(f"f_{label}_mhz", hz / 1e6)
    excursion = curve[0.0] - curve[0.400]
    slope = (curve[0.390] - curve[0.410]) / 0.020
    full_scale_width = CODE_HZ / slope
    zero_width = zero_code_width(curve)
    print_figure("excursion_mhz", excursion / 1e6)
    print_figure("excursion_neg_mhz", (curve[0.0] - curve[-0.400]) / 1e6)
    print_figure("zero_code_width_mv", zero_width * 1000)
    print_figure("full_scale_code_width_mv", full_scale_width * 1000)
    print_figure("width_ratio", zero_width / full_scale_width)
    counts_per_mv = (cm_shift[0.005] - cm_shift[-0.005]) * WINDOW_S / 10.0
    print_figure("cm_counts_per_mv", counts_per_mv)


BENCHES = {"trim": bench_trim, "trim_drift": bench_trim_drift, "vco_curve": bench_vco_curve}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    try:
        BENCHES[args.bench](signoff_env())
    except (BenchError, ValueError, OSError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
