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
