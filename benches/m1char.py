"""M1 characterisation: ENC terms of the input PMOS over W, L and current at Cd 40 pF.

Run by hand: python3 benches/m1char.py [corner ...]. Ideal sources and an ideal CR-(RC)^2 weighting
stand for the rest of the channel, so no signoff row uses it.
"""
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)
from fantail.measure import integrate_psd, read_wrdata  # noqa: E402

Q = 1.602e-19
TAU0 = 0.5e-6
CD = 40e-12
CF = 0.2e-12
CWIRE = 0.2e-12
VDRAIN = 0.34
CORNERS = {
    "tt": ("tt", "typ", "typ", 27, 1.2),
    "ff_hot": ("ff", "bcs", "bcs", 85, 1.32),
    "ss_cold": ("ss", "wcs", "wcs", -20, 1.08),
}
# W and L in um, fingers: the first cut, the chosen device, and the ones the Vsg bound excludes
GEOMETRIES = ((500, 1.0, 50), (600, 1.0, 60), (700, 1.25, 80), (800, 1.25, 80), (1000, 1.0, 100),
              (1000, 1.5, 100), (1400, 2.0, 140), (1000, 0.5, 100), (2000, 0.5, 200))
CURRENTS = (1.0e-3, 1.3e-3)
OUT = os.path.join(ROOT, "build", "m1char")


def header(corner):
    mos, res, cap, temp, vdd = CORNERS[corner]
    lib = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    return (f".lib {lib}/cornerMOSlv.lib mos_{mos}\n.lib {lib}/cornerRES.lib res_{res}\n"
            f".lib {lib}/cornerCAP.lib cap_{cap}\n.option seed=1 method=gear reltol=1e-4\n"
            f".temp {temp}\n.param vdd={vdd}\n")


