import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from fantail import opcheck  # noqa: E402


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as fh:
            points = opcheck.check_run(fh.read(), path)
    except (opcheck.OperatingPointError, OSError) as exc:
        print(f"op_post: {exc}", file=sys.stderr)
        return 1
    vin, degen = points[0]
    print(f"op_vin_mv = {vin:.1f}")
    print(f"op_degen_mv = {degen:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
