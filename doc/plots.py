"""Datasheet curves from the records of one `signoff run signoff/citra.toml`.

Run: python3 doc/plots.py RUN_FOLDER OUT_FOLDER, where RUN_FOLDER holds spec/BENCH/CORNER/.
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.waves import complex_column, read_table  # noqa: E402

CORNERS = ("typical", "slow_hot", "slow_cold", "fast_cold", "fast_hot")
COLOURS = {"typical": "black", "slow_hot": "tab:red", "slow_cold": "tab:blue", "fast_cold": "tab:cyan",
           "fast_hot": "tab:orange"}
WINDOW_MHZ = (1.6, 2.6)
BLOCKER_MHZ = 6.0
AC_COLUMNS = ("frequency", "real(zt)", "imag(zt)", "real(zin)", "imag(zin)")
WAKE_COLUMNS = ("time", "pd_low", "ready_low", "cm_low", "cm_high")


def figures(path):
    text = Path(path).read_text()
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def corner_files(run, bench, name):
    found = {}
    for corner in CORNERS:
        path = run / "spec" / bench / corner / name
        if path.exists():
            found[corner] = path
    if not found:
        raise FileNotFoundError(f"no {bench}/*/{name} under {run}")
    return found


def style(axis, xlabel, ylabel):
    axis.grid(True, which="both", linewidth=0.3)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)


# TRANSIMPEDANCE AND INPUT IMPEDANCE
def frequency_plots(run, out):
    records = {c: read_table(p, AC_COLUMNS) for c, p in corner_files(run, "ac", "ac.txt").items()}

    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for corner, columns in records.items():
        megahertz = columns["frequency"] / 1e6
        zt = 20 * np.log10(np.abs(complex_column(columns, "zt")))
        axis.semilogx(megahertz, zt, color=COLOURS[corner], label=corner, linewidth=1)
    axis.axvspan(*WINDOW_MHZ, color="tab:green", alpha=0.12, label="f3 window")
    axis.axvline(BLOCKER_MHZ, color="grey", linestyle="--", linewidth=0.8, label="6 MHz")
    axis.set_xlim(0.01, 100)
    axis.set_ylim(20, 70)
    style(axis, "frequency (MHz)", "differential transimpedance (dBohm)")
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(out / "datasheet_transimpedance.png", dpi=110)
    plt.close(figure)

    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner, columns in records.items():
        megahertz = columns["frequency"] / 1e6
        axis.loglog(megahertz, np.abs(complex_column(columns, "zin")), color=COLOURS[corner], label=corner,
                    linewidth=1)
    axis.axhline(40, color="grey", linestyle="--", linewidth=0.8, label="40 ohm")
    axis.axvline(BLOCKER_MHZ, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlim(0.01, 100)
    style(axis, "frequency (MHz)", "differential input impedance (ohm)")
    axis.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(out / "datasheet_input_impedance.png", dpi=110)
    plt.close(figure)


# NOISE
def noise_plot(run, out):
    spectra = {c: read_table(p, ("frequency", "inoise_spectrum")) for c, p in corner_files(run, "noise", "noise_spectrum.txt").items()}
    shares = figures(run / "spec" / "noise" / "typical" / "post.log")
    blocks = {name[len("share_"):-len("_pa")].replace("_", " "): value
              for name, value in shares.items() if name.startswith("share_")}
    if not blocks:
        raise ValueError("the noise record at typical holds no block shares")

    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.6), gridspec_kw={"width_ratios": [3, 2]})
    for corner, columns in spectra.items():
        left.loglog(columns["frequency"] / 1e6, columns["inoise_spectrum"] * 1e12, color=COLOURS[corner],
                    label=corner, linewidth=1)
    left.axhline(10, color="grey", linestyle="--", linewidth=0.8, label="10 pA/rtHz")
    style(left, "frequency (MHz)", "input-referred noise (pA/rtHz)")
    left.legend(fontsize=7)

    ordered = sorted(blocks.items(), key=lambda item: item[1])
    right.barh([name for name, _ in ordered], [value for _, value in ordered], color="tab:grey")
    right.set_xlabel("share at 1 MHz, typical (pA/rtHz)")
    right.tick_params(axis="y", labelsize=7)
    right.grid(True, axis="x", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "datasheet_noise.png", dpi=110)
    plt.close(figure)


# WAKE-UP
def wake_plot(run, out):
    columns = read_table(run / "spec" / "system" / "typical" / "system.txt", WAKE_COLUMNS)
    microseconds = columns["time"] * 1e6
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    upper.plot(microseconds, columns["pd_low"], color="grey", label="pd", linewidth=1)
    upper.plot(microseconds, columns["ready_low"], color="black", label="ready", linewidth=1)
    style(upper, "", "logic (V)")
    upper.legend(fontsize=7, loc="center right")
    for start, colour in (("low", "tab:blue"), ("high", "tab:red")):
        lower.plot(microseconds, columns[f"cm_{start}"], color=colour, label=f"output CM, next stage from {start}",
                   linewidth=1)
    lower.set_xlim(0, 5)
    style(lower, "time (us)", "output common mode (V)")
    lower.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(out / "datasheet_wakeup.png", dpi=110)
    plt.close(figure)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plots.py RUN_FOLDER OUT_FOLDER")
    run, out = Path(sys.argv[1]), Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    frequency_plots(run, out)
    noise_plot(run, out)
    wake_plot(run, out)


if __name__ == "__main__":
    main()
