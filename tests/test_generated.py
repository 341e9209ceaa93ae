"""Generated files are their generator's output: cells/bias.sch from cells/bias_sch.py."""
import filecmp
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_bias_schematic_is_its_generators_output(tmp_path):
    out = tmp_path / "bias.sch"
    subprocess.run([sys.executable, str(ROOT / "cells" / "bias_sch.py"), str(out)], check=True)
    assert filecmp.cmp(out, ROOT / "cells" / "bias.sch", shallow=False), \
        "cells/bias.sch differs from cells/bias_sch.py's output: run python3 cells/bias_sch.py cells/bias.sch"
