import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.energy import energy_per_bit, supply_energy
from model.eye import (find_latency, pam4_eyes, plot_eyes, sampled_eyes, sampled_heights,
                       sampling_instants)
from model.pam4 import align_and_count, bits_to_levels, levels_to_bits, pam4_prbs7, prbs7
from model.rawfile import RawFileError, read_raw

UI = 500e-12
T_FIRST = 2e-9
STEP = 5e-12
SYMBOLS = 220


# SYNTHETIC PAM4

def pam4_wave(levels, delay, rise, isi=0.0):
    """Raised-cosine edges of the given length, centred on the symbol boundaries.

    levels maps -3, -1, +1, +3 to volts, and isi adds that fraction of the
    previous symbol's level, held over the whole symbol.
    """
    msb, lsb = pam4_prbs7(SYMBOLS)
    symbols = bits_to_levels(msb, lsb)
    values = np.array([levels[symbol] for symbol in symbols])
    values[1:] += isi * values[:-1]

    time = np.arange(0, T_FIRST + delay + (SYMBOLS + 1) * UI, STEP)
    position = (time - T_FIRST - delay) / UI
    index = np.clip(np.floor(position).astype(int), 0, SYMBOLS - 1)
    offset = (position - np.floor(position)) * UI

    # the edge into each symbol and the edge out of it
    before = values[np.clip(index - 1, 0, SYMBOLS - 1)]
    after = values[np.clip(index + 1, 0, SYMBOLS - 1)]
    leading = np.clip((offset + rise / 2) / rise, 0, 1)
    trailing = np.clip((offset - UI + rise / 2) / rise, 0, 1)
    wave = values[index] + (before - values[index]) * (1 + np.cos(np.pi * leading)) / 2
    wave += (after - values[index]) * (1 - np.cos(np.pi * trailing)) / 2
    return time, wave, symbols


def open_width(rise, threshold):
    """Width (UI) over which a raised-cosine edge has passed the fraction threshold."""
    start = rise * np.arccos(1 - 2 * threshold) / np.pi - rise / 2
    return (UI - 2 * start) / UI


EQUAL = {-3: -0.2, -1: -0.2 / 3, 1: 0.2 / 3, 3: 0.2}


def test_equal_eyes_height_and_width():
    time, wave, symbols = pam4_wave(EQUAL, delay=1.3e-9, rise=0.6 * UI)
    result = pam4_eyes(time, wave, symbols, UI, T_FIRST)

    # every eye is 133.3 mV high; at its centre the middle eye opens once an edge from -3 is
    # 3/4 through (0.8 UI), and the outer eyes once an edge from the far level is 5/6 through
    assert open_width(0.6 * UI, 0.75) == pytest.approx(0.8)
    outer = open_width(0.6 * UI, 5 / 6)
    for eye in result["eyes"].values():
        assert eye["height_mv"] == pytest.approx(133.33, rel=0.01)
    assert result["eyes"]["middle"]["width_ui"] == pytest.approx(0.8, rel=0.02)
    assert result["eyes"]["top"]["width_ui"] == pytest.approx(outer, rel=0.02)
    assert result["eyes"]["bottom"]["width_ui"] == pytest.approx(outer, rel=0.02)
    assert result["eyes"]["top"]["threshold_v"] == pytest.approx(0.1333, abs=0.002)
    assert result["height_mv"] == pytest.approx(133.33, rel=0.01)
    assert result["width_ui"] == pytest.approx(outer, rel=0.02)
    assert result["symbols"] > 150


def test_isi_closes_every_eye():
    time, wave, symbols = pam4_wave(EQUAL, delay=1.3e-9, rise=0.4 * UI, isi=0.1)
    result = pam4_eyes(time, wave, symbols, UI, T_FIRST)

    # a tenth of the previous level takes 3 x 0.1 x 66.7 mV off each side
    for eye in result["eyes"].values():
        assert eye["height_mv"] == pytest.approx(93.33, rel=0.02)


