import json
import os
import re
import sys

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from benches import noise, tb  # noqa: E402
from fantail import model, opcheck  # noqa: E402
from fantail.measure import MeasureError, read_wrdata  # noqa: E402

CD_F = 40e-12
CTEST_F = 1e-12
SWEEP = "dec 20 1 100meg"
# the trim search costs about 90 s of the 4 minutes a corner may take; MODEL_TRIM=reset skips it
TRIM = os.environ.get("MODEL_TRIM", "search")


def corner_temp(header):
    m = re.search(r"^\s*\.temp\s+(\S+)", open(header).read(), re.M | re.I)
    if not m:
        raise tb.BenchError(f"{header}: no .temp line")
    return float(m.group(1)) + 273.15


# CSA_CORE AS BUILT


def csa_lines(text):
    """csa_core's device and wire-capacitor lines of a netlist text, as word lists."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "csa_core"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xXcC":
            lines.append(words)
    if not lines:
        raise tb.BenchError("no csa_core in the netlist")
    return lines


def group_lines(text, *groups):
    """csa_core's device lines of some noise groups (benches/noise.py's grouping by terminals)."""
    names = {n for n, nodes, mdl in noise.subckt_devices(text, "csa_core")
             if noise.csa_group(nodes, mdl) in groups}
    found = [w for w in csa_lines(text) if w[0].lower() in names]
    if not found:
        raise tb.BenchError(f"csa_core: no devices of the groups {', '.join(groups)}")
    return found


def copy_devices(lines, tag, nodes):
    """The device lines with new names and their nets renamed; a net not in NODES fails."""
    out = []
    for words in lines:
        plain = [w for w in words[1:] if "=" not in w]
        params = [w for w in words[1:] if "=" in w]
        terms = plain[:-1]
        for n in terms:
            if n.lower() not in nodes:
                raise tb.BenchError(f"{tag}: {words[0]} has a terminal on {n}, which the block leaves open")
        out.append(" ".join([f"X{tag}_{words[0][1:]}"] + [nodes[n.lower()] for n in terms]
                            + [plain[-1]] + params))
    return "\n".join(out) + "\n"


def capacitors(text):
    """(Cf units, Cp units, cap_cmim size, wiring at in to ground, wiring from in to fb)."""
    cf, cp, size, c_in, c_fb = 0, 0, None, 0.0, 0.0
    for words in csa_lines(text):
        plain = [w.lower() for w in words[1:] if "=" not in w]
        if words[0][0] in "cC":
            a, b, value = plain[0], plain[1], float(words[3])
            if "in" in (a, b):
                if "fb" in (a, b):
                    c_fb += value
                elif a != b:
                    c_in += value
        elif plain[-1] == "cap_cmim" and {plain[0], plain[1]} in ({"in", "fb"}, {"sum1", "fb"}):
            if {plain[0], plain[1]} == {"in", "fb"}:
                cf += 1
            else:
                cp += 1
            dims = " ".join(w for w in words if w.lower().startswith(("w=", "l=")))
            if size is not None and dims.lower() != size.lower():
                raise tb.BenchError("csa_core: Cf and Cp units of different sizes")
            size = dims
    if not (cf and cp and size):
        raise tb.BenchError(f"csa_core: Cf or Cp not found (Cf {cf}, Cp {cp} units)")
    return cf, cp, size, c_in, c_fb


# BLOCK RUNS


def channel_op(workdir, header, netlist, text, code, guess=None):
    """The channel's DC solution at Cd 40 pF and 1 nA, with Mf's and the copies' currents and
    conductances (GUESS: tb.solve_op)."""
    extra = ""
    for group in ("mf", "mp"):
        for k, words in enumerate(group_lines(text, group)):
            dev = f"@n.xch.xcsa.{words[0].lower()}.nsg13_lv_nmos"
            extra += (f"let {group}{k}_i = {dev}[ids]\nlet {group}{k}_g = {dev}[gds]\n"
                      f'echo "fbdev {group} $&{group}{k}_i $&{group}{k}_g"\n')
    body = tb.fixture(tb.SEARCH_STEP, code, cd="40p", ileak=noise.ILEAK)
    values, out = tb.solve_op(workdir, "model_channel", header, netlist, body, extra=extra, guess=guess)
    devs = {"mf": [], "mp": []}
    for group, ids, gds in re.findall(r"^fbdev (mf|mp) (\S+) (\S+)", out, re.M):
        devs[group].append((float(ids), float(gds)))
    if not (devs["mf"] and devs["mp"]):
        raise tb.BenchError("model_channel: Mf's or the copies' figures not printed")
    return values, devs


def forward_reverse(ids, gds, ut):
    """(If, Ir) of a weak-inversion device near Vds = 0 from its current and conductance: the
    conductance at the higher terminal is that terminal's current over UT."""
    if ids >= 0:
        ir = gds * ut
        return ir + ids, ir
    fwd = gds * ut
    return fwd, fwd + ids


