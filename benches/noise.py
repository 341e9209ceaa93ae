import os
import re
import sys

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from benches import tb  # noqa: E402
from fantail.measure import (  # noqa: E402
    Q_E, MeasureError, enc_parts, enc_slope, noise_groups, pulse_figures, read_wrdata, step_time)

ILEAK = "1n"
ILEAK_A = 1e-9
QTEST = 20e-15


def subckt_devices(netlist, cell):
    """[(name, nodes, model)] of the devices (X lines) of one .subckt in a netlist text."""
    devices, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "xX":
            plain = [w for w in words[1:] if "=" not in w]
            devices.append((words[0].lower(), [n.lower() for n in plain[:-1]], plain[-1].lower()))
    if not devices:
        raise RuntimeError(f"no devices of {cell} in the netlist")
    return devices


# The level shift's nets: Mf and the Mp copies take their drain from vx, which RSH sets above fb
# (= vcsa) by the current of MSN, RSS and the MSD/MSH mirror
SHIFT_NETS = {"vx", "shd", "shs"}


def csa_group(nodes, model):
    """The noise group of one csa_core device, by its terminals (names survive extraction)."""
    if model == "rppd":
        if set(nodes[:2]) == {"sd", "vss"}:
            return "rd"
        return "shift" if set(nodes[:2]) & SHIFT_NETS else "rest"
    if "mos" not in model or len(nodes) < 4:
        return "rest"
    d, g, s = nodes[:3]
    ds = {d, s}
    if "pmos" in model and g == "in" and ds == {"f", "vdd"}:
        return "m1"
    if ds & {"bt", "bm"} or g == "bm":
        return "booster"
    if g == "vbn" and ds == {"f", "sd"}:
        return "mn1"
    if g == "vgf" and ds == {"vx", "in"}:
        return "mf"
    if g == "vgf" and ds == {"vx", "sum1"}:
        return "mp"
    if {d, g, s} & SHIFT_NETS:
        return "shift"
    if ds in ({"vcsa", "f"}, {"vcsa", "pc"}) or (g == "vbp" and ds == {"pc", "vdd"}):
        return "cascodes_load"
    return "rest"


# csa_core's groups in the order of the noise table; each must have devices
CSA_GROUPS = ("m1", "booster", "rd", "mn1", "mf", "mp", "shift", "cascodes_load")

# the other cells' groups by instance path: the shaper's amplifiers and its resistor strings
# (rtrim units with their switches), the vbn line's filter resistors and the rest of the bias
CELL_GROUPS = (
    ("a1", r"^n\.xch\.xsh\.xa1\."),
    ("a2", r"^n\.xch\.xsh\.xa2\."),
    ("r1", r"^n\.xch\.xsh\.xr1"),
    ("ra", r"^n\.xch\.xsh\.xra"),
    ("rb", r"^n\.xch\.xsh\.xrb"),
    ("r2", r"^n\.xch\.xsh\.xr2"),
    ("vbn_filter", r"^n\.xch\.xbias\.xrfn\d\."),
    ("bias", r"^n\.xch\.xbias\."),
)


def groups_for(netlist):
    """Group regexes on ngspice's device paths: csa_core's by connectivity, the rest by cell."""
    members = {}
    for name, nodes, model in subckt_devices(netlist, "csa_core"):
        members.setdefault(csa_group(nodes, model), []).append(re.escape(name))
    missing = set(CSA_GROUPS) - set(members)
    if missing:
        raise RuntimeError(f"csa_core: no devices found for {sorted(missing)}")
    groups = [(g, r"^n\.xch\.xcsa\.(" + "|".join(members[g]) + r")\.") for g in CSA_GROUPS]
    return groups + list(CELL_GROUPS)


def sink_current(netlist):
    """An ngspice expression for the A0 sink's current: the sum over its devices (fingers)."""
    names = [n for n, nodes, model in subckt_devices(netlist, "csa_core")
             if "nmos" in model and csa_group(nodes, model) == "mn1"]
    return " + ".join(f"@n.xch.xcsa.{n}.nsg13_lv_nmos[ids]" for n in names)


def short_degeneration(netlist, replica_scale=1.0):
    """The netlist with each degeneration rppd (csa_core's sd and rsd to vss, the bias's sdn to
    vss) replaced by a 0 V source, a noiseless short, and the bias's vbn replica (MDN) widened by
    replica_scale, to bring the sinks back to their current."""
    wanted = {"csa_core": [{"sd", "vss"}, {"rsd", "vss"}], "bias": [{"sdn", "vss"}]}
    out, done, cell = [], [], None
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1].lower()
        elif words and words[0].lower() == ".ends":
            cell = None
        if cell in wanted and words and words[0][0] in "xX" and "rppd" in [w.lower() for w in words]:
            if {words[1].lower(), words[2].lower()} in wanted[cell]:
                line = f"V{words[0][1:]}_SHORT {words[1]} {words[2]} 0"
                done.append((cell, words[1].lower(), words[2].lower()))
        if cell == "bias" and words and words[0].upper() == "XMDN":
            m = re.search(r"\bw=([0-9.eE+-]+)u", line)
            if not m:
                raise RuntimeError("bias: XMDN has no w=...u")
            line = line.replace(m.group(0), f"w={float(m.group(1)) * replica_scale:.4g}u")
            done.append(("bias", "xmdn", ""))
        out.append(line)
    if len(done) < 4:
        raise RuntimeError(f"degeneration resistors not all found in the netlist (found {done})")
    return "\n".join(out) + "\n"


