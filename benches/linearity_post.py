"""Figures of the linearity bench from linearity.dat (v(out), v(st2)) in $SIGNOFF_DIR.

The train holds six charges on a 1 pF test capacitor: 2, 5, 10, 20, 30 and 40 fC, with steps at
2, 12, 22, 32, 42 and 52 us. Each step's 50 % time is found on v(st2) and each pulse's amplitude is
taken above its own local baseline. Prints gain_mv_fc, inl_pct, lin40_pct and baseline_mv.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from fantail.measure import MeasureError, linear_fit, read_wrdata, step_time, train_amplitudes  # noqa: E402

CHARGES_FC = np.array([2.0, 5.0, 10.0, 20.0, 30.0, 40.0])
STEP_TIMES = np.array([2e-6, 12e-6, 22e-6, 32e-6, 42e-6, 52e-6])


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    try:
        t, (vout, vstep) = read_wrdata(os.path.join(run, "linearity.dat"), 2)
        t_steps = []
        for ts in STEP_TIMES:
            sel = (t > ts - 1e-6) & (t < ts + 1e-6)
            t_steps.append(step_time(t[sel], vstep[sel]))
        amp, base = train_amplitudes(t, vout, np.array(t_steps))
        fit = linear_fit(CHARGES_FC, amp * 1e3)
    except MeasureError as exc:
        print(f"linearity_post: {exc}", file=sys.stderr)
        return 1
    for q, a in zip(CHARGES_FC, amp):
        print(f"amp_{int(q)}fc_mv = {a * 1e3:.3f}")
    print(f"gain_mv_fc = {fit['gain']:.4f}")
    print(f"inl_pct = {fit['inl_pct']:.4f}")
    print(f"lin40_pct = {fit['lin40_pct']:.4f}")
    print(f"baseline_mv = {base[0] * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
