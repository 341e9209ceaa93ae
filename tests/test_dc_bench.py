import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from benches import dc, tb  # noqa: E402

CSA = """.subckt csa_core in vcsa fb sum1 vin_rep vbp vbpc vbn vbnc visat vdd vss
XM1 f in vdd vdd sg13_lv_pmos w=2000u l=0.5u ng=200
XMN1 f vbn sd vss sg13_lv_nmos w=400u l=1u ng=40
{mf}
.ends
"""
SH = """.subckt sh_amp inn inp out vbp vbpc vbn vbnc vdd vss
{tail}
XMIP pa inn tail {bulk} {pair} w=10u l=1u
CC out pa 1p
.ends
"""


def netlist(mf="XMF vx vgf in vss sg13_lv_nmos w=1u l=6u",
            tail="XMT tail vbn vss vss sg13_lv_nmos w=10u l=2u", bulk="vss", pair="sg13_lv_nmos"):
    return CSA.format(mf=mf) + SH.format(tail=tail, bulk=bulk, pair=pair)


def test_tail_of_either_kind():
    assert dc.tail_expression(netlist()) == "{v}"
    pmos = netlist(tail="XMT tail vbp vdd vdd sg13_lv_pmos w=10u l=2u", bulk="vdd", pair="sg13_lv_pmos")
    assert dc.tail_expression(pmos) == "vsup - {v}"
    # the tail listed source first: still the device between tail and the rail
    assert dc.tail_expression(netlist(tail="XMT vss vbn tail vss sg13_lv_nmos w=10u l=2u")) == "{v}"


def test_tail_missing_or_twice_fails():
    with pytest.raises(tb.BenchError):
        dc.tail_expression(netlist(tail="XMT t2 vbn vss vss sg13_lv_nmos w=10u l=2u"))
    two = "XMT tail vbn vss vss sg13_lv_nmos w=10u l=2u\nXMT2 tail vbn vss vss sg13_lv_nmos w=10u l=2u"
    with pytest.raises(tb.BenchError):
        dc.tail_expression(netlist(tail=two))


def test_mf_current_sign_follows_the_listed_drain():
    # positive means from vx into in: +ids when vx is listed as the drain, -ids when as the source
    assert dc.mf_current(netlist()) == "@n.xch.xcsa.xmf.nsg13_lv_nmos[ids]"
    swapped = netlist(mf="XMF in vgf vx vss sg13_lv_nmos w=1u l=6u")
    assert dc.mf_current(swapped) == "-@n.xch.xcsa.xmf.nsg13_lv_nmos[ids]"


def test_mf_missing_fails():
    with pytest.raises(tb.BenchError):
        dc.mf_current(netlist(mf="XMF fb vgf in vss sg13_lv_nmos w=1u l=6u"))


def test_gate_current_sums_every_part_of_every_finger():
    text = netlist().replace("XM1 f in", "XM1B f in vdd vdd sg13_lv_pmos w=1000u l=0.5u\nXM1 f in")
    expr = dc.gate_current(text, "m1")
    assert expr.count("[igs]") == expr.count("[igd]") == expr.count("[igb]") == 2


def test_sum_lines_split_a_long_sum_and_keep_every_term():
    terms = [f"@n.x{i}[igs]" for i in range(50)]
    lines = dc.sum_lines("ig_t", " + ".join(terms), per_line=24)
    assert len(lines) == 3
    assert lines[0].startswith("let ig_t = @n.x0[igs]")
    assert lines[1].startswith("let ig_t = ig_t + @n.x24[igs]")
    assert sum(line.count("[igs]") for line in lines) == 50
    # a short sum stays one line, and a negative term keeps its sign
    assert dc.sum_lines("i", "-1*@a[ids] + @b[ids]") == ["let i = -1*@a[ids] + @b[ids]"]
