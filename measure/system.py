import math

from measure.spectrum import tone
from measure.wake import crossing, mean_over
from measure.waves import MeasureError, figure, read_table, run_dir

TONE_HZ = 500e3
TONE_UA = 10.0
WINDOW = (6e-6, 10e-6)
STARTS = ("low", "high")


def instance(table, start, vdd):
    time = table["time"]
    half = vdd / 2
    release = crossing(time, table[f"pd_{start}"], half, rising=False)
    ready = crossing(time, table[f"ready_{start}"], half, rising=True, after=release)
    common = table[f"cm_{start}"]
    final = mean_over(time, common, *WINDOW)
    at_ready = float(mean_over(time, common, ready - 5e-9, ready + 5e-9))
    amplitude, _ = tone(time, table[f"diff_{start}"], TONE_HZ, *WINDOW)
    supply = mean_over(time, table[f"supply_{start}"], *WINDOW)
    return {
        "wake_us": (ready - release) * 1e6,
        "wake_cm_mv": abs(at_ready - final) * 1e3,
        "zt_dbohm": 20 * math.log10(amplitude / (TONE_UA * 1e-6)),
        "power_mw": supply * vdd * 1e3,
    }


def combine(results):
    """The worse start for each figure: the larger time, error and power, the gain farther from 60 dB."""
    results = list(results)
    if not results:
        raise MeasureError("no start to combine")
    return {
        "wake_us": max(r["wake_us"] for r in results),
        "wake_cm_mv": max(r["wake_cm_mv"] for r in results),
        "zt_dbohm": max((r["zt_dbohm"] for r in results), key=lambda z: abs(z - 60)),
        "power_mw": max(r["power_mw"] for r in results),
    }


def main():
    folder = run_dir()
    columns = ["time", "vdd"] + [f"{k}_{s}" for s in STARTS for k in ("pd", "ready", "cm", "diff", "supply")]
    table = read_table(folder / "system.txt", columns)
    vdd = float(table["vdd"][-1])
    if not 1.5 < vdd < 2.1:
        raise MeasureError(f"supply of {vdd:g} V")
    results = {s: instance(table, s, vdd) for s in STARTS}
    for start, figures in results.items():
        for name, value in figures.items():
            figure(f"{name}_{start}", value)
    for name, value in combine(results.values()).items():
        figure(name, value)


if __name__ == "__main__":
    main()