@pytest.mark.parametrize("levels, worst", [
    ({-3: -0.2, -1: -0.2 / 3, 1: 0.2 / 3, 3: 0.8 / 6}, "top"),
    ({-3: -0.8 / 6, -1: -0.2 / 3, 1: 0.2 / 3, 3: 0.2}, "bottom"),
])
def test_unequal_eyes_pick_the_worst(levels, worst):
    time, wave, symbols = pam4_wave(levels, delay=1.3e-9, rise=0.6 * UI)
    result = pam4_eyes(time, wave, symbols, UI, T_FIRST)

    # the squeezed eye is 66.7 mV high, and at its centre it opens once an edge from the far
    # level is 9/10 through (levels -3, -1, +1, +2 in units of 66.7 mV)
    assert result["worst_height_eye"] == worst
    assert result["worst_width_eye"] == worst
    assert result["height_mv"] == pytest.approx(66.67, rel=0.01)
    assert result["width_ui"] == pytest.approx(open_width(0.6 * UI, 0.9), rel=0.02)
    assert result["eyes"]["middle"]["height_mv"] == pytest.approx(133.33, rel=0.01)


def test_latency_search():
    delay = 3.37 * UI
    time, wave, symbols = pam4_wave(EQUAL, delay=delay, rise=UI)
    assert find_latency(time, wave, symbols, UI, T_FIRST) == pytest.approx(delay, abs=0.01 * UI)

    # full-UI edges leave eyes centred on the symbol, 2/3 UI wide in the middle
    result = pam4_eyes(time, wave, symbols, UI, T_FIRST)
    for name, eye in result["eyes"].items():
        assert eye["phase_ui"] == pytest.approx(0, abs=0.02)
        fraction = 0.75 if name == "middle" else 5 / 6
        assert eye["width_ui"] == pytest.approx(open_width(UI, fraction), rel=0.02)


def test_eye_near_the_edge_of_a_ui_is_not_split(tmp_path):
    delay = 1.3e-9
    time, wave, symbols = pam4_wave(EQUAL, delay=delay, rise=0.6 * UI)

    # a latency 0.45 UI early puts the eye centre 0.45 UI late, so it crosses the UI edge
    result = pam4_eyes(time, wave, symbols, UI, T_FIRST, latency=delay - 0.45 * UI)
    for name, eye in result["eyes"].items():
        fraction = 0.75 if name == "middle" else 5 / 6
        assert eye["width_ui"] == pytest.approx(open_width(0.6 * UI, fraction), rel=0.02)
        assert (eye["left_ui"] + eye["right_ui"]) / 2 == pytest.approx(0.45, abs=0.02)
        assert eye["height_mv"] == pytest.approx(133.33, rel=0.01)

    plot_eyes(tmp_path / "eye.png", time, wave, UI, T_FIRST, result)
    assert (tmp_path / "eye.png").stat().st_size > 1000


def tilted_wave(slope):
    """Ideal PAM4 symbols of 0.2/0.0667 V levels, each with a ramp of slope V/UI across it."""
    msb, lsb = pam4_prbs7(SYMBOLS)
    symbols = bits_to_levels(msb, lsb)
    time = np.arange(0, SYMBOLS * UI, UI / 100)
    position = time / UI
    index = np.minimum(position.astype(int), SYMBOLS - 1)
    wave = np.array([EQUAL[symbol] for symbol in symbols])[index]
    wave = wave + slope * (position - index - 0.5)
    return time, wave, symbols


