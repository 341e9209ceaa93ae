import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from benches import tb  # noqa: E402

# one 40 fC charge at 5 us, 1 nA, reset code; idle levels at 4.9 us, swings' extremes after
STEP = "0 0 5u 0 5.005u -40m"
CONTROL = """save v(vdd) v(xch.vcsa) v(xch.xcsa.f) v(xch.xcsa.sd) v(xch.xcsa.pc) v(xch.sum1) v(xch.v1) v(xch.v2) v(out) v(xch.xcsa.vgf) v(xch.vin_rep) v(xch.vref1) v(xch.vref2) v(xch.vlo) v(xch.xsh.xa1.tail) v(xch.xsh.xa2.tail) v(xch.xsh.xa1.fo) v(xch.xsh.xa2.pb) @n.xch.xbias.xmref.nsg13_lv_nmos[ids]
tran 10n 11u
meas tran vin find v(in) at=4.9u
meas tran vcsa find v(xch.vcsa) at=4.9u
meas tran vf find v(xch.xcsa.f) at=4.9u
meas tran vsd find v(xch.xcsa.sd) at=4.9u
meas tran vpc find v(xch.xcsa.pc) at=4.9u
meas tran vsum1 find v(xch.sum1) at=4.9u
meas tran vv1 find v(xch.v1) at=4.9u
meas tran vv2 find v(xch.v2) at=4.9u
meas tran vout find v(out) at=4.9u
meas tran vgf find v(xch.xcsa.vgf) at=4.9u
meas tran vrep find v(xch.vin_rep) at=4.9u
meas tran vref1 find v(xch.vref1) at=4.9u
meas tran vref2 find v(xch.vref2) at=4.9u
meas tran vlo find v(xch.vlo) at=4.9u
meas tran vt1 find v(xch.xsh.xa1.tail) at=4.9u
meas tran vt2 find v(xch.xsh.xa2.tail) at=4.9u
meas tran vsup find v(vdd) at=4.9u
meas tran iref find @n.xch.xbias.xmref.nsg13_lv_nmos[ids] at=4.9u
meas tran vcsamax max v(xch.vcsa) from=5u to=11u
meas tran pcmin min v(xch.xcsa.pc) from=5u to=11u
meas tran v1min min v(xch.v1) from=5u to=11u
meas tran fo1 find v(xch.xsh.xa1.fo) at=4.9u
meas tran v2max max v(xch.v2) from=5u to=11u
meas tran pb2 find v(xch.xsh.xa2.pb) at=4.9u
meas tran outmax max v(out) from=5u to=11u
let k = 1e3
let x = vin*k
echo "dc_vin_mv = $&x"
let x = vcsa*k
echo "dc_vcsa_mv = $&x"
let x = vsum1*k
echo "dc_sum1_mv = $&x"
let x = vv1*k
echo "dc_v1_mv = $&x"
let x = vv2*k
echo "dc_v2_mv = $&x"
let x = vout*k
echo "dc_out_mv = $&x"
let x = vgf*k
echo "dc_vgf_mv = $&x"
let x = vrep*k
echo "dc_vin_rep_mv = $&x"
let x = vref1*k
echo "dc_vref1_mv = $&x"
let x = vref2*k
echo "dc_vref2_mv = $&x"
let x = vlo*k
echo "dc_vlo_mv = $&x"
let x = (pcmin - vcsamax)*k
echo "room_vcsa_mv = $&x"
let x = (vcsa - vf)*k
echo "room_casc_mv = $&x"
let x = (vf - vsd)*k
echo "room_sink_mv = $&x"
let x = vsd*k
echo "degen_mv = $&x"
let x = (v1min - fo1)*k
echo "room_v1_mv = $&x"
let x = (pb2 - v2max)*k
echo "room_v2_mv = $&x"
let x = (vsup - vt1)*k
echo "tail1_mv = $&x"
let x = (vsup - vt2)*k
echo "tail2_mv = $&x"
let x = (vsup - vgf)*k
echo "isat_vds_mv = $&x"
let x = iref*1e6
echo "dc_iref_ua = $&x"
let x = (outmax - vout)*k
echo "peak40_mv = $&x"
"""
FIGURE = re.compile(r"^(dc_\w+|room_\w+|degen_mv|tail\d_mv|isat_vds_mv|peak40_mv) = (\S+)$", re.M)


def main():
    try:
        workdir, header, netlist = tb.env()
        out = tb.run(workdir, "dc", header, netlist, tb.fixture(STEP, tb.RESET_CODE), CONTROL)
    except (tb.BenchError, OSError) as exc:
        print(f"dc: {exc}", file=sys.stderr)
        return 1
    figures = FIGURE.findall(out)
    if not figures:
        print("dc: no figures in dc.log", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
