import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from fantail.measure import MeasureError, read_wrdata, settle_time  # noqa: E402


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    try:
        t, (vout, degen) = read_wrdata(os.path.join(run, "startup.dat"), 2)
        t_out = settle_time(t, vout, rel=0.01)
        t_sink = settle_time(t, degen, rel=0.01)
    except MeasureError as exc:
        print(f"startup_post: {exc}", file=sys.stderr)
        return 1
    print(f"settle_out_us = {t_out * 1e6:.1f}")
    print(f"settle_sink_us = {t_sink * 1e6:.1f}")
    print(f"settle_us = {max(t_out, t_sink) * 1e6:.1f}")
    print(f"out_final_mv = {vout[-1] * 1e3:.2f}")
    print(f"degen_final_mv = {degen[-1] * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
