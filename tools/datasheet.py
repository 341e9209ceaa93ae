import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from benches.linearity import CHARGES_FC  # noqa: E402
from fantail.measure import MeasureError, linear_fit, pulse_figures, read_wrdata, step_time  # noqa: E402
from tools.noise_budget import ROWS as NOISE_ROWS  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
COLORS = {"tt": "#222222", "ss_cold": "#1f5fbf", "ss_hot": "#d0461c", "ff_cold": "#2aa3c9", "ff_hot": "#e0a020"}
CODES = range(8)
RESET_CODE = 4
TARGET_US = 1.0
CODE_CORNER = "tt"  # the pulse-at-every-code plot
TRANSISTOR_BENCHES = {"pulse", "linearity", "trim", "noise", "stab", "startup", "power", "rate", "dc"}
OTHER_VIEWS = {"model": "model", "logic": "RTL in Icarus", "flow": "routed layout, OpenROAD"}
LEAVES = ["csa_core", "sh_amp", "rtrim", "bias", "sf_buf"]
PNG_SIZE = (6.0, 4.0)  # inches at 100 dpi
MODEL_FILE = "enc_cd.csv"  # the model bench's ENC against Cd, in spec/model/CORNER/

# the noise bench's groups, shorter for the chart; keys as benches/noise.py prints them
NOISE_SHORT = {
    "noise_m1_flicker_e": "M1 flicker",
    "noise_m1_channel_e": "M1 channel",
    "noise_m1_gate_e": "M1 gate shot",
    "noise_booster_e": "booster",
    "noise_rd_e": "RD",
    "noise_mn1_e": "MN1",
    "noise_mf_e": "Mf",
    "noise_mp_e": "Mp copies",
    "noise_shift_e": "level shift",
    "noise_cascodes_load_e": "cascodes, load",
    "noise_a1_e": "A1",
    "noise_a2_e": "A2",
    "noise_r1_e": "R1",
    "noise_ra_e": "Ra",
    "noise_rb_e": "Rb",
    "noise_r2_e": "R2",
    "noise_vbn_filter_e": "vbn filter",
    "noise_bias_e": "bias, rest",
    "noise_rest_e": "rest",
    "enc_shot_e": "leakage shot, 1 nA",
}

# why a pending row is open; a pending row not named here is printed with its reason from signoff/pending
LIMIT_NOTES = {
    "enc": "M1's Vsg must stay at 0.48 V or more at ff_hot to leave room above vcsa at the 40 fC "
           "peak, which bounds its inversion level, and the sink is bound by its 150 mV drop. The hot "
           "corners carry the most noise.",
    "csa_a0": "MN2 keeps little Vds above the folding node at ss_hot, and MP1 sits near its knee. "
              "A wider MP2 gains a fraction of a dB there and costs the room above vcsa at ff_hot.",
    "csa_a0_swing": "At the 40 fC peak MP2 leaves saturation where vin is high (fast and hot), "
                    "because vbpc is fixed against vdd. A vbpc that follows vin is the next step.",
    "rate_pileup": "The 40 fC pulse's slow residual under Isat still moves the next 20 fC pulse 5 us "
                   "later, most at the slow corners.",
}


class DatasheetError(RuntimeError):
    """A run folder or a file in it that the datasheet cannot be made from."""


# ---------------------------------------------------------------- reading

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")


def read_text(path):
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise DatasheetError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise DatasheetError(f"{path}: cannot be read ({exc})") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


def read_figures(path):
    """{name: value} of the 'name = number' lines that a bench prints."""
    figures = {}
    for n, line in enumerate(read_text(path).splitlines(), 1):
        m = FIGURE_LINE.match(line)
        if m:
            figures[m.group(1)] = number(m.group(2), f"{path}: line {n}")
    if not figures:
        raise DatasheetError(f"{path}: no 'name = number' lines")
    return figures


def need(figures, names, path):
    missing = [n for n in names if n not in figures]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return [figures[n] for n in names]


def corner_of(where):
    """The corner of a values.csv 'where': 'tt', 'tt ileak=0', 'ss_cold sample 3', 'ss_cold, sigma of 30 samples'."""
    m = re.match(r"\w+", where)
    return m.group(0) if m else ""


def read_values(path):
    """signoff's spec/values.csv as {row: [(where, value, unit)]}."""
    text = read_text(path)
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: unexpected header {header}")
    rows = {}
    for n, fields in enumerate(reader, 2):
        if len(fields) != 5:
            raise DatasheetError(f"{path}: line {n}: {len(fields)} fields, expected 5")
        name, where, value, unit, _ = fields
        if corner_of(where) not in CORNERS:
            raise DatasheetError(f"{path}: line {n}: no corner in {where!r}")
        rows.setdefault(name, []).append((where, number(value, f"{path}: line {n}"), unit))
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def read_config(name):
    path = ROOT / name
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as exc:
        raise DatasheetError(f"{path}: {exc}") from None


def read_rows():
    """The [[spec]] rows of the locked limits and of the project's configuration, in that order."""
    locked = read_config("signoff/channel.limits.toml").get("spec", [])
    return locked + read_config("signoff/channel.toml").get("spec", [])