def test_tilted_eye_is_read_at_one_threshold():
    # Every trace of the middle eye runs 133 mV apart across the whole UI, so a threshold that
    # follows the phase would see it open for 1 UI. A slicer at 0 V sees it open only while
    # 66.7 mV + 0.2 V/UI x phase stays on the right side of 0, which is 2/3 UI.
    time, wave, symbols = tilted_wave(slope=0.2)
    result = pam4_eyes(time, wave, symbols, UI, 0.0, latency=0.0,
                       thresholds=(-0.1333, 0.0, 0.1333))
    middle = result["eyes"]["middle"]
    assert middle["height_mv"] == pytest.approx(133.33, rel=0.01)
    assert middle["width_ui"] == pytest.approx(2 / 3, abs=0.02)
    assert (middle["left_ui"] + middle["right_ui"]) / 2 == pytest.approx(0, abs=0.02)

    # a slicer 20 mV high loses the span on the left: -1/3 + 0.1 UI to +1/3 + 0.1 UI
    shifted = pam4_eyes(time, wave, symbols, UI, 0.0, latency=0.0,
                        thresholds=(-0.1333, 0.02, 0.1333))
    assert shifted["eyes"]["middle"]["width_ui"] == pytest.approx(2 / 3, abs=0.02)
    assert shifted["eyes"]["middle"]["left_ui"] == pytest.approx(-1 / 3 + 0.1, abs=0.02)

    # the opposite tilt moves the span the other way
    time, wave, symbols = tilted_wave(slope=-0.2)
    flipped = pam4_eyes(time, wave, symbols, UI, 0.0, latency=0.0,
                        thresholds=(-0.1333, 0.02, 0.1333))
    assert flipped["eyes"]["middle"]["left_ui"] == pytest.approx(-1 / 3 - 0.1, abs=0.02)


def test_threshold_count_is_checked():
    time, wave, symbols = tilted_wave(slope=0.2)
    with pytest.raises(ValueError):
        pam4_eyes(time, wave, symbols, UI, 0.0, latency=0.0, thresholds=(0.0, 0.1))


# HEIGHTS AT THE CLOCK EDGES

def edges_at(parity, phase, delay, count=SYMBOLS):
    """Rising edges at phase (UI) from the centre of every other symbol, from symbol parity."""
    index = np.arange(parity, count, 2)
    return T_FIRST + delay + (index + 0.5 + phase) * UI


def cosine_height(phase):
    """Every eye of EQUAL with full-UI raised-cosine edges, phase UI from its centre: a symbol
    next to the far level has moved (1 - cos(pi phase)) / 2 of 4 level steps towards it."""
    return 133.33 * (2 * np.cos(np.pi * phase) - 1)


@pytest.mark.parametrize("clk, clkb", [(0.1, -0.2), (-0.2, 0.1)])
@pytest.mark.parametrize("parity", [0, 1])
def test_heights_at_the_clock_edges(clk, clkb, parity):
    delay = 1.3e-9
    time, wave, symbols = pam4_wave(EQUAL, delay=delay, rise=UI)
    edges = {"clk": edges_at(parity, clk, delay), "clkb": edges_at(1 - parity, clkb, delay)}
    result = sampled_eyes(time, wave, symbols, UI, T_FIRST, delay, edges)

    # 120.3 mV at 0.1 UI and 82.4 mV at 0.2 UI, against 133.3 mV at the centre
    assert result["phases_ui"]["clk"] == pytest.approx(clk, abs=1e-6)
    assert result["phases_ui"]["clkb"] == pytest.approx(clkb, abs=1e-6)
    for eye in result["eyes"].values():
        assert eye["clocks"]["clk"]["height_mv"] == pytest.approx(cosine_height(clk), rel=0.005)
        assert eye["clocks"]["clkb"]["height_mv"] == pytest.approx(cosine_height(clkb), rel=0.005)
        assert eye["height_mv"] == pytest.approx(82.40, rel=0.005)
        assert eye["clock"] == ("clk" if clk < clkb else "clkb")
    assert result["height_mv"] == pytest.approx(82.40, rel=0.005)

    index, instants = result["instants"]["clk"]
    assert set(index % 2) == {parity}
    assert np.allclose(instants, T_FIRST + delay + (index + 0.5 + clk) * UI)

    best = pam4_eyes(time, wave, symbols, UI, T_FIRST, latency=delay)
    assert best["height_mv"] == pytest.approx(133.33, rel=0.005)


