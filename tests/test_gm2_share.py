import re
import sys
from collections import Counter
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import gm2_share  # noqa: E402
from extracted_netlist import emulated_extraction  # noqa: E402
from model.rawfile import RawFileError, read_operating_point  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = (ROOT / "analog" / "tx_driver.spice").read_text()
WIRING = (("dpm00", "vss", 0.4e-15), ("epm10", "vss", 0.3e-15), ("cm", "vss", 1e-15), ("ap", "an", 0.2e-15))
INNER = "msky130_fd_pr__nfet_01v8"


def devices(text):
    return gm2_share.classify(gm2_share.nfets(gm2_share.subcircuit(text)))


def multipliers(text):
    """{instance: m} of the schematic's transistors."""
    found = {}
    for line in gm2_share.subcircuit(text):
        words = line.lower().split()
        if words[0].startswith("x"):
            found[words[0]] = int(next((word[2:] for word in words if word.startswith("m=")), 1))
    return found


def current_name(name, instance="x1.xdriver"):
    return f"i(@m.{instance}.{name}.{INNER}[id])"


def read_back(folder, values):
    """The values as read_operating_point gives them, through an ASCII raw file."""
    write_operating_point(folder / "op.raw", values)
    return read_operating_point(folder / "op.raw")


def write_operating_point(path, values):
    """An ngspice ASCII raw file with one operating-point plot."""
    names = ["v(vdd)", *values]
    lines = ["Title: driver", "Date: today", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}"
              for index, name in enumerate(names)]
    lines += ["Values:", " 0\t1.8", *(f"\t{value!r}" for value in values.values())]
    Path(path).write_text("\n".join(lines) + "\n")


# DEVICES BY CONNECTION

def test_schematic_switches_and_tails():
    switches, tails = devices(SCHEMATIC)
    named = set(gm2_share.nfets(gm2_share.subcircuit(SCHEMATIC)))
    assert switches == sorted(name for name in named if re.fullmatch(r"xsw[23][pn](m0|m1|l)[012]", name))
    assert tails == sorted(name for name in named
                           if re.fullmatch(r"xt[sx][pn](m0|m1|l)[012]|xtb(m0|m1|l)", name))
    assert (len(switches), len(tails)) == (36, 39)


def test_extracted_netlist_gives_the_same_devices():
    extracted, renamed = emulated_extraction(SCHEMATIC, wiring=WIRING)
    switches, tails = devices(extracted)
    found = gm2_share.nfets(gm2_share.subcircuit(extracted))
    assert not {name for name in found if not re.fullmatch(r"x\d+", name)}
    assert any(found[name][0] == "vss" for name in tails)  # drain and source exchanged
    m = multipliers(SCHEMATIC)
    schematic_switches, schematic_tails = devices(SCHEMATIC)
    assert Counter(renamed[name.upper()].lower() for name in switches) == {name: m[name] for name in schematic_switches}
    assert Counter(renamed[name.upper()].lower() for name in tails) == {name: m[name] for name in schematic_tails}


def test_first_definition_is_used():
    extracted, _ = emulated_extraction(SCHEMATIC)
    switches, _ = devices(extracted + SCHEMATIC)
    assert all(re.fullmatch(r"x\d+", name) for name in switches)
    switches, _ = devices(SCHEMATIC + extracted)
    assert all(name.startswith("xsw") for name in switches)


def test_continuations_and_comments_are_read():
    text = """* a netlist
.subckt tx_driver s0 vbn vss
Xa d s0 e vss
+ sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ continued
Xb d vbn vss vss sky130_fd_pr__nfet_01v8 w = 2 l = 1 ; spaced values
* Xc d s1 e vss sky130_fd_pr__nfet_01v8
Xd e s0 d vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
"""
    assert devices(text) == (["xa"], ["xb"])


@pytest.mark.parametrize("text, message", [
    (".subckt tx_bias a b\nXa d s0 e vss sky130_fd_pr__nfet_01v8\n.ends\n", "no subcircuit tx_driver"),
    (".subckt tx_driver s0 vss\nXa d s0 e vss sky130_fd_pr__nfet_01v8\n", "no .ends"),
    (".subckt tx_driver s0 vbn vss\nXa d s0 vss vss sky130_fd_pr__nfet_01v8\n"
     "Xb d vbn vss vss sky130_fd_pr__nfet_01v8\n.ends\n", "no nfet gated by s0"),
    (".subckt tx_driver s0 vbn vss\nXa d s0 e vss sky130_fd_pr__nfet_01v8\n"
     "Xb ct vbn vss vss sky130_fd_pr__nfet_01v8\n.ends\n", "no nfet gated by vbn"),
    (".subckt tx_driver s0 vbn vss\nXa d s0 e vss sky130_fd_pr__nfet_01v8\n"
     "Xa d vbn vss vss sky130_fd_pr__nfet_01v8\n.ends\n", "two devices named xa"),
], ids=["no cell", "no ends", "no switch", "only the CMFB tail", "same name twice"])
def test_netlist_without_the_devices_fails(text, message):
    with pytest.raises(gm2_share.Gm2ShareError, match=message):
        devices(text)


# CURRENTS

