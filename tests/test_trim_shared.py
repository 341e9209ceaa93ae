import json
import os
import threading
import time

import pytest

from benches import linearity, tb

LIB = "/pdk/models"
NOMINAL = f"""* ss_cold
.lib {LIB}/cornerMOSlv.lib mos_ss
.lib {LIB}/cornerRES.lib res_wcs
.lib {LIB}/cornerDIO.lib dio_ss
.option seed=1 method=gear reltol=1e-4
.temp -20
.param vdd=1.08
"""
SAMPLE = f"""* ss_cold sample 7
.lib {LIB}/cornerMOSlv.lib mos_ss_mismatch
.lib {LIB}/cornerRES.lib res_wcs_mismatch
.lib {LIB}/cornerDIO.lib dio_ss
.option seed=7 method=gear reltol=1e-4
.temp -20
.param vdd=1.08
"""
HOT = NOMINAL.replace("* ss_cold", "* ss_hot").replace(".temp -20", ".temp 85")


def test_a_samples_header_becomes_its_corners_nominal_one():
    assert tb.nominal_header(SAMPLE) == NOMINAL.replace("* ss_cold", "* ss_cold sample 7")
    assert tb.nominal_header(NOMINAL) == NOMINAL
    assert "_mismatch" not in tb.nominal_header(SAMPLE) and "seed=7" not in tb.nominal_header(SAMPLE)


def test_a_header_without_models_fails():
    with pytest.raises(tb.BenchError, match="model library"):
        tb.nominal_header(".option seed=1\n.temp 27\n")


def test_the_key_is_the_nominal_circuit_at_27c():
    key = tb.search_key(NOMINAL, "netlist", "40p", "1n", "ss")
    # a sample, the other temperature end and another title share it
    assert tb.search_key(SAMPLE, "netlist", "40p", "1n", "ss") == key
    assert tb.search_key(HOT, "netlist", "40p", "1n", "ss") == key
    # the netlist, supply, strip, leakage and process each change it
    assert tb.search_key(NOMINAL, "netlist2", "40p", "1n", "ss") != key
    assert tb.search_key(NOMINAL.replace("vdd=1.08", "vdd=1.2"), "netlist", "40p", "1n", "ss") != key
    assert tb.search_key(NOMINAL, "netlist", "10p", "1n", "ss") != key
    assert tb.search_key(NOMINAL, "netlist", "40p", "0", "ss") != key
    assert tb.search_key(NOMINAL.replace("mos_ss", "mos_ff"), "netlist", "40p", "1n", "ff") != key


SOLUTION = {"in": 0.5976, "xch.vcsa": 0.5054}


def _runs(tmp_path, monkeypatch, headers):
    """One folder a run, each with its own header and the same netlist, beside each other."""
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    folders = []
    for k, text in enumerate(headers):
        folder = tmp_path / "spec" / f"run{k}"
        folder.mkdir(parents=True)
        (folder / "header.spice").write_text(text)
        folders.append(folder)
    return folders, str(netlist)


def _search(calls, code=2, delay=0.0):
    def search(workdir, header, netlist, cd, ileak):
        with open(header) as fh:
            calls.append((workdir, fh.read()))
        time.sleep(delay)
        return code, {1: 1.07e-6, 2: 0.99e-6, 3: 0.93e-6}, dict(SOLUTION)
    return search


def test_the_first_run_searches_the_nominal_circuit_and_the_others_read_it(tmp_path, monkeypatch):
    folders, netlist = _runs(tmp_path, monkeypatch, [SAMPLE, HOT, NOMINAL])
    calls = []
    results = [tb.shared_pick_code(str(f), str(f / "header.spice"), netlist, search=_search(calls))
               for f in folders]
    assert len(calls) == 1
    workdir, header_text = calls[0]
    assert workdir == str(folders[0]) and header_text == tb.nominal_header(SAMPLE)
    assert (folders[0] / "header_nominal.spice").read_text() == tb.nominal_header(SAMPLE)
    for code, tp, values in results:
        assert code == 2 and tp[2] == 0.99e-6 and values == SOLUTION


