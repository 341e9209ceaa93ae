import os
import re

# DC TABLE
# Bands of M1's source-gate voltage (vdd - vin) and of the A0 sink's degeneration drop (its
# current times RD, a node that the extracted netlist keeps) for each process,
# over the supplies and temperatures the specification allows, from the dc bench at five
# corners with room for mismatch. A run outside its band is not at the channel's working point.
# Vsg from the dc bench (schematic, one corner a run): tt 413 mV; ss 423 (hot) to 482 (cold); ff
# 328 (hot) to 389 (cold); each band about 50 mV wider on either side.
DC_BANDS = {
    "tt": {"vsg_mv": (360.0, 470.0), "degen_mv": (110.0, 200.0)},
    "ss": {"vsg_mv": (370.0, 540.0), "degen_mv": (110.0, 210.0)},
    "ff": {"vsg_mv": (280.0, 440.0), "degen_mv": (100.0, 200.0)},
}

FALLBACK = re.compile(r"Transient op started|transient operating point", re.I)
PROBE = re.compile(r"^opcheck\s+vin_mv\s*=\s*(\S+)\s+degen_mv\s*=\s*(\S+)\s*$", re.M)

# PROBE LINES
# save and echo lines for an ngspice control block: the DC solution's input level and degeneration drop
SAVE = "v(in) v(xch.xcsa.sd)"


def probe(index=True, vin="v(in)", degen="v(xch.xcsa.sd)"):
    """After a tran the vectors hold the DC solution at [0]; after an op they are scalars."""
    at = "[0]" if index else ""
    return (f"let opc_vin = {vin}{at}*1e3\nlet opc_degen = {degen}{at}*1e3\n"
            'echo "opcheck vin_mv = $&opc_vin degen_mv = $&opc_degen"\n')


class OperatingPointError(RuntimeError):
    """A run that is not at the channel's working point."""


def process_of(corner=None):
    process = corner or os.environ.get("SIGNOFF_PROCESS") or ""
    process = process.split("_")[0]
    if process not in DC_BANDS:
        raise OperatingPointError(f"no DC band for process {process!r} (SIGNOFF_PROCESS not set?)")
    return process


def check_fallback(text, name="run"):
    """Raises when ngspice fell back to a transient operating point."""
    if FALLBACK.search(text):
        raise OperatingPointError(f"{name}: .op failed and ngspice fell back to a transient "
                                  "operating point; its figures are not the working point's")


def check_log(text, name="run"):
    """Raises when ngspice fell back to a transient operating point, or printed no probe line."""
    check_fallback(text, name)
    found = PROBE.findall(text)
    if not found:
        raise OperatingPointError(f"{name}: no 'opcheck' line (vin and degeneration drop) in the log")
    try:
        return [(float(v), float(i)) for v, i in found]
    except ValueError:
        raise OperatingPointError(f"{name}: an 'opcheck' line does not hold numbers: {found}") from None


def vdd_of(vdd=None):
    value = vdd if vdd is not None else os.environ.get("SIGNOFF_VDD")
    try:
        return float(value)
    except (TypeError, ValueError):
        raise OperatingPointError(f"no supply voltage for the DC check (SIGNOFF_VDD = {value!r})") from None


def check_point(process, vdd, vin_mv, degen_mv, name="run", degen=True):
    band = DC_BANDS[process]
    checks = [("vsg_mv", vdd * 1e3 - vin_mv)] + ([("degen_mv", degen_mv)] if degen else [])
    for what, value in checks:
        lo, hi = band[what]
        if not lo <= value <= hi:
            raise OperatingPointError(f"{name}: {what} = {value:.1f} is off the DC table for the "
                                      f"{process} process ({lo:.0f}..{hi:.0f}): not the working point")


def check_run(text, name="run", process=None, vdd=None, degen=True):
    """The log's fallback check and every probe line against its process's band (degen=False
    for a copy whose degeneration is shorted)."""
    proc = process_of(process)
    supply = vdd_of(vdd)
    points = check_log(text, name)
    for vin, degen_mv in points:
        check_point(proc, supply, vin, degen_mv, name, degen)
    return points
