"""Known-answer tests for tools/layout_rules.py on small layouts written here."""

import sys
from pathlib import Path

import pytest

db = pytest.importorskip("klayout.db")

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import layout_rules  # noqa: E402

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2 = (8, 0), (10, 0)


def write(path, shapes):
    """shapes: [((layer, datatype), x1, y1, x2, y2)] in um, into one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for (layer, datatype), x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)]


def result(path, rule):
    for name, figure, _, ok, _ in layout_rules.measure(path):
        if name.startswith(rule):
            return figure, ok
    raise AssertionError(f"no rule {rule}")


# LU.b: an N+ square of 1 um whose far edge is 19 or 21 um from the tie
@pytest.mark.parametrize("gap, ok", [(19.0, True), (21.0, False)])
def test_latchup_tie_distance(tmp_path, gap, ok):
    path = write(tmp_path / "lub.gds", [(ACTIV, 0, 0, 1, 1)] + tie(gap, 0))
    figure, passed = result(path, "LU.b")
    assert figure == pytest.approx(gap, abs=0.01)
    assert passed is ok


def test_latchup_ignores_nwell(tmp_path):
    path = write(tmp_path / "lub.gds", [(ACTIV, 0, 0, 1, 1), (NWELL, -1, -1, 2, 2)] + tie(40, 0))
    figure, passed = result(path, "LU.b")
    assert figure is None and passed


@pytest.mark.parametrize("near, far", [(5.0, 18.0), (18.0, 5.0)])
def test_latchup_picks_the_worst(tmp_path, near, far):
    # two N+ squares left and right of one tie, in both orders
    shapes = [(ACTIV, 30 - near - 1, 0, 30 - near, 1), (ACTIV, 31 + far, 0, 32 + far, 1)] + tie(30, 0)
    figure, _ = result(write(tmp_path / "lub.gds", shapes), "LU.b")
    assert figure == pytest.approx(max(near, far) + 1, abs=0.01)


def test_latchup_without_tie_fails(tmp_path):
    path = write(tmp_path / "lub.gds", [(ACTIV, 0, 0, 1, 1)])
    _, passed = result(path, "LU.b")
    assert not passed


# Wide Metal1: a 0.5 um line 5 um long with a neighbour at 0.21 or 0.23 um
@pytest.mark.parametrize("space, ok", [(0.21, False), (0.23, True)])
def test_wide_metal1_space(tmp_path, space, ok):
    shapes = [(METAL1, 0, 0, 0.5, 5), (METAL1, 0.5 + space, 0, 0.7 + space, 5)]
    figure, passed = result(write(tmp_path / "m1.gds", shapes), "Metal1 space beside width > 0.3")
    assert figure == pytest.approx(space, abs=1e-6)
    assert passed is ok


@pytest.mark.parametrize("left, right", [(0.25, 0.23), (0.23, 0.25)])
def test_wide_metal2_picks_the_worst(tmp_path, left, right):
    shapes = [(METAL2, 0, 0, 0.5, 5), (METAL2, -left - 0.2, 0, -left, 5),
              (METAL2, 0.5 + right, 0, 0.7 + right, 5)]
    figure, passed = result(write(tmp_path / "m2.gds", shapes), "Metal2 space beside width > 0.39")
    assert figure == pytest.approx(0.23, abs=1e-6)
    assert not passed


def test_narrow_line_or_short_run_is_free(tmp_path):
    # a 0.3 um line is not wide on Metal1; a 0.8 um run beside a wide line is too short
    shapes = [(METAL1, 0, 0, 0.3, 5), (METAL1, 0.5, 0, 0.7, 5),
              (METAL1, 10, 0, 10.5, 5), (METAL1, 10.7, 0, 10.9, 0.8)]
    figure, passed = result(write(tmp_path / "m1.gds", shapes), "Metal1 space beside width > 0.3")
    assert figure is None and passed


def test_very_wide_metal_needs_0_6(tmp_path):
    shapes = [(METAL2, 0, 0, 12, 12), (METAL2, 12.5, 0, 12.7, 12)]
    figure, passed = result(write(tmp_path / "m2.gds", shapes), "Metal2 space beside width > 10")
    assert figure == pytest.approx(0.5, abs=1e-6)
    assert not passed


def test_missing_file_fails(tmp_path):
    with pytest.raises(layout_rules.RuleError):
        layout_rules.measure(str(tmp_path / "none.gds"))
    assert layout_rules.main(["layout_rules.py", str(tmp_path / "none.gds")]) == 2


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_text("not a layout\n")
    assert layout_rules.main(["layout_rules.py", str(path)]) == 2


def test_violation_exits_nonzero(tmp_path):
    path = write(tmp_path / "m1.gds", [(METAL1, 0, 0, 0.5, 5), (METAL1, 0.71, 0, 0.9, 5)])
    assert layout_rules.main(["layout_rules.py", path]) == 1