def csa_blocks(workdir, header, netlist, text, values):
    """M1 alone at its terminals' DC levels, with the noise of its drain current; and the
    degenerated sink and the PMOS load on the bias's vbn and vbp, drains held at their levels,
    with the noise of the current they put into vcsa (the load's less the sink's)."""
    v = lambda n: values[n]
    guess = {"xb." + n[len("xch.xbias."):]: x for n, x in values.items() if n.startswith("xch.xbias.")}
    guess.update({"gn": v("xch.vbn"), "gp": v("xch.vbp")})
    body = f"""vdd vdd 0 {{vdd}}
vg1 g1 0 dc {v('in'):.9g} ac 1
vd1 d1 0 dc {v('xch.xcsa.f'):.9g}
hd1 od1 0 vd1 1
{copy_devices(group_lines(text, 'm1'), 'M1', {'in': 'g1', 'f': 'd1', 'vdd': 'vdd'})}
vrep rep 0 dc {v('xch.vin_rep'):.9g}
xb rep bref1 bref2 blo gn bnc gp bpc bps bpcs bns bncs bsf bisat vdd 0 bias
vd2 d2 0 dc {v('xch.xcsa.f'):.9g} ac 1
{copy_devices(group_lines(text, 'rd', 'mn1'), 'SINK', {'f': 'd2', 'vbn': 'gn', 'sd': 'sd2', 'vss': '0'})}
vd3 d3 0 dc {v('xch.xcsa.pc'):.9g}
{copy_devices(load_lines(text), 'LOAD', {'pc': 'd3', 'vbp': 'gp', 'vdd': 'vdd'})}
* the load's current into vcsa less the sink's out of f
hd2 od2 0 vd2 1
hd3 od3 od2 vd3 1
{tb.nodeset_lines(guess)}"""
    control = f"""op
print i(vd1) i(vg1) i(vd2) i(vd3)
ac lin 1 10k 10k
let gm1 = abs(i(vd1))
let cgg = abs(imag(i(vg1))) / (2 * pi * 1e4)
print gm1 cgg
noise v(od1) vg1 {SWEEP} 1
noise v(od3) vd2 {SWEEP} 1
set filetype=ascii
setplot noise1
write model_m1_noise.raw
setplot noise3
write model_fold_noise.raw
"""
    out = tb.deck(workdir, "model_csa", header, netlist, body, control)
    check(out, "model_csa.log")
    num = lambda key: float(re.search(r"^" + re.escape(key) + r"\s*=\s*(\S+)", out, re.M).group(1))
    try:
        figs = {k: num(k) for k in ("i(vd1)", "i(vg1)", "i(vd2)", "i(vd3)", "gm1", "cgg")}
    except AttributeError:
        raise tb.BenchError("model_csa: a figure of M1's block run is missing") from None
    raws = {b: tb.read_ascii_raw(os.path.join(workdir, f"model_{b}_noise.raw")) for b in ("m1", "fold")}
    return figs, raws


