import pytest

from benches import stab, tb
from fantail.measure import MeasureError


def test_the_deck_splits_into_its_circuit_and_its_seven_analyses():
    with open(stab.DECK) as fh:
        body, control = stab.split_deck(fh.read())
    assert "xcsa in vcsa fb " in body and ".nodeset v(in)={vdd-0.6} v(fb)={vdd-0.6}" in body
    assert ".include" not in body and "* stab" not in body.splitlines()[0]
    assert sum(line.split()[:1] == ["ac"] for line in control.splitlines()) == 7
    assert "num_threads" not in control and ".control" not in control and ".endc" not in control


def test_a_deck_without_a_control_block_or_an_ac_fails():
    with pytest.raises(tb.BenchError):
        stab.split_deck("* stab\nvdd vdd 0 1.2\n.end\n")
    with pytest.raises(tb.BenchError):
        stab.split_deck("* stab\nvdd vdd 0 1.2\n.control\nop\n.endc\n.end\n")


def test_the_rows_detector_comes_last():
    assert stab.with_cd(".param cd=40p\n", "10p").endswith(".param cd=40p\n.param cd=10p\n")
    assert stab.with_cd(".param cd=40p\n", "") == ".param cd=40p\n"


def test_the_solution_replaces_the_decks_own_guess():
    body = "vdd vdd 0 {vdd}\n.nodeset v(in)={vdd-0.6} v(fb)={vdd-0.6}\ncl out 0 2p\n"
    text = stab.guessed(body, {"in": 0.7874, "fb": 0.7873, "xcsa.sd": 0.153})
    assert "{vdd-0.6}" not in text
    assert text.endswith(".nodeset v(in)=0.7874 v(fb)=0.7873 v(xcsa.sd)=0.153\n")
    with pytest.raises(tb.BenchError):
        stab.guessed(body, {"fb": 0.7873})


def test_the_echoed_figures_are_read_once_each():
    log = "stab_iref_ua = 5.04249E-06\nopcheck vin_mv = 787.367 degen_mv = 153.06\ncsa_a0_swing_db = 90.6992\n"
    assert stab.echoed(log) == {"stab_iref_ua": 5.04249e-06, "csa_a0_swing_db": 90.6992}
    for garbled in (log.replace("90.6992", "nan"), log.replace("csa_a0_swing_db = 90.6992\n", ""),
                    log + "csa_a0_swing_db = 80.1\n"):
        with pytest.raises(MeasureError):
            stab.echoed(garbled)


def _fake_decks(monkeypatch, tmp_path, falls_back):
    """tb.deck stood in: each op named in FALLS_BACK prints ngspice's fallback, the others the
    probe line of a solution at tt; every op writes a raw file holding its own input level."""
    calls = []

    def deck(workdir, name, header, netlist, body, control, temp27=False):
        calls.append((name, temp27, body))
        level = {"stab_op": 0.785, "stab_op27": 0.78, "stab_op2": 0.79}[name]
        (tmp_path / f"{name}.raw").write_text(
            "Title: x\nDate: x\nPlotname: Operating Point\nFlags: real\nNo. Variables: 2\n"
            "No. Points: 1\nVariables:\n\t0\tv(in)\tvoltage\n\t1\tv(xcsa.sd)\tvoltage\n"
            f"Values:\n 0\t{level}\n\t0.153\n")
        if name in falls_back:
            return "Warning: Transient op started\nopcheck vin_mv = 700 degen_mv = 20\n"
        return f"opcheck vin_mv = {level * 1e3:.1f} degen_mv = 153\n"

    monkeypatch.setattr(tb, "deck", deck)
    monkeypatch.setattr(tb, "powerup_levels", lambda *a: pytest.fail("powered up"))
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    return calls


BODY = "vdd vdd 0 {vdd}\n.nodeset v(in)={vdd-0.6} v(fb)={vdd-0.6}\ncl out 0 2p\n"


def test_an_op_that_holds_its_input_is_taken_as_it_is(monkeypatch, tmp_path):
    calls = _fake_decks(monkeypatch, tmp_path, ())
    values = stab.solve(str(tmp_path), "h", "n", BODY)
    assert [c[0] for c in calls] == ["stab_op"] and values["in"] == pytest.approx(0.785)


def test_a_fallback_is_solved_again_from_the_27c_solution(monkeypatch, tmp_path):
    calls = _fake_decks(monkeypatch, tmp_path, ("stab_op",))
    values = stab.solve(str(tmp_path), "h", "n", BODY)
    assert [(c[0], c[1]) for c in calls] == [("stab_op", False), ("stab_op27", True), ("stab_op2", False)]
    # the last op starts from the 27 C levels, not from the deck's own guess
    assert "v(in)=0.78" in calls[2][2] and "{vdd-0.6}" not in calls[2][2]
    assert values["in"] == pytest.approx(0.79)


def test_a_fallback_at_the_corner_after_the_27c_start_fails(monkeypatch, tmp_path):
    _fake_decks(monkeypatch, tmp_path, ("stab_op", "stab_op2"))
    with pytest.raises(stab.opcheck.OperatingPointError):
        stab.solve(str(tmp_path), "h", "n", BODY)