def read_corners():
    """{name: [[corner]] entry} of the locked limits, which must hold the five corners."""
    corners = {c.get("name"): c for c in read_config("signoff/channel.limits.toml").get("corner", [])}
    missing = [c for c in CORNERS if c not in corners or not {"process", "vdd", "temp"} <= set(corners[c])]
    if missing:
        raise DatasheetError(f"signoff/channel.limits.toml: no full [[corner]] entry for {', '.join(missing)}")
    return corners


def read_benches():
    """The names of the configuration's [[bench]] entries."""
    try:
        return {b["name"] for b in read_config("signoff/channel.toml").get("bench", [])}
    except KeyError:
        raise DatasheetError("signoff/channel.toml: a [[bench]] without a name") from None


def read_pending():
    """{key: reason} of signoff/pending."""
    path = ROOT / "signoff/pending"
    pending = {}
    for line in read_text(path).splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            pending[key] = reason.strip()
    return pending


def wave(path, nvec):
    try:
        return read_wrdata(path, nvec)
    except MeasureError as exc:
        raise DatasheetError(str(exc)) from None


def pulse_of(path, tail_after=5e-6):
    """(t - t0 in us, v(out) above its baseline in mV, figures) of a dat file of v(out) and v(st2)."""
    t, (vout, vstep) = wave(path, 2)
    try:
        fig = pulse_figures(t, vout, step_time(t, vstep), tail_after=tail_after)
        t0 = step_time(t, vstep)
    except MeasureError as exc:
        raise DatasheetError(f"{path}: {exc}") from None
    return (t - t0) * 1e6, (vout - fig["baseline"]) * 1e3, fig


def agree(value, printed, tol, what):
    if abs(value - printed) > tol:
        raise DatasheetError(f"{what}: {value:.5g} from the data file against {printed:.5g} printed "
                             "by its bench; the files are not of one run")


def transistor_view(run):
    """How the run simulated the leaves, from the netlists signoff wrote for it: (short, long) words."""
    folder = run / "netlists"
    extracted, schematic = [], []
    for cell in LEAVES:
        if (folder / f"{cell}.schematic.spice").is_file():
            schematic.append(cell)
        elif (folder / f"{cell}.spice").is_file():
            first = read_text(folder / f"{cell}.spice").splitlines()[:1]
            if not first or "extracted" not in first[0]:
                raise DatasheetError(f"{folder / cell}.spice: neither a schematic nor an extracted netlist")
            extracted.append(cell)
        else:
            raise DatasheetError(f"{folder}: no netlist of {cell}")
    if not extracted:
        return "schematic", "every block schematic"
    if not schematic:
        return "extracted", "every block extracted"
    return f"{', '.join(extracted)} extracted", f"{', '.join(extracted)} extracted and the other blocks schematic"


def collect(run, with_model):
    spec = run / "spec"
    if not spec.is_dir():
        raise DatasheetError(f"{run}: no spec/ folder; give the folder that signoff run or signoff sim --out left")
    view, view_long = transistor_view(run)
    data = {"view": view, "view_long": view_long, "values": read_values(spec / "values.csv"),
            "rows": read_rows(), "corners": read_corners(), "pending": read_pending(), "benches": read_benches()}
    for bench in ("pulse", "trim", "noise", "linearity", "rate"):
        data[bench] = {c: read_figures(spec / bench / c / "command.log") for c in CORNERS}

    data["pulse_wave"] = {}
    for c in CORNERS:
        path = spec / "pulse" / c / "pulse.dat"
        data["pulse_wave"][c] = pulse_of(path)
        agree(data["pulse_wave"][c][2]["peak"] * 1e3, *need(data["pulse"][c], ["peak_mv"], path), 0.01, path)

    data["code_wave"] = {}
    for code in CODES:
        path = spec / "trim" / CODE_CORNER / f"sweep_code{code}.dat"
        data["code_wave"][code] = pulse_of(path, tail_after=1e-6)
        printed = need(data["trim"][CODE_CORNER], [f"tpeak27_code{code}_us"], path)[0]
        agree(data["code_wave"][code][2]["tpeak"] * 1e6, printed, 1e-3, path)

    for c in CORNERS:
        log = spec / "trim" / c / "command.log"
        ladder = [f"tpeak27_code{k}_us" for k in CODES]
        need(data["trim"][c], ladder + ["code", "tpeak_us", "tpeak_untrimmed_us"], log)
        log = spec / "noise" / c / "command.log"
        need(data["noise"][c], ["enc_e", "enc20_e", "enc_nodegen_e", "sink_ua"] + list(NOISE_SHORT), log)
        log = spec / "rate" / c / "command.log"
        need(data["rate"][c], ["lone_mv", "pileup_pct", "vcsa_idle_mv", "vcsa_peak_mv"], log)
        for bench in ("pulse", "linearity", "noise"):
            need(data[bench][c], ["trim_code"], spec / bench / c / "command.log")

    data["inl"] = {}
    for c in CORNERS:
        log = spec / "linearity" / c / "command.log"
        amps = need(data["linearity"][c], [f"amp_{int(q)}fc_mv" for q in CHARGES_FC], log)
        try:
            fit = linear_fit(CHARGES_FC, np.array(amps))
        except MeasureError as exc:
            raise DatasheetError(f"{log}: {exc}") from None
        agree(fit["inl_pct"], *need(data["linearity"][c], ["inl_pct"], log), 0.005, log)
        full = fit["gain"] * CHARGES_FC.max() + fit["offset"]
        data["inl"][c] = (CHARGES_FC, 100.0 * fit["residuals"] / full, fit)

    data["startup"], data["settle"] = {}, {}
    for c in CORNERS:
        folder = spec / "startup" / f"{c}_tramp_1u"
        t, (vout, degen) = wave(folder / "startup.dat", 2)
        data["startup"][c] = (t * 1e3, vout * 1e3, degen * 1e3)
        data["settle"][c] = need(read_figures(folder / "post.log"), ["settle_us"], folder / "post.log")[0]

    log = spec / "power" / "tt" / "run.log"
    data["idd_ua"], data["power_mw"] = need(read_figures(log), ["idd_ua", "power_mw"], log)

    data["verdict"] = read_verdict(run / "report.json")

    data["model"] = {}
    if with_model:
        for c in CORNERS:
            data["model"][c] = read_model(spec / "model" / c / MODEL_FILE)
    return data


