import math
import re

import numpy as np

from measure.raw import read_raw
from measure.waves import MeasureError, figure, read_table, run_dir, value_at

# Noise sources by the instance path that holds them, first match wins.
BLOCKS = [
    ("rf", "xtia.xnetwork.xrf"),
    ("clamp", "xtia.xnetwork.xmcl"),
    ("main", "xtia.xmain."),
    ("feedback_amp", "xtia.xbiquad.xamp."),
    ("biquad_network", "xtia.xbiquad.xnetwork."),
    ("differentiator", "xtia.xdiff."),
    ("bias", "xtia.xbias."),
    ("reference", "xref."),
    ("load", "xload"),
]


def device_totals(variables):
    """Output noise density of each device, leaving out its components.

    MOSFETs are listed as onoise.m.PATH with components PATH.id, PATH.1overf and so on, and
    resistors as onoise_r.PATH with PATH_thermal and PATH_1overf.
    """
    names = [n for n in variables if n.startswith("onoise") and n not in ("onoise_spectrum", "onoise_total")]
    present = set(names)

    def is_component(name):
        return any(name[:cut] in present for cut in range(len(name)) if name[cut] in "._")

    return {n: float(variables[n][0]) for n in names if not is_component(n)}


def block_of(name):
    match = re.match(r"onoise[._][a-z]+\.(.*)$", name)
    path = match.group(1) if match else ""
    for block, prefix in BLOCKS:
        if path.startswith(prefix):
            return block
    return "other"


def shares(totals, gain):
    powers = {}
    for name, density in totals.items():
        block = block_of(name)
        powers[block] = powers.get(block, 0.0) + density ** 2
    return {block: math.sqrt(power) / gain for block, power in powers.items()}


def main():
    folder = run_dir()
    spectrum = read_table(folder / "noise_spectrum.txt", ["frequency", "inoise_spectrum", "onoise_spectrum"])
    at_1mhz = value_at(spectrum["frequency"], spectrum["inoise_spectrum"], 1e6)
    variables = read_raw(folder / "noise_1mhz.raw")
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in variables:
            raise MeasureError(f"noise_1mhz.raw has no {name}")
    gain = float(variables["onoise_spectrum"][0] / variables["inoise_spectrum"][0])
    totals = device_totals(variables)
    if not totals:
        raise MeasureError("noise_1mhz.raw lists no device")
    total = math.sqrt(sum(d ** 2 for d in totals.values()))
    if abs(total / float(variables["onoise_spectrum"][0]) - 1) > 0.02:
        raise MeasureError("the devices' noise does not add up to the output noise")
    figure("in_1mhz_pa", float(variables["inoise_spectrum"][0]) * 1e12)
    figure("in_1mhz_sweep_pa", at_1mhz * 1e12)
    for block, density in sorted(shares(totals, gain).items()):
        figure(f"share_{block}_pa", density * 1e12)


if __name__ == "__main__":
    main()
