import os
import re
import subprocess

import numpy as np

from fantail import opcheck
from fantail.measure import MeasureError, pulse_figures, read_wrdata, step_time

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
RESET_CODE = 4
TARGET_S = 1.0e-6


class BenchError(RuntimeError):
    """A simulation that failed or printed what a bench cannot read."""


def env():
    """(workdir, header, netlist) from the environment signoff sets for a command bench."""
    workdir = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (workdir and header and netlist):
        raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return workdir, header, netlist


def bits(code):
    if not 0 <= code <= 7:
        raise BenchError(f"trim code {code} outside 0..7")
    return code & 1, (code >> 1) & 1, (code >> 2) & 1


# The input is held at DC only by Mf's nanoamperes, and gmin stepping, which loads every node,
# loses it at ss_cold: a starting guess for its level lets the solver find the working point,
# which every bench then checks against the DC table.
NODESET = ".nodeset v(in)={vdd-0.6}"


def trim_sources(code):
    """The trim code's three sources, each driving its pin through 1 kohm (doc/trim-register.md:
    a static code, so the resistance sets only how fast a pin settles)."""
    b0, b1, b2 = bits(code)
    return f"""vt0 t0s 0 {{vdd*{b0}}}
rt0 t0s t0 1k
vt1 t1s 0 {{vdd*{b1}}}
rt1 t1s t1 1k
vt2 t2s 0 {{vdd*{b2}}}
rt2 t2s t2 1k
"""


def fixture(step, code=RESET_CODE, cd="40p", ileak="1n"):
    """The channel with its strip, test charge (step: a PWL list of 'time value' pairs), trim and load."""
    return f"""vdd vdd 0 {{vdd}}
{NODESET}
cd in 0 {cd}
ileak in 0 {ileak}
vstep st 0 dc 0 ac 1 pwl({step})
rst st st2 50
ctest st2 in 1p
iac in 0 dc 0 ac 0
xch in out t0 t1 t2 vdd 0 channel
{trim_sources(code)}cl out 0 2p
"""


def with_probes(control):
    """CONTROL with the operating-point probe after every op and tran (fantail.opcheck)."""
    # a save list restricts every analysis, so the probe's vectors join one only where it exists
    saves = any(line.split()[:1] == ["save"] for line in control.splitlines())
    lines = [f"save {opcheck.SAVE}"] if saves else []
    for line in control.splitlines():
        lines.append(line)
        word = line.split()[0].lower() if line.split() else ""
        if word == "op":
            lines.append(opcheck.probe(index=False).rstrip())
        elif word == "tran":
            lines.append(opcheck.probe().rstrip())
    return "\n".join(lines) + "\n"


def deck(workdir, name, header, netlist, body, control, temp27=False):
    """Writes NAME.sp into workdir, runs ngspice there and returns its output; fails on any error."""
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as fh:
        fh.write(f"""* {name}
.include {header}
{'.temp 27' if temp27 else ''}
.include {netlist}
.include {ROOT}/cells/shaper.spice
.include {ROOT}/cells/channel.spice
{body}.control
set num_threads=1
{control}.endc
.end
""")
    proc = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    with open(os.path.join(workdir, name + ".log"), "w") as fh:
        fh.write(out)
    if proc.returncode != 0 or re.search(r"^\s*Error|failed!", out, re.M):
        raise BenchError(f"ngspice failed on {path} (see {name}.log)")
    return out


# nodes of csa_core and the bias, which the trim code does not move
HELD = re.compile(r"^(in|xch\.(xcsa|xbias)\.[^#]+|xch\.(vcsa|sum1|vin_rep|vref1|vref2|vlo|vbsf|visat"
                  r"|vbp|vbpc|vbn|vbnc|vbps|vbpcs|vbns|vbncs))$")


def node_values(vec, held_only=False):
    """{node: value} of a rawfile's node voltages at its last point (devices' inner nodes left out)."""
    values = {}
    for key, value in vec.items():
        m = re.fullmatch(r"v\((.+)\)", key)
        if m and "#" not in m.group(1) and (not held_only or HELD.match(m.group(1))):
            values[m.group(1)] = value[-1]
    if "in" not in values:
        raise BenchError("no input node among the rawfile's vectors")
    return values


def nodeset_lines(values, per_line=12):
    items = [f"v({n})={v:.9g}" for n, v in values.items()]
    return "".join(".nodeset " + " ".join(items[k:k + per_line]) + "\n"
                   for k in range(0, len(items), per_line))


OP_CONTROL = "op\n{probe}{extra}set filetype=ascii\nwrite {name}.raw all\n"
POWERUP_S = 6e-3