def read_verdict(path):
    """signoff's verdict on a whole run, or None for a signoff sim folder, which has no report."""
    if not path.is_file():
        return None
    try:
        verdict = json.loads(read_text(path))["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError) as exc:
        raise DatasheetError(f"{path}: no verdict ({exc})") from None
    if verdict not in ("PASS", "OPEN", "FAIL", "PARTIAL", "ERROR"):
        raise DatasheetError(f"{path}: unknown verdict {verdict!r}")
    return verdict


def read_model(path):
    """(Cd in pF, ENC in e) of the model bench's table, a csv with the header cd_pf,enc_e."""
    lines = read_text(path).splitlines()
    if not lines or [h.strip() for h in lines[0].split(",")] != ["cd_pf", "enc_e"]:
        raise DatasheetError(f"{path}: the first line must be cd_pf,enc_e")
    points = []
    for n, line in enumerate(lines[1:], 2):
        if line.strip():
            fields = line.split(",")
            if len(fields) != 2:
                raise DatasheetError(f"{path}: line {n}: {len(fields)} fields, expected 2")
            points.append([number(f, f"{path}: line {n}") for f in fields])
    if len(points) < 2:
        raise DatasheetError(f"{path}: fewer than two points")
    cd, enc = np.array(points).T
    if np.any(np.diff(cd) <= 0):
        raise DatasheetError(f"{path}: cd_pf must increase")
    return cd, enc


# ---------------------------------------------------------------- curves


def new_figure(rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=PNG_SIZE, dpi=100, sharex=True, squeeze=False)
    return fig, axes[:, 0]


def save(fig, path, source):
    fig.tight_layout()
    fig.savefig(path, dpi=100, metadata={"Software": "tools/datasheet.py",
                                         "Description": f"Generated by tools/datasheet.py from {source}"})
    plt.close(fig)


def finish(fig, ax, path, source, xlabel, ylabel, title, legend=None, grid="both"):
    """Labels, title, grid and legend of a one-panel curve, then the PNG."""
    ax.set_xlabel(xlabel)
    if ylabel:
        ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=10)
    ax.grid(axis=grid, alpha=0.3)
    ax.legend(**(legend or {"fontsize": 8}))
    save(fig, path, source)


def draw_pulse_corners(data, path, source):
    fig, (ax,) = new_figure()
    for c in CORNERS:
        t, v, _ = data["pulse_wave"][c]
        ax.plot(t, v, color=COLORS[c], lw=1.2, label=f"{c}, code {int(data['pulse'][c]['trim_code'])}")
    ax.set_xlim(-0.5, 7.0)
    finish(fig, ax, path, source, "time after the charge (us)", "out above baseline (mV)",
           "20 fC, Cd 40 pF, no leakage, trimmed")


def draw_pulse_codes(data, path, source):
    fig, (ax,) = new_figure()
    cmap = plt.get_cmap("viridis")
    for code in CODES:
        t, v, f = data["code_wave"][code]
        ax.plot(t, v, color=cmap(code / 7), lw=1.2, label=f"code {code}: {f['tpeak'] * 1e6:.3f} us")
    ax.axvline(TARGET_US, color="grey", ls=":", lw=1)
    ax.set_xlim(-0.3, 2.7)
    finish(fig, ax, path, source, "time after the charge (us)", "out above baseline (mV)",
           f"20 fC at the eight trim codes, {CODE_CORNER} process at 27 C, Cd 40 pF, 1 nA",
           {"fontsize": 7, "ncol": 2})


