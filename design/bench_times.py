"""Each bench's run time at each corner, from the run folders of a signoff run.

    python3 -m design.bench_times build/signoff/citra

A run is one ngspice thread, so its time from the netlist written to the last log written is its
CPU time while no more runs than cores share the machine. Prints a Markdown table in minutes.
"""
import sys
from pathlib import Path

CORNERS = ("typical", "slow_hot", "slow_cold", "fast_cold", "fast_hot")


def run_minutes(folder):
    start = folder / "cells.spice"
    logs = [p for p in (folder / "run.log", folder / "post.log") if p.is_file()]
    if not start.is_file() or not logs:
        return None
    return (max(p.stat().st_mtime for p in logs) - start.stat().st_mtime) / 60


def table(run):
    spec = Path(run) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"{spec}: no such folder")
    rows = []
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        times = {}
        for corner in CORNERS:
            minutes = run_minutes(bench / corner)
            if minutes is not None:
                times[corner] = minutes
        samples = [run_minutes(p) for p in bench.glob("*_sample_*")]
        samples = [m for m in samples if m is not None]
        if not times and not samples:
            continue
        rows.append((bench.name, times, samples))
    if not rows:
        raise SystemExit(f"{spec}: no run folders")
    lines = ["| Bench | " + " | ".join(CORNERS) + " | samples | total |",
             "|---|" + "---|" * (len(CORNERS) + 2)]
    for name, times, samples in rows:
        cells = [f"{times[c]:.2f}" if c in times else "" for c in CORNERS]
        total = sum(times.values()) + sum(samples)
        sample_cell = f"{len(samples)} x {sum(samples) / len(samples):.2f}" if samples else ""
        lines.append(f"| {name} | " + " | ".join(cells) + f" | {sample_cell} | {total:.2f} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print(__doc__.strip(), file=sys.stderr)
        sys.exit(2)
    print(table(sys.argv[1]))
