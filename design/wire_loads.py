"""Estimated wire loads of a schematic, from the device width attached to each net.

    python3 -m design.wire_loads factor SCHEMATIC EXTRACTED CELL
        prints, for each internal net of the drawn cell, the extracted wiring capacitance and the
        attached device width, then a least-squares line through them
    python3 -m design.wire_loads loads SCHEMATIC CELL
        prints one capacitor to vss for each internal net, from that line
    python3 -m design.wire_loads wired SCHEMATIC CELL
        prints the schematic with those capacitors added, for simulating a drawn cell's schematic
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

# Line through the 17 internal nets of the drawn differentiator, X left out (it carries C_M's
# plate): routing sets most of a net's load, the devices' width little of it.
FIXED_FF = 108
PER_UM_FF = 0.054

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
    """Device width in um on each net: drain, gate and source of every MOSFET, once a device.
    Nets that reach only resistors and capacitors are listed with no width."""
    width = defaultdict(float)
    for line in lines:
        words = line.split()
        if not words[0].upper().startswith("X"):
            continue
        if "fet" not in line:
            for net in words[1:3]:
                width[net] += 0.0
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


def wire_loads(ports, lines):
    width = attached_width(lines)
    return [f"C{net}_wire {net} vss {FIXED_FF + PER_UM_FF * width[net]:.3g}f"
            for net in sorted(width) if net not in ports and net not in ("vdd", "vss")]


def main(argv):
    if len(argv) == 5 and argv[1] == "factor":
        ports, schematic = subcircuit(argv[2], argv[4])
        _, extracted = subcircuit(argv[3], argv[4])
        width = attached_width(schematic)
        wiring = extracted_wiring(extracted)
        rails = {"vdd", "vss"}
        nets = sorted(n for n in width if n not in ports and n not in rails and n in wiring and width[n] > 0)
        print(f"{'net':10} {'wiring fF':>10} {'width um':>9} {'fF/um':>6}")
        for net in nets:
            print(f"{net:10} {wiring[net]:10.1f} {width[net]:9.1f} {wiring[net] / width[net]:6.2f}")
        fitted = [n for n in nets if not n.startswith("x_")]
        slope, fixed = np.polyfit([width[n] for n in fitted], [wiring[n] for n in fitted], 1)
        print(f"line through {len(fitted)} nets, x left out: {fixed:.0f} fF + {slope:.3f} fF/um")
        return 0
    if len(argv) == 4 and argv[1] in ("loads", "wired"):
        text = Path(argv[2]).read_text()
        ports, schematic = subcircuit(argv[2], argv[3])
        loads = "\n".join(wire_loads(ports, schematic)) + "\n"
        if argv[1] == "loads":
            print(loads, end="")
            return 0
        end = re.search(r"^\.ends\b.*$", text[text.index(f".subckt {argv[3]}"):], re.M | re.I)
        cut = text.index(f".subckt {argv[3]}") + end.start()
        print(text[:cut] + "\n* WIRE LOADS\n" + loads + text[cut:], end="")
        return 0
    print(__doc__.strip(), file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
