import math

from measure.spectrum import tone
from measure.waves import figure, read_table, run_dir

TONE_HZ = 500e3
WINDOW = (4e-6, 8e-6)


def main():
    table = read_table(run_dir() / "blocker.txt", ["time", "tone", "both"])
    alone, _ = tone(table["time"], table["tone"], TONE_HZ, *WINDOW)
    beside, _ = tone(table["time"], table["both"], TONE_HZ, *WINDOW)
    figure("tone_alone_mv", alone * 1e3)
    figure("tone_shift_db", abs(20 * math.log10(beside / alone)))


if __name__ == "__main__":
    main()
