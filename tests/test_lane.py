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
