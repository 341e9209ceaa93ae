import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from fantail import opcheck  # noqa: E402
from fantail.measure import MeasureError, read_wrdata, step_time, train_amplitudes  # noqa: E402

STEPS = np.array([2e-6, 20e-6, 25e-6, 30e-6, 35e-6, 40e-6])
BURST_20FC = [2, 3, 4, 5]  # indices of the burst's 20 fC pulses


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    try:
        with open(os.path.join(run, "run.log")) as fh:
            opcheck.check_run(fh.read(), "rate run.log")
        t, (vout, vstep, vcsa) = read_wrdata(os.path.join(run, "rate.dat"), 3)
        ts = []
        for s in STEPS:
            sel = (t > s - 1e-6) & (t < s + 1e-6)
            ts.append(step_time(t[sel], vstep[sel]))
        amp, _ = train_amplitudes(t, vout, np.array(ts), window=3e-6)
    except (MeasureError, opcheck.OperatingPointError, OSError) as exc:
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
