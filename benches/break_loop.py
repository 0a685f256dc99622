"""Write a copy of a cell with one net split in two, for a loop-gain probe.

The named instances move to the new net, and both halves of the net become ports at the end of
the subcircuit's port list. The copy is a bench input made at build time, never a cell.
"""
import argparse
import re
import sys


def split_net(text, cell, net, load_instances, new_name):
    lines = text.splitlines()
    start = next((k for k, l in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", l, re.I)), None)
    if start is None:
        sys.exit(f"no subcircuit {cell}")
    lines[start] = re.sub(rf"(\.subckt\s+){cell}\b", rf"\g<1>{new_name}", lines[start], flags=re.I) + f" {net} {net}_load"
    missing = set(load_instances)
    for k in range(start + 1, len(lines)):
        fields = lines[k].split()
        if not fields:
            continue
        if fields[0].lower() == ".ends":
            lines[k] = f".ends {new_name}"
            break
        if fields[0] in missing:
            if net not in fields[1:]:
                sys.exit(f"{fields[0]} does not touch {net}")
            lines[k] = re.sub(rf"(?<=\s){net}(?=\s)", f"{net}_load", lines[k])
            missing.discard(fields[0])
    if missing:
        sys.exit(f"instances not found in {cell}: {', '.join(sorted(missing))}")
    end = next(k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends"))
    return "\n".join(lines[start:end + 1]) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source")
    parser.add_argument("cell")
    parser.add_argument("net")
    parser.add_argument("instances", nargs="+")
    parser.add_argument("--name", required=True)
    arguments = parser.parse_args()
    with open(arguments.source) as handle:
        text = handle.read()
    sys.stdout.write(split_net(text, arguments.cell, arguments.net, arguments.instances, arguments.name))


if __name__ == "__main__":
    main()
