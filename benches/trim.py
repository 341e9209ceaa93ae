"""trim bench: the peaking time after trim, the code, and the untrimmed peaking time.

A command bench (once per corner and sample; SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST set).
It writes one deck into SIGNOFF_DIR that runs a 20 fC charge (Cd 40 pF, 1 nA leakage, 2 pF load)
at every code 0..7 at 27 C for the corner's process, picks the code whose peaking time lies nearest
1.0 us, and measures at the corner's own temperature and supply with that code held (tpeak_us), and
with the reset code 4 (tpeak_untrimmed_us). Peaking time: from the test step's 50 % point to the
output's peak (fantail.measure). Exits non-zero when a simulation or a measurement fails.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from fantail.measure import MeasureError, pulse_figures, read_wrdata, step_time  # noqa: E402

RESET_CODE = 4
TARGET = 1.0e-6


def bits(code):
    return code & 1, (code >> 1) & 1, (code >> 2) & 1


def deck(header, netlist):
    runs = []
    for code in range(8):
        b0, b1, b2 = bits(code)
        runs.append(f"alterparam tc0={b0}\nalterparam tc1={b1}\nalterparam tc2={b2}\nreset\n"
                    f"tran 10n 5u\nwrdata code{code}.dat v(out) v(st2)\n")
    return f"""* trim: every code at 27 C, then the corner with the chosen and the reset code
.include {header}
.include {netlist}
.include {ROOT}/cells/shaper.spice
.include {ROOT}/cells/channel.spice
.param tc0=0 tc1=0 tc2=1
vdd vdd 0 {{vdd}}
cd in 0 40p
ileak in 0 1n
vstep st 0 pwl(0 0 2u 0 2.005u -20m)
rst st st2 50
ctest st2 in 1p
xch in out t0 t1 t2 vdd 0 channel
vt0 t0s 0 {{vdd*tc0}}
rt0 t0s t0 1k
vt1 t1s 0 {{vdd*tc1}}
rt1 t1s t1 1k
vt2 t2s 0 {{vdd*tc2}}
rt2 t2s t2 1k
cl out 0 2p
btc tcel 0 v=temper
rtc tcel 0 1meg
.control
set num_threads=1
save v(out) v(st2) v(tcel)
op
set tcv = $&v(tcel)
echo "corner_temp = $tcv"
option temp=27
{''.join(runs)}.endc
.end
"""


def corner_deck(header, netlist, code, tag):
    b0, b1, b2 = bits(code)
    text = deck(header, netlist)
    body = text.split(".control\n")[0]
    body = body.replace(".param tc0=0 tc1=0 tc2=1", f".param tc0={b0} tc1={b1} tc2={b2}")
    return body + f""".control
set num_threads=1
save v(out) v(st2)
tran 10n 5u
wrdata {tag}.dat v(out) v(st2)
.endc
.end
"""


def ngspice(path, workdir):
    proc = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    with open(path[:-3] + ".log", "w") as fh:
        fh.write(out)
    if proc.returncode != 0 or re.search(r"^\s*Error", out, re.M):
        raise RuntimeError(f"ngspice failed on {path}")
    return out


def tpeak(workdir, name):
    t, (vout, vst) = read_wrdata(os.path.join(workdir, name + ".dat"), 2)
    return pulse_figures(t, vout, step_time(t, vst), tail_after=1e-6)["tpeak"]


def main():
    workdir = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (workdir and header and netlist):
        print("trim: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    try:
        path = os.path.join(workdir, "search.sp")
        with open(path, "w") as fh:
            fh.write(deck(header, netlist))
        ngspice(path, workdir)
        tp27 = [tpeak(workdir, f"code{c}") for c in range(8)]
        code = min(range(8), key=lambda c: abs(tp27[c] - TARGET))
        for tag, c in (("trimmed", code), ("untrimmed", RESET_CODE)):
            path = os.path.join(workdir, tag + ".sp")
            with open(path, "w") as fh:
                fh.write(corner_deck(header, netlist, c, tag))
            ngspice(path, workdir)
        tp = tpeak(workdir, "trimmed")
        tpu = tpeak(workdir, "untrimmed")
    except (MeasureError, RuntimeError, OSError) as exc:
        print(f"trim: {exc}", file=sys.stderr)
        return 1
    for c in range(8):
        print(f"tpeak27_code{c}_us = {tp27[c] * 1e6:.4f}")
    print(f"code = {code}")
    print(f"tpeak_us = {tp * 1e6:.4f}")
    print(f"tpeak_untrimmed_us = {tpu * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
