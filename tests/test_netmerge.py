"""The merging of parallel MOS fingers (benches/netmerge.py) on small netlists with known answers."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import netmerge  # noqa: E402

F1 = "X1 d g s VSS sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=2u l=0.13u pre_layout=0"
F2 = "X2 d g s VSS sg13_lv_nmos ad=2p pd=6u as=5p ps=10u w=2u l=0.13u pre_layout=0"


def cell(*lines):
    return "\n".join([".subckt c d g s VSS VDD", *lines, ".ends c"])


def instances(text):
    """{name: {key: value}} of the X lines (continuations joined), with their nodes under 'nodes'."""
    out = {}
    for line, _ in netmerge.logical_lines(text.split("\n")):
        if line and line[0] in "xX":
            words = line.split()
            out[words[0]] = {"nodes": words[1:5], "model": words[5],
                             **{k: v for k, v in (w.split("=", 1) for w in words[6:])}}
    return out


def num(word):
    return netmerge.spice_number(word)


def test_two_fingers_merge_to_m2_with_mean_areas():
    text, count = netmerge.merge(cell(F1, F2))
    assert count == 1
    got = instances(text)
    assert list(got) == ["X1"]
    x = got["X1"]
    assert x["nodes"] == ["d", "g", "s", "VSS"] and x["model"] == "sg13_lv_nmos"
    assert num(x["m"]) == 2
    assert num(x["ad"]) == pytest.approx(1.5e-12, rel=1e-12)
    assert num(x["as"]) == pytest.approx(4e-12, rel=1e-12)
    assert num(x["pd"]) == pytest.approx(5e-6, rel=1e-12)
    assert num(x["ps"]) == pytest.approx(9e-6, rel=1e-12)
    assert x["w"] == "2u" and x["l"] == "0.13u" and x["pre_layout"] == "0"
    assert "* netmerge: X1 holds 2 parallel instances: X1 X2" in text.split("\n")


def test_a_reversed_finger_swaps_its_drain_and_source_values():
    reversed_f2 = "X2 s g d VSS sg13_lv_nmos ad=5p pd=10u as=2p ps=6u w=2u l=0.13u pre_layout=0"
    text, count = netmerge.merge(cell(F1, reversed_f2))
    assert count == 1
    x = instances(text)["X1"]
    assert x["nodes"] == ["d", "g", "s", "VSS"]
    # the reversed finger's own ad=5p sits on node s: the group's source
    assert num(x["ad"]) == pytest.approx(1.5e-12, rel=1e-12)
    assert num(x["as"]) == pytest.approx(4e-12, rel=1e-12)
    assert num(x["pd"]) == pytest.approx(5e-6, rel=1e-12)
    assert num(x["ps"]) == pytest.approx(9e-6, rel=1e-12)


def test_the_first_finger_sets_the_orientation_in_either_order():
    reversed_f1 = "X1 s g d VSS sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=2u l=0.13u pre_layout=0"
    text, _ = netmerge.merge(cell(reversed_f1, F2))
    x = instances(text)["X1"]
    assert x["nodes"] == ["s", "g", "d", "VSS"]
    assert num(x["ad"]) == pytest.approx(4e-12, rel=1e-12)     # on node s: 3p and X2's as=5p
    assert num(x["as"]) == pytest.approx(1.5e-12, rel=1e-12)


@pytest.mark.parametrize("other", [
    F2.replace("w=2u", "w=3u"),                                    # unequal width
    F2.replace(" d g s ", " d g2 s "),                             # another gate
    F2.replace(" VSS sg13", " VDD sg13"),                          # another bulk
    F2.replace(" d g s ", " d g s2 "),                             # another source
    F2.replace("sg13_lv_nmos", "sg13_hv_nmos"),                    # another device
    F2.replace("l=0.13u", "l=0.13u ng=2"),                         # a parameter the other lacks
])
def test_unequal_fingers_stay_apart(other):
    source = cell(F1, other)
    text, count = netmerge.merge(source)
    assert count == 0
    assert text == source


def test_equal_values_written_differently_merge():
    text, count = netmerge.merge(cell(F1, F2.replace("w=2u", "w=2e-6")))
    assert count == 1 and num(instances(text)["X1"]["m"]) == 2


def test_given_m_adds_up_and_weights_the_means():
    f1 = F1 + " m=3"
    f2 = F2 + " m=1"
    text, count = netmerge.merge(cell(f1, f2))
    assert count == 1
    x = instances(text)["X1"]
    assert num(x["m"]) == 4
    assert num(x["ad"]) == pytest.approx((3 * 1e-12 + 2e-12) / 4, rel=1e-12)
    assert num(x["ps"]) == pytest.approx((3 * 8e-6 + 10e-6) / 4, rel=1e-12)


def test_three_fingers_and_a_loner():
    f3 = F1.replace("X1 ", "X3 ").replace("ad=1p", "ad=4p")
    loner = "X9 d g s VSS sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0"
    text, count = netmerge.merge(cell(F1, loner, F2, f3))
    assert count == 2
    got = instances(text)
    assert list(got) == ["X1", "X9"]
    assert num(got["X1"]["m"]) == 3
    assert num(got["X1"]["ad"]) == pytest.approx(7e-12 / 3, rel=1e-12)
    assert loner in text.split("\n")


def test_computed_junctions_merge_only_in_one_orientation():
    a = "XA d g s VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1"
    b = "XB d g s VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1"
    c = "XC s g d VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1"
    text, count = netmerge.merge(cell(a, b, c))
    assert count == 1
    got = instances(text)
    assert list(got) == ["XA", "XC"] and num(got["XA"]["m"]) == 2 and got["XC"]["m"] == "1"


def test_given_and_computed_junctions_stay_apart():
    computed = "X2 d g s VSS sg13_lv_nmos w=2u l=0.13u pre_layout=0"
    source = cell(F1, computed)
    assert netmerge.merge(source) == (source, 0)


def test_continuation_lines_are_read():
    split = "X2 d g s VSS sg13_lv_nmos ad=2p pd=6u\n* a comment\n+ as=5p ps=10u\n+ w=2u l=0.13u pre_layout=0"
    text, count = netmerge.merge(cell(F1, split))
    assert count == 1
    x = instances(text)["X1"]
    assert num(x["as"]) == pytest.approx(4e-12, rel=1e-12)
    assert "* a comment" in text.split("\n")
    assert not any(line.startswith("+") for line in text.split("\n"))


def test_lines_outside_cells_and_other_lines_pass_unchanged():
    source = "\n".join([
        "* a title", F1, F2,                                   # outside any .subckt: not merged
        ".subckt c d g s VSS VDD",
        "+ extra", "R1 d s 1k", "C1 d VSS 1f", "C2 d VSS 1f",
        "XC1 d VSS cap_cmim w=1u l=1u m=1", "XC2 d VSS cap_cmim w=1u l=1u m=1",
        "XQ1 d g s VSS npn13G2 nx=1", "XQ2 d g s VSS npn13G2 nx=1",
        "* comment", "", ".ends c", ".end", ""])
    text, count = netmerge.merge(source)
    assert (text, count) == (source, 0)


def test_cells_merge_apart():
    source = "\n".join([cell(F1), cell(F2.replace("X2", "X1"))])
    assert netmerge.merge(source) == (source, 0)


@pytest.mark.parametrize("garbled", [
    "X2 d g s sg13_lv_nmos ad=2p w=2u l=0.13u",                     # a node missing
    "X2 d g s VSS sg13_lv_nmos ad=2p pd w=2u l=0.13u",              # a word after the parameters
    "X2 d g s VSS sg13_lv_nmos ad=2q pd=6u w=2u l=0.13u",           # not a number
    "X2 d g s VSS sg13_lv_nmos ad={a} pd=6u w=2u l=0.13u",          # an expression where a mean is needed
    "X2 d g s VSS sg13_lv_nmos ad=2p ad=3p w=2u l=0.13u",           # a parameter twice
    "X2 d g s VSS sg13_lv_nmos w=2u l=0.13u m=0",                   # no device
])
def test_a_garbled_mos_line_fails(garbled):
    with pytest.raises(netmerge.MergeError):
        netmerge.merge(cell(F1, garbled))


def test_unpaired_cells_fail():
    with pytest.raises(netmerge.MergeError):
        netmerge.merge(".subckt c a b\n" + F1)
    with pytest.raises(netmerge.MergeError):
        netmerge.merge(F1 + "\n.ends c")


def test_the_copy_says_what_made_it(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(cell(F1, F2) + "\n")
    path, count = netmerge.merged_copy(source, tmp_path)
    lines = path.read_text().split("\n")
    assert count == 1 and path.name == "cells_merged.spice"
    assert lines[0].startswith("* generated by benches/netmerge.py from ") and str(source) in lines[0]
    with pytest.raises(netmerge.MergeError):
        netmerge.merged_copy(tmp_path / "none.spice", tmp_path)