def test_another_netlist_or_leakage_searches_again(tmp_path, monkeypatch):
    folders, netlist = _runs(tmp_path, monkeypatch, [NOMINAL, NOMINAL])
    calls = []
    tb.shared_pick_code(str(folders[0]), str(folders[0] / "header.spice"), netlist, search=_search(calls))
    tb.shared_pick_code(str(folders[1]), str(folders[1] / "header.spice"), netlist, ileak="0",
                        search=_search(calls))
    with open(netlist, "a") as fh:
        fh.write("* changed\n")
    tb.shared_pick_code(str(folders[1]), str(folders[1] / "header.spice"), netlist, search=_search(calls))
    assert len(calls) == 3


def test_runs_at_the_same_time_search_once(tmp_path, monkeypatch):
    folders, netlist = _runs(tmp_path, monkeypatch, [SAMPLE] * 4)
    calls, results = [], []

    def one(folder):
        results.append(tb.shared_pick_code(str(folder), str(folder / "header.spice"), netlist,
                                           search=_search(calls, delay=0.2)))
    threads = [threading.Thread(target=one, args=(f,)) for f in folders]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    assert len(calls) == 1 and len(results) == 4 and all(r[0] == 2 for r in results)


def test_a_garbled_or_empty_store_fails(tmp_path, monkeypatch):
    folders, netlist = _runs(tmp_path, monkeypatch, [NOMINAL, NOMINAL])
    tb.shared_pick_code(str(folders[0]), str(folders[0] / "header.spice"), netlist, search=_search([]))
    store = next((tmp_path / "spec" / tb.SHARED_DIR).glob("*.json"))
    for text in ("{not json", json.dumps({"code": 9, "tpeak": {"9": 1e-6}, "solution": SOLUTION}),
                 json.dumps({"code": 2, "tpeak": {"2": 1e-6}, "solution": {}})):
        store.write_text(text)
        with pytest.raises(tb.BenchError, match="shared trim search"):
            tb.shared_pick_code(str(folders[1]), str(folders[1] / "header.spice"), netlist,
                                search=_search([]))


def test_a_run_that_cannot_share_searches_alone(tmp_path, monkeypatch):
    folders, netlist = _runs(tmp_path, monkeypatch, [NOMINAL])
    (tmp_path / "spec" / tb.SHARED_DIR).write_text("a file where the folder would be")
    calls = []
    code, _, _ = tb.shared_pick_code(str(folders[0]), str(folders[0] / "header.spice"), netlist,
                                     search=_search(calls, code=5))
    assert code == 5 and len(calls) == 1


# ---------------------------------------------------------------- the linearity train


def test_the_train_steps_down_one_millivolt_a_femtocoulomb_at_each_time():
    text = linearity.train([1e-6, 11e-6], [20.0, 2.0], edge=5e-9)
    assert text == "0 0 1e-06 0m 1.005e-06 -20m 1.1e-05 -20m 1.1005e-05 -22m"
    words = linearity.train().split()
    times = [float(w) for w in words[0::2]]
    levels = [float(w.rstrip("m")) for w in words[1::2]]
    assert times == sorted(times)
    # each charge is a fall of its size in mV, held until the next
    falls = [levels[k] - levels[k + 1] for k in range(1, len(levels) - 1, 2)]
    assert falls == pytest.approx(list(linearity.CHARGES_FC))
    assert levels[-1] == pytest.approx(-sum(linearity.CHARGES_FC))


def test_the_train_keeps_the_specifications_spacing_and_every_window():
    steps = linearity.STEP_TIMES
    assert steps[1:] - steps[:-1] == pytest.approx([10e-6] * (steps.size - 1))
    # the first baseline (0.3 us) after t = 0, the last peak window (3 us) before the end
    assert steps[0] >= 0.3e-6 + 0.1e-6
    assert linearity.T_STOP >= steps[-1] + linearity.EDGE_S + 3e-6
