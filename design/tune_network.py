"""Tune the feedback network on the transistor ac bench at the five corners.

Each trial writes the network into a scratch copy of the project and runs there, at every
corner on the schematics, the ac bench and a quicker loop deck (design/tune_loops.sp: the main,
biquad and outer loops of the stb bench, without its kick and its boost and common-mode loops).
The score is the worst margin over the corners of rejection at 6 MHz against 21.5 dB, of the 6 to
30 MHz stopband against 17 dB, and of the loops' phase margins against 46 degrees and gain
margins against 6.3 dB (a dB of each counts as 2 degrees, and a dB of stopband half a dB), less
penalties for f3 off the geometric centre of the window, typical f3 away from its target, and
passband peaking. The search is Nelder-Mead on the
logarithms of the values. Closed-loop stability is not decided here: run the stb bench at every
corner on the result.
Run: python3 design/tune_network.py --keys CF,Cx,Rt,C1,C2
"""
import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from design import network  # noqa: E402
from measure.loop import gain_margin_db, margin, middlebrook  # noqa: E402
from measure.waves import complex_column, figure, read_table, run_dir  # noqa: E402

CORNERS = ("typical", "slow_hot", "slow_cold", "fast_cold", "fast_hot")
COPIED = ("Makefile", "mk", "cells", "benches", "design", "measure", "signoff", "build/stb", "build/seq", "build/extracted",
          "build/layout")
WINDOW = (1.6, 2.6)


def scratch_copy(root, folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in COPIED:
        source = root / name
        if source.is_dir():
            shutil.copytree(source, folder / name)
        elif source.exists():
            shutil.copy2(source, folder / name)
    return folder


def start(folder, bench):
    command = ["signoff", "sim", "design/tuning.toml", bench, "--schematic", "--corner", ",".join(CORNERS),
               "-j", str(len(CORNERS)), "--out", f"build/signoff/tune.{bench}"]
    return subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def collect(process, bench):
    out, err = process.communicate()
    figures = {}
    for line in out.splitlines():
        match = re.match(rf"{bench} (\w+): (.*)$", line)
        if match and match.group(1) in CORNERS:
            figures[match.group(1)] = {k: float(v) for k, v in re.findall(r"(\w+)=([-0-9.e+]+)", match.group(2))}
    if set(figures) != set(CORNERS):
        raise RuntimeError(f"the {bench} bench did not run at every corner:\n" + out + err)
    return figures


def run_benches(folder):
    processes = {bench: start(folder, bench) for bench in ("ac", "tune_loops")}
    figures = collect(processes["ac"], "ac")
    loops = collect(processes["tune_loops"], "tune_loops")
    for corner in CORNERS:
        figures[corner].update(loops[corner])
    for corner in CORNERS:
        table = read_table(folder / f"build/signoff/tune.ac/spec/ac/{corner}/ac.txt",
                           ["frequency", "real(zt)", "imag(zt)", "real(zin)", "imag(zin)"])
        freq, zt = table["frequency"], np.abs(complex_column(table, "zt"))
        reference = np.interp(math.log(1e5), np.log(freq), zt)
        figures[corner]["peak_db"] = 20 * math.log10(zt[freq <= 3e6].max() / reference)
    return figures


BREAKS = ("main", "own", "outer")
LOOPS = tuple(f"pm_{name}_deg" for name in BREAKS)


def post():
    """Margins of the loop deck's three loops, printed as figures."""
    parts = ("va", "vb", "ia", "ib")
    names = [f"{b}_{p}" for b in BREAKS for p in parts]
    table = read_table(run_dir() / "tune_loops.txt", ["frequency"] + [f"{k}({n})" for n in names for k in ("real", "imag")])
    worst_gain = 99.0
    for name in BREAKS:
        loop = middlebrook(*(complex_column(table, f"{name}_{p}") for p in parts))
        figure(f"pm_{name}_deg", margin(table["frequency"], loop, True))
        worst_gain = min(worst_gain, gain_margin_db(loop))
    figure("gain_margin_db", worst_gain)


def worst_margin(f):
    loops = min(f[name] for name in LOOPS)
    return min(f["rejection_db"] - 21.5, (f["stopband_db"] - 17) / 2, (loops - 46) / 2, f["gain_margin_db"] - 6.3)


def score(figures, f3_typical):
    worst = min(worst_margin(f) for f in figures.values())
    centre = math.log(figures["slow_hot"]["bw_mhz"] * figures["fast_cold"]["bw_mhz"] / (WINDOW[0] * WINDOW[1]))
    typical = math.log(figures["typical"]["bw_mhz"] / f3_typical)
    peaking = sum(max(0.0, f["peak_db"] - 0.5) for f in figures.values())
    return -worst + 40 * abs(centre) + 20 * abs(typical) + 5 * peaking


def nelder_mead(function, start, step, iterations):
    points = [np.array(start, float)]
    for index in range(len(start)):
        point = np.array(start, float)
        point[index] += step
        points.append(point)
    values = [function(p) for p in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points = [points[i] for i in order]
        values = [values[i] for i in order]
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        value = function(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            expanded_value = function(expanded)
            points[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            contracted_value = function(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                points = [points[0] + 0.5 * (p - points[0]) for p in points]
                values = [function(p) for p in points]
    best = int(np.argmin(values))
    return points[best], values[best]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--keys", default="CF,Cx,Rt,C1,C2")
    parser.add_argument("--iterations", type=int, default=60)
    parser.add_argument("--step", type=float, default=0.15)
    parser.add_argument("--f3", type=float, default=2.05, help="typical f3 target in MHz")
    parser.add_argument("--scratch", default="/tmp/citra_tune")
    parser.add_argument("--write", action="store_true", help="write the best network into the cells")
    parser.add_argument("--post", action="store_true", help="print the loop deck's margins, in a run folder")
    arguments = parser.parse_args()
    if arguments.post:
        post()
        return

    root = Path(__file__).resolve().parent.parent
    folder = scratch_copy(root, Path(arguments.scratch))
    keys = arguments.keys.split(",")
    start = network.read(root)

    def trial(logs):
        values = dict(start)
        values.update({k: math.exp(v) for k, v in zip(keys, logs)})
        network.write(values, folder)
        if "Ccfb" in keys:
            subprocess.run(["make", "build/stb/citra_ota_fb_cm.spice"], cwd=folder, capture_output=True, check=True)
        figures = run_benches(folder)
        result = score(figures, arguments.f3)
        summary = " ".join(f"{c[:6]} {f['bw_mhz']:.2f}/{f['rejection_db']:.1f}/{f['stopband_db']:.1f}"
                           f"/{min(f[n] for n in LOOPS):.0f}/{f['gain_margin_db']:.1f}" for c, f in figures.items())
        print(f"{result:7.2f}  {summary}  " + " ".join(f"{k}={math.exp(v):.3g}" for k, v in zip(keys, logs)), flush=True)
        return result

    best, value = nelder_mead(trial, [math.log(start[k]) for k in keys], arguments.step, arguments.iterations)
    values = dict(start)
    values.update({k: math.exp(v) for k, v in zip(keys, best)})
    print("best", value, {k: f"{v:.4g}" for k, v in values.items()})
    if arguments.write:
        network.write(values, root)


if __name__ == "__main__":
    main()
