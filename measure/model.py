"""The Verilog-A model against the transistors at one corner: block fits, then both filters' ac."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.response import rejection_db
from measure.waves import MeasureError, complex_column, figure, read_table, run_dir, value_at

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "citra_tia.osdi"
NO_POLE = 1e12
FIT_AT = 1e6
SECOND_POLE_AT = 20e6
X_AT = 6e6
CM_AT = 100e3
# Each amplifier clips in a loop of its own DC load, RF for the main amplifier and the T network
# for the feedback amplifier, and is measured open in the filter's passives.
AMPLIFIERS = {
    "main": {"cell": "citra_ota_main", "line": "ib_main", "rin": 125, "rfb": 500,
             "load": """.include @ROOT@/cells/citra_tia.spice
.include @ROOT@/cells/citra_biquad.spice
.include @ROOT@/benches/common.sp
Xfnet vdd 0 vcm vcm fop fon 0 citra_tia_network
Xfbq 0 fon fop vcm vcm vcm vcm citra_biquad_network
Xflp fop next bench_load
Xfln fon next bench_load"""},
    "feedback": {"cell": "citra_ota_fb", "line": "ib_fb", "rin": 171, "rfb": 684,
                 "load": """.include @ROOT@/cells/citra_tia.spice
.include @ROOT@/cells/citra_biquad.spice
Xfbq 0 vcm vcm vcm vcm fon fop citra_biquad_network
Xfiso 0 fon fop fdip fdin citra_isolation
Xfdiff vdd 0 fdip fdin vcm vcm ibfd vdd 0 citra_vi_diff
Ibfd ibfd 0 @IBDIFF@
Cfwp fop 0 100f
Cfwn fon 0 100f"""},
}


# FITS

def at(freq, values, target):
    """Complex or real values at target, interpolated on log frequency."""
    values = np.asarray(values)
    if np.iscomplexobj(values):
        return complex(value_at(freq, values.real, target), value_at(freq, values.imag, target))
    return value_at(freq, values, target)


def lag_at(freq, values, target):
    """Phase lag in radians at target, unwrapped from the start of the sweep."""
    phase = np.unwrap(np.angle(np.asarray(values)))
    return -at(freq, phase, target)


def amplifier_fit(freq, gain):
    """DC gain, GBW and second pole of an open-circuit differential gain (outp follows inp)."""
    gain = np.asarray(gain)
    first = complex(gain[0])
    if first.real <= 0 or abs(first.imag) > 0.1 * abs(first):
        raise MeasureError(f"the amplifier's low-frequency gain {first:.4g} is not real and positive")
    dc_gain = abs(first)
    gbw = abs(at(freq, gain, FIT_AT)) * FIT_AT
    if gbw <= 0 or dc_gain * FIT_AT <= gbw:
        raise MeasureError(f"GBW {gbw:.4g} Hz is not above the dominant pole")
    excess = lag_at(freq, gain, SECOND_POLE_AT) - math.atan(SECOND_POLE_AT * dc_gain / gbw)
    pole2 = SECOND_POLE_AT / math.tan(excess) if excess > 1e-3 else NO_POLE
    return dc_gain, gbw, min(pole2, NO_POLE)


def swing_limits(drive, output, points=401):
    """Lowest and highest output of a clipping sweep, where the slope falls to half its peak.

    The slope is taken on a uniform grid and with the sign of the whole sweep, because one
    output overshoots where the other reaches its rail and the common-mode loop catches it.
    In a loop the slope holds until the open-loop gain is nearly gone, so these ends are the
    asymptotes of the model's soft limits, not their half-slope points.
    """
    drive = np.asarray(drive, dtype=float)
    output = np.asarray(output, dtype=float)
    if len(drive) < 5 or len(drive) != len(output) or np.any(np.diff(drive) <= 0):
        raise MeasureError("the clipping sweep is too short or does not rise")
    grid = np.linspace(drive[0], drive[-1], points)
    level = np.interp(grid, drive, output)
    slope = np.gradient(level, grid) * np.sign(level[-1] - level[0])
    peak = int(np.argmax(slope))
    half = slope[peak] / 2
    ends = []
    for step in (-1, 1):
        k = peak
        while 0 <= k + step < points and slope[k] >= half:
            k += step
        if slope[k] >= half:
            raise MeasureError("the output does not clip within the sweep")
        share = (slope[k - step] - half) / (slope[k - step] - slope[k])
        ends.append(level[k - step] + share * (level[k] - level[k - step]))
    return min(ends), max(ends)


def mirror_fit(freq, ratio):
    """Mirror ratio at FIT_AT and the single pole that gives its lag at X_AT."""
    value = at(freq, ratio, FIT_AT)
    if value.real <= 0:
        raise MeasureError(f"the mirror's output current {value:.4g} of its input has the wrong sign")
    lag = lag_at(freq, ratio, X_AT)
    pole = X_AT / math.tan(lag) if lag > 1e-3 else NO_POLE
    return abs(value), min(pole, NO_POLE)


def x_fit(freq, impedance):
    """Resistance and inductance of the X node at X_AT."""
    value = at(freq, impedance, X_AT)
    if value.real <= 0:
        raise MeasureError(f"the X node's impedance {value:.4g} ohm has no positive real part")
    return value.real, value.imag / (2 * math.pi * X_AT)


def capacitance(freq, current, voltage):
    value = at(freq, np.asarray(current) / np.asarray(voltage), CM_AT)
    if value.imag <= 0:
        raise MeasureError("the input is not capacitive")
    return value.imag / (2 * math.pi * CM_AT)


def rejection_error(model, transistors):
    """Absolute difference of the 6 MHz rejections of two (freq, abs(zt)) responses."""
    return abs(rejection_db(*model) - rejection_db(*transistors))


def read_echoes(path, names):
    """Values echoed as 'name = number' into an ngspice log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{path}: {line.strip()!r} is not a number") from None
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return values