def load_lines(text):
    """MP1, the load: the PMOS fingers from vdd to pc with their gate on vbp."""
    names = {n for n, nodes, mdl in noise.subckt_devices(text, "csa_core")
             if "pmos" in mdl and nodes[1] == "vbp" and {nodes[0], nodes[2]} == {"pc", "vdd"}}
    found = [w for w in csa_lines(text) if w[0].lower() in names]
    if not found:
        raise tb.BenchError("csa_core: no load devices (vbp, pc to vdd)")
    return found


SHAPER_BLOCK = """.subckt shaper_block sum1 vin_rep cs xs vgf out t0 t1 t2 vdd vss
{copies}{mp}xsh sum1 vref1 vref2 v1 v1 v2 v2 t0 t1 t2 vbps vbpcs vbns vbncs vdd vss shaper
xsf v2 out vbsf vdd vss sf_buf
xbias vin_rep vref1 vref2 vlo vbn vbnc vbp vbpc vbps vbpcs vbns vbncs vbsf visat vdd vss bias
.ends shaper_block
"""
# the shaper block's own nets, which take the channel's levels as their starting guess
BLOCK_NETS = re.compile(r"^(out|xch\.(xsh|xsf|xbias)\..+|xch\.(vref1|vref2|v1|v2|vlo|vbn|vbnc|vbp|vbpc"
                        r"|vbps|vbpcs|vbns|vbncs|vbsf|visat))$")


def shaper_block(workdir, header, netlist, text, values, code, cap_size):
    """The shaper, bias and follower without csa_core: vin_rep, vcsa, vx and vgf held at their
    levels, copies of Cp from sum1 to vcsa's level and of Mp from sum1 to vx's (Mp's conductance
    sets A1's noise gain at low frequencies), the trim code and the load; a loose Cf unit beside it
    for its capacitance."""
    copies = copy_devices([w for w in csa_lines(text) if w[0][0] in "xX"
                           and [x.lower() for x in w[1:3]] in (["sum1", "fb"], ["fb", "sum1"])
                           and w[3].lower() == "cap_cmim"], "CP", {"sum1": "sum1", "fb": "cs"})
    mp = copy_devices(group_lines(text, "mp"), "MPC", {"sum1": "sum1", "vx": "xs", "vgf": "vgf", "vss": "vss"})
    guess = {n: x for n, x in values.items() if BLOCK_NETS.match(n)}
    body = f"""vdd vdd 0 {{vdd}}
vrep rep 0 dc {values['xch.vin_rep']:.9g}
vcs cs 0 dc {values['xch.vcsa']:.9g}
vxs xs 0 dc {values['xch.xcsa.vx']:.9g}
vgf gf 0 dc {values['xch.xcsa.vgf']:.9g}
iin 0 s1 dc 0 ac 1
xch s1 rep cs xs gf out t0 t1 t2 vdd 0 shaper_block
{tb.trim_sources(code)}cl out 0 2p
vcu cu 0 dc 0 ac 1
xcu cu 0 cap_cmim {cap_size}
{SHAPER_BLOCK.format(copies=copies, mp=mp)}{tb.nodeset_lines(guess)}"""
    control = f"""op
ac {SWEEP}
wrdata model_shaper_ac.dat v(xch.v1) v(xch.v2) v(out) i(vcu)
noise v(out) iin {SWEEP} 1
setplot noise1
set filetype=ascii
write model_shaper_noise.raw
"""
    out = tb.deck(workdir, "model_shaper", header, netlist, body, control)
    check(out, "model_shaper.log")
    f, (z1, z2, zo, icu) = read_wrdata(os.path.join(workdir, "model_shaper_ac.dat"), 4, complex_=True)
    f = np.real(f)
    raw = tb.read_ascii_raw(os.path.join(workdir, "model_shaper_noise.raw"))
    return f, z1, z2, zo, icu, raw