def powerup_levels(workdir, name, header, netlist, body, temp27):
    """Every node's level POWERUP_S after a 1 us supply ramp from 0 V (a transient from rest)."""
    supply = "vdd vdd 0 {vdd}\n"
    if supply not in body:
        raise BenchError(f"{name}: no supply line to ramp for the power-up")
    ramp = body.replace(supply, "vdd vdd 0 pwl(0 0 1u {vdd})\n", 1)
    # only the last 20 us are stored
    deck(workdir, name + "_ramp", header, netlist, ramp,
         f"tran 2u {POWERUP_S:g} {POWERUP_S - 20e-6:g} uic\nset filetype=ascii\nwrite {name}_ramp.raw all\n",
         temp27)
    return node_values(read_ascii_raw(os.path.join(workdir, f"{name}_ramp.raw")))


def solve_op(workdir, name, header, netlist, body, temp27=False, degen=True, extra="", guess=None):
    """The channel's DC solution, every node's level, and the op run's output.

    At ss_cold, and for some mismatch samples there, gmin and source stepping can lose the input,
    which only Mf holds, and ngspice falls back to a transient operating point (design notes 23,
    28, 30). The op first runs with the input's starting guess; where it falls back, the channel
    is powered up from a 1 us supply ramp for 6 ms and the op is solved again from every node's
    powered-up level. The solution is the circuit's own in both cases (Newton converges without a
    fallback), and it is checked against the DC table. GUESS, a DC solution of the same circuit
    at another trim code or temperature, replaces the input's starting guess with every node's
    level (as in run)."""
    probe = opcheck.probe(index=False)
    op_name = name + "_op"
    out = deck(workdir, op_name, header, netlist, body if guess is None else from_solution(body, guess, False),
               OP_CONTROL.format(probe=probe, extra=extra, name=op_name), temp27)
    if opcheck.FALLBACK.search(out):
        levels = powerup_levels(workdir, name, header, netlist, body, temp27)
        op_name = name + "_op2"
        out = deck(workdir, op_name, header, netlist, body.replace(NODESET + "\n", "") + nodeset_lines(levels),
                   OP_CONTROL.format(probe=probe, extra=extra, name=op_name), temp27)
    try:
        opcheck.check_run(out, f"{op_name}.log", degen=degen)
    except opcheck.OperatingPointError as exc:
        raise BenchError(str(exc)) from None
    return node_values(read_ascii_raw(os.path.join(workdir, f"{op_name}.raw"))), out


# nodes that the trim code drives: a solution found at one code gives them no guess at another
TRIM_NODE = re.compile(r"^(t[012]s?|.+\.t[012]b?)$")


def from_solution(body, values, tran):
    """BODY started from a DC solution: every node's level as its nodeset (the nodes that the trim
    code drives left out) and, for a transient (whose initial solution ngspice finds without the
    nodeset), csa_core's and the bias's levels as .ic, held through the initial solution and
    released at t = 0."""
    guess = {n: v for n, v in values.items() if not TRIM_NODE.match(n)}
    text = body.replace(NODESET + "\n", "") + nodeset_lines(guess)
    if tran:
        text += "".join(f".ic v({n})={v:.9g}\n" for n, v in values.items() if HELD.match(n))
    return text


def run(workdir, name, header, netlist, body, control, temp27=False, degen=True, guess=None):
    """Runs a deck and returns its output; fails on any error, on a fallback to a transient
    operating point and on a DC level off the DC table.

    GUESS, a DC solution of the same channel (at another trim code or temperature), gives every
    node a nodeset: Newton then converges in a few steps where ngspice's homotopy takes seconds
    at every analysis. Either way the solution is the circuit's own and is checked. A deck whose
    initial solution fell back is run once more from the channel's DC solution (solve_op)."""
    out = deck(workdir, name, header, netlist,
               body if guess is None else from_solution(body, guess, False), with_probes(control), temp27)
    if opcheck.FALLBACK.search(out):
        values, _ = solve_op(workdir, name, header, netlist, body, temp27, degen)
        out = deck(workdir, name, header, netlist, from_solution(body, values, "tran" in control),
                   with_probes(control), temp27)
    try:
        opcheck.check_run(out, f"{name}.log", degen=degen)
    except opcheck.OperatingPointError as exc:
        raise BenchError(str(exc)) from None
    return out


def run_from_op(workdir, name, header, netlist, body, control, values, temp27=False):
    """An analysis whose plots hold no node voltages (noise, ac), started from a DC solution that
    solve_op found and checked; it fails on any error and on a fallback."""
    out = deck(workdir, name, header, netlist, from_solution(body, values, False), control, temp27)
    try:
        opcheck.check_fallback(out, f"{name}.log")
    except opcheck.OperatingPointError as exc:
        raise BenchError(str(exc)) from None
    return out


def read_ascii_raw(path):
    """Vectors of an ngspice ASCII rawfile (one plot): {name: numpy array}."""
    with open(path) as fh:
        lines = fh.read().splitlines()
    try:
        nvar = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        npts = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        iv = lines.index("Variables:")
        ival = lines.index("Values:")
    except (StopIteration, ValueError) as exc:
        raise BenchError(f"{path}: not an ngspice ASCII rawfile ({exc})") from None
    names = [lines[iv + 1 + k].split()[1] for k in range(nvar)]
    nums = []
    for line in lines[ival + 1:]:
        parts = line.split()
        if parts:
            nums.append(float(parts[-1]))
    if len(nums) != nvar * npts:
        raise BenchError(f"{path}: {len(nums)} values, expected {nvar * npts}")
    data = np.array(nums).reshape(npts, nvar)
    return {n: data[:, k] for k, n in enumerate(names)}


