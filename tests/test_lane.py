import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import characterise, eye, lane, link, pam4, rawfile  # noqa: E402

WORD = lane.WORD
STEP = 10e-12


def demux_outputs(symbols, odd_lag=0, flip=None, words=None):
    """Waveforms of ck4 and q0..q15 as the RX decision level presents them."""
    words = words or len(symbols) // 8
    time = np.arange(0, (words + 2) * WORD, STEP)
    ck4 = np.where((time % WORD) < WORD / 2, 1.8, 0.0)
    data = rawfile.RawData({"time": time, "v(ck4)": ck4})
    bits = np.zeros((16, words + 2), dtype=int)
    for w in range(words):
        for j in range(4):
            even = symbols[8 * w + 2 * j]
            msb, lsb = pam4.levels_to_bits([even])
            bits[j, w + 1], bits[4 + j, w + 1] = msb[0], lsb[0]
            odd = symbols[8 * w + 2 * j + 1]
            msb, lsb = pam4.levels_to_bits([odd])
            bits[8 + j, w + 1 + odd_lag], bits[12 + j, w + 1 + odd_lag] = msb[0], lsb[0]
    if flip:
        q, w = flip
        bits[q, w] ^= 1
    # outputs change 300 ps after each ck4 rising edge
    word_index = np.floor((time - 300e-12) / WORD).astype(int).clip(0, words + 1)
    for q in range(16):
        data[f"v(q{q})"] = 1.8 * bits[q, word_index]
    return data


@pytest.fixture
def sent():
    msb, lsb = pam4.pam4_prbs7(160)
    return pam4.bits_to_levels(msb, lsb)


def test_pwl_steps_at_each_change():
    text = lane.pwl([1e-9, 2e-9, 3e-9], [0.0, 1.8, 1.8, 0.0], 50e-12)
    values = [float(x) for x in text.split()]
    assert values == pytest.approx([0, 0, 1e-9, 0, 1.05e-9, 1.8, 3e-9, 1.8, 3.05e-9, 0])


def test_received_stream_matches_sent(sent):
    data = demux_outputs(sent)
    result = lane.compare_bits(data, sent, 2 * WORD, 18 * WORD)
    assert result.errors == 0
    assert result.compared == 16 * 8


def test_single_flipped_bit_is_one_error(sent):
    data = demux_outputs(sent, flip=(9, 6))
    result = lane.compare_bits(data, sent, 2 * WORD, 18 * WORD)
    assert result.errors == 1


def test_odd_phase_a_word_late_is_aligned(sent):
    data = demux_outputs(sent, odd_lag=1)
    result = lane.compare_bits(data, sent, 3 * WORD, 18 * WORD)
    assert result.errors == 0
    assert result.compared == 15 * 8


def test_reversed_demux_order_is_caught(sent):
    data = demux_outputs(sent)
    received = lane.received_symbols(data, (3, 2, 1, 0), 0, 2 * WORD, 18 * WORD)
    result = pam4.align_and_count(sent, received, 0, len(sent) - len(received))
    assert result.errors > len(received) // 4


def test_idle_word_clock_fails(sent):
    data = demux_outputs(sent)
    data["v(ck4)"] = np.zeros_like(data["time"])
    with pytest.raises(lane.LaneError):
        lane.compare_bits(data, sent, 2 * WORD, 18 * WORD)


def test_missing_output_fails(sent):
    data = demux_outputs(sent)
    del data["v(q7)"]
    with pytest.raises(rawfile.RawFileError):
        lane.compare_bits(data, sent, 2 * WORD, 18 * WORD)


def test_window_outside_data_fails(sent):
    data = demux_outputs(sent)
    with pytest.raises(lane.LaneError):
        lane.compare_bits(data, sent, 40 * WORD, 50 * WORD)


REPORT = """Total iterations = 18009
Transient iterations = 16090
Circuit Equations = 21683
Transient timepoints = 4391
Accepted timepoints = 4391
Rejected timepoints = 12
Total analysis time (seconds) = 420.455
"""


def test_run_statistics_read_from_the_report():
    stats = lane.run_statistics("some output\n" + REPORT + "ngspice-45 done\n")
    assert stats == {"lane_timepoints": 4391, "lane_rejected_timepoints": 12,
                     "lane_newton_iterations": 16090, "lane_equations": 21683}


