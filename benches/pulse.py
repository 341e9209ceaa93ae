import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from benches import tb  # noqa: E402
from fantail.measure import MeasureError, pulse_figures, read_wrdata, step_time  # noqa: E402


def main():
    try:
        workdir, header, netlist = tb.env()
        ileak = os.environ.get("SIGNOFF_ILEAK", "0")
        code, _, dc27 = tb.pick_code(workdir, header, netlist, ileak=ileak)
        tb.run(workdir, "pulse", header, netlist, tb.fixture(tb.SEARCH_STEP, code, ileak=ileak),
               "save v(out) v(st2)\ntran 5n 9u\nwrdata pulse.dat v(out) v(st2)\n", guess=dc27)
        t, (vout, vst) = read_wrdata(os.path.join(workdir, "pulse.dat"), 2)
        fig = pulse_figures(t, vout, step_time(t, vst))
    except (MeasureError, tb.BenchError, OSError) as exc:
        print(f"pulse: {exc}", file=sys.stderr)
        return 1
    print(f"peak_mv = {fig['peak'] * 1e3:.3f}")
    print(f"tpeak_us = {fig['tpeak'] * 1e6:.4f}")
    print(f"tail_pct = {fig['tail_pct']:.4f}")
    print(f"baseline_mv = {fig['baseline'] * 1e3:.2f}")
    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
