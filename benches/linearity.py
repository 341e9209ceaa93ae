import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from benches import tb  # noqa: E402
from fantail.measure import MeasureError, linear_fit, read_wrdata, step_time, train_amplitudes  # noqa: E402

# Six charges 10 us apart (the specification's train), each a 5 ns step of the test source into
# the 1 pF test capacitor: 1 mV a femtocoulomb.
CHARGES_FC = np.array([20.0, 2.0, 5.0, 10.0, 30.0, 40.0])
PERIOD_S = 10e-6
EDGE_S = 5e-9
# The run starts at the channel's DC solution, so its record is flat from t = 0 (v(out) 268.1011 mV
# at 0 and 268.1013 mV over 1.7..2.0 us at tt when the first charge came at 2 us): the lead-in only
# holds the first pulse's 0.3 us baseline.
LEAD_S = 0.5e-6
# after the last charge: its 3 us peak window and a margin
END_S = 3.2e-6
STEP_TIMES = LEAD_S + PERIOD_S * np.arange(CHARGES_FC.size)
T_STOP = STEP_TIMES[-1] + END_S


def train(times=STEP_TIMES, charges_fc=CHARGES_FC, edge=EDGE_S):
    """The test source's PWL pairs: a falling step of 1 mV a femtocoulomb at each time."""
    times, charges_fc = np.asarray(times, float), np.asarray(charges_fc, float)
    if times.shape != charges_fc.shape or times.size == 0 or times[0] <= 0 or np.any(np.diff(times) <= edge):
        raise ValueError("train: one charge a time, at rising times more than an edge apart")
    pairs, level = ["0 0"], 0.0
    for t, q in zip(times, charges_fc):
        pairs.append(f"{t:.6g} {level:.6g}m")
        level -= q
        pairs.append(f"{t + edge:.6g} {level:.6g}m")
    return " ".join(pairs)


def main():
    try:
        workdir, header, netlist = tb.env()
        code, _, dc27 = tb.pick_code(workdir, header, netlist, ileak="1n")
        tb.run(workdir, "linearity", header, netlist, tb.fixture(train(), code, ileak="1n"),
               f"save v(out) v(st2)\ntran 10n {T_STOP:.6g}\nwrdata linearity.dat v(out) v(st2)\n", guess=dc27)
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
