from measure.loop import closed_to_loop, margin, middlebrook
from measure.waves import complex_column, figure, read_table, run_dir

BREAKS = ("main", "own", "outer", "boost")
PARTS = ("va", "vb", "ia", "ib")


def worse(*margins):
    return min(margins)


def main():
    names = [f"{b}_{p}" for b in BREAKS for p in PARTS] + ["cm_main", "cm_fb"]
    columns = ["frequency"] + [f"{kind}({n})" for n in names for kind in ("real", "imag")]
    table = read_table(run_dir() / "stb.txt", columns)
    freq = table["frequency"]
    margins = {}
    for name in BREAKS:
        va, vb, ia, ib = (complex_column(table, f"{name}_{p}") for p in PARTS)
        margins[name] = margin(freq, middlebrook(va, vb, ia, ib))
    figure("pm_main_deg", margins["main"])
    figure("pm_biquad_deg", margins["own"])
    figure("pm_outer_deg", margins["outer"])
    figure("pm_feedback_deg", worse(margins["own"], margins["outer"]))
    figure("pm_boost_deg", margins["boost"])
    figure("pm_cm_main_deg", margin(freq, closed_to_loop(complex_column(table, "cm_main"))))
    figure("pm_cm_feedback_deg", margin(freq, closed_to_loop(complex_column(table, "cm_fb"))))


if __name__ == "__main__":
    main()
