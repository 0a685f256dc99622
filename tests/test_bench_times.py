import os

import pytest

from design import bench_times


def run_folder(root, bench, corner, minutes):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("*\n")
    (folder / "run.log").write_text("done\n")
    os.utime(folder / "cells.spice", (1000, 1000))
    os.utime(folder / "run.log", (1000 + 60 * minutes, 1000 + 60 * minutes))


def test_minutes_per_corner_and_total(tmp_path):
    run_folder(tmp_path, "burst", "slow_cold", 2.0)
    run_folder(tmp_path, "burst", "typical", 1.0)
    run_folder(tmp_path, "ac", "typical", 0.5)
    lines = bench_times.table(tmp_path).splitlines()
    burst = next(line for line in lines if line.startswith("| burst "))
    cells = [cell.strip() for cell in burst.split("|")[1:-1]]
    assert cells[1] == "1.00" and cells[3] == "2.00" and cells[-1] == "3.00"
    assert cells[2] == ""


def test_a_missing_run_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        bench_times.table(tmp_path / "nothing")