def test_each_symbol_is_read_at_its_own_edge():
    # The clk edges alternate between the centre and 0.2 UI late, so only half of clk's
    # symbols see the closed-down eye, and they set its height.
    delay = 1.3e-9
    time, wave, symbols = pam4_wave(EQUAL, delay=delay, rise=UI)
    clk = edges_at(0, 0.0, delay)
    clk[1::2] += 0.2 * UI
    edges = {"clk": clk, "clkb": edges_at(1, 0.0, delay)}
    result = sampled_eyes(time, wave, symbols, UI, T_FIRST, delay, edges)
    assert result["eyes"]["middle"]["clocks"]["clk"]["height_mv"] == pytest.approx(82.40, rel=0.005)
    assert result["eyes"]["middle"]["clocks"]["clkb"]["height_mv"] == pytest.approx(133.33, rel=0.005)
    assert result["phases_ui"]["clk"] == pytest.approx(0.1, abs=0.01)


def test_idle_or_missing_clock_fails():
    delay = 1.3e-9
    time, wave, symbols = pam4_wave(EQUAL, delay=delay, rise=UI)
    clk, clkb = edges_at(0, 0.1, delay), edges_at(1, 0.1, delay)

    with pytest.raises(ValueError, match="did not toggle"):
        sampled_eyes(time, wave, symbols, UI, T_FIRST, delay, {"clk": clk, "clkb": []})
    with pytest.raises(ValueError, match="no clkb"):
        sampled_eyes(time, wave, symbols, UI, T_FIRST, delay, {"clk": clk})

    # clkb stops halfway through the data
    with pytest.raises(ValueError, match="clkb has no edge"):
        sampled_eyes(time, wave, symbols, UI, T_FIRST, delay, {"clk": clk, "clkb": clkb[:60]})

    # one clk edge lost
    with pytest.raises(ValueError, match="clk has no edge"):
        sampled_eyes(time, wave, symbols, UI, T_FIRST, delay,
                     {"clk": np.delete(clk, 50), "clkb": clkb})

    # clkb wired to clk
    with pytest.raises(ValueError, match="clkb edges sit nearer"):
        sampled_eyes(time, wave, symbols, UI, T_FIRST, delay, {"clk": clk, "clkb": clk})

    garbled = clk.copy()
    garbled[40] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        sampled_eyes(time, wave, symbols, UI, T_FIRST, delay, {"clk": garbled, "clkb": clkb})


def test_instants_outside_the_waveform_fail():
    delay = 1.3e-9
    time, wave, symbols = pam4_wave(EQUAL, delay=delay, rise=UI)
    edges = {"clk": edges_at(0, 0.1, delay), "clkb": edges_at(1, 0.1, delay)}
    instants = sampling_instants(edges, len(symbols), UI, T_FIRST, delay, 16, (time[0], time[-1]))
    late = {clock: (index, at + 2e-9) for clock, (index, at) in instants.items()}
    cut = time < time[-1] - 1e-9
    with pytest.raises(ValueError, match="outside"):
        sampled_heights(time[cut], wave[cut], symbols, UI, T_FIRST, delay, late)

    wave = wave.copy()
    wave[np.searchsorted(time, instants["clkb"][1][30]) + np.array([-1, 0, 1])] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        sampled_heights(time, wave, symbols, UI, T_FIRST, delay, instants)


def test_sampled_eye_plot(tmp_path):
    delay = 1.3e-9
    time, wave, symbols = pam4_wave(EQUAL, delay=delay, rise=UI)
    edges = {"clk": edges_at(0, 0.1, delay), "clkb": edges_at(1, -0.2, delay)}
    best = pam4_eyes(time, wave, symbols, UI, T_FIRST, latency=delay)
    sampled = sampled_eyes(time, wave, symbols, UI, T_FIRST, delay, edges)
    plot_eyes(tmp_path / "eye.png", time, wave, UI, T_FIRST, best, "test", sampled)
    assert (tmp_path / "eye.png").stat().st_size > 1000


