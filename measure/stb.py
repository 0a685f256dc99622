from measure.loop import gain_margin_db, low_frequency_gain, margin, middlebrook, settles
from measure.waves import complex_column, figure, read_table, run_dir

BREAKS = ("main", "own", "outer", "boost", "cmm", "cmf")
PARTS = ("va", "vb", "ia", "ib")
KICK_AT = 100e-9
KICKED = ("kick_diff", "kick_cm", "kick_biquad", "kick_biquad_cm")


def worse(*margins):
    return min(margins)


def main():
    folder = run_dir()
    names = [f"{b}_{p}" for b in BREAKS for p in PARTS]
    columns = ["frequency"] + [f"{kind}({n})" for n in names for kind in ("real", "imag")]
    table = read_table(folder / "stb.txt", columns)
    kick = read_table(folder / "stb_kick.txt", ("time",) + KICKED)
    stable = all(settles(kick["time"], kick[name], KICK_AT) for name in KICKED)
    figure("closed_loop_settles", 1.0 if stable else 0.0)

    freq = table["frequency"]
    loops = {}
    for name in BREAKS:
        va, vb, ia, ib = (complex_column(table, f"{name}_{p}") for p in PARTS)
        loops[name] = middlebrook(va, vb, ia, ib)
    margins = {name: margin(freq, loop, stable) for name, loop in loops.items()}
    gain_margins = {name: gain_margin_db(loop) for name, loop in loops.items()}
    for name, value in gain_margins.items():
        figure(f"gain_margin_{name}_db", value)
    figure("gain_margin_db", worse(*gain_margins.values()))
    figure("cm_main_dc_gain", low_frequency_gain(loops["cmm"]))
    figure("cm_feedback_dc_gain", low_frequency_gain(loops["cmf"]))

    figure("pm_main_deg", margins["main"])
    figure("pm_biquad_deg", margins["own"])
    figure("pm_outer_deg", margins["outer"])
    figure("pm_feedback_deg", worse(margins["own"], margins["outer"]))
    figure("pm_boost_deg", margins["boost"])
    figure("pm_cm_main_deg", margins["cmm"])
    figure("pm_cm_feedback_deg", margins["cmf"])


if __name__ == "__main__":
    main()
