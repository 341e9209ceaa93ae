import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from fantail import opcheck  # noqa: E402
from fantail.measure import MeasureError, loop_gain_tian, phase_margin, read_wrdata  # noqa: E402


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    try:
        with open(os.path.join(run, "run.log")) as fh:
            opcheck.check_run(fh.read(), "stab run.log")
        for name, nvec in (("csa", 4), ("sh1", 3), ("sh2", 3)):
            f, vec = read_wrdata(os.path.join(run, f"stab_{name}.dat"), nvec, complex_=True)
            f = np.real(f)
            t = loop_gain_tian(vec[0], vec[1], vec[2])
            pm, fc = phase_margin(f, t)
            # each loop is designed to cross in the MHz range: a crossing far below means its gain is lost
            if fc < 1e4:
                raise MeasureError(f"{name} loop crosses unity at {fc:.3g} Hz: its loop gain is lost")
            print(f"{name}_pm_deg = {pm:.2f}")
            print(f"{name}_fc_mhz = {fc / 1e6:.3f}")
            if name == "csa":
                k = int(np.argmin(np.abs(f - 100.0)))
                a0 = abs(vec[0][k] / vec[3][k])
                print(f"csa_a0_db = {20 * math.log10(a0):.2f}")
    except (MeasureError, opcheck.OperatingPointError, OSError) as exc:
        print(f"stab_post: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