def test_currents_are_found_by_exact_name(tmp_path):
    data = {current_name("x1"): 1e-6, current_name("x10"): 2e-6, "i(@m.x1.xdriver.m3[id])": 3e-6,
            current_name("x1", "x2.xdriver"): 4e-6}
    currents = gm2_share.drain_currents(read_back(tmp_path, data), ["x1", "x10", "m3"])
    assert currents == {"x1": 1e-6, "x10": 2e-6, "m3": 3e-6}


@pytest.mark.parametrize("data", [
    {current_name("x10"): 1e-6},
    {current_name("x1"): 1e-6, "i(@m.x1.xdriver.x1[id])": 1e-6},
], ids=["missing", "twice"])
def test_current_missing_or_twice_fails(tmp_path, data):
    with pytest.raises(gm2_share.Gm2ShareError, match="drain currents for x1.xdriver.x1"):
        gm2_share.drain_currents(read_back(tmp_path, data), ["x1"])


def test_share_of_known_currents():
    # 30 uA of Gm2 of 120 uA of tail, one switch and one tail read with their sign reversed
    currents = {"sw_a": 10e-6, "sw_b": -20e-6, "tail_a": 100e-6, "tail_b": -20e-6}
    assert gm2_share.share(currents, ["sw_a", "sw_b"], ["tail_a", "tail_b"]) == pytest.approx(0.25, rel=1e-12)


def test_share_on_split_devices_equals_the_whole():
    extracted, renamed = emulated_extraction(SCHEMATIC)
    m = multipliers(SCHEMATIC)
    switches, tails = devices(SCHEMATIC)
    whole = {name: (1 + index % 7) * 1e-6 * m[name] for index, name in enumerate(switches + tails)}
    split = {name.lower(): whole[old.lower()] / m[old.lower()] for name, old in renamed.items() if old.lower() in whole}
    split_switches, split_tails = devices(extracted)
    assert gm2_share.share(split, split_switches, split_tails) == pytest.approx(
        gm2_share.share(whole, switches, tails), rel=1e-12)


@pytest.mark.parametrize("currents, message", [
    ({"sw": 1e-6, "tail": 0.0}, "bottom tails carry 0"),
    ({"sw": 3e-6, "tail": 2e-6}, "1.5 times"),
])
def test_impossible_currents_fail(currents, message):
    with pytest.raises(gm2_share.Gm2ShareError, match=message):
        gm2_share.share(currents, ["sw"], ["tail"])


# RUN FOLDER

NETLIST = """.subckt tx_driver s0 s1 s2 vbn vss
Xtb vdd vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1
Xts0 d0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
Xsw0 e s0 d0 vss sky130_fd_pr__nfet_01v8 w=1 l=1
Xct ct vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1
.ends
"""


def run_folder(tmp_path, shares, skip=None):
    """A run folder whose code-c operating point gives the Gm2 share shares[c], with a CMFB tail that
    would change it if it were counted."""
    (tmp_path / "cells.spice").write_text(NETLIST)
    for code, value in enumerate(shares):
        if code == skip:
            continue
        write_operating_point(tmp_path / f"gm2_code{code}.raw", {
            current_name("xtb"): 100e-6 * (1 - value), current_name("xts0"): 100e-6 * value,
            current_name("xsw0"): -100e-6 * value, current_name("xct"): 50e-6})
    return tmp_path


def test_report_prints_each_code_and_code_7_as_the_top(tmp_path):
    shares = [0.0, 0.05, 0.1, 0.3, 0.2, 0.15, 0.25, 0.125]  # code 7 is not the largest
    lines = gm2_share.report(gm2_share.measure(run_folder(tmp_path, shares), tmp_path / "cells.spice"))
    printed = [float(line.split(" = ")[1]) for line in lines if line.startswith("gm2_share = ")]
    assert printed == pytest.approx(shares, abs=1e-9)
    assert lines[-1] == "gm2_share_top = 0.125"
    assert lines[:2] == ["code 0", "gm2_share = 0"]


def test_main_reads_the_folder_from_the_environment(tmp_path, monkeypatch, capsys):
    run_folder(tmp_path, [0.1] * 8)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert gm2_share.main([]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "gm2_share_top = 0.1"


def test_missing_code_fails(tmp_path, capsys):
    assert gm2_share.main([str(run_folder(tmp_path, [0.1] * 8, skip=5))]) == 1
    assert "gm2_code5.raw: raw file not found" in capsys.readouterr().err


def test_missing_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert gm2_share.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


@pytest.mark.parametrize("change", ["nan", "two points", "transient", "truncated"])
def test_garbled_operating_point_fails(tmp_path, change):
    path = tmp_path / "op.raw"
    write_operating_point(path, {current_name("xtb"): float("nan") if change == "nan" else 1e-6})
    text = path.read_text()
    if change == "two points":
        text = text.replace("No. Points: 1", "No. Points: 2") + " 1\t1.8\n\t1e-6\n"
    if change == "transient":
        text = text.replace("Operating Point", "Transient Analysis").replace("v(vdd)", "time")
    if change == "truncated":
        text = text[:text.rindex("\t")]
    path.write_text(text)
    with pytest.raises(RawFileError):
        read_operating_point(path)
