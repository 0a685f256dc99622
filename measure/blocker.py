import math

from measure.spectrum import tone
from measure.waves import MeasureError, figure, read_table, run_dir

TONE_HZ = 500e3
WINDOW = (1.5e-6, 3.5e-6)


def main():
    small = read_table(run_dir() / "blocker_ac.txt", ["frequency", "alone"])
    if abs(small["frequency"][0] - TONE_HZ) > 1:
        raise MeasureError("the ac record does not start at the tone")
    alone = float(small["alone"][0])
    table = read_table(run_dir() / "blocker.txt", ["time", "both"])
    beside, _ = tone(table["time"], table["both"], TONE_HZ, *WINDOW)
    figure("tone_alone_mv", alone * 1e3)
    figure("tone_shift_db", abs(20 * math.log10(beside / alone)))


if __name__ == "__main__":
    main()
