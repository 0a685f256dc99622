import re
import subprocess
import sys

from measure.waves import MeasureError, figure, run_dir

SOURCES = ["benches/seq/citra_top_model.sv", "benches/seq/citra_seq_tb.sv", "rtl/citra_seq.sv"]
TOP = "citra_seq_tb"
FIGURES = ("failures", "unknown_outputs")
FIGURE_LINE = re.compile(r"^(\w+) = (.*)$")
SUMMARY_LINE = re.compile(r"^summary: (\d+) checks\b")


def read_log(text):
    """Figures of a bench log that reached its summary line."""
    values = {}
    for line in text.splitlines():
        summary = SUMMARY_LINE.match(line)
        if summary:
            if int(summary.group(1)) == 0:
                raise MeasureError("the bench ran no check")
            missing = [name for name in FIGURES if name not in values]
            if missing:
                raise MeasureError(f"no {', '.join(missing)} before the summary")
            return values
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in values:
            raise MeasureError(f"{name} printed twice")
        if not value.isdigit():
            raise MeasureError(f"{name} = {value} is not a count")
        values[name] = int(value)
    raise MeasureError("the simulation ended without its summary line")


def main():
    folder = run_dir()
    program = folder / f"{TOP}.vvp"

    # COMPILE
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(program), "-s", TOP, *SOURCES],
        capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not program.is_file():
        raise MeasureError(f"iverilog exited with {compiled.returncode}:\n{compiled.stderr}")

    # RUN
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    (folder / "seqsim.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasureError(f"vvp exited with {run.returncode}:\n{run.stdout[-2000:]}{run.stderr}")

    values = read_log(run.stdout)
    for line in run.stdout.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    for name in FIGURES:
        figure(name, values[name])


if __name__ == "__main__":
    main()