def device(w, l, ng):
    wf = w / ng
    # source and drain strips of 0.34 um between fingers, shared
    ad = 0.34 * wf * (ng // 2 + 1)
    pd = 2 * (wf + 0.34) * (ng // 2 + 1)
    return (f"XM1 d g vdd vdd sg13_lv_pmos w={w:g}u l={l:g}u ng={ng} m=1 "
            f"as={ad:.4g}p ad={ad:.4g}p ps={pd:.4g}u pd={pd:.4g}u"), ng


def run(name, corner, body, control):
    os.makedirs(OUT, exist_ok=True)
    path = os.path.join(OUT, name + ".sp")
    with open(path, "w") as fh:
        fh.write(f"* {name}\n{header(corner)}{body}.control\nset num_threads=1\n{control}.endc\n.end\n")
    # ngspice loads the kit's OSDI models from a .spiceinit in its working folder
    env = dict(os.environ, PDK="ihp-sg13g2")
    init = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    with open(init) as src, open(os.path.join(OUT, ".spiceinit"), "w") as dst:
        dst.write(src.read())
    proc = subprocess.run(["ngspice", "-b", path], cwd=OUT, capture_output=True, text=True, env=env)
    out = proc.stdout + proc.stderr
    with open(os.path.join(OUT, name + ".log"), "w") as fh:
        fh.write(out)
    if proc.returncode != 0 or re.search(r"^\s*Error|failed!|Transient op started", out, re.M):
        raise RuntimeError(f"ngspice failed on {path}")
    return out


def gate_voltages(corner, w, l, ng):
    """Gate voltage for each current of CURRENTS, from a DC sweep of the gate with the drain held."""
    dev, _ = device(w, l, ng)
    tag = f"sweep_{corner}_{w:g}_{l:g}"
    body = f"vdd vdd 0 {{vdd}}\nvd d 0 {VDRAIN}\nvg g 0 0.5\n{dev}\n"
    run(tag, corner, body, f"dc vg 0.2 1.2 0.002\nlet vsg = v(vdd) - v(g)\nwrdata {tag}.dat i(vd) vsg\n")
    vg, (idr, _) = read_wrdata(os.path.join(OUT, tag + ".dat"), 2)
    order = np.argsort(idr)
    return {i: float(np.interp(i, idr[order], np.real(vg)[order])) for i in CURRENTS}


def point(corner, w, l, ng, i, vgate):
    """ENC terms (e rms) and the operating point at one W, L and current."""
    dev, ng = device(w, l, ng)
    tag = f"m1_{corner}_{w:g}_{l:g}_{i * 1e6:.0f}"
    body = (f"vdd vdd 0 {{vdd}}\nvd d 0 {VDRAIN}\nvg g 0 dc {vgate:.6f} ac 1\n{dev}\n"
            "hd od 0 vd 1\nhg og 0 vg 1\n")
    out = run(tag, corner, body, f"""op
print @n.xm1.nsg13_lv_pmos[gm] @n.xm1.nsg13_lv_pmos[ids] i(vg) v(vdd)
ac lin 1 1meg 1meg
let cgg = abs(imag(i(vg))) / (2 * pi * 1e6)
print cgg
noise v(od) vg dec 20 1 100meg 1
setplot noise1
wrdata {tag}_drain.dat onoise_spectrum
set filetype=ascii
write {tag}_drain.raw
""")
    num = lambda key: float(re.search(re.escape(key) + r"\s*=\s*(\S+)", out).group(1))
    gm = num("@n.xm1.nsg13_lv_pmos[gm]")
    ig = num("i(vg)")
    cgg = num("cgg")
    vdd = num("v(vdd)")
    run(tag + "_g", corner, body, f"""noise v(og) vg dec 20 1 100meg 1
setplot noise1
wrdata {tag}_gate.dat onoise_spectrum
""")
    raw = read_raw(os.path.join(OUT, tag + "_drain.raw"))
    f = raw["frequency"]
    flick = sum(v for k, v in raw.items() if k.endswith("_flicker"))
    chan = sum(v for k, v in raw.items() if k.endswith("_idid"))
    # the model's igig part appears at the drain, about half of idid; the channel's noise bench
    # lists it as M1's gate-current share, so it is kept apart here too
    igig = sum(v for k, v in raw.items() if k.endswith("_igig"))
    fg, (sg,) = read_wrdata(os.path.join(OUT, tag + "_gate.dat"), 1)
    ctot = CD + CF + CWIRE + cgg
    w2 = weight(f)
    enc = lambda s_i: np.sqrt(integrate_psd(f, s_i * w2)) / (2 / np.e ** 2) / Q
    # series noise as an input current: S_id / gm^2 . (omega Ctot)^2, then the common 1/omega^2
    series = lambda s_id: s_id / gm ** 2 * ctot ** 2 * (2 * np.pi * f) ** 2
    e_fl = enc(series(flick ** 2))
    e_ch = enc(series(chan ** 2))
    e_ig = enc(series(igig ** 2))
    e_g = enc(np.interp(f, np.real(fg), sg ** 2))
    return dict(vsg=vdd - vgate, gm_id=gm / i, cgg=cgg, ig=ig, ng=ng,
                flicker=e_fl, channel=e_ch, igig=e_ig, gate=e_g,
                total=np.sqrt(e_fl ** 2 + e_ch ** 2 + e_ig ** 2 + e_g ** 2))


def weight(f):
    """|H|^2 of an input current through a CSA (1/(j omega), Cf taken out) and CR-(RC)^2."""
    s = 2j * np.pi * f * TAU0
    h = (s / (1 + s) ** 3) / (2j * np.pi * f)
    return np.abs(h) ** 2


def read_raw(path):
    with open(path) as fh:
        lines = fh.read().splitlines()
    nvar = int(next(x for x in lines if x.startswith("No. Variables:")).split(":")[1])
    npts = int(next(x for x in lines if x.startswith("No. Points:")).split(":")[1])
    iv, ival = lines.index("Variables:"), lines.index("Values:")
    names = [lines[iv + 1 + k].split()[1] for k in range(nvar)]
    nums = [float(x.split()[-1]) for x in lines[ival + 1:] if x.split()]
    data = np.array(nums).reshape(npts, nvar)
    return {n: data[:, k] for k, n in enumerate(names)}


def main():
    corners = sys.argv[1:] or ["tt", "ff_hot"]
    print("| corner | W/L (um) | fingers | I (mA) | Vsg (V) | gm/Id (1/V) | Cgg (pF) | Ig (nA) "
          "| flicker (e) | channel (e) | igig (e) | gate shot (e) | M1 total (e) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for corner in corners:
        for w, l, ng in GEOMETRIES:
            vgs = gate_voltages(corner, w, l, ng)
            for i in CURRENTS:
                p = point(corner, w, l, ng, i, vgs[i])
                print(f"| {corner} | {w:g}/{l:g} | {p['ng']} | {i * 1e3:.1f} | {p['vsg']:.3f} "
                      f"| {p['gm_id']:.1f} | {p['cgg'] * 1e12:.2f} | {p['ig'] * 1e9:.2f} "
                      f"| {p['flicker']:.0f} | {p['channel']:.0f} | {p['igig']:.0f} | {p['gate']:.0f} "
                      f"| {p['total']:.0f} |", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