# PRBS AND ALIGNMENT

def test_prbs7_and_mapping():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert len({tuple(bits[start:start + 7]) for start in range(127)}) == 127

    msb, lsb = pam4_prbs7(200)
    assert np.array_equal(lsb[:136], msb[64:])
    assert list(bits_to_levels([0, 0, 1, 1], [0, 1, 0, 1])) == [-3, -1, 1, 3]
    back_msb, back_lsb = levels_to_bits(bits_to_levels(msb, lsb))
    assert np.array_equal(back_msb, msb) and np.array_equal(back_lsb, lsb)


def test_align_and_count():
    sent = bits_to_levels(*pam4_prbs7(300))
    received = sent[37:237].copy()

    # an LSB error, an MSB error, and both bits wrong
    msb, lsb = levels_to_bits(received)
    lsb[5] ^= 1
    msb[80] ^= 1
    msb[150] ^= 1
    lsb[150] ^= 1
    received = bits_to_levels(msb, lsb)
    assert np.count_nonzero(received != sent[37:237]) == 3

    assert tuple(align_and_count(sent, received)) == (37, 200, 3)
    assert tuple(align_and_count(sent, received[:120])) == (37, 120, 2)


# ENERGY

def constant_supply(current):
    time = np.linspace(0, 10e-9, 101)
    return {"time": time, "v(vdd)": np.full_like(time, 1.8), "i(vdd_tx)": np.full_like(time, current)}


def test_energy_constant_current():
    data = constant_supply(-2e-3)

    # 3.6 mW over 5 ns is 18 pJ, spread over 10 symbols of 2 bits
    energy = supply_energy(data, "i(vdd_tx)", "v(vdd)", 2e-9, 7e-9)
    assert energy == pytest.approx(18e-12, rel=1e-6)
    assert supply_energy(data, "i(vdd_tx)", 1.8, 2.05e-9, 7.05e-9) == pytest.approx(18e-12, rel=1e-6)
    assert energy_per_bit(energy, 2e-9, 7e-9, UI) == pytest.approx(0.9, rel=1e-6)

    # current into the + terminal means the source absorbs power
    assert supply_energy(constant_supply(2e-3), "i(vdd_tx)", "v(vdd)", 2e-9, 7e-9) == \
        pytest.approx(-18e-12, rel=1e-6)


# RAW FILES

DECK = """raw file check
v1 a 0 pulse(0 1 1n 0.1n 0.1n 2n 5n)
r1 a b 1k
c1 b 0 1p
vdd_tx vdd 0 1.8
rload vdd 0 1.8k
.control
set num_threads=1
tran 10p 10n
set filetype=binary
write binary.raw v(a) v(b) i(v1) v(vdd) i(vdd_tx)
set filetype=ascii
write ascii.raw v(a) v(b) i(v1) v(vdd) i(vdd_tx)
.endc
.end
"""


