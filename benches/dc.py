import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from benches import tb  # noqa: E402
from benches.noise import csa_group, subckt_devices  # noqa: E402

# one 40 fC charge at 5 us, 1 nA, reset code; idle levels at 4.9 us, swings' extremes after
STEP = "0 0 5u 0 5.005u -40m"
IDLE_AT = "4.9u"
AFTER = "from=5u to=11u"

# Measured vectors: name, how (find at idle, or max/min after the charge), ngspice vector
MEASURES = [
    ("vsup", "find", "v(vdd)"),
    ("vin", "find", "v(in)"),
    ("vcsa", "find", "v(xch.vcsa)"),
    ("vx", "find", "v(xch.xcsa.vx)"),
    ("vf", "find", "v(xch.xcsa.f)"),
    ("vsd", "find", "v(xch.xcsa.sd)"),
    ("vsum1", "find", "v(xch.sum1)"),
    ("vv1", "find", "v(xch.v1)"),
    ("vv2", "find", "v(xch.v2)"),
    ("vout", "find", "v(out)"),
    ("vgf", "find", "v(xch.xcsa.vgf)"),
    ("vrep", "find", "v(xch.vin_rep)"),
    ("vref1", "find", "v(xch.vref1)"),
    ("vref2", "find", "v(xch.vref2)"),
    ("vlo", "find", "v(xch.vlo)"),
    ("vt1", "find", "v(xch.xsh.xa1.tail)"),
    ("vt2", "find", "v(xch.xsh.xa2.tail)"),
    ("vbt", "find", "v(xch.xcsa.bt)"),
    ("vsum2", "find", "v(xch.xsh.sum2)"),
    ("iref", "find", "@n.xch.xbias.xmref.nsg13_lv_nmos[ids]"),
    ("vcsamax", "max", "v(xch.vcsa)"),
    ("pcmin", "min", "v(xch.xcsa.pc)"),
    ("v1min", "min", "v(xch.v1)"),
    ("v2max", "max", "v(xch.v2)"),
    ("outmax", "max", "v(out)"),
]

# Printed figures: name, expression of the measured values (and the device sums below), scale
FIGURES = [
    ("dc_vin_mv", "vin", 1e3),
    ("dc_vx_mv", "vx", 1e3),
    ("dc_vcsa_mv", "vcsa", 1e3),
    ("shift_mv", "vx - vcsa", 1e3),
    ("dc_sum1_mv", "vsum1", 1e3),
    ("dc_v1_mv", "vv1", 1e3),
    ("dc_v2_mv", "vv2", 1e3),
    ("dc_out_mv", "vout", 1e3),
    ("dc_vgf_mv", "vgf", 1e3),
    ("dc_vin_rep_mv", "vrep", 1e3),
    ("dc_vref1_mv", "vref1", 1e3),
    ("dc_vref2_mv", "vref2", 1e3),
    ("dc_vlo_mv", "vlo", 1e3),
    # MP2's Vsd at the 40 fC peak: the room above vcsa
    ("room_vcsa_mv", "pcmin - vcsamax", 1e3),
    # MN2's Vds at idle: the room below vcsa
    ("room_casc_mv", "vcsa - vf", 1e3),
    ("room_sink_mv", "vf - vsd", 1e3),
    ("degen_mv", "vsd", 1e3),
    # sh_amp's output devices sit at the rails: A1's sink MNO keeps v1's dip as its Vds, A2's
    # source MPO keeps vdd less v2's peak as its Vsd
    ("room_v1_mv", "v1min", 1e3),
    ("room_v2_mv", "vsup - v2max", 1e3),
    # the amplifiers' input offsets: sum1 against vref1 (Mp's terminal voltages against Mf's),
    # sum2 against vref2
    ("a1_offset_mv", "vsum1 - vref1", 1e3),
    ("a2_offset_mv", "vsum2 - vref2", 1e3),
    ("tail1_mv", "{tail1}", 1e3),
    ("tail2_mv", "{tail2}", 1e3),
    ("booster_tail_mv", "vsup - vbt", 1e3),
    ("isat_vds_mv", "vsup - vgf", 1e3),
    ("dc_iref_ua", "iref", 1e6),
    ("peak40_mv", "outmax - vout", 1e3),
    # DC currents at the input (nA): M1's gate current into in, Mf's net current from vx into in
    # (positive: into the input), their sum against the leakage drawn out of in; MN1's gate current
    ("m1_gate_na", "ig_m1", 1e9),
    ("mf_net_na", "i_mf", 1e9),
    ("mn1_gate_na", "ig_mn1", 1e9),
]
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def device_paths(netlist, group):
    """[(ngspice OSDI path, listed nodes)] of csa_core's devices of one noise group."""
    found = []
    for name, nodes, model in subckt_devices(netlist, "csa_core"):
        if csa_group(nodes, model) == group:
            found.append((f"@n.xch.xcsa.{name}.n{model}", nodes))
    if not found:
        raise tb.BenchError(f"csa_core: no devices of the group {group}")
    return found


