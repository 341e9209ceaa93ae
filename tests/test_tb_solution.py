import numpy as np
import pytest

from benches import tb


def test_node_values_take_the_last_point_and_leave_inner_nodes_out():
    vec = {"time": np.array([0.0, 1.0]), "v(in)": np.array([0.1, 0.47]),
           "v(xch.xcsa.sd)": np.array([0.0, 0.165]), "v(n.xch.xcsa.x1.nsg13_lv_nmos#gp)": np.array([0.0, 0.3]),
           "i(vdd)": np.array([0.0, -1e-3])}
    assert tb.node_values(vec) == {"in": 0.47, "xch.xcsa.sd": 0.165}
    assert tb.node_values(vec, held_only=True) == {"in": 0.47, "xch.xcsa.sd": 0.165}


def test_node_values_without_the_input_fail():
    with pytest.raises(tb.BenchError, match="input"):
        tb.node_values({"v(out)": np.array([0.2])})


def test_a_transient_from_a_solution_holds_only_the_held_nodes():
    body = "vdd vdd 0 {vdd}\n" + tb.NODESET + "\ncl out 0 2p\n"
    values = {"in": 0.4707, "out": 0.156, "xch.xsh.m": 0.43, "xch.xcsa.sd": 0.165}
    text = tb.from_solution(body, values, tran=True)
    assert tb.NODESET not in text
    assert ".nodeset v(in)=0.4707 v(out)=0.156 v(xch.xsh.m)=0.43 v(xch.xcsa.sd)=0.165\n" in text
    assert ".ic v(in)=0.4707\n" in text and ".ic v(xch.xcsa.sd)=0.165\n" in text
    assert ".ic v(out)" not in text and ".ic v(xch.xsh.m)" not in text
    assert ".ic" not in tb.from_solution(body, values, tran=False)


def test_nodeset_lines_keep_every_node():
    values = {f"n{k}": k / 10 for k in range(30)}
    lines = tb.nodeset_lines(values, per_line=12).splitlines()
    assert len(lines) == 3 and all(l.startswith(".nodeset ") for l in lines)
    assert sum(len(l.split()) - 1 for l in lines) == 30


def test_a_solution_gives_no_guess_to_the_nodes_that_the_trim_code_drives():
    body = "vdd vdd 0 {vdd}\n" + tb.NODESET + "\n"
    values = {"in": 0.47, "t0": 0.0, "t2s": 1.08, "xch.xsh.xr1c.t0b": 1.08, "xch.xsh.xr1c.n2": 0.3,
              "xch.xsh.t1": 0.0, "xch.vcsa": 0.52}
    text = tb.from_solution(body, values, tran=False)
    assert ".nodeset v(in)=0.47 v(xch.xsh.xr1c.n2)=0.3 v(xch.vcsa)=0.52\n" in text
    for node in ("t0", "t2s", "xch.xsh.xr1c.t0b", "xch.xsh.t1"):
        assert f"v({node})=" not in text


def test_trim_sources_drive_each_bit_of_the_code():
    for code, levels in ((1, ("1", "0", "0")), (6, ("0", "1", "1"))):
        text = tb.trim_sources(code)
        for k, b in enumerate(levels):
            assert f"vt{k} t{k}s 0 {{vdd*{b}}}\n" in text and f"rt{k} t{k}s t{k} 1k\n" in text
    with pytest.raises(tb.BenchError):
        tb.trim_sources(8)