def draw_trim_ladder(data, path, source):
    fig, (ax,) = new_figure()
    ax.axhspan(0.92, 1.08, color="#dddddd", label="0.92 to 1.08 us")
    drawn = []
    for c in CORNERS:
        trim = data["trim"][c]
        ladder = [trim[f"tpeak27_code{k}_us"] for k in CODES]
        # both corners of a process share its supply, so their 27 C ladders are one curve
        if not any(np.allclose(ladder, other, atol=1e-4) for other in drawn):
            corner = data["corners"][c]
            ax.plot(list(CODES), ladder, "o-", color=COLORS[c], ms=3, lw=1,
                    label=f"{corner['process']}, {corner['vdd']:g} V, 27 C")
            drawn.append(ladder)
    for c in CORNERS:
        trim = data["trim"][c]
        ax.plot(trim["code"], trim["tpeak_us"], "s", color=COLORS[c], ms=8, mfc="none",
                label=f"{c}: code {int(trim['code'])}")
    finish(fig, ax, path, source, "trim code (t2 t1 t0)", "peaking time (us)",
           "Peaking time against code at 27 C; squares: chosen code at the corner", {"fontsize": 7, "ncol": 2})


def draw_enc_cd(data, path, source):
    fig, (ax,) = new_figure()
    for c in CORNERS:
        noise = data["noise"][c]
        ax.plot([20, 40], [noise["enc20_e"], noise["enc_e"]], "o-", color=COLORS[c], lw=1, label=c)
        ax.plot([40], [noise["enc_nodegen_e"]], "^", color=COLORS[c], mfc="none")
        if c in data["model"]:
            cd, enc = data["model"][c]
            ax.plot(cd, enc, "--", color=COLORS[c], lw=1)
    ax.axhline(1000, color="red", ls=":", lw=1)
    ax.plot([], [], "^", color="grey", mfc="none", label="40 pF, degeneration shorted")
    if data["model"]:
        ax.plot([], [], "--", color="grey", label="model")
    ax.set_xlim(0, max([45.0] + [float(cd[-1]) for cd, _ in data["model"].values()]))
    finish(fig, ax, path, source, "detector capacitance Cd (pF)", "ENC (e rms), 1 nA leakage",
           "ENC against Cd; dotted: the 1000 e limit at 40 pF")


def draw_inl(data, path, source):
    fig, (ax,) = new_figure()
    for c in CORNERS:
        q, res, fit = data["inl"][c]
        order = np.argsort(q)
        ax.plot(q[order], res[order], "o-", color=COLORS[c], ms=4, lw=1,
                label=f"{c}: {fit['gain']:.2f} mV/fC, INL {fit['inl_pct']:.2f} %")
    ax.axhline(0, color="grey", lw=0.8)
    finish(fig, ax, path, source, "input charge (fC)", "residual from the linear fit (% FS)",
           "Amplitude residuals, 2 to 40 fC, 1 nA leakage, trimmed", {"fontsize": 7, "loc": "lower left"})


def draw_noise_budget(data, path, source):
    fig, (ax,) = new_figure()
    keys = list(NOISE_SHORT)
    height = 0.16
    for k, c in enumerate(CORNERS):
        y = np.arange(len(keys)) + (k - 2) * height
        ax.barh(y, [data["noise"][c][key] for key in keys], height, color=COLORS[c],
                label=f"{c}: {data['noise'][c]['enc_e']:.0f} e")
    ax.set_yticks(np.arange(len(keys)), [NOISE_SHORT[key] for key in keys], fontsize=7)
    ax.invert_yaxis()
    finish(fig, ax, path, source, "share of the ENC (e rms, adds in quadrature)", None,
           "Noise by source, Cd 40 pF, 1 nA; legend: total ENC", {"fontsize": 7, "loc": "lower right"}, grid="x")


def draw_startup(data, path, source):
    fig, (top, bottom) = new_figure(2)
    for c in CORNERS:
        t, vout, degen = data["startup"][c]
        top.plot(t, vout, color=COLORS[c], lw=1, label=f"{c}: {data['settle'][c] / 1e3:.1f} ms")
        bottom.plot(t, degen, color=COLORS[c], lw=1)
    top.set_ylabel("out (mV)")
    bottom.set_ylabel("sink drop (mV)")
    bottom.set_xlabel("time after the start of a 1 us supply ramp (ms)")
    top.set_title("Power-up; legend: settling to 1 % of both", fontsize=10)
    top.legend(fontsize=7, ncol=2)
    for ax in (top, bottom):
        ax.grid(alpha=0.3)
    save(fig, path, source)


CURVES = [
    ("pulse-corners", draw_pulse_corners),
    ("pulse-codes", draw_pulse_codes),
    ("trim-ladder", draw_trim_ladder),
    ("enc-cd", draw_enc_cd),
    ("inl", draw_inl),
    ("noise-budget", draw_noise_budget),
    ("startup", draw_startup),
]


# ---------------------------------------------------------------- tables


def fmt(value, digits=4):
    if abs(value) >= 100:
        return f"{value:.1f}"
    return f"{value:.{digits}g}"


def limit_words(row):
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:
        return f"{fmt(lo)} to {fmt(hi)}"
    return f"at most {fmt(hi)}" if hi is not None else f"at least {fmt(lo)}"