# DECKS

def spiceinit(folder):
    """ngspice reads .spiceinit from the folder it runs in; these match the sign-off runs."""
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI} is missing: run make build")
    (Path(folder) / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
        f"osdi '{OSDI}'\n")


def substitute(text, values):
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    if re.search(r"@[A-Z]+@", text):
        raise MeasureError(f"unfilled field {re.search(r'@[A-Z]+@', text).group(0)} in a deck")
    return text


def run_deck(folder, name, title, body, includes):
    """Write and run one deck; any ngspice error voids the bench."""
    lines = [title] + [f".include {path}" for path in includes] + [body]
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = Path(folder) / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder,
                            stdin=subprocess.DEVNULL, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace") if log.is_file() else ""
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|simulation\(s\) aborted|singular matrix|timestep too small", line, re.I)
           and "no error" not in line.lower()]
    if result.returncode != 0 or bad:
        raise MeasureError(f"{name}: ngspice failed ({result.returncode}): {'; '.join(bad[:3]) or 'see ' + log.name}")
    return log


def ac_deck(kind):
    """benches/ac.sp as it stands, with its includes made absolute; the model swaps the filter."""
    text = (ROOT / "benches" / "ac.sp").read_text()
    title, _, body = text.partition("\n")
    body = re.sub(r"^\.include\s+(\S+)", lambda m: f".include {(ROOT / 'benches' / m.group(1)).resolve()}",
                  body, flags=re.M)
    if kind == "model":
        body, count = re.subn(r"^(Xtia\s.*\s)citra_tia[ \t]*$", r"\1citra_tia_model", body, flags=re.M)
        if count != 1:
            raise MeasureError("benches/ac.sp has no single Xtia instance of citra_tia")
        body = body.replace("wrdata ac.txt", "wrdata ac_model.txt")
    else:
        body = body.replace("wrdata ac.txt", "wrdata ac_transistors.txt")
    return title, body


def read_response(path):
    table = read_table(path, ["frequency", "real(zt)", "imag(zt)"])
    return table["frequency"], np.abs(complex_column(table, "zt"))


def model_cards(bias, amplifiers, differentiator):
    lines = [f".model citra_bias_va citra_bias_model share={bias['vocm_share']:.6g}"]
    for name, fit in amplifiers.items():
        lines.append(f".model citra_{name}_va citra_amp gain={fit['gain']:.6g} gbw={fit['gbw']:.6g} "
                     f"pole2={fit['pole2']:.6g} rout={fit['rout']:.6g} cin={fit['cin']:.6g} "
                     f"vmax={fit['vmax']:.6g} vmin={fit['vmin']:.6g}")
    lines.append(f".model citra_diff_va citra_diff cm={differentiator['cm']:.6g} rx={differentiator['rx']:.6g} "
                 f"lx={differentiator['lx']:.6g} ratio={differentiator['ratio']:.6g} pole={differentiator['pole']:.6g}")
    return "\n".join(lines) + "\n"


# BENCH

