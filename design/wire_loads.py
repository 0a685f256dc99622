"""Estimated wire loads of a schematic, from the device width attached to each net.

    python3 -m design.wire_loads factor SCHEMATIC EXTRACTED CELL
        prints, for each internal net of the drawn cell, the extracted wiring capacitance, the
        attached device width and their ratio, and the ratio over all those nets
    python3 -m design.wire_loads loads SCHEMATIC CELL FF_PER_UM
        prints one capacitor to vss a net, FF_PER_UM times the attached device width
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2) or "", 1.0)


def subcircuit(path, cell):
    """Ports and element lines of one subcircuit, continuation lines joined."""
    lines, inside, ports = [], False, None
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == cell:
            inside, ports = True, words[2:]
            continue
        if inside and words[0].lower().startswith(".ends"):
            return ports, lines
        if inside:
            lines.append(line)
    raise SystemExit(f"{path}: no subcircuit {cell}")


def attached_width(lines):
    """Device width in um on each net: drain, gate and source of every MOSFET, once a device."""
    width = defaultdict(float)
    for line in lines:
        words = line.split()
        if not words[0].upper().startswith("X") or "fet" not in line:
            continue
        params = dict(w.split("=", 1) for w in words if "=" in w)
        total = number(params["w"]) * number(params.get("m", "1"))
        for net in set(words[1:4]):
            width[net] += total
    return width


def extracted_wiring(lines):
    """Capacitance in fF on each net from the extraction's C elements."""
    wiring = defaultdict(float)
    for line in lines:
        words = line.split()
        if words[0].upper().startswith("C"):
            value = number(words[3]) * 1e15
            wiring[words[1]] += value
            wiring[words[2]] += value
    return wiring


def main(argv):
    if len(argv) == 5 and argv[1] == "factor":
        ports, schematic = subcircuit(argv[2], argv[4])
        _, extracted = subcircuit(argv[3], argv[4])
        width = attached_width(schematic)
        wiring = extracted_wiring(extracted)
        rails = {"vdd", "vss"}
        nets = sorted(n for n in width if n not in ports and n not in rails and n in wiring)
        print(f"{'net':10} {'wiring fF':>10} {'width um':>9} {'fF/um':>6}")
        for net in nets:
            print(f"{net:10} {wiring[net]:10.1f} {width[net]:9.1f} {wiring[net] / width[net]:6.2f}")
        total_c = sum(wiring[n] for n in nets)
        total_w = sum(width[n] for n in nets)
        print(f"{'all':10} {total_c:10.1f} {total_w:9.1f} {total_c / total_w:6.2f}")
        return 0
    if len(argv) == 5 and argv[1] == "loads":
        ports, schematic = subcircuit(argv[2], argv[3])
        factor = float(argv[4])
        width = attached_width(schematic)
        for net in sorted(width):
            if net in ports:
                continue
            print(f"C{net}_wire {net} vss {factor * width[net]:.3g}f")
        return 0
    print(__doc__.strip(), file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
