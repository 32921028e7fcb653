import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import lane, pam4, rawfile  # noqa: E402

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
