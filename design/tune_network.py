"""Tune the feedback network on the transistor ac bench at the five corners.

Each trial writes the network into a scratch copy of the project and runs the ac bench there at
every corner. The score is the worst margin over the corners of rejection at 6 MHz against
22 dB and of the 6 to 30 MHz stopband against 20 dB, less penalties for f3 off the geometric
centre of the window, typical f3 away from its target, and passband peaking. The search is
Nelder-Mead on the logarithms of the values. Stability is not judged here: run the stb bench
at every corner on the result. Run: python3 design/tune_network.py --keys CF,Cx,Rt,C1,C2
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
from measure.waves import complex_column, read_table  # noqa: E402

CORNERS = ("typical", "slow_hot", "slow_cold", "fast_cold", "fast_hot")
COPIED = ("cells", "benches", "measure", "signoff", "build/stb", "build/seq")
WINDOW = (1.6, 2.6)


def scratch_copy(root, folder):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in COPIED:
        source = root / name
        if source.exists():
            shutil.copytree(source, folder / name)
    return folder


def run_ac(folder):
    command = ["signoff", "sim", "signoff/citra.toml", "ac", "--corner", ",".join(CORNERS), "-j", str(len(CORNERS))]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"ac (\w+): (.*)$", line)
        if match and match.group(1) in CORNERS:
            figures[match.group(1)] = {k: float(v) for k, v in re.findall(r"(\w+)=([-0-9.e+]+)", match.group(2))}
    if set(figures) != set(CORNERS):
        raise RuntimeError("the ac bench did not run at every corner:\n" + result.stdout + result.stderr)
    for corner in CORNERS:
        table = read_table(folder / f"build/signoff/citra.sim.ac/spec/ac/{corner}/ac.txt",
                           ["frequency", "real(zt)", "imag(zt)", "real(zin)", "imag(zin)"])
        freq, zt = table["frequency"], np.abs(complex_column(table, "zt"))
        reference = np.interp(math.log(1e5), np.log(freq), zt)
        figures[corner]["peak_db"] = 20 * math.log10(zt[freq <= 3e6].max() / reference)
    return figures


def score(figures, f3_typical):
    worst = min(min(f["rejection_db"] - 22, f["stopband_db"] - 20) for f in figures.values())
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
    arguments = parser.parse_args()

    root = Path(__file__).resolve().parent.parent
    folder = scratch_copy(root, Path(arguments.scratch))
    keys = arguments.keys.split(",")
    start = network.read(root)

    def trial(logs):
        values = dict(start)
        values.update({k: math.exp(v) for k, v in zip(keys, logs)})
        network.write(values, folder)
        figures = run_ac(folder)
        result = score(figures, arguments.f3)
        summary = " ".join(f"{c[:6]} {f['bw_mhz']:.2f}/{f['rejection_db']:.1f}/{f['stopband_db']:.1f}" for c, f in figures.items())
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