def gate_current(netlist, group):
    """ngspice expression of the current a group's gates put into their gate net (PSP's igs, igd and
    igb: for M1 their sum equals, by Kirchhoff, the leakage less Mf's net current at the input)."""
    return " + ".join(f"{p}[{k}]" for p, _ in device_paths(netlist, group) for k in ("igs", "igd", "igb"))


def mf_current(netlist):
    """ngspice expression of Mf's current from vx into in, whichever terminal the netlist lists first."""
    terms = []
    for p, nodes in device_paths(netlist, "mf"):
        if nodes[0] == "vx":
            terms.append(f"{p}[ids]")
        elif nodes[2] == "vx":
            terms.append(f"-{p}[ids]")
        else:
            raise tb.BenchError(f"Mf {p} has no terminal on vx")
    return " + ".join(terms)


def tail_expression(netlist):
    """The tail's Vds of sh_amp, the device between the pair's common source (tail) and a rail:
    v(tail) - vss for an NMOS tail, vdd - v(tail) for a PMOS one."""
    tails = [(nodes, model) for _, nodes, model in subckt_devices(netlist, "sh_amp")
             if "mos" in model and len(nodes) >= 4
             and "tail" in (nodes[0], nodes[2]) and {nodes[0], nodes[2]} & {"vdd", "vss"}]
    if len(tails) != 1:
        raise tb.BenchError(f"sh_amp: {len(tails)} tail devices between tail and a rail, expected 1")
    nodes, model = tails[0]
    return "vsup - {v}" if "pmos" in model else "{v}"


def sum_lines(name, expr, per_line=24):
    """'let' lines that build NAME from the terms of EXPR (joined by ' + ') a few at a time: the drawn
    M1 has a device a finger, and one 'let' line of all their gate currents is too long for ngspice."""
    terms = expr.split(" + ")
    lines = []
    for i in range(0, len(terms), per_line):
        part = " + ".join(terms[i:i + per_line])
        lines.append(f"let {name} = {part}" if i == 0 else f"let {name} = {name} + {part}")
    return lines


def control(netlist):
    """The tran, its measures at idle and after the charge, and the figures' echo lines. The device
    currents are saved as vectors of the tran and summed there."""
    sums = {"ig_m1": gate_current(netlist, "m1"), "i_mf": mf_current(netlist),
            "ig_mn1": gate_current(netlist, "mn1")}
    vectors = [vec for _, _, vec in MEASURES]
    vectors += sorted(set(re.findall(r"@[\w.]+\[\w+\]", " ".join(sums.values()))))
    lines = [f"save {' '.join(vectors)}", "tran 10n 11u"]
    for name, expr in sums.items():
        lines += sum_lines(f"{name}_t", expr.replace('-@', '-1*@'))
        lines.append(f"meas tran {name} find {name}_t at={IDLE_AT}")
    for name, how, vec in MEASURES:
        where = f"at={IDLE_AT}" if how == "find" else AFTER
        lines.append(f"meas tran {name} {how} {vec} {where}")
    tail = tail_expression(netlist)
    for name, expr, scale in FIGURES:
        expr = expr.format(tail1=tail.format(v="vt1"), tail2=tail.format(v="vt2"))
        lines.append(f"let x = ({expr})*{scale:g}")
        lines.append(f'echo "{name} = $&x"')
    return "\n".join(lines) + "\n"


def main():
    try:
        workdir, header, netlist = tb.env()
        out = tb.run(workdir, "dc", header, netlist, tb.fixture(STEP, tb.RESET_CODE),
                     control(open(netlist).read()))
    except (tb.BenchError, OSError) as exc:
        print(f"dc: {exc}", file=sys.stderr)
        return 1
    printed = dict(FIGURE.findall(out))
    missing = [name for name, _, _ in FIGURES if name not in printed]
    if missing:
        print(f"dc: not printed in dc.log: {', '.join(missing)}", file=sys.stderr)
        return 1
    for name, _, _ in FIGURES:
        try:
            float(printed[name])
        except ValueError:
            print(f"dc: {name} = {printed[name]} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {printed[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
