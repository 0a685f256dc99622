import numpy as np

from measure.response import bandwidth, largest, rejection_db, stopband_db
from measure.waves import complex_column, figure, read_table, run_dir


def main():
    table = read_table(run_dir() / "ac.txt",
                       ["frequency", "real(zt)", "imag(zt)", "real(zin)", "imag(zin)"])
    freq = table["frequency"]
    zt = np.abs(complex_column(table, "zt"))
    zin = np.abs(complex_column(table, "zin"))
    figure("bw_mhz", bandwidth(freq, zt) / 1e6)
    figure("rejection_db", rejection_db(freq, zt))
    stopband, worst_at = stopband_db(freq, zt)
    figure("stopband_db", stopband)
    figure("stopband_worst_mhz", worst_at / 1e6)
    figure("zin_ohm", largest(freq, zin, 1e3, 6e6))
    figure("zt_100k_dbohm", 20 * np.log10(np.interp(np.log(1e5), np.log(freq), zt)))


if __name__ == "__main__":
    main()