def check(out, log):
    try:
        opcheck.check_fallback(out, log)
    except opcheck.OperatingPointError as exc:
        raise tb.BenchError(str(exc)) from None


def band(f, lo, hi):
    sel = (f >= lo) & (f <= hi)
    if np.count_nonzero(sel) < 5:
        raise tb.BenchError(f"fewer than 5 points in [{lo:g}, {hi:g}] Hz")
    return sel


# THE MODEL'S PARAMETERS


def parameters(workdir, header, netlist, code, guess=None):
    text = open(netlist).read()
    temp_k = corner_temp(header)
    ut = model.K_B * temp_k / model.Q_E
    values, devs = channel_op(workdir, header, netlist, text, code, guess)
    figs, raws = csa_blocks(workdir, header, netlist, text, values)
    cf_units, cp_units, cap_size, c_in, c_fb = capacitors(text)

    # Mf and its copies
    mf = [forward_reverse(i, g, ut) for i, g in devs["mf"]]
    mp = [forward_reverse(i, g, ut) for i, g in devs["mp"]]

    f_sh, z1, z2, zo, icu, raw_sh = shaper_block(workdir, header, netlist, text, values, code, cap_size)
    k = int(np.argmin(np.abs(f_sh - 1e5)))
    c_unit = abs(np.imag(icu[k])) / (2 * np.pi * f_sh[k])
    # A1 and A2 invert
    sel = band(f_sh, 1e3, 1e6)
    r1, tau1 = model.fit_first_order(f_sh[sel], -z1[sel])
    sel = band(f_sh, 1e3, 2e6)
    g2, tau23, tau2tau3 = model.fit_second_order(f_sh[sel], -z2[sel] / z1[sel])
    follower = float(np.abs(zo[k] / z2[k]))

    # M1: gm, Cgg, gate current, white and flicker noise of its drain current
    m1 = raws["m1"]
    f = m1["frequency"]
    gm1 = figs["gm1"]
    white = model.part_spectrum(m1, set(noise.M1_PARTS["m1_channel"]))
    flicker = model.part_spectrum(m1, set(noise.M1_PARTS["m1_flicker"]))
    kf, af = model.fit_power_law(f, flicker / gm1 ** 2, 1e3, 3e6)

    params = {
        "temp_k": temp_k,
        "ct_f": CD_F + CTEST_F + figs["cgg"] + c_in,
        "cf_f": cf_units * c_unit + c_fb,
        "cp_f": cp_units * c_unit,
        "gf_s": sum(ir for _, ir in mf) / ut,
        "gp_s": sum(ir for _, ir in mp) / ut,
        "mf_i_a": sum(abs(i) for i, _ in devs["mf"]),
        "mp_i_a": sum(abs(i) for i, _ in devs["mp"]),
        "isat_a": sum(fw for fw, _ in mf),
        "tau1_s": tau1,
        "tau23_s": tau23,
        "tau2tau3_s2": tau2tau3,
        "gm1_s": gm1,
        "m1_white_a2_hz": float(np.median(white[band(f, 1e5, 1e7)])),
        "m1_kf_v2": kf,
        "m1_af": af,
        "ig_a": abs(figs["i(vg1)"]),
        "ileak_a": noise.ILEAK_A,
    }
    # the sink, the load and the bias's noise through vbn and vbp, each as a current at the fold
    fold = raws["fold"]
    names = [("sink", re.compile(r"^n\.xsink_")), ("load", re.compile(r"^n\.xload_")),
             ("bias_csa", re.compile(r"^n\.xb\."))]
    spectra = {g: ("fold", fold["frequency"], s) for g, s in model.group_spectra(fold, names).items()
               if g != "rest"}
    # the shaper block's sources at its output, scaled to a current into sum1 by the block's
    # transimpedance at low frequencies
    fs = raw_sh["frequency"]
    z_low = float(raw_sh["onoise_spectrum"][0] / raw_sh["inoise_spectrum"][0])
    # the copies of Mp are the model's own term
    groups = [("copies", re.compile(r"^n\.xch\.xmpc_"))]
    groups += [(g, re.compile(rx)) for g, rx in noise.groups_for(text) if g in ("a1", "a2", "shaper_r", "bias")]
    for g, s in model.group_spectra(raw_sh, groups).items():
        if g != "copies":
            spectra[g if g != "rest" else "follower"] = ("out", fs, s / z_low ** 2)
    extras = {
        "r1_ohm": r1, "g2": g2, "shaper_ohm": z_low, "follower": follower, "c_unit_f": c_unit, "cgg_f": figs["cgg"],
        "n_copies": cp_units / cf_units, "id1_a": abs(figs["i(vd1)"]), "isink_a": abs(figs["i(vd2)"]),
        # MP2 runs in weak inversion, where two UT keep it in saturation
        "vcsa_room_v": values["xch.xcsa.pc"] - values["xch.vcsa"] - 2 * ut,
        "mf_forward_a": sum(fw for fw, _ in mf), "mf_reverse_a": sum(ir for _, ir in mf),
    }
    return params, spectra, extras


