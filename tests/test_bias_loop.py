import sys

import pytest

from helpers import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import bias_loop  # noqa: E402

NETLIST = """* bias, extracted
.subckt bias iref vb1 vb2 vb3 vcas1 vcas2 vcas3 vcc gnd
X7 vb3 net_80 gnd rppd l=19.07u w=1u b=0
XQFOLLOW followcol iref vb3 gnd npn13g2 nx=2
XQSINK1 casemit1 vb3 sinkemit1 gnd npn13g2 nx=1
X36 vb3 gnd cap_cmim l=44.72u w=44.72u
Cw381 iref vb3 1.22216e-15
.ends bias
"""


def nodes_on(text, name):
    return [line.split() for line in text.splitlines() if not line.startswith("*") and name in line.split()]


def test_follower_emitter_moves_alone():
    text = bias_loop.break_loop(NETLIST)
    lines = text.splitlines()
    assert lines[0] == ".global bias_loop_e bias_loop_b"
    assert "XQFOLLOW followcol iref bias_loop_e gnd npn13g2 nx=2" in lines
    # Every other element on vb3 stays there, and vb3 reaches the break through the link.
    before = [words for words in nodes_on(NETLIST, "vb3") if words[0] != "XQFOLLOW"]
    after = [words for words in nodes_on(text, "vb3") if words[0] != "vbias_loop_link"]
    assert before == after
    assert lines.index("vbias_loop_link vb3 bias_loop_b dc 0") == lines.index(".ends bias") - 1
    assert len(nodes_on(text, "bias_loop_e")) == 2  # the .global line and the follower


def test_continuation_lines_are_read():
    netlist = NETLIST.replace("XQFOLLOW followcol iref vb3 gnd npn13g2 nx=2", "XQFOLLOW followcol iref\n+ vb3 gnd npn13g2\n+ nx=2")
    text = bias_loop.break_loop(netlist)
    assert "XQFOLLOW followcol iref bias_loop_e gnd npn13g2 nx=2" in text.splitlines()
    assert not any(line.startswith("+") for line in text.splitlines())


@pytest.mark.parametrize("change, message", [
    (("XQFOLLOW followcol", "XQOTHER followcol"), "0 instances named XQFOLLOW"),
    (("XQSINK1 casemit1", "XQFOLLOW casemit1"), "2 instances named XQFOLLOW"),
    (("iref vb3 gnd npn13g2 nx=2", "iref vb1 gnd npn13g2 nx=2"), "emitter is on vb1"),
    (("vb3 gnd npn13g2 nx=2", "vb3 gnd pnpmpa nx=2"), "expected npn13g2"),
    (("X7 vb3 net_80", "X7 vb3 bias_loop_b"), "already uses bias_loop_b"),
    ((".ends bias", ""), "no complete .subckt bias"),
    (("vcas3 vcc gnd", "vcas3 vcc gnd\n.subckt inner a b\n.ends inner"), "inside .subckt bias"),
])
def test_unexpected_netlists_fail(change, message):
    with pytest.raises(bias_loop.BenchError, match=message):
        bias_loop.break_loop(NETLIST.replace(*change))


def test_break_names_must_be_free_in_included_files(tmp_path):
    (tmp_path / "stage.spice").write_text(".subckt stage a b\nr1 a bias_loop_e 1k\n.ends\n")
    with pytest.raises(bias_loop.BenchError, match="already uses bias_loop_e"):
        bias_loop.check_includes([f".include {tmp_path / 'stage.spice'}"])
    with pytest.raises(bias_loop.BenchError, match="cannot read"):
        bias_loop.check_includes([f".include {tmp_path / 'missing.spice'}"])
    (tmp_path / "other.spice").write_text(".subckt other a b\nr1 a xbias_loop_e2 1k\n.ends\n")
    bias_loop.check_includes([f".include {tmp_path / 'other.spice'}"])
