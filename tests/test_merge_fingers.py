import re
from pathlib import Path

import pytest

from layout.merge_fingers import merge, schematic_ports

CASES = Path(__file__).parent / "cases"
MAGIC = (CASES / "merge_fingers_magic.spice").read_text()
PORTS = ["in", "out", "vdd", "vss"]


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "XCR":
            nets = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            found[words[0]] = (nets, params)
    return found


def test_fingers_on_the_same_nets_merge_with_their_junctions_averaged():
    text, fingers, merged, floating = merge(MAGIC, "cell", PORTS)
    assert (fingers, merged, floating) == (5, 3, 1)
    nets, params = devices(text)["X0"]
    assert nets == ["out", "in", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    assert params["m"] == "3"
    # X1 is written source first, so its areas swap before the mean
    assert float(params["ad"]) == pytest.approx((0.2 + 0.3 + 0.6) / 3)
    assert float(params["as"]) == pytest.approx((0.4 + 0.1 + 0.2) / 3)
    assert float(params["pd"]) == pytest.approx((1.4 + 2.1 + 4.2) / 3)
    assert float(params["ps"]) == pytest.approx((2.8 + 0.7 + 1.4) / 3)
    assert (params["w"], params["l"]) == ("2", "0.15")


def test_other_widths_and_types_stay_apart():
    found = devices(merge(MAGIC, "cell", PORTS)[0])
    assert found["X3"][1]["w"] == "1" and found["X3"][1]["m"] == "1"
    assert found["X4"][0][-1] == "sky130_fd_pr__pfet_01v8" and found["X4"][1]["m"] == "1"
    assert "X1" not in found and "X2" not in found


def test_the_rest_is_copied_and_the_ports_follow_the_schematic():
    text = merge(MAGIC, "cell", ["vss", "out", "in", "vdd"])[0]
    assert ".subckt cell vss out in vdd" in text
    assert text.rstrip().endswith(".ends cell")
    found = devices(text)
    assert found["X5"][0] == ["out", "a_12_34", "vss", "sky130_fd_pr__res_high_po_0p35"]
    assert found["C1"][0] == ["a_12_34", "in", "0.25f"]
    assert "#" not in text
    assert sorted(name for name in found if name.startswith("C")) == ["C0", "C1"]


def test_capacitors_on_a_floating_net_are_dropped():
    # C2 hangs on the body of the metal link, which only capacitors touch
    found = devices(merge(MAGIC, "cell", PORTS)[0])
    assert "C2" not in found
    assert found["R0"][0] == ["in", "vss", "sky130_fd_pr__res_generic_m1"]


def test_schematic_ports_are_read():
    assert schematic_ports("* cell\n.subckt drv a b\n+ c vss\nX1 a b c vss nfet\n.ends\n") == ("drv", ["a", "b", "c", "vss"])
    with pytest.raises(ValueError):
        schematic_ports("X1 a b c vss nfet\n")


@pytest.mark.parametrize("text, message", [
    (MAGIC.replace("w=1 l=0.15", "l=0.15"), "no w"),
    (MAGIC.replace("ad=0.5 pd=3", "ad=0.5x pd=3"), "could not convert"),
    (MAGIC.replace("w=4 l=0.15", "w=4 l=0.15 m=2"), "already has m"),
    (MAGIC.replace("X4 out in vdd vdd", "X4 out in vdd"), "nets on a transistor"),
    (MAGIC.replace(".ends", ""), "exactly one .subckt"),
    (MAGIC + ".subckt other a\n.ends\n", "exactly one .subckt"),
    ("+ w=1\n" + MAGIC, "continuation"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(ValueError, match=message):
        merge(text, "cell", PORTS)


def test_a_port_missing_from_the_layout_fails():
    with pytest.raises(ValueError, match="ports not in the layout: clk"):
        merge(MAGIC, "cell", PORTS + ["clk"])
