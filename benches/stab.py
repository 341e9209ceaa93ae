import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from benches import tb  # noqa: E402
from fantail import opcheck  # noqa: E402
from fantail.measure import MeasureError, loop_gain_tian, phase_margin, read_wrdata  # noqa: E402

# The circuit and its seven analyses are the hand-written deck benches/stab.sp. ngspice solves the
# operating point of every ac analysis from scratch, and from the deck's two-node guess that takes
# dynamic gmin stepping each time (about 13 s of a run's 95 s at tt). One op run finds the
# solution first; the deck then runs with every node's level as its nodeset, and each analysis
# converges by Newton from it to the circuit's own solution, which the probes check as before.
DECK = os.path.join(tb.ROOT, "benches", "stab.sp")
OWN_NODESET = re.compile(r"^\.nodeset\b.*$\n?", re.M | re.I)
ECHOED = ("stab_iref_ua", "csa_a0_swing_db")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def split_deck(text):
    """(body, control) of stab.sp: the circuit's lines after the title (its own .include of the
    shaper dropped, since every deck of tb.deck includes the levels) and the control block's
    lines (its num_threads line dropped for the same reason)."""
    lines = text.splitlines()
    try:
        start = next(k for k, l in enumerate(lines) if l.strip().lower() == ".control")
        end = next(k for k, l in enumerate(lines) if l.strip().lower() == ".endc")
    except StopIteration:
        raise tb.BenchError("stab.sp: no .control ... .endc block") from None
    if not lines or end < start:
        raise tb.BenchError("stab.sp: no .control ... .endc block")
    body = [l for l in lines[1:start] if not re.match(r"\.include\b", l.strip(), re.I)]
    control = [l for l in lines[start + 1:end] if l.strip().lower() != "set num_threads=1"]
    if not any(l.split()[:1] == ["ac"] for l in control):
        raise tb.BenchError("stab.sp: its control block runs no ac analysis")
    return "\n".join(body) + "\n", "\n".join(control) + "\n"


def with_cd(body, cd):
    """BODY with the row's detector capacitance: the last .param wins in ngspice."""
    return body + (f".param cd={cd}\n" if cd else "")


def guessed(body, values):
    """BODY with the deck's own two-node guess replaced by every node's level in VALUES."""
    if "in" not in values:
        raise tb.BenchError("stab: the DC solution holds no input level")
    return OWN_NODESET.sub("", body) + tb.nodeset_lines(values)


def echoed(text):
    """The figures that the deck's control block echoes, each once and a number."""
    found = {}
    for name in ECHOED:
        values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(values) != 1 or not re.fullmatch(NUMBER, values[0]):
            raise MeasureError(f"stab: {name} printed {len(values)} times or not as a number: {values}")
        found[name] = float(values[0])
    return found


def loop_figures(workdir):
    """Phase margin and crossing of each loop, and the CSA's A0 at 100 Hz, from the deck's data."""
    figures = {}
    for name, nvec in (("csa", 4), ("sh1", 3), ("sh2", 3)):
        f, vec = read_wrdata(os.path.join(workdir, f"stab_{name}.dat"), nvec, complex_=True)
        f = np.real(f)
        t = loop_gain_tian(vec[0], vec[1], vec[2])
        pm, fc = phase_margin(f, t)
        # each loop is designed to cross in the MHz range: a crossing far below means its gain is lost
        if fc < 1e4:
            raise MeasureError(f"{name} loop crosses unity at {fc:.3g} Hz: its loop gain is lost")
        figures[f"{name}_pm_deg"] = f"{pm:.2f}"
        figures[f"{name}_fc_mhz"] = f"{fc / 1e6:.3f}"
        if name == "csa":
            k = int(np.argmin(np.abs(f - 100.0)))
            figures["csa_a0_db"] = f"{20 * math.log10(abs(vec[0][k] / vec[3][k])):.2f}"
    return figures


def solve(workdir, header, netlist, body):
    """Every node's level at the deck's DC solution. Where the op falls back to a transient
    operating point (at ss_cold the input, which only Mf holds, can be lost), the op is solved
    again from every node's level at 27 C, as the other benches start from their 27 C solution;
    where that op falls back too, from the levels after a 1 us supply ramp (tb.powerup_levels, as
    tb.solve_op does). Newton then converges to the circuit's own solution, which is checked
    against the DC table either way."""
    probe = opcheck.probe(index=False, degen="v(xcsa.sd)")
    control = f"op\n{probe}set filetype=ascii\nwrite {{name}}.raw all\n"
    name = "stab_op"
    out = tb.deck(workdir, name, header, netlist, body, control.format(name=name))
    if opcheck.FALLBACK.search(out):
        # first from the solution at 27 C, where the op holds the input (as the trim search finds it)
        out27 = tb.deck(workdir, "stab_op27", header, netlist, body, control.format(name="stab_op27"), True)
        if not opcheck.FALLBACK.search(out27):
            levels = tb.node_values(tb.read_ascii_raw(os.path.join(workdir, "stab_op27.raw")))
        else:
            levels = tb.powerup_levels(workdir, "stab", header, netlist, body, False)
        name = "stab_op2"
        out = tb.deck(workdir, name, header, netlist, guessed(body, levels), control.format(name=name))
    opcheck.check_run(out, f"{name}.log")
    return tb.node_values(tb.read_ascii_raw(os.path.join(workdir, f"{name}.raw")))


def main():
    try:
        workdir, header, netlist = tb.env()
        with open(DECK) as fh:
            body, control = split_deck(fh.read())
        body = with_cd(body, os.environ.get("SIGNOFF_CD", ""))
        values = solve(workdir, header, netlist, body)
        out = tb.deck(workdir, "stab", header, netlist, guessed(body, values), control)
        opcheck.check_run(out, "stab.log")
        figures = {name: f"{value:.6g}" for name, value in echoed(out).items()}
        figures.update(loop_figures(workdir))
    except (MeasureError, opcheck.OperatingPointError, tb.BenchError, OSError) as exc:
        print(f"stab: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
