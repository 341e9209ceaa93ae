import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from benches import tb  # noqa: E402
from fantail.measure import MeasureError, read_wrdata, step_time, train_amplitudes  # noqa: E402

# a lone 20 fC charge, then a burst faster than Isat clears: 40 fC, then four of 20 fC 5 us apart
STEP = ("0 0 2u 0 2.005u -20m 20u -20m 20.005u -60m 25u -60m 25.005u -80m "
        "30u -80m 30.005u -100m 35u -100m 35.005u -120m 40u -120m 40.005u -140m")
STEPS = np.array([2e-6, 20e-6, 25e-6, 30e-6, 35e-6, 40e-6])
BURST_20FC = [2, 3, 4, 5]  # indices of the burst's 20 fC pulses


def main():
    try:
        workdir, header, netlist = tb.env()
        code, _, dc27 = tb.pick_code(workdir, header, netlist, ileak="1n")
        tb.run(workdir, "rate", header, netlist, tb.fixture(STEP, code),
               "save v(out) v(st2) v(xch.vcsa)\ntran 10n 44u\nwrdata rate.dat v(out) v(st2) v(xch.vcsa)\n",
               guess=dc27)
        t, (vout, vstep, vcsa) = read_wrdata(os.path.join(workdir, "rate.dat"), 3)
        ts = []
        for s in STEPS:
            sel = (t > s - 1e-6) & (t < s + 1e-6)
            ts.append(step_time(t[sel], vstep[sel]))
        amp, _ = train_amplitudes(t, vout, np.array(ts), window=3e-6)
    except (MeasureError, tb.BenchError, OSError) as exc:
        print(f"rate: {exc}", file=sys.stderr)
        return 1
    dev = [abs(amp[i] / amp[0] - 1.0) * 100.0 for i in BURST_20FC]
    print(f"lone_mv = {amp[0] * 1e3:.3f}")
    for i in BURST_20FC:
        print(f"burst{i - 1}_mv = {amp[i] * 1e3:.3f}")
    print(f"pileup_pct = {max(dev):.3f}")
    print(f"vcsa_idle_mv = {vcsa[t < 1.9e-6][-1] * 1e3:.1f}")
    print(f"vcsa_peak_mv = {vcsa.max() * 1e3:.1f}")
    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