@pytest.fixture(scope="module")
def raw_files(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is needed to write the raw files"
    folder = tmp_path_factory.mktemp("raw")
    (folder / "check.cir").write_text(DECK)
    subprocess.run(["ngspice", "-b", "check.cir"], cwd=folder, check=True, capture_output=True,
                   timeout=60)
    return folder / "binary.raw", folder / "ascii.raw"


@pytest.mark.parametrize("kind", [0, 1], ids=["binary", "ascii"])
def test_read_ngspice_raw(raw_files, kind):
    data = read_raw(raw_files[kind], ["v(a)", "V(B)", "i(v1)"])
    assert sorted(data) == ["i(v1)", "i(vdd_tx)", "time", "v(a)", "v(b)", "v(vdd)"]
    time = data["time"]
    assert time[0] == 0 and time[-1] == pytest.approx(10e-9)

    # the RC charges for 2 ns towards 1 V with a 1 ns time constant
    assert np.interp(2e-9, time, data["v(a)"]) == pytest.approx(1.0)
    assert np.interp(3.1e-9, time, data["v(b)"]) == pytest.approx(1 - np.exp(-2.05), rel=0.01)
    assert np.interp(3e-9, time, data["i(v1)"]) == pytest.approx(
        -(1 - np.interp(3e-9, time, data["v(b)"])) / 1e3, rel=1e-3)

    # the supply delivers 1 mA, so 18 pJ over 10 ns
    assert np.all(data["i(vdd_tx)"] == pytest.approx(-1e-3))
    assert supply_energy(data, "i(vdd_tx)", "v(vdd)", 0, 10e-9) == pytest.approx(18e-12, rel=1e-6)

    with pytest.raises(RawFileError):
        data["v(nope)"]
    with pytest.raises(RawFileError):
        read_raw(raw_files[kind], ["v(nope)"])


def test_binary_and_ascii_agree(raw_files):
    binary, ascii = (read_raw(path) for path in raw_files)
    for name in binary:
        assert np.allclose(binary[name], ascii[name], rtol=1e-12, atol=1e-18)


def test_broken_raw_files(raw_files, tmp_path):
    with pytest.raises(RawFileError, match="not found"):
        read_raw(tmp_path / "none.raw")

    for kind, path in enumerate(raw_files):
        content = path.read_bytes()
        (tmp_path / "cut.raw").write_bytes(content[:len(content) - 100])
        with pytest.raises(RawFileError, match="truncated"):
            read_raw(tmp_path / "cut.raw")

        garbled = content.replace(b"No. Variables: 6", b"No. Variables: six")
        assert garbled != content
        (tmp_path / "garbled.raw").write_bytes(garbled)
        with pytest.raises(RawFileError, match="garbled"):
            read_raw(tmp_path / "garbled.raw")

        (tmp_path / "garbled.raw").write_bytes(content.replace(b"Variables:\n", b"Vari@bles\n"))
        with pytest.raises(RawFileError, match="garbled"):
            read_raw(tmp_path / "garbled.raw")


def test_time_going_backwards(raw_files, tmp_path):
    content = bytearray(raw_files[0].read_bytes())
    start = content.index(b"Binary:\n") + len(b"Binary:\n")
    row = 6 * 8

    # swap the time of points 10 and 11
    tenth = content[start + 10 * row:start + 10 * row + 8]
    content[start + 10 * row:start + 10 * row + 8] = content[start + 11 * row:start + 11 * row + 8]
    content[start + 11 * row:start + 11 * row + 8] = tenth
    (tmp_path / "backwards.raw").write_bytes(bytes(content))
    with pytest.raises(RawFileError, match="backwards"):
        read_raw(tmp_path / "backwards.raw")


def test_far_level_overshoot_closes_the_eye():
    # A -1 symbol that overshoots above the +1 level must count against the top eye too,
    # which a measurement using only the adjacent levels would miss.
    msb, lsb = pam4_prbs7(200)
    symbols = bits_to_levels(msb, lsb)
    ui = 500e-12
    time = np.arange(0, 200 * ui, ui / 50)
    index = np.minimum((time / ui).astype(int), 199)
    v = 0.1 * symbols[index].astype(float)
    overshoot = np.flatnonzero(symbols == -1)[40]
    v[index == overshoot] = 0.15
    result = pam4_eyes(time, v, symbols, ui, 0.0, latency=0.0)
    assert result["eyes"]["top"]["height_mv"] == pytest.approx(150, abs=2)
    assert result["eyes"]["middle"]["height_mv"] < 0
    assert result["eyes"]["bottom"]["height_mv"] == pytest.approx(200, abs=2)