def run_case(tag, header, netlist_path, cd, workdir, code, degen=True, guess=None):
    """ENC parts, gain (V/C) and sink current (uA) of one case; GUESS is a DC solution of the same
    netlist (tb.solve_op)."""
    body = tb.fixture(tb.SEARCH_STEP, code, cd=cd, ileak=ILEAK)
    sink = sink_current(open(netlist_path).read())
    # The noise and AC runs start from the DC solution that an op run of their own finds and
    # checks (tb.solve_op): their plots hold no node voltages to check, and at ss_cold a later
    # analysis in the same ngspice run, or a small change to the deck, can make ngspice's homotopy
    # fall back (design note 30). Each runs in a deck of its own, so that ngspice names its plots
    # noise1, noise2. The transient starts from the same solution (tb.run's guess).
    values, out = tb.solve_op(workdir, tag, header, netlist_path, body, degen=degen, guess=guess,
                              extra=f'let isink = {sink}\necho "sink_ua = $&isink"\n')
    tb.run(workdir, tag, header, netlist_path, body, degen=degen, guess=values, control=f"""save v(out) v(st2)
tran 5n 6u
wrdata {tag}_tran.dat v(out) v(st2)
""")
    tb.run_from_op(workdir, tag + "_noise", header, netlist_path, body, f"""noise v(out) vstep dec 20 1 100meg 1
setplot noise1
wrdata {tag}_noise.dat onoise_spectrum
set filetype=ascii
write {tag}_noise1.raw
""", values)
    tb.run_from_op(workdir, tag + "_ac", header, netlist_path, body, f"""alter vstep ac=0
alter iac ac=1
ac dec 20 1 100meg
wrdata {tag}_hi.dat v(out)
""", values)
    m = re.search(r"^sink_ua = (\S+)", out, re.M)
    if not m:
        raise tb.BenchError(f"{tag}: no sink current printed")
    isink = float(m.group(1)) * 1e6
    t, (vout, vst) = read_wrdata(os.path.join(workdir, f"{tag}_tran.dat"), 2)
    fig = pulse_figures(t, vout, step_time(t, vst), tail_after=1e-6)
    gain = fig["peak"] / QTEST
    f, (on,) = read_wrdata(os.path.join(workdir, f"{tag}_noise.dat"), 1)
    fh_, (hi,) = read_wrdata(os.path.join(workdir, f"{tag}_hi.dat"), 1, complex_=True)
    parts = enc_parts(f, on, gain, ileak=ILEAK_A, f_h=np.real(fh_), h_i=hi)
    return parts, gain, isink


# PSP's igig is the channel's induced gate noise (it follows idid at every frequency); the gate
# current's shot noise is igs and igd
M1_PARTS = {"m1_flicker": ["flicker"], "m1_channel": ["idid", "ididedge", "igig"],
            "m1_gate": ["igs", "igd"]}


def grouped(workdir, tag, gain, netlist):
    """Each group's share of the output noise in e rms, from the noise1 spectra of one case."""
    vec = tb.read_ascii_raw(os.path.join(workdir, f"{tag}_noise1.raw"))
    f = vec.get("frequency")
    if f is None or "onoise_spectrum" not in vec:
        raise RuntimeError(f"{tag}_noise1.raw has no frequency or onoise_spectrum")
    spectra = {n: v for n, v in vec.items() if n.startswith("onoise_") and n != "onoise_spectrum"}
    power = noise_groups(f, spectra, groups_for(netlist), split={"m1": M1_PARTS})
    return {g: np.sqrt(p) / gain / Q_E for g, p in power.items()}


def main():
    try:
        workdir, header, netlist = tb.env()
        code, _, dc27 = tb.pick_code(workdir, header, netlist, cd="40p", ileak=ILEAK)
        p40, g40, i40 = run_case("cd40", header, netlist, "40p", workdir, code, guess=dc27)
        groups = grouped(workdir, "cd40", g40, open(netlist).read())
        p20, _, _ = run_case("cd20", header, netlist, "20p", workdir, code, guess=dc27)
    except (MeasureError, RuntimeError, OSError) as exc:  # tb.BenchError is a RuntimeError
        print(f"noise: {exc}", file=sys.stderr)
        return 1
    print(f"enc_e = {p40['enc_e']:.1f}")
    print(f"enc_circuit_e = {p40['enc_circuit_e']:.1f}")
    print(f"enc_shot_e = {p40['enc_shot_e']:.1f}")
    print(f"enc20_e = {p20['enc_e']:.1f}")
    print(f"enc_slope_e_pf = {enc_slope([20.0, 40.0], [p20['enc_e'], p40['enc_e']]):.2f}")
    print(f"gain_mv_fc = {g40 * 1e-12:.4f}")
    print(f"sink_ua = {i40:.1f}")
    print(f"trim_code = {code}")
    for g, e in groups.items():
        print(f"noise_{g}_e = {e:.1f}")
    sys.stdout.flush()

    # DEGENERATION SHORTED
    # its failure leaves enc_nodegen_e unprinted, which fails that row alone
    try:
        nodegen = os.path.join(workdir, "netlist_nodegen.spice")
        with open(nodegen, "w") as fh:
            fh.write(short_degeneration(open(netlist).read()))
        pnd, _, ind = run_case("nodegen", header, nodegen, "40p", workdir, code, degen=False)
        if abs(ind / i40 - 1.0) > 0.02:
            # one correction of the replica's width; the printed currents show what was reached
            with open(nodegen, "w") as fh:
                fh.write(short_degeneration(open(netlist).read(), ind / i40))
            pnd, _, ind = run_case("nodegen", header, nodegen, "40p", workdir, code, degen=False)
    except (MeasureError, RuntimeError, OSError) as exc:
        print(f"noise: the copy with the degeneration shorted failed: {exc}", file=sys.stderr)
        return 0
    print(f"enc_nodegen_e = {pnd['enc_e']:.1f}")
    print(f"sink_nodegen_ua = {ind:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
