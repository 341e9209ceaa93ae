"""Figures of the rate bench from rate.dat (v(out), v(st2), v(vcsa)) in $SIGNOFF_DIR.

Steps at 2 us (20 fC, alone), 20 us (40 fC), 25, 30, 35 and 40 us (20 fC each). Prints pileup_pct,
the largest |A_i/A_lone - 1| in % over the four 20 fC pulses of the burst, each amplitude above its
local baseline, and vcsa_peak_mv, the highest vcsa level reached, with vcsa_idle_mv.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from fantail.measure import MeasureError, read_wrdata, step_time, train_amplitudes  # noqa: E402

STEPS = np.array([2e-6, 20e-6, 25e-6, 30e-6, 35e-6, 40e-6])
BURST_20FC = [2, 3, 4, 5]  # indices of the burst's 20 fC pulses


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    try:
        t, (vout, vstep, vcsa) = read_wrdata(os.path.join(run, "rate.dat"), 3)
        ts = []
        for s in STEPS:
            sel = (t > s - 1e-6) & (t < s + 1e-6)
            ts.append(step_time(t[sel], vstep[sel]))
        amp, _ = train_amplitudes(t, vout, np.array(ts), window=3e-6)
    except MeasureError as exc:
        print(f"rate_post: {exc}", file=sys.stderr)
        return 1
    dev = [abs(amp[i] / amp[0] - 1.0) * 100.0 for i in BURST_20FC]
    print(f"lone_mv = {amp[0] * 1e3:.3f}")
    for i in BURST_20FC:
        print(f"burst{i - 1}_mv = {amp[i] * 1e3:.3f}")
    print(f"pileup_pct = {max(dev):.3f}")
    print(f"vcsa_idle_mv = {vcsa[t < 1.9e-6][-1] * 1e3:.1f}")
    print(f"vcsa_peak_mv = {vcsa.max() * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