def test_run_statistics_missing_line_fails():
    with pytest.raises(lane.LaneError, match="Rejected timepoints"):
        lane.run_statistics(REPORT.replace("Rejected timepoints = 12\n", ""))


def test_run_statistics_garbled_value_fails():
    with pytest.raises(lane.LaneError, match="unreadable"):
        lane.run_statistics(REPORT.replace("= 4391\nAccepted", "= 43x1\nAccepted"))


def test_run_statistics_twice_fails():
    with pytest.raises(lane.LaneError, match="twice"):
        lane.run_statistics(REPORT + REPORT)


# peak of sin(pi x) exp(-x), at tan(pi x) = pi
RING_PEAK = float(np.sin(np.arctan(np.pi)) * np.exp(-np.arctan(np.pi) / np.pi))


def ring(after, peak, period=400e-12):
    """A damped ring that starts at 0 and reaches peak once, after = time since its start."""
    return peak * np.sin(np.pi * after / period) * np.exp(-after / period) / RING_PEAK


def held_step(ui=500e-12, overshoot=0.03, low=-0.2, high=0.2, dt=2e-12):
    """-3 held for 12 UI from 1 ns, then +3 for 12 UI with a ring of the given peak."""
    time = np.arange(0.0, 1e-9 + 26 * ui, dt)
    high_start = 1e-9 + 12 * ui
    rise = np.clip((time - high_start) / 50e-12, 0, 1)
    after = np.clip(time - high_start, 0, None)
    wave = low + (high - low) * rise + np.where(after > 0, ring(after, overshoot), 0.0)
    return time, wave, 1e-9, high_start, high_start + 12 * ui


def test_overshoot_known_answer():
    time, wave, *marks = held_step(overshoot=0.03)
    assert lane.overshoot_pct(time, wave, *marks, 500e-12) == pytest.approx(7.5, abs=0.15)


def test_overshoot_of_a_clean_step_is_zero():
    time, wave, *marks = held_step(overshoot=0.0)
    assert lane.overshoot_pct(time, wave, *marks, 500e-12) == pytest.approx(0.0, abs=1e-9)


def test_overshoot_of_a_falling_step_fails():
    time, wave, *marks = held_step(low=0.2, high=-0.2)
    with pytest.raises(lane.LaneError, match="does not rise"):
        lane.overshoot_pct(time, wave, *marks, 500e-12)


def test_overshoot_outside_the_run_fails():
    time, wave, *marks = held_step()
    cut = time < marks[2] - 1e-9
    with pytest.raises(lane.LaneError, match="does not cover"):
        lane.overshoot_pct(time[cut], wave[cut], *marks, 500e-12)


