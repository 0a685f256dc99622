"""The feedback network's passives as they stand in the cells: read them, and write new values.

Capacitors are cap_mim_m3_1 squares of 2 fF/um2 with a bottom-plate load of 1.5% of their value
on the node named in the cell; resistors are res_high_po, 326 ohm a square plus 406 ohm um of
ends over their width, at typical. Their width stays as drawn and their length moves.
"""
import re
from pathlib import Path

MIM_DENSITY = 2e-15
BOTTOM_SHARE = 0.015
SHEET_OHM = 326.0
END_OHM_UM = 405.6

ELEMENTS = {
    "CF": ("cells/citra_tia.spice", "mim", ["XCFp", "XCFn"], ["CFp_bottom", "CFn_bottom"]),
    "Rx": ("cells/citra_biquad.spice", "res", ["XRxp", "XRxn"], []),
    "Cx": ("cells/citra_biquad.spice", "mim", ["XCxp", "XCxn"], ["Cxp_bottom", "Cxn_bottom"]),
    "Rt": ("cells/citra_biquad.spice", "res", ["XRt1p", "XRt2p", "XRt1n", "XRt2n"], []),
    "C1": ("cells/citra_biquad.spice", "mim", ["XC1"], ["C1_bottom"]),
    "C2": ("cells/citra_biquad.spice", "mim", ["XC2p", "XC2n"], ["C2p_bottom", "C2n_bottom"]),
    "Rcx": ("cells/citra_biquad.spice", "res", ["XRcxp", "XRcxn"], []),
    "Ccfb": ("cells/citra_ota_fb.spice", "mim", ["XCc_p", "XCc_n"], ["Cbp_p", "Cbp_n"]),
    "Riso": ("cells/citra_tia.spice", "res", ["XRiso_p", "XRiso_n"], []),
}


def _line(text, name):
    match = re.search(rf"^{re.escape(name)}\s.*$", text, re.M)
    if match is None:
        raise KeyError(f"no instance {name}")
    return match


def _paths(path):
    return path if isinstance(path, tuple) else (path,)


def read(root="."):
    values = {}
    for key, (path, kind, instances, _) in ELEMENTS.items():
        text = (Path(root) / _paths(path)[0]).read_text()
        line = _line(text, instances[0]).group(0)
        if kind == "mim":
            side = float(re.search(r"\bw=([0-9.]+)", line).group(1))
            values[key] = MIM_DENSITY * side * side
        else:
            width = float(re.search(r"\bw=([0-9.]+)", line).group(1))
            length = float(re.search(r"\bl=([0-9.]+)", line).group(1))
            values[key] = (SHEET_OHM * length + END_OHM_UM) / width
    return values


def write(values, root="."):
    texts = {}
    for key, value in values.items():
        paths, kind, instances, bottoms = ELEMENTS[key]
        for path in _paths(paths):
            texts[path] = _rewrite(texts.get(path) or (Path(root) / path).read_text(), kind, instances, bottoms, value)
    for path, text in texts.items():
        (Path(root) / path).write_text(text)


def _rewrite(text, kind, instances, bottoms, value):
    for name in instances:
        line = _line(text, name).group(0)
        if kind == "mim":
            side = (value / MIM_DENSITY) ** 0.5
            new = re.sub(r"\bw=[0-9.]+ l=[0-9.]+", f"w={side:.1f} l={side:.1f}", line)
        else:
            width = float(re.search(r"\bw=([0-9.]+)", line).group(1))
            length = max((value * width - END_OHM_UM) / SHEET_OHM, 0.5)
            new = re.sub(r"\bl=[0-9.]+", f"l={length:.2f}", line)
        unit = "pF" if kind == "mim" else "ohm"
        label = f"{value * 1e12:.3g} pF" if kind == "mim" else f"{value:.0f} ohm"
        new = re.sub(rf"; [0-9.]+ {unit}\b", f"; {label}", new)
        text = text.replace(line, new)
    for name in bottoms:
        line = _line(text, name).group(0)
        fields = line.split()
        fields[3] = f"{BOTTOM_SHARE * value * 1e12:.2f}p"
        text = text.replace(line, " ".join(fields))
    return text


if __name__ == "__main__":
    for key, value in read().items():
        print(f"{key:3s} {value * 1e12:8.1f} pF" if key.startswith("C") else f"{key:3s} {value:8.0f} ohm")