def within(row, value):
    return (row.get("min") is None or value >= row["min"]) and (row.get("max") is None or value <= row["max"])


def worst(row, values):
    """The value nearest to or furthest past the row's limit."""
    lo, hi = row.get("min"), row.get("max")
    margin = [min(v - lo if lo is not None else math.inf, hi - v if hi is not None else math.inf) for v in values]
    return values[int(np.argmin(margin))]


def corner_cell(row, entries):
    """A row's figure at one corner: its worst over the row's conditions, or the samples' range."""
    values = [v for _, v, _ in entries]
    if row.get("samples"):
        if row.get("statistic"):
            return f"{row['statistic']} {fmt(values[0])}" if len(values) == 1 else f"{len(values)} values"
        inside = sum(within(row, v) for v in values)
        return f"{inside} of {len(values)} in, {fmt(min(values))} to {fmt(max(values))}"
    return fmt(worst(row, values))


def row_state(row, by_corner, pending):
    corners = row.get("corners", CORNERS)
    measured = all(c in by_corner for c in corners)
    ok = measured and all(within(row, v) for c in corners for _, v, _ in by_corner[c])
    if row.get("stretch"):
        return "stretch, printed"
    if ok:
        return "met"
    if f"channel:spec:{row['name']}" in pending:
        return "open (signoff/pending)"
    return "missed" if measured else "no value"


def view_of(row, data):
    bench = row["figure"].split(".")[0]
    if bench in TRANSISTOR_BENCHES:
        return data["view"]
    return OTHER_VIEWS.get(bench, bench)


def rows_table(data):
    lines = ["| row | what | limit | unit | " + " | ".join(CORNERS) + " | bench | view | state |",
             "|---|---|---|---|" + "---|" * len(CORNERS) + "---|---|---|"]
    for row in data["rows"]:
        by_corner = {}
        for where, value, unit in data["values"].get(row["name"], []):
            by_corner.setdefault(corner_of(where), []).append((where, value, unit))
        cells = [corner_cell(row, by_corner[c]) if c in by_corner else "-" for c in CORNERS]
        lines.append(f"| {row['name']} | {row.get('about', '')} | {limit_words(row)} | {row.get('unit', '')} | "
                     + " | ".join(cells)
                     + f" | {row['figure'].split('.')[0]} | {view_of(row, data)} | "
                     + f"{row_state(row, by_corner, data['pending'])} |")
    return "\n".join(lines)


