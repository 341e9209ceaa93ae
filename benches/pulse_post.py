"""Figures of the pulse bench from pulse.dat (v(out), v(st2)) in $SIGNOFF_DIR.

Prints peak_mv (output peak for the 20 fC charge), tpeak_us (from the test step's 50 % point to the
peak) and tail_pct (deviation from baseline 5 us after the peak, in % of the peak, either sign).
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from fantail.measure import MeasureError, pulse_figures, read_wrdata, step_time  # noqa: E402


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    try:
        t, (vout, vstep) = read_wrdata(os.path.join(run, "pulse.dat"), 2)
        t0 = step_time(t, vstep)
        fig = pulse_figures(t, vout, t0)
    except MeasureError as exc:
        print(f"pulse_post: {exc}", file=sys.stderr)
        return 1
    print(f"peak_mv = {fig['peak'] * 1e3:.3f}")
    print(f"tpeak_us = {fig['tpeak'] * 1e6:.4f}")
    print(f"tail_pct = {fig['tail_pct']:.4f}")
    print(f"baseline_mv = {fig['baseline'] * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
