"""Write a copy of a cell with one net split in two, for a loop-gain probe.

The named instances move to the new net, or with --gates every MOSFET whose gate is on the net
and whose drain and source are not (the devices that the net drives, not its diode). Both halves
of the net become ports at the end of the subcircuit's port list. The copy is a bench input made
at build time, never a cell; it works on a schematic and on a flat extracted netlist alike.
"""
import argparse
import re
import sys


def _driven_gate(fields, net):
    """A MOSFET line whose gate is on net and whose drain and source are elsewhere."""
    if len(fields) < 6 or "fet" not in fields[5]:
        return False
    drain, gate, source = fields[1], fields[2], fields[3]
    return gate == net and net not in (drain, source)


def split_net(text, cell, net, load_instances, new_name, gates=False):
    lines = text.splitlines()
    start = next((k for k, l in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", l, re.I)), None)
    if start is None:
        sys.exit(f"no subcircuit {cell}")
    lines[start] = re.sub(rf"(\.subckt\s+){cell}\b", rf"\g<1>{new_name}", lines[start], flags=re.I) + f" {net} {net}_load"
    missing = set(load_instances)
    moved = 0
    for k in range(start + 1, len(lines)):
        fields = lines[k].split()
        if not fields:
            continue
        if fields[0].lower() == ".ends":
            lines[k] = f".ends {new_name}"
            break
        if gates and _driven_gate(fields, net):
            fields[2] = f"{net}_load"
            lines[k] = " ".join(fields)
            moved += 1
        elif fields[0] in missing:
            if net not in fields[1:]:
                sys.exit(f"{fields[0]} does not touch {net}")
            lines[k] = re.sub(rf"(?<=\s){net}(?=\s)", f"{net}_load", lines[k])
            missing.discard(fields[0])
            moved += 1
    if missing:
        sys.exit(f"instances not found in {cell}: {', '.join(sorted(missing))}")
    if moved == 0:
        sys.exit(f"nothing moved to {net}_load")
    end = next(k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends"))
    return "\n".join(lines[start:end + 1]) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source")
    parser.add_argument("cell")
    parser.add_argument("net")
    parser.add_argument("instances", nargs="*")
    parser.add_argument("--name", required=True)
    parser.add_argument("--gates", action="store_true", help="move the gates that the net drives")
    arguments = parser.parse_args()
    if not arguments.instances and not arguments.gates:
        parser.error("name the instances to move, or give --gates")
    with open(arguments.source) as handle:
        text = handle.read()
    sys.stdout.write(split_net(text, arguments.cell, arguments.net, arguments.instances, arguments.name, arguments.gates))


if __name__ == "__main__":
    main()
