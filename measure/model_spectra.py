"""Tone and blocker through the Verilog-A model at each corner, with the spectra of both outputs."""
import argparse
import sys
from pathlib import Path

import numpy as np

from measure.model import ROOT, run_deck, spiceinit
from measure.spectrum import tone
from measure.waves import MeasureError, read_table

TONE_HZ = 500e3
BLOCKER_HZ = 6e6
START = 2e-6
RECORD = 80e-6
STEP = 2e-9
DECK = """.include {root}/benches/common.sp
.include {root}/cells/citra_biquad.spice
.include {root}/cells/citra_tia.spice
.include {root}/model/citra_tia_model.spice

Vdd vdd 0 {{vdd}}
Vnext next 0 0.7
Xref iref bench_reference
Xtia vdd 0 inp inn outp outn iref vdd 0 0 citra_tia_model

* TONE AND BLOCKER
Itone inn inp sin(0 10u {tone:g})
Iblocker inn inp sin(0 300u {blocker:g})
Rsource inp inn 1Meg
Xloadp outp next bench_load
Xloadn outn next bench_load

.control
save v(outp) v(outn)
set wr_singlescale
set wr_vecnames
tran {step:g} {stop:g} {start:g} {step:g}
linearize
let outp = v(outp)
let outn = v(outn)
wrdata spectra.txt outp outn
.endc
.end
"""


def spectrum(time, signal):
    """One-sided peak amplitude spectrum of a coherent record, rectangular window."""
    time = np.asarray(time, dtype=float)
    steps = np.diff(time)
    if len(time) < 16 or steps.max() - steps.min() > 1e-3 * steps.mean():
        raise MeasureError("the record is not uniformly sampled")
    signal = np.asarray(signal, dtype=float)
    amplitude = 2 * np.abs(np.fft.rfft(signal - signal.mean())) / len(signal)
    return np.fft.rfftfreq(len(signal), steps.mean()), amplitude


def simulate(runs, corner, out):
    source = runs.resolve() / corner
    header, cards = source / "header.spice", source / "model_params.sp"
    for path in (header, cards):
        if not path.is_file():
            raise MeasureError(f"{path}: the model bench has not run at {corner}")
    folder = out / corner
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    body = DECK.format(root=ROOT, tone=TONE_HZ, blocker=BLOCKER_HZ, step=STEP, start=START, stop=START + RECORD)
    run_deck(folder, "spectra", "CITRA model, tone and blocker", body, [header, cards])
    table = read_table(folder / "spectra.txt", ["time", "outp", "outn"])
    inside = table["time"] < START + RECORD - STEP / 2
    return {name: table[name][inside] for name in ("time", "outp", "outn")}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, help="the model bench's run folders, one a corner")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(len(args.corners), 1, figsize=(6, 1.5 * len(args.corners) + 0.6),
                                sharex=True, dpi=100)
    axes = np.atleast_1d(axes)
    for axis, corner in zip(axes, args.corners):
        record = simulate(args.runs, corner, ROOT / "build" / "model" / "spectra")
        for name, style in (("outp", "-"), ("outn", "--")):
            freq, amplitude = spectrum(record["time"], record[name])
            axis.plot(freq / 1e6, 20 * np.log10(np.maximum(amplitude, 1e-9)), style, linewidth=0.8, label=name)
            tone_v, _ = tone(record["time"], record[name], TONE_HZ, START, START + RECORD)
            blocker_v, _ = tone(record["time"], record[name], BLOCKER_HZ, START, START + RECORD)
            print(f"{corner} {name}: tone = {tone_v * 1e3:.4g} mV, blocker = {blocker_v * 1e3:.4g} mV")
        axis.set_ylim(-160, 0)
        axis.set_ylabel("dBV")
        axis.text(0.99, 0.9, corner, transform=axis.transAxes, ha="right", va="top", fontsize=8)
        axis.grid(True, linewidth=0.3)
    axes[0].legend(loc="upper center", fontsize=7, ncol=2)
    axes[-1].set_xlim(0, 20)
    axes[-1].set_xlabel("frequency (MHz)")
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model spectra: {error}", file=sys.stderr)
        sys.exit(1)