CD_LINE_PF = (0.0, 10.0, 20.0, 30.0, 40.0, 50.0, 60.0)


def main():
    try:
        workdir, header, netlist = tb.env()
        if TRIM == "reset":
            code, dc27 = tb.RESET_CODE, None
        else:
            code, _, dc27 = tb.pick_code(workdir, header, netlist, cd="40p", ileak=noise.ILEAK)
        parts, gain, _ = noise.run_case("cd40", header, netlist, "40p", workdir, code, guess=dc27)
        shares = noise.grouped(workdir, "cd40", gain, open(netlist).read())
        params, spectra, extras = parameters(workdir, header, netlist, code, dc27)
        terms = model.enc_terms(params, spectra)
        peak, tpeak = model.unit_peak(model.check_params(params))
        err = model.rel_error_pct(terms["total"], parts["enc_e"])
    except (MeasureError, RuntimeError, OSError, KeyError, ValueError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        return 1
    print(f"enc_model_e = {terms['total']:.1f}")
    print(f"enc_transistor_e = {parts['enc_e']:.1f}")
    print(f"enc_err_pct = {err:.2f}")
    print(f"trim_code = {code}")
    for name, e in terms.items():
        if name != "total":
            print(f"model_{name}_e = {e:.1f}")
    for name, e in shares.items():
        print(f"transistor_{name}_e = {e:.1f}")
    print(f"model_tpeak_us = {tpeak * 1e6:.4f}")
    print(f"isat_na = {params['isat_a'] * 1e9:.3f}")
    print(f"gain_mv_fc = {gain * 1e-12:.4f}")
    for name, value in sorted(params.items()):
        print(f"param_{name} = {value:.6g}")
    for name, value in sorted(extras.items()):
        print(f"block_{name} = {value:.6g}")
    # ENC against the strip's capacitance, the bench's 40 pF swapped for each
    with open(os.path.join(workdir, "enc_cd.csv"), "w") as fh:
        fh.write("cd_pf,enc_e\n")
        for cd_pf in CD_LINE_PF:
            varied = dict(params, ct_f=params["ct_f"] + (cd_pf - 40.0) * 1e-12)
            fh.write(f"{cd_pf:g},{model.enc_terms(varied, spectra)['total']:.1f}\n")
    with open(os.path.join(workdir, "model.json"), "w") as fh:
        json.dump({"params": params, "extras": extras, "gain_v_per_c": gain, "trim_code": code,
                   "enc_model_e": terms["total"], "enc_transistor_e": parts["enc_e"],
                   "terms": terms, "transistor_shares": shares}, fh, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
