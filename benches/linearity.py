import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from benches import tb  # noqa: E402
from fantail.measure import MeasureError, linear_fit, read_wrdata, step_time, train_amplitudes  # noqa: E402

CHARGES_FC = np.array([20.0, 2.0, 5.0, 10.0, 30.0, 40.0])
STEP_TIMES = np.array([2e-6, 12e-6, 22e-6, 32e-6, 42e-6, 52e-6])
TRAIN = ("0 0 2u 0 2.005u -20m 12u -20m 12.005u -22m 22u -22m 22.005u -27m 32u -27m 32.005u -37m "
         "42u -37m 42.005u -67m 52u -67m 52.005u -107m")


def main():
    try:
        workdir, header, netlist = tb.env()
        code, _, dc27 = tb.pick_code(workdir, header, netlist, ileak="1n")
        tb.run(workdir, "linearity", header, netlist, tb.fixture(TRAIN, code, ileak="1n"),
               "save v(out) v(st2)\ntran 10n 56u\nwrdata linearity.dat v(out) v(st2)\n", guess=dc27)
        t, (vout, vstep) = read_wrdata(os.path.join(workdir, "linearity.dat"), 2)
        t_steps = []
        for ts in STEP_TIMES:
            sel = (t > ts - 1e-6) & (t < ts + 1e-6)
            t_steps.append(step_time(t[sel], vstep[sel]))
        amp, base = train_amplitudes(t, vout, np.array(t_steps))
        fit = linear_fit(CHARGES_FC, amp * 1e3)
    except (MeasureError, tb.BenchError, OSError) as exc:
        print(f"linearity: {exc}", file=sys.stderr)
        return 1
    for q, a in zip(CHARGES_FC, amp):
        print(f"amp_{int(q)}fc_mv = {a * 1e3:.3f}")
    print(f"gain_mv_fc = {fit['gain']:.4f}")
    print(f"inl_pct = {fit['inl_pct']:.4f}")
    print(f"lin40_pct = {fit['lin40_pct']:.4f}")
    print(f"baseline_mv = {base[0] * 1e3:.2f}")
    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
