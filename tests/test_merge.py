import pytest

from sylrx.merge import NetlistError, main, merge

FINGERS = """* pair, extracted
.subckt pair inp out tail vss
X0 out inp tail vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.2 ps=1.9 w=1 l=0.15
X1 tail inp out vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.5 ps=3.0 w=1 l=0.15
X2 out inp tail vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.2 ps=1.9 w=2 l=0.15
C0 out vss 1.5f
.ends pair
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_fingers_of_one_size_merge_with_their_areas_averaged():
    merged = devices(merge(FINGERS))
    assert len(merged) == 2
    first = dict(word.split("=") for word in merged[0][6:])
    # X1 has drain and source swapped, so its as and ps count on the drain side
    assert float(first["ad"]) == pytest.approx((0.3 + 0.5) / 2)
    assert float(first["as"]) == pytest.approx((0.2 + 0.1) / 2)
    assert float(first["pd"]) == pytest.approx((2.6 + 3.0) / 2)
    assert first["m"] == "2" and first["mult"] == "2"
    second = dict(word.split("=") for word in merged[1][6:])
    assert second["w"] == "2" and "m" not in second


def test_capacitors_and_nets_stay():
    text = merge(FINGERS)
    assert "C0 out vss 1.5f" in text
    assert text.index("X0 ") < text.index(".ends pair")


def test_capacitor_plates_keep_their_order():
    text = """.subckt c a b
X0 a b sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X1 b a sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X2 a b sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends c
"""
    merged = devices(merge(text))
    assert [device[:3] for device in merged] == [["X0", "a", "b"], ["X1", "b", "a"]]
    assert "m=2" in merged[0] and "m=2" not in merged[1]


def test_resistor_ends_may_swap():
    text = """.subckt r a b vss
X0 a b vss sky130_fd_pr__res_high_po w=1 l=1.14
X1 b a vss sky130_fd_pr__res_high_po w=1 l=1.14
X2 b a vss sky130_fd_pr__res_high_po w=1 l=2.28
.ends r
"""
    merged = devices(merge(text))
    assert len(merged) == 2
    assert "mult=2" in merged[0]


def test_suffixed_areas_are_read():
    text = """.subckt big d g s b
X0 d g s b sky130_fd_pr__pfet_01v8 ad=1.2k pd=2 as=1 ps=2 w=4 l=12.8
X1 d g s b sky130_fd_pr__pfet_01v8 ad=800 pd=2 as=1 ps=2 w=4 l=12.8
.ends big
"""
    first = dict(word.split("=") for word in devices(merge(text))[0][6:])
    assert float(first["ad"]) == pytest.approx(1000)


@pytest.mark.parametrize("text", [
    ".subckt a x\nX0 x x x x sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2\n.ends a\n",
    ".subckt a x\nX0 x x x x sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1q\n.ends a\n",
    ".subckt a x\nX0 x x x x sky130_fd_pr__nfet_01v8 w=1 l=0.15\n",
    ".subckt a x\nX0 x x x x sky130_fd_pr__nfet_01v8 w=1\n+ l=0.15\n.ends a\n",
    "X0 x x x x sky130_fd_pr__nfet_01v8 w=1 l=0.15\n",
    ".subckt a x\nX0 x x x x sky130_fd_pr__nfet_01v8 w=1 broken\n.ends a\n",
], ids=["multiplied", "garbled_number", "no_ends", "continuation", "outside", "bare_word"])
def test_garbled_netlists_fail(text):
    with pytest.raises(NetlistError):
        merge(text)


def test_command_fails_on_a_missing_or_empty_input(tmp_path):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert main([str(empty), str(tmp_path / "out.spice")]) == 1
    good = tmp_path / "pair.spice"
    good.write_text(FINGERS)
    assert main([str(good), str(tmp_path / "out.spice")]) == 0
    assert (tmp_path / "out.spice").read_text() == merge(FINGERS)