def main():
    folder = run_dir()
    header = Path(os.environ.get("SIGNOFF_HEADER", ""))
    netlist = Path(os.environ.get("SIGNOFF_NETLIST", ""))
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path}: the sign-off header or netlist is missing")
    spiceinit(folder)
    cells = [header, netlist]

    # BIAS
    body = substitute((ROOT / "model" / "bias_block.sp").read_text(), {"ROOT": ROOT})
    log = run_deck(folder, "bias_block", "* citra_bias block", body, cells)
    bias = read_echoes(log, ["vocm_v", "vocm_share", "ib_main_a", "ib_fb_a", "ib_diff_a"])
    for name in ("ib_main_a", "ib_fb_a", "ib_diff_a"):
        if not 10e-6 < bias[name] < 200e-6:
            raise MeasureError(f"bias line {name} carries {bias[name]:.4g} A")

    # AMPLIFIERS
    amplifiers = {}
    for name, setup in AMPLIFIERS.items():
        load = substitute(setup["load"], {"ROOT": ROOT, "IBDIFF": f"{bias['ib_diff_a']:.6g}"})
        fields = {"CELL": setup["cell"], "VOCM": f"{bias['vocm_v']:.6g}", "IBIAS": f"{bias[setup['line'] + '_a']:.6g}",
                  "RIN": setup["rin"], "RFB": setup["rfb"], "LOAD": load, "NAME": f"amp_{name}"}
        for part in ("block", "clip"):
            template = (ROOT / "model" / f"amp_{part}.sp").read_text()
            title, _, body = substitute(template, fields).partition("\n")
            run_deck(folder, f"amp_{name}_{part}", title, body, cells)
        columns = ["frequency"] + [f"{part}({n})" for n in ("aopen", "aload", "zout", "iin", "vin_p") for part in ("real", "imag")]
        table = read_table(folder / f"amp_{name}_ac.txt", columns)
        freq = table["frequency"]
        gain, gbw, pole2 = amplifier_fit(freq, complex_column(table, "aopen"))
        zout = at(freq, complex_column(table, "zout"), X_AT)
        if zout.real <= 0:
            raise MeasureError(f"{name} amplifier: output impedance {zout:.4g} ohm at 6 MHz")
        clip = read_table(folder / f"amp_{name}_clip.txt", ["vdiff", "vop"])
        vmin, vmax = swing_limits(clip["vdiff"], clip["vop"])
        amplifiers[name] = {
            "gain": gain, "gbw": gbw, "pole2": pole2, "rout": zout.real,
            "cin": capacitance(freq, complex_column(table, "iin"), complex_column(table, "vin_p")),
            "vmin": vmin, "vmax": vmax,
            "gbw_load": abs(at(freq, complex_column(table, "aload"), FIT_AT)) * FIT_AT,
        }

    # DIFFERENTIATOR
    template = (ROOT / "model" / "differentiator_block.sp").read_text()
    title, _, body = substitute(template, {"VOCM": f"{bias['vocm_v']:.6g}", "IBIAS": f"{bias['ib_diff_a']:.6g}"}).partition("\n")
    run_deck(folder, "differentiator", title, body, cells)
    columns = ["frequency"] + [f"{part}({n})" for n in ("iin", "vx", "vc", "iout") for part in ("real", "imag")]
    table = read_table(folder / "diff_ac.txt", columns)
    freq = table["frequency"]
    iin = complex_column(table, "iin")
    ratio, pole = mirror_fit(freq, complex_column(table, "iout") / iin)
    rx, lx = x_fit(freq, complex_column(table, "vx") / iin)
    differentiator = {"cm": capacitance(freq, iin, complex_column(table, "vc")), "rx": rx, "lx": lx,
                      "ratio": ratio, "pole": pole}

    # MODEL PARAMETERS
    cards = model_cards(bias, amplifiers, differentiator)
    (folder / "model_params.sp").write_text(cards)

    # BOTH FILTERS
    title, body = ac_deck("transistors")
    run_deck(folder, "ac_transistors", title, body, cells)
    title, body = ac_deck("model")
    run_deck(folder, "ac_model", title, body, [header, folder / "model_params.sp", ROOT / "model" / "citra_tia_model.spice"])
    transistors = read_response(folder / "ac_transistors.txt")
    model = read_response(folder / "ac_model.txt")

    # FIGURES
    figure("rejection_error_db", rejection_error(model, transistors))
    figure("rejection_model_db", rejection_db(*model))
    figure("rejection_transistors_db", rejection_db(*transistors))
    for name, fit in amplifiers.items():
        figure(f"{name}_dc_gain_db", 20 * math.log10(fit["gain"]))
        figure(f"{name}_gbw_mhz", fit["gbw"] / 1e6)
        figure(f"{name}_gbw_load_mhz", fit["gbw_load"] / 1e6)
        figure(f"{name}_pole2_mhz", fit["pole2"] / 1e6)
        figure(f"{name}_rout_ohm", fit["rout"])
        figure(f"{name}_cin_pf", fit["cin"] * 1e12)
        figure(f"{name}_vmax_v", fit["vmax"])
        figure(f"{name}_vmin_v", fit["vmin"])
    figure("diff_cm_pf", differentiator["cm"] * 1e12)
    figure("diff_ratio", differentiator["ratio"])
    figure("diff_pole_mhz", differentiator["pole"] / 1e6)
    figure("diff_rx_ohm", differentiator["rx"])
    figure("diff_lx_nh", differentiator["lx"] * 1e9)
    figure("vocm_v", bias["vocm_v"])


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