def test_overshoot_of_a_garbled_wave_fails():
    time, wave, *marks = held_step()
    wave[len(wave) // 2 + 300] = np.nan
    with pytest.raises(lane.LaneError, match="not finite"):
        lane.overshoot_pct(time, wave, *marks, 500e-12)


def test_held_levels_follow_the_prbs():
    stim = lane.make_stimulus(20, hold=lane.HOLD_SYMBOLS)
    assert stim.prbs == 160 and stim.words == 23
    assert list(stim.symbols[160:172]) == [-3] * 12 and list(stim.symbols[172:]) == [3] * 12
    assert list(pam4.bits_to_levels(stim.msb, stim.lsb)) == list(stim.symbols)
    assert list(stim.symbols[:160]) == list(lane.make_stimulus(20).symbols)
    with pytest.raises(ValueError):
        lane.make_stimulus(20, hold=6)


def test_pad_overshoot_finds_the_held_levels_by_latency():
    ui = lane.UI
    stim = lane.make_stimulus(20, hold=lane.HOLD_SYMBOLS)
    timing = lane.Timing()
    latency = 7.3e-9
    time = np.arange(0.0, timing.first_launch + latency + (len(stim.symbols) + 4) * ui, 2e-12)
    index = np.floor((time - timing.first_launch - latency) / ui).astype(int)
    level = np.where((index >= 0) & (index < len(stim.symbols)),
                     stim.symbols[index.clip(0, len(stim.symbols) - 1)], 0) * 0.2 / 3
    high_start = timing.first_launch + latency + (stim.prbs + lane.HOLD_SYMBOLS) * ui
    after = np.clip(time - high_start, 0, None)
    pads = level + np.where((after > 0) & (index < len(stim.symbols)), ring(after, 0.02), 0.0)
    data = rawfile.RawData({"time": time, "v(padp_rx)": 0.9 + pads / 2, "v(padn_rx)": 0.9 - pads / 2})
    assert lane.pad_overshoot(data, stim, timing) == pytest.approx(5.0, abs=0.15)


# EYES AT THE CLOCK EDGES

LEVELS = np.array([-0.2, -0.2 / 3, 0.2 / 3, 0.2])


def cosine_pam4(symbols, times, start):
    """PAM4 levels of 0.2 V with full-UI raised-cosine edges, symbol k from start + k UI."""
    ui = lane.UI
    values = LEVELS[(np.asarray(symbols) + 3) // 2]
    position = (np.asarray(times) - start) / ui
    index = np.floor(position).astype(int)
    offset = position - index
    last = len(values) - 1
    here = values[index.clip(0, last)]
    before = values[(index - 1).clip(0, last)]
    after = values[(index + 1).clip(0, last)]
    wave = here + (before - here) * (1 + np.cos(np.pi * np.clip(offset + 0.5, 0, 1))) / 2
    return wave + (after - here) * (1 - np.cos(np.pi * np.clip(offset - 0.5, 0, 1))) / 2


def cosine_height(phase):
    """Every eye of cosine_pam4 phase UI from its centre, in mV."""
    return 133.33 * (2 * np.cos(np.pi * phase) - 1)


def clock(time, first_rise, vdd=1.8):
    """A 1 GHz clock rising through vdd / 2 at first_rise and every 2 UI after."""
    return vdd / 2 * (1 + np.clip(5 * np.sin(np.pi * (time - first_rise) / lane.UI), -1, 1))


class Codes:
    thresholds = (0, 1, 2, 0, 1, 2)


class StubModel:
    """The model's methods that eye_figures calls, with cosine_pam4 for the slicer input."""

    char = {"slicer": {"offset_v": [0.0] * 6}}

    def __init__(self, delay):
        self.delay = delay

    def threshold_v(self, code):
        return (-0.4 / 3, 0.0, 0.4 / 3)[code]

    def slicer_input(self, symbols, times, codes, neighbours=(), strobe=False, lead_s=0.0,
                     neighbour_unit_v=None):
        return cosine_pam4(symbols, times, self.delay)


LANE_DELAY = 3.1e-9
QUIET = lane.Aggressor(lane.make_stimulus(20).aggressor, 0.07, 8 * lane.UI)


def lane_run(clk_phase=0.1, clkb_phase=-0.2):
    """The lane's slicer input and clocks: 160 PRBS symbols from first launch plus LANE_DELAY,
    clk at clk_phase UI from the even symbols' centres and clkb at clkb_phase from the odd."""
    ui = lane.UI
    timing = lane.Timing()
    sent = lane.make_stimulus(20).symbols
    time = np.arange(0.0, timing.first_launch + LANE_DELAY + (len(sent) + 8) * ui, 2e-12)
    wave = cosine_pam4(sent, time, timing.first_launch + LANE_DELAY)
    centre = timing.first_launch + LANE_DELAY + 0.5 * ui
    data = rawfile.RawData({
        "time": time,
        "v(slicep)": 0.9 + wave / 2,
        "v(slicen)": 0.9 - wave / 2,
        "v(clk)": clock(time, centre + clk_phase * ui),
        "v(clkb)": clock(time, centre + (1 + clkb_phase) * ui),
    })
    return data, sent, timing


@pytest.mark.parametrize("clk_phase, clkb_phase", [(0.1, -0.2), (-0.2, 0.1)])
def test_eye_figures_at_the_clock_edges(clk_phase, clkb_phase):
    data, sent, timing = lane_run(clk_phase, clkb_phase)
    figures, eyes, sampled = lane.eye_figures(data, sent, timing, StubModel(2.3e-9), Codes(), 1.8, QUIET)

    assert eyes["latency"] == pytest.approx(LANE_DELAY, abs=1e-12)
    assert sampled["phases_ui"]["clk"] == pytest.approx(clk_phase, abs=0.002)
    assert sampled["phases_ui"]["clkb"] == pytest.approx(clkb_phase, abs=0.002)
    assert figures["eye_height_mv"] == pytest.approx(82.40, rel=0.005)
    assert figures["eye_height_best_mv"] == pytest.approx(133.33, rel=0.005)
    for name in ("bottom", "middle", "top"):
        assert figures[f"eye_{name}_height_mv"] == pytest.approx(82.40, rel=0.005)
        assert figures[f"eye_{name}_height_best_mv"] == pytest.approx(133.33, rel=0.005)
        assert figures[f"model_eye_{name}_height_mv"] == pytest.approx(82.40, rel=0.005)
        assert figures[f"model_eye_{name}_height_best_mv"] == pytest.approx(133.33, rel=0.005)
    assert figures["eye_height_clk_mv"] == pytest.approx(cosine_height(clk_phase), rel=0.005)
    assert figures["eye_height_clkb_mv"] == pytest.approx(cosine_height(clkb_phase), rel=0.005)
    assert figures["sampling_phase_clk_ui"] == pytest.approx(clk_phase, abs=0.002)
    assert figures["sampling_phase_clkb_ui"] == pytest.approx(clkb_phase, abs=0.002)
    assert figures["model_error_pct"] == pytest.approx(0.0, abs=0.3)


def test_model_latency_is_taken_out():
    # The model's waveform 10 ps later than its symbols suggest is found by its own latency,
    # so it is read at the same place within each symbol as the lane.
    data, sent, timing = lane_run()
    figures, _, _ = lane.eye_figures(data, sent, timing, StubModel(2.3e-9 + 10e-12), Codes(), 1.8, QUIET)
    assert figures["model_error_pct"] == pytest.approx(0.0, abs=0.3)


def test_model_read_10_ps_late():
    # The instants moved 10 ps later within each symbol put clk at 0.12 UI (114.7 mV) and
    # clkb at -0.18 UI (91.8 mV), so each eye of the model reads 91.8 mV against the lane's
    # 82.4 mV at clkb, 11.4% high.
    data, sent, timing = lane_run()
    _, eyes, sampled = lane.eye_figures(data, sent, timing, StubModel(2.3e-9), Codes(), 1.8, QUIET)
    origin = timing.first_launch + eyes["latency"]
    thresholds = [-0.4 / 3, 0.0, 0.4 / 3]
    _, model = lane.model_eyes(StubModel(2.3e-9), Codes(), sent, thresholds, sampled["instants"],
                               origin - 10e-12, QUIET)
    assert model["phases_ui"]["clk"] == pytest.approx(0.12, abs=0.002)
    assert model["phases_ui"]["clkb"] == pytest.approx(-0.18, abs=0.002)
    for name in ("bottom", "middle", "top"):
        assert model["eyes"][name]["clocks"]["clk"]["height_mv"] == \
            pytest.approx(cosine_height(0.12), rel=0.005)
        assert model["eyes"][name]["height_mv"] == pytest.approx(cosine_height(0.18), rel=0.005)
    expected = 100 * (cosine_height(0.18) / cosine_height(0.2) - 1)
    assert expected == pytest.approx(11.4, abs=0.1)
    assert lane.height_error_pct(model, sampled) == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("lane_height, model_height, expected", [(80.0, 100.0, 25.0),
                                                                  (100.0, 80.0, 20.0)])
def test_height_error_is_relative_to_the_lane(lane_height, model_height, expected):
    def reading(middle):
        return {"eyes": {"bottom": {"height_mv": 90.0}, "middle": {"height_mv": middle},
                         "top": {"height_mv": 90.0}}}
    assert lane.height_error_pct(reading(model_height), reading(lane_height)) == \
        pytest.approx(expected)


def test_idle_clkb_fails():
    data, sent, timing = lane_run()
    data["v(clkb)"] = np.full_like(data["time"], 1.8)
    with pytest.raises(lane.LaneError, match="clkb did not toggle"):
        lane.eye_figures(data, sent, timing, StubModel(2.3e-9), Codes(), 1.8, QUIET)


def test_clk_stopping_in_the_window_fails():
    data, sent, timing = lane_run()
    data["v(clk)"] = np.where(data["time"] < 60e-9, data["v(clk)"], 0.0)
    with pytest.raises(ValueError, match="clk has no edge"):
        lane.eye_figures(data, sent, timing, StubModel(2.3e-9), Codes(), 1.8, QUIET)


def test_garbled_clock_vector_fails():
    data, sent, timing = lane_run()
    data["v(clk)"] = data["v(clk)"].copy()
    data["v(clk)"][5000] = np.nan
    with pytest.raises(lane.LaneError, match="clk vector is garbled"):
        lane.eye_figures(data, sent, timing, StubModel(2.3e-9), Codes(), 1.8, QUIET)
    data["v(clk)"] = data["v(clk)"][:-10]
    with pytest.raises(lane.LaneError, match="clk vector is garbled"):
        lane.eye_figures(data, sent, timing, StubModel(2.3e-9), Codes(), 1.8, QUIET)


def test_missing_clock_vector_fails():
    data, sent, timing = lane_run()
    del data["v(clkb)"]
    with pytest.raises(rawfile.RawFileError, match="clkb"):
        lane.eye_figures(data, sent, timing, StubModel(2.3e-9), Codes(), 1.8, QUIET)


def test_clkb_is_saved():
    assert "v(clk)" in lane.SAVED and "v(clkb)" in lane.SAVED


# AGGRESSOR

def crosstalk_model(coupling=0.1):
    """A one-pole channel settled within a fifth of a UI, whose neighbour couples coupling
    times the channel's own step, so each aggressor symbol shifts the victim once it arrives."""
    char = link.synthetic_characterisation(tau_s=10e-12, length_s=4e-9, channels=("long",))
    response = char["channels"]["long"]["trims"]["4"]
    response["xtalk"]["neighbour"] = (coupling * np.asarray(response["slew"][0]["step"])).tolist()
    return link.LinkModel(char, "long", noise=False)


CROSSTALK = crosstalk_model()
VICTIM = lane.make_stimulus(20).symbols
THRESHOLDS = [-0.12, 0.0, 0.12]
LEAD = 3.02 * lane.UI


def opposing(sign=1):
    """-3 beside every victim symbol above zero and +3 beside every one below, three symbols
    ahead of the victim's."""
    return np.concatenate([np.full(3, 3), -3 * sign * np.sign(VICTIM), np.full(5, 3)])


def model_heights(aggressor):
    index = np.arange(lane.STARTUP_SYMBOLS, len(VICTIM))
    instants = {"clk": (index[::2], (index[::2] + 0.5) * lane.UI),
                "clkb": (index[1::2], (index[1::2] + 0.5) * lane.UI)}
    best, _ = lane.model_eyes(CROSSTALK, link.Codes(), VICTIM, THRESHOLDS, instants, 0.0, aggressor)
    return {name: best["eyes"][name]["height_mv"] for name, _, _ in eye.EYES}


def test_aggressor_known_answer():
    # Alone, levels of ±60 and ±180 mV give 120 mV eyes. The aggressor at 70 mV a unit and
    # a coupling of 0.1 moves each victim symbol 21 mV against its sign, which closes the
    # middle eye by 42 mV and leaves the outer two as they were.
    times = np.arange(0.0, (len(VICTIM) + 56) * lane.UI, 2e-12)
    alone = eye.pam4_eyes(times, CROSSTALK.slicer_input(VICTIM, times, link.Codes()), VICTIM,
                          lane.UI, 0.0, n_skip=lane.STARTUP_SYMBOLS, latency_range=(0, 48 * lane.UI))
    heights = model_heights(lane.Aggressor(opposing(), 0.07, LEAD))
    for name, expected in (("bottom", 0.0), ("middle", -42.0), ("top", 0.0)):
        assert alone["eyes"][name]["height_mv"] == pytest.approx(120.0, abs=0.1)
        assert heights[name] - alone["eyes"][name]["height_mv"] == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("error_ui", [-1, 1])
def test_aggressor_a_ui_off_reads_otherwise(error_ui):
    # The outer eyes close as well once the aggressor no longer opposes its own victim
    # symbol.
    heights = model_heights(lane.Aggressor(opposing(), 0.07, LEAD + error_ui * lane.UI))
    assert heights["middle"] == pytest.approx(78.0, abs=0.1)
    assert min(heights["bottom"], heights["top"]) < 100.0


def test_aggressor_of_swapped_sign_opens_the_middle_eye():
    heights = model_heights(lane.Aggressor(opposing(-1), 0.07, LEAD))
    assert heights == pytest.approx({"bottom": 120.0, "middle": 162.0, "top": 120.0}, abs=0.1)


@pytest.mark.parametrize("aggressor, message", [
    (None, "no aggressor"),
    (lane.Aggressor(opposing()[:100], 0.07, LEAD), "under the victim"),
    (lane.Aggressor(np.where(opposing() == 3, 2, -3), 0.07, LEAD), "not all"),
    (lane.Aggressor(opposing(), np.nan, LEAD), "garbled"),
    (lane.Aggressor(opposing(), 0.0, LEAD), "garbled"),
    (lane.Aggressor(opposing(), 0.07, np.inf), "garbled"),
])
def test_missing_or_garbled_aggressor_fails(aggressor, message):
    with pytest.raises(lane.LaneError, match=message):
        model_heights(aggressor)


def linear_edges(symbols, start, edge, time, unit=0.07):
    """Each symbol from start + k UI, reached over a linear edge of the given length."""
    steps = np.diff(np.concatenate([[0], symbols])) * unit
    launches = start + lane.UI * np.arange(len(symbols))
    wave = np.zeros_like(time)
    for step, launch in zip(steps, launches):
        if step:
            wave += step * np.clip((time - launch) / edge, 0, 1)
    return wave


def test_pad_latency_at_the_middle_of_the_edge():
    timing = lane.Timing()
    time = np.arange(0.0, timing.first_launch + (len(VICTIM) + 12) * lane.UI, 2e-12)
    pads = linear_edges(VICTIM, timing.first_launch + 4.23e-9, 80e-12, time)
    data = rawfile.RawData({"time": time, "v(padp_tx)": 0.9 + pads / 2, "v(padn_tx)": 0.9 - pads / 2})
    assert lane.pad_latency(data, VICTIM, timing.first_launch) == pytest.approx(4.27e-9, abs=0.5e-12)


def test_idle_pads_fail():
    time = np.arange(0.0, 100e-9, 2e-12)
    data = rawfile.RawData({"time": time, "v(padp_tx)": np.full_like(time, 0.95),
                            "v(padn_tx)": np.full_like(time, 0.85)})
    with pytest.raises(lane.LaneError, match="too few edges"):
        lane.pad_latency(data, VICTIM, lane.Timing().first_launch)


def neighbour_run(unit=0.0722, delay=7e-12):
    """The characterisation's neighbour step at the aggressor's TX pads: -3 to +3 from
    STEP_AT plus delay over 50 ps."""
    time = np.arange(0.0, characterise.STEP_AT + characterise.XTALK_WINDOW, 2e-12)
    rise = np.clip((time - characterise.STEP_AT - delay) / 50e-12, 0, 1)
    pads = unit * (6 * rise - 3)
    return rawfile.RawData({"time": time, "v(ap_tx)": 0.9 + pads / 2, "v(an_tx)": 0.9 - pads / 2})


def test_neighbour_drive_known_answer():
    unit, delay = characterise.neighbour_drive(neighbour_run())
    assert unit == pytest.approx(0.0722, rel=1e-6)
    assert delay == pytest.approx(32e-12, abs=0.1e-12)


def test_lane_aggressor_leads_by_the_victim_latency_less_the_pad_delay(monkeypatch):
    stim = lane.make_stimulus(20)
    timing = lane.Timing()
    time = np.arange(0.0, timing.first_launch + (len(stim.symbols) + 12) * lane.UI, 2e-12)
    pads = linear_edges(stim.symbols, timing.first_launch + 4.23e-9, 80e-12, time)
    data = rawfile.RawData({"time": time, "v(padp_tx)": 0.9 + pads / 2, "v(padn_tx)": 0.9 - pads / 2})
    monkeypatch.setattr(rawfile, "read_raw", lambda path, names=(): neighbour_run())
    aggressor = lane.lane_aggressor(data, stim, timing, "long_neighbour.raw")
    assert aggressor.lead_s == pytest.approx(4.27e-9 - 32e-12, abs=0.5e-12)
    assert aggressor.unit_v == pytest.approx(0.0722, rel=1e-6)
    assert list(aggressor.symbols) == list(stim.aggressor)


def test_lane_deck_drives_the_trained_duty_code(tmp_path):
    from model import link
    codes = link.Codes(slew=1, boost=2, trim=4, delay=40, thresholds=(8, 32, 56, 8, 32, 56), duty=6)
    path = tmp_path / "lane.sp"
    lane.write_deck(path, "header.spice", "cells.spice", "long", lane.make_stimulus(2), lane.Timing(),
                    codes, 1.8, 10e-9)
    receiver = [line for line in path.read_text().splitlines() if line.startswith("xrx ")][0]
    assert " ck2 ck4 lo hi hi lo dhi q0 " in receiver
    codes.duty = 9
    lane.write_deck(path, "header.spice", "cells.spice", "long", lane.make_stimulus(2), lane.Timing(),
                    codes, 1.8, 10e-9)
    assert " ck2 ck4 hi lo lo hi dhi q0 " in path.read_text()
