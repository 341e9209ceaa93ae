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
