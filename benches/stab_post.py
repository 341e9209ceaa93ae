"""Phase margins of the channel's three loops from the stab bench's probe runs in $SIGNOFF_DIR.

stab_csa.dat, stab_sh1.dat, stab_sh2.dat hold, per frequency, v(x) and v(y) of the voltage-injection
run and the probe current of the current-injection run (stab_csa.dat also v(in), A0's input).
Prints csa_pm_deg, sh1_pm_deg, sh2_pm_deg, their crossing frequencies in MHz, and csa_a0_db.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from fantail.measure import MeasureError, loop_gain_tian, phase_margin, read_wrdata  # noqa: E402


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    try:
        for name, nvec in (("csa", 4), ("sh1", 3), ("sh2", 3)):
            f, vec = read_wrdata(os.path.join(run, f"stab_{name}.dat"), nvec, complex_=True)
            f = np.real(f)
            t = loop_gain_tian(vec[0], vec[1], vec[2])
            pm, fc = phase_margin(f, t)
            print(f"{name}_pm_deg = {pm:.2f}")
            print(f"{name}_fc_mhz = {fc / 1e6:.3f}")
            if name == "csa":
                k = int(np.argmin(np.abs(f - 100.0)))
                a0 = abs(vec[0][k] / vec[3][k])
                print(f"csa_a0_db = {20 * math.log10(a0):.2f}")
    except MeasureError as exc:
        print(f"stab_post: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
