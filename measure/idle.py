from measure.wake import mean_over
from measure.waves import MeasureError, figure, read_table, run_dir

WINDOW = (0.5e-6, 1.5e-6)


def main():
    table = read_table(run_dir() / "idle.txt", ["time", "supply"])
    if table["time"][-1] < WINDOW[1]:
        raise MeasureError("the record ends before the averaging window")
    figure("idle_ua", mean_over(table["time"], table["supply"], *WINDOW) * 1e6)


if __name__ == "__main__":
    main()
