"""Each bench's run time at each corner, from the run folders of a signoff run.

    python3 -m design.bench_times build/signoff/citra

A run is one ngspice thread, so its time from the first file written to the last is its CPU time
while no more runs than cores share the machine; a command bench may use more than one. Prints a
Markdown table in minutes.
"""
import sys
from pathlib import Path

CORNERS = ("typical", "slow_hot", "slow_cold", "fast_cold", "fast_hot")


def run_minutes(folder):
    """From the first file that the run wrote to the last, in minutes."""
    if not folder.is_dir():
        return None
    times = [p.stat().st_mtime for p in folder.rglob("*") if p.is_file()]
    if len(times) < 2:
        return None
    return (max(times) - min(times)) / 60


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