def corner_table(header, rows):
    lines = ["| " + header + " | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for label, cells in rows:
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


PASSIVES = {"wcs": "high resistance and capacitance", "bcs": "low resistance and capacitance"}


def corners_table(data):
    lines = ["| corner | transistors | vdd (V) | temperature (C) | resistors and capacitors |",
             "|---|---|---|---|---|"]
    for c in CORNERS:
        corner = data["corners"][c]
        passives = PASSIVES.get(corner.get("res", ""), "typical")
        lines.append(f"| {c} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | {passives} |")
    return "\n".join(lines)


def trim_table(data):
    trim = data["trim"]
    return corner_table("figure", [
        (f"peaking time at code {RESET_CODE} (reset), at the corner (us)",
         [f"{trim[c]['tpeak_untrimmed_us']:.3f}" for c in CORNERS]),
        ("code chosen at 27 C", [f"{int(trim[c]['code'])}" for c in CORNERS]),
        ("codes the pulse, linearity and noise benches chose",
         [", ".join(f"{int(data[b][c]['trim_code'])}" for b in ("pulse", "linearity", "noise")) for c in CORNERS]),
        ("peaking time at the chosen code, at the corner (us)", [f"{trim[c]['tpeak_us']:.3f}" for c in CORNERS]),
        ("peaking time at code 0 .. code 7, at 27 C (us)",
         [f"{trim[c]['tpeak27_code0_us']:.3f} .. {trim[c]['tpeak27_code7_us']:.3f}" for c in CORNERS]),
    ])


def noise_table(data):
    noise = data["noise"]
    rows = []
    for label, key in NOISE_ROWS:
        rows.append((label, [f"{noise[c][key]:.1f}" if key in noise[c] else "-" for c in CORNERS]))
    rows.append(("ENC at Cd 20 pF", [f"{noise[c]['enc20_e']:.1f}" for c in CORNERS]))
    return corner_table("source (e rms)", rows)


def rate_table(data):
    noise, rate = data["noise"], data["rate"]
    feedback = {c: math.hypot(noise[c]["noise_mf_e"], noise[c]["noise_mp_e"]) for c in CORNERS}
    return corner_table("figure", [
        ("ENC at Cd 40 pF, 1 nA (e rms)", [f"{noise[c]['enc_e']:.1f}" for c in CORNERS]),
        ("of it, Mf and its copies (e rms)", [f"{feedback[c]:.1f}" for c in CORNERS]),
        ("lone 20 fC amplitude (mV)", [f"{rate[c]['lone_mv']:.1f}" for c in CORNERS]),
        ("largest change in the burst (%)", [f"{rate[c]['pileup_pct']:.2f}" for c in CORNERS]),
        ("vcsa's highest level above idle (mV)",
         [f"{rate[c]['vcsa_peak_mv'] - rate[c]['vcsa_idle_mv']:.1f}" for c in CORNERS]),
    ])


def change_table(data):
    noise, pulse, lin, trim = data["noise"], data["pulse"], data["linearity"], data["trim"]
    return corner_table("figure", [
        ("ENC with the degeneration (e rms)", [f"{noise[c]['enc_e']:.1f}" for c in CORNERS]),
        ("ENC with it shorted (e rms)", [f"{noise[c]['enc_nodegen_e']:.1f}" for c in CORNERS]),
        ("saved by the degeneration (%)",
         [f"{100 * (1 - noise[c]['enc_e'] / noise[c]['enc_nodegen_e']):.0f}" for c in CORNERS]),
        ("A0 sink current (uA)", [f"{noise[c]['sink_ua']:.0f}" for c in CORNERS]),
        ("INL over 2 to 40 fC, trimmed (% FS)", [f"{lin[c]['inl_pct']:.2f}" for c in CORNERS]),
        ("tail 5 us after the peak, 20 fC, 0 nA (% of peak)", [f"{pulse[c]['tail_pct']:.2f}" for c in CORNERS]),
        ("trim step at 27 C, mean of seven (%)",
         [f"{100 * ((trim[c]['tpeak27_code7_us'] / trim[c]['tpeak27_code0_us']) ** (1 / 7) - 1):.1f}"
          for c in CORNERS]),
    ])


def limits_section(data):
    lines, parts = [], []
    for key, reason in data["pending"].items():
        m = re.fullmatch(r"channel:spec:(\w+)", key)
        if not m:
            parts.append(f"- `{key}`: {reason}")
            continue
        name = m.group(1)
        row = next((r for r in data["rows"] if r["name"] == name), None)
        entries = data["values"].get(name, [])
        if row is None:
            raise DatasheetError(f"signoff/pending: {key} names no row of the configuration")
        outside = [f"{fmt(v)} at {where}" for where, v, _ in entries if not within(row, v)]
        if not entries:
            figure = "no value in this run" if row["figure"].split(".")[0] in data["benches"] else "not built"
        elif outside:
            figure = "; ".join(outside)
        else:
            figure = "met in this run"
        lines.append(f"| {name} | {' '.join([limit_words(row), row.get('unit', '')]).strip()} | {figure} | "
                     f"{LIMIT_NOTES.get(name, reason)} |")
    table = "| row | limit | figures outside the limit | why |\n|---|---|---|---|\n" + "\n".join(lines)
    return table + ("\n\nThe other items of signoff/pending:\n\n" + "\n".join(parts) if parts else "")


# ---------------------------------------------------------------- the document

TEMPLATE = """\
# fantail-front datasheet

Generated by tools/datasheet.py (`make datasheet`) from {run_name}. Edit the script, not this file.
Every figure and curve below comes from that run, whose transistor benches ran with {view_long}.{verdict}

fantail-front is one readout channel of a multichannel strip readout chip for gas detectors, in IHP
SG13G2 with sg13_lv devices only. A charge-sensitive amplifier (CSA) integrates a negative charge of
2 to 40 fC from a 40 pF strip, and a CR-(RC)^2 shaper turns it into a positive semi-Gaussian pulse
that peaks 1.0 us after the charge, into a 2 pF load. The gain is {gain_range} mV/fC over the five
corners and the ENC at Cd 40 pF with 1 nA of leakage is {enc_range} e rms. The channel draws
{idd_ma:.2f} mA ({power_mw:.2f} mW) at 1.2 V, typical corner.

The CSA is a PMOS-input folded cascode. Its NMOS current sinks carry about 150 mV of rppd
degeneration, and a booster regulates the NMOS cascode. Its feedback is a 200 fF MIM capacitor Cf
and a weak-inversion NMOS Mf whose gate a replica of the input stage biases, so that Mf carries the
strip's leakage and saturates at Isat (about 8 nA at the typical corner). Five copies of Cf and Mf
feed the shaper's summing node and cancel the CSA's decay (pole-zero). The shaper is two folded
cascode amplifiers with a passive RC between them, and its resistors are rppd units with a 3-bit
static trim. A constant-gm bias with start-up feeds every block, and a source follower drives the
output.

## Block diagram

```
               +------------------------- csa_core ---------------------------+
 strip 40 pF   |  M1 PMOS input -> folded cascode: degenerated NMOS sinks     |
 0..1 nA  in --+--   (150 mV rppd), booster on the NMOS cascode, PMOS load     +-- vcsa
 test 1 pF     |  Cf 200 fF and Mf (weak-inversion NMOS) from vcsa to in      |
               |  replica of M1 and Mf -> vgf;  Cp = 5 Cf, Mp = 5 Mf -> sum1  |
               +--------------------------------------------------------------+
                                          | sum1
               +------------------------- shaper -----------------------------+
 t0 t1 t2 -----+  A1 with R1 || C1 (CR)  ->  Ra, Cm; Rb, C2 around A2, R2     |
               |  back to m: (RC)^2 in multiple feedback; rtrim, 3-bit trim   +-- v2
               +--------------------------------------------------------------+
                                          |
                          sf_buf (NMOS follower) ---------------------------------- out, 2 pF
               bias: constant-gm core with start-up, filtered lines to every block
```

## Pins

| pin | direction | function |
|---|---|---|
| in | analog input | the strip and the test capacitor, negative charge, DC level set by the CSA |
| out | analog output | positive pulses on a baseline of {baseline_range} mV (no leakage); load 2 pF |
| t0, t1, t2 | digital input, static | trim code, t0 the least significant bit; code 4 (t2 high) is the reset code |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | |

On a chip, t0..t2 come from the trim register (rtl/trim_reg.sv, doc/trim-register.md), whose
routed block drives each of them with an sg13g2_buf_1 into about 0.19 pF of rtrim gates. The benches drive each input from the rail through 1 kohm.

## Operating conditions

| condition | range |
|---|---|
| supply vdd | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| detector capacitance | 40 pF (ENC also given at 20 pF) |
| detector leakage | 0 to 1 nA, flowing out of the input |
| input charge | 2 to 40 fC, negative |
| load on out | 2 pF |
| trim code | chosen once per process at 27 C, then held over supply and temperature |

The figures are given at five corners of process, supply, temperature and passives:

{corner_table}

## Characteristics

Each figure is a row's worst over its conditions at that corner (leakage 0 and 1 nA, Cd 0 to 40 pF,
supply ramps of 1 us and 1 ms). The undershoot row is for the pulse bench's 20 fC charge, not the
worst over 2 to 40 fC: a 40 fC charge keeps Mf saturated for longer and leaves a larger tail, as
measured at ff_hot (doc/design-notes.md: note 53 and the attempts on rate_pileup). The mismatch rows give how many of their samples met the limit and
their range. Run: {run_name}. "-" marks a corner that the row does not cover or a figure the run
does not have.

{rows_table}

The channel draws {idd_ua:.0f} uA from 1.2 V at the typical corner (power bench), of which the CSA's
degenerated sink takes {sink_tt:.0f} uA (noise bench).

## Curves

![pulses at the corners](datasheet-pulse-corners.png)

Output pulse for 20 fC at Cd 40 pF with no leakage, at the five corners, each at the code its trim
search chose (pulse bench). Run: {run_name}, with {view_long}.

![pulses at the codes](datasheet-pulse-codes.png)

Output pulse at each of the eight trim codes, {code_corner} process at 27 C, 20 fC, Cd 40 pF, 1 nA
(the trim bench's search). Run: {run_name}, with {view_long}.

![peaking time against code](datasheet-trim-ladder.png)

Peaking time against trim code at 27 C for each corner's process and supply, with the code chosen
and its peaking time at the corner itself (trim bench). Run: {run_name}, with {view_long}.

![ENC against Cd](datasheet-enc-cd.png)

ENC against detector capacitance at 1 nA (noise bench, .noise at the output referred through the
measured gain, with the leakage's shot noise added), and at 40 pF with the degeneration shorted and
the sinks biased back to their current. {model_caption} Run: {run_name}, with {view_long}.

![INL](datasheet-inl.png)

Residuals of the six amplitudes (2 to 40 fC, 1 nA) from their linear fit, in % of the fitted 40 fC
amplitude (linearity bench). Run: {run_name}, with {view_long}.

![noise budget](datasheet-noise-budget.png)

Each source's share of the output noise at Cd 40 pF and 1 nA, referred to the input (noise bench,
grouped per device from the noise spectra). Run: {run_name}, with {view_long}.

![power-up](datasheet-startup.png)

Output and sink degeneration drop after a 1 us supply ramp from 0 V (startup bench). The filtered
bias lines set the settling time. Run: {run_name}, with {view_long}.

![csa_core layout](csa_core-layout.png)

csa_core as drawn in Magic (layout/csa_core.tcl); every row above runs on its extracted netlist.

## Noise by source

{noise_table}

## Peaking time and trim

The shaper's time constants follow the rppd sheet resistance, the MIM capacitance and the
amplifiers' speed. Untrimmed (code {reset_code}), the peaking time spreads from {untrimmed_lo:.3f} to
{untrimmed_hi:.3f} us over the five corners. The trim search runs at 27 C for the corner's process,
over all eight codes, and the code it chooses is held at the corner's supply and temperature.

{trim_table}

## Rate against ENC

Mf sets both the CSA's decay and a part of the noise. Its current noise is shot-like and grows with
Isat, while the mean signal current that the channel carries (charge times rate) plus the leakage
and M1's gate current must stay below Isat. The rate bench applies a lone 20 fC charge, then 40 fC
followed by four 20 fC charges 5 us apart, a mean of 4 nA on Mf during the burst (2e5 counts/s of
20 fC, or 1e5 counts/s of 40 fC). It gives the largest change of a burst amplitude against the
lone one.

{rate_table}

The burst moves a 20 fC amplitude by {pileup_lo:.2f} % ({pileup_lo_corner}) to {pileup_hi:.2f} %
({pileup_hi_corner}), against the 1 % of the project's row rate_pileup. A lower Isat would take noise
out of the feedback's share but leave Mf saturated for longer after each charge, so the burst
amplitudes would move further.

## What changed from the 5 V, 0.5 um original

The channel follows "A Fully Integrated CMOS Readout Circuit for Particle Detectors" (Peking
University, Chinese Journal of Semiconductors, 2007), sections 3.2 to 3.5, at 1.2 V instead of 5 V.

- Degeneration of 150 mV instead of 0.5 V. The original drops 0.5 V on each sink resistor (its
  section 4). At 1.08 V that would leave no window for the CSA's output, so we keep about 150 mV,
  which still lowers the ENC markedly. The first three lines below compare the same circuit with
  its degeneration shorted and the sinks biased back to their current.
- rppd segments with a static 3-bit trim instead of triode MOS tuning. The original puts a MOS in
  the triode region in series with its poly resistors and tunes its gate voltage; at 1.2 V there is
  too little overdrive for a linear MOS resistor. Each shaper resistor here is a string of rppd
  units, and each unit's binary segments are shorted by switches at the summing node's end, where
  the voltage moves least. The code moves the peaking time in near-equal steps, and the INL row
  holds at every corner at the code chosen there.
- The feedback resistor stays a MOS, now in weak inversion. The original's Rf is two MOS in
  series in the triode region (its section 3.4). Rf must be tens to hundreds of megohms, far beyond
  any resistor, and it must carry the strip's leakage. An NMOS in weak inversion whose gate a
  replica sets does both, since its resistance follows the current it carries, and its copies Mp
  cancel the pole-zero over 0 to 1 nA (the tail rows at 0 and 1 nA).

{change_table}

## Limits

These rows are open in signoff/pending. The figures are this run's.

{limits_section}

The operating point over the five corners is in doc/dc-levels.md, the noise budget's history in
doc/noise-budget.md, the crossings of supply, temperature and passives in doc/crossings.md, and
each design failure with its fix in doc/design-notes.md.
"""


def spread(values):
    return f"{fmt(min(values))} to {fmt(max(values))}"


def write_doc(data, path, run_name):
    noise, lin, pulse, trim = data["noise"], data["linearity"], data["pulse"], data["trim"]
    untrimmed = [trim[c]["tpeak_untrimmed_us"] for c in CORNERS]
    low = min(CORNERS, key=lambda c: data["rate"][c]["pileup_pct"])
    high = max(CORNERS, key=lambda c: data["rate"][c]["pileup_pct"])
    if data["model"]:
        model_caption = "Dashed: the model's ENC at each corner (model bench, view: model)."
    else:
        model_caption = "The model's line is not drawn: this datasheet was made without the model bench."
    text = TEMPLATE.format(
        run_name=run_name,
        view_long=data["view_long"],
        verdict=f" Its sign-off verdict is SIGNOFF {data['verdict']}." if data["verdict"] else "",
        gain_range=spread([lin[c]["gain_mv_fc"] for c in CORNERS]),
        enc_range=spread([noise[c]["enc_e"] for c in CORNERS]),
        idd_ma=data["idd_ua"] / 1e3,
        idd_ua=data["idd_ua"],
        power_mw=data["power_mw"],
        sink_tt=noise["tt"]["sink_ua"],
        baseline_range=spread([pulse[c]["baseline_mv"] for c in CORNERS]),
        corner_table=corners_table(data),
        rows_table=rows_table(data),
        code_corner=CODE_CORNER,
        model_caption=model_caption,
        noise_table=noise_table(data),
        pileup_lo=data["rate"][low]["pileup_pct"],
        pileup_lo_corner=low,
        pileup_hi=data["rate"][high]["pileup_pct"],
        pileup_hi_corner=high,
        reset_code=RESET_CODE,
        untrimmed_lo=min(untrimmed),
        untrimmed_hi=max(untrimmed),
        trim_table=trim_table(data),
        rate_table=rate_table(data),
        change_table=change_table(data),
        limits_section=limits_section(data),
    )
    path.write_text(text, encoding="utf-8")


def main():
    parser = argparse.ArgumentParser(description="Draws the datasheet's curves and writes doc/datasheet.md "
                                                 "from a signoff run folder.")
    parser.add_argument("run", type=Path, help="the folder that holds spec/ (build/signoff/channel "
                                               "after signoff run, or the --out folder of signoff sim)")
    parser.add_argument("--run-name", required=True, help="how the datasheet names that run")
    parser.add_argument("--model", action="store_true",
                        help=f"draw the model's ENC line from spec/model/CORNER/{MODEL_FILE}")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc", help="where the .md and PNGs go")
    args = parser.parse_args()
    try:
        if not args.doc.is_dir():
            raise DatasheetError(f"{args.doc}: no such folder")
        data = collect(args.run, args.model)
        source = args.run_name
        for name, draw in CURVES:
            draw(data, args.doc / f"datasheet-{name}.png", source)
        write_doc(data, args.doc / "datasheet.md", args.run_name)
    except DatasheetError as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        return 1
    print(f"datasheet: {args.doc / 'datasheet.md'} and {len(CURVES)} curves from {args.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
