import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from benches import tb  # noqa: E402
from fantail.measure import MeasureError  # noqa: E402


def main():
    try:
        workdir, header, netlist = tb.env()
        dc27 = tb.solve_27c(workdir, header, netlist)
        tp27 = tb.sweep_27c(workdir, header, netlist, range(8), tag="sweep", guess=dc27)
        code = tb.nearest_code(tp27)
        tp = {}
        for tag, c in (("trimmed", code), ("untrimmed", tb.RESET_CODE)):
            tb.run(workdir, tag, header, netlist, tb.fixture(tb.SEARCH_STEP, c),
                   f"save v(out) v(st2)\ntran 10n 5u\nwrdata {tag}.dat v(out) v(st2)\n", guess=dc27)
            tp[tag] = tb.tpeak_of(workdir, tag + ".dat")
    except (MeasureError, tb.BenchError, OSError) as exc:
        print(f"trim: {exc}", file=sys.stderr)
        return 1
    for c in range(8):
        print(f"tpeak27_code{c}_us = {tp27[c] * 1e6:.4f}")
    print(f"code = {code}")
    print(f"tpeak_us = {tp['trimmed'] * 1e6:.4f}")
    print(f"tpeak_untrimmed_us = {tp['untrimmed'] * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
