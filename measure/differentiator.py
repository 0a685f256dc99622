"""Gain-boost loop margins of the V-I differentiator's block bench, and its operating point."""
import re

from measure.loop import gain_margin_db, margin, middlebrook, settles
from measure.waves import complex_column, figure, read_table, run_dir

PARTS = ("boost_va", "boost_vb", "boost_ia", "boost_ib")
OFF_AMPS = 1e-9
KICK_AT = 100e-9
CELL = "xdut."


def listing(text):
    """One row a device of the cell under test from ngspice's 'show m', largest current first."""
    devices = {}
    for block in text.split("\n\n"):
        names = re.findall(r"m\.(\S+?)\.m\S*", block.split("\n", 2)[1] if "device" in block else "")
        for line in block.splitlines():
            fields = line.split()
            if len(fields) > 1 and fields[0] in ("id", "vgs", "vds", "vth", "vdsat", "gm"):
                for name, value in zip(names, fields[1:]):
                    if name.startswith(CELL):
                        devices.setdefault(name[len(CELL):], {})[fields[0]] = float(value)
    rows = ["device                 id (uA)   vgs (V)   vds (V)   vth (V) vdsat (V)   gm (uS)"]
    on = {n: v for n, v in devices.items() if abs(v.get("id", 0)) >= OFF_AMPS}
    for name in sorted(on, key=lambda n: -abs(on[n]["id"])):
        v = on[name]
        rows.append(f"{name:20s} {v['id'] * 1e6:9.3f} {v['vgs']:9.3f} {v['vds']:9.3f} {v['vth']:9.3f} {v['vdsat']:9.3f} {v['gm'] * 1e6:9.1f}")
    off = sorted(n for n in devices if n not in on)
    if off:
        rows.append("")
        rows.append("below 1 nA (switches open in operation): " + " ".join(off))
    return "\n".join(rows) + "\n"


def main():
    folder = run_dir()
    voltage = read_table(folder / "boost_v.txt", ["frequency"] + [f"{k}({n})" for n in PARTS[:2] for k in ("real", "imag")])
    current = read_table(folder / "boost_i.txt", ["frequency"] + [f"{k}({n})" for n in PARTS[2:] for k in ("real", "imag")])
    loop = middlebrook(*(complex_column(voltage, n) for n in PARTS[:2]), *(complex_column(current, n) for n in PARTS[2:]))
    kick = read_table(folder / "kick.txt", ["time", "kick_x", "kick_out"])
    stable = all(settles(kick["time"], kick[name], KICK_AT, late=0.3e-6) for name in ("kick_x", "kick_out"))
    figure("boost_settles", 1.0 if stable else 0.0)
    figure("pm_boost_deg", margin(voltage["frequency"], loop, stable))
    figure("gm_boost_db", gain_margin_db(loop))

    op = folder / "op.txt"
    text = op.read_text()
    table, _, nodes = text.partition("\nv(")
    op.write_text(listing(table) + "\nv(" + nodes if nodes else listing(table))


if __name__ == "__main__":
    main()
