import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from benches import tb  # noqa: E402
from fantail.measure import (  # noqa: E402
    MeasureError, pulse_figures, read_wrdata, step_time, train_amplitudes)

# a lone 20 fC charge, a lone 40 fC charge, then a burst faster than Isat clears: 40 fC, then four
# of 20 fC 5 us apart. The lone pulses' tails 5 and 6 us after their charge split the burst's
# error into the shaper's tail (the 20 fC one) and the large charge's excess (the 40 fC one).
STEP = ("0 0 2u 0 2.005u -20m 10u -20m 10.005u -60m 30u -60m 30.005u -100m 35u -100m 35.005u -120m "
        "40u -120m 40.005u -140m 45u -140m 45.005u -160m 50u -160m 50.005u -180m")
STEPS = np.array([2e-6, 10e-6, 30e-6, 35e-6, 40e-6, 45e-6, 50e-6])
CHARGES_FC = (20, 40, 40, 20, 20, 20, 20)  # each step's charge: STEP's volts on the 1 pF test capacitor
LONE = {20: 0, 40: 1}  # index of each lone pulse by its charge in fC
BURST_20FC = [3, 4, 5, 6]  # indices of the burst's 20 fC pulses
TAIL_AT = (5e-6, 6e-6)  # after the charge, where the burst's next pulses come


def tail_after_charge(t, v, t0, after):
    """Signed level of a pulse's tail AFTER seconds past its charge at t0, in % of its peak."""
    fig = pulse_figures(t, v, t0, tail_after=after, from_charge=True)
    return 100.0 * fig["tail"] / fig["peak"]


def main():
    try:
        workdir, header, netlist = tb.env()
        code, _, dc27 = tb.pick_code(workdir, header, netlist, ileak="1n")
        tb.run(workdir, "rate", header, netlist, tb.fixture(STEP, code),
               "save v(out) v(st2) v(xch.vcsa)\ntran 10n 54u\nwrdata rate.dat v(out) v(st2) v(xch.vcsa)\n",
               guess=dc27)
        t, (vout, vstep, vcsa) = read_wrdata(os.path.join(workdir, "rate.dat"), 3)
        ts = []
        for s in STEPS:
            sel = (t > s - 1e-6) & (t < s + 1e-6)
            ts.append(step_time(t[sel], vstep[sel]))
        amp, _ = train_amplitudes(t, vout, np.array(ts), window=3e-6)
        tails = {(q, after): tail_after_charge(t, vout, ts[i], after)
                 for q, i in LONE.items() for after in TAIL_AT}
    except (MeasureError, tb.BenchError, OSError) as exc:
        print(f"rate: {exc}", file=sys.stderr)
        return 1
    dev = [abs(amp[i] / amp[0] - 1.0) * 100.0 for i in BURST_20FC]
    print(f"lone_mv = {amp[0] * 1e3:.3f}")
    print(f"lone40_mv = {amp[1] * 1e3:.3f}")
    for (q, after), pct in tails.items():
        print(f"tail{q}_{after * 1e6:.0f}us_pct = {pct:.3f}")
    for i in BURST_20FC:
        print(f"burst{i - 2}_mv = {amp[i] * 1e3:.3f}")
    print(f"pileup_pct = {max(dev):.3f}")
    print(f"vcsa_idle_mv = {vcsa[t < 1.9e-6][-1] * 1e3:.1f}")
    print(f"vcsa_peak_mv = {vcsa.max() * 1e3:.1f}")
    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