def tpeak_of(workdir, dat, tail_after=1e-6):
    """Peaking time of the pulse in DAT (v(out), v(st2)): from the step's 50 % point to the peak."""
    t, (vout, vst) = read_wrdata(os.path.join(workdir, dat), 2)
    return pulse_figures(t, vout, step_time(t, vst), tail_after=tail_after)["tpeak"]


SEARCH_STEP = "0 0 2u 0 2.005u -20m"
# the 27 C sweep's own stimulus: its runs start at the DC solution, so a short lead-in will do
SWEEP_STEP = "0 0 0.8u 0 0.805u -20m"


def sweep_27c(workdir, header, netlist, codes, cd="40p", ileak="1n", tag="search", degen=True, guess=None):
    """Peaking times (s) at 27 C for each code of CODES, one 20 fC charge each, in one deck whose
    trim sources are altered between runs (the netlist is not re-read). GUESS is the channel's
    DC solution at 27 C (solve_op), which every run's initial solution starts from (run)."""
    control = "save v(out) v(st2) v(vdd)\nop\nset vddv = $&v(vdd)\n"
    for code in codes:
        b0, b1, b2 = bits(code)
        for k, b in enumerate((b0, b1, b2)):
            control += f"let x = {b}*$vddv\nset x{k} = $&x\nalter vt{k} dc = $x{k}\n"
        control += f"tran 10n 3.5u\nwrdata {tag}_code{code}.dat v(out) v(st2)\n"
    run(workdir, tag, header, netlist, fixture(SWEEP_STEP, RESET_CODE, cd, ileak), control, temp27=True,
        degen=degen, guess=guess)
    try:
        return {code: tpeak_of(workdir, f"{tag}_code{code}.dat") for code in codes}
    except MeasureError as exc:
        raise BenchError(f"trim search: {exc}") from None


def nearest_code(tpeak):
    """The code whose peaking time lies nearest 1.0 us ({code: seconds}); a tie takes the lower code."""
    if not tpeak:
        raise BenchError("trim search: no peaking times")
    return min(sorted(tpeak), key=lambda c: abs(tpeak[c] - TARGET_S))


# where each process's search starts; only the search's length depends on it. Each starts at the
# code its process chose last (tt 3, and ss 0 for the nominal circuit and mismatch samples at
# ss_cold: linearity bench), so a search is one deck of two or three codes
START_CODE = {"tt": 3, "ss": 0, "ff": 7}


def local_search(measure, start):
    """The code nearest 1.0 us over all eight, walking from START: MEASURE(codes) returns their
    peaking times, and the walk ends where the best code's neighbours are both measured. Peaking
    time rises with the code, so |tpeak - 1 us| has one minimum; where the measured times do not
    rise, every code is measured."""
    tp = {}
    codes = [c for c in (start - 1, start, start + 1) if 0 <= c <= 7]
    for _ in range(8):
        tp.update(measure(codes))
        best = nearest_code(tp)
        codes = [c for c in (best - 1, best + 1) if 0 <= c <= 7 and c not in tp]
        if not codes:
            break
    ordered = [tp[c] for c in sorted(tp)]
    if any(b <= a for a, b in zip(ordered, ordered[1:])):
        rest = [c for c in range(8) if c not in tp]
        if rest:
            tp.update(measure(rest))
    return nearest_code(tp), tp


def solve_27c(workdir, header, netlist, cd="40p", ileak="1n", tag="dc27", degen=True):
    """The channel's DC solution at 27 C, at the reset code (solve_op)."""
    values, _ = solve_op(workdir, tag, header, netlist, fixture(SWEEP_STEP, RESET_CODE, cd, ileak),
                         temp27=True, degen=degen)
    return values


def pick_code(workdir, header, netlist, cd="40p", ileak="1n"):
    """(code, {code: peaking time}, the DC solution at 27 C): the code whose peaking time at 27 C
    lies nearest 1.0 us, over all eight codes.

    A straight line through two codes misses at the ladder's ends, where a step also changes the
    number of closed switches: at ss it chose one code high. The walk measures two to four
    codes where the sweep of all eight took 90 s of each run. Every run starts from one DC
    solution, which the caller may pass on as a guess at the corner's own temperature."""
    process = os.environ.get("SIGNOFF_PROCESS", "").split("_")[0]
    decks = iter(range(8))
    values = solve_27c(workdir, header, netlist, cd, ileak)

    def measure(codes):
        return sweep_27c(workdir, header, netlist, codes, cd, ileak, tag=f"search{next(decks)}", guess=values)

    code, tp = local_search(measure, START_CODE.get(process, RESET_CODE))
    return code, tp, values
