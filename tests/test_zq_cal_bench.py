import re
from pathlib import Path

import pytest

from stand_in_decks import printed_figures, stand_in_runner

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "zq_cal.sp"
STAND_INS = ROOT / "tests" / "cases" / "zq_cal_stand_ins.spice"

FIGURES = ("cal_code", "term_ohm_cal", "decide_error_pct")

BIAS = 300e-6         # A through the stand-in replica
RATIO = 7             # fixture over replica at the balance
FALLING = {
    "replica": (480, 470, 450, 430, 415, 405, 390, 380),
    "term": (118, 115, 111, 106, 103, 99.5, 96, 93),
    "offset": (0,) * 8,
}


# DECK

def stand_in_parameters(changes):
    values = {"vdd": 1.8, "bias": BIAS, "toggle": 0, "toggle_delay": 0, "toggle_width": 1e-9,
              "toggle_near": 1}
    for name, value in {**FALLING, **changes}.items():
        if isinstance(value, tuple):
            values.update({f"{name}{code}": entry for code, entry in enumerate(value)})
        else:
            values[name] = value
    return ".param " + " ".join(f"{name}={value:.9g}" for name, value in values.items())


def read_figures(text):
    return printed_figures(text, FIGURES)


def read_flips(text):
    matches = re.findall(r"^flip error at codes either side of the change (\S+) % and (\S+) %$",
                         text, re.MULTILINE)
    if len(matches) != 1:
        raise ValueError(f"{len(matches)} flip error lines")
    return tuple(float(value) for value in matches[0])


@pytest.fixture(scope="module")
def run_deck(tmp_path_factory):
    run = stand_in_runner(tmp_path_factory, "zq_cal", DECK.read_text(), STAND_INS.read_text(),
                          stand_in_parameters, "code 7 rx_term")

    def figures(**changes):
        stdout, log = run(**changes)
        return read_figures(stdout), log

    return figures


def flip_pct(replica, offset):
    """Fixture error at the flip, where bias/8*(7*replica - fixture) equals the offset."""
    return -100 * 8 * offset / (BIAS * RATIO * replica)


# SETTLED CODE

def test_falling_hi_settles_where_it_falls(run_deck):
    figures, log = run_deck()
    assert "Error" not in log
    assert "code 4 rx_term 103 ohm, replica 103.75 ohm, hi 1" in log
    assert "code 5 rx_term 99.5 ohm, replica 101.25 ohm, hi 0" in log
    assert figures["cal_code"] == 5
    assert figures["term_ohm_cal"] == pytest.approx(99.5, abs=1e-3)
    assert figures["decide_error_pct"] == pytest.approx(0, abs=0.02)


@pytest.mark.parametrize("replica, code, ohm", [
    ((380, 390, 405, 415, 430, 450, 470, 480), 2, 111),
    ((480, 470, 450, 430, 415, 405, 390, 420), 5, 99.5),
])
def test_settled_code_is_below_a_rise_and_at_the_first_change(run_deck, replica, code, ohm):
    figures, log = run_deck(replica=replica)
    assert "Error" not in log
    assert figures["cal_code"] == code
    assert figures["term_ohm_cal"] == pytest.approx(ohm, abs=1e-3)


@pytest.mark.parametrize("replica, hi", [((480, 470, 460, 450, 440, 430, 425, 420), 1),
                                         ((400, 395, 390, 385, 380, 375, 370, 365), 0)])
def test_hi_that_never_changes_gives_no_figure(run_deck, replica, hi):
    figures, log = run_deck(replica=replica)
    assert "hi never changes over the codes, so training times out and cal_code is not given" in log
    assert f"code 0 rx_term 118 ohm, replica {replica[0] / 4:g} ohm, hi {hi}" in log
    assert figures == {}


def test_decision_is_the_majority_of_three(run_deck):
    # hi is inverted from 186 to 194 ns, over the second of the three decisions only
    figures, log = run_deck(toggle=1, toggle_delay=18e-9, toggle_width=8e-9)
    assert "Error" not in log
    assert "hi moved" not in log
    assert figures["cal_code"] == 5
    assert figures["decide_error_pct"] == pytest.approx(0, abs=0.02)


# DECISION ERROR

@pytest.mark.parametrize("below_mv, above_mv", [(0.5, -1.0), (-1.0, 0.5)])
def test_planted_offsets_give_the_worst_flip_error(run_deck, below_mv, above_mv):
    offset = [0] * 8
    offset[4], offset[5] = below_mv * 1e-3, above_mv * 1e-3
    figures, log = run_deck(offset=tuple(offset))
    assert "Error" not in log
    assert figures["cal_code"] == 5
    below = flip_pct(415, below_mv * 1e-3)
    above = flip_pct(405, above_mv * 1e-3)
    assert read_flips(log) == pytest.approx((below, above), abs=0.015)
    assert figures["decide_error_pct"] == pytest.approx(max(abs(below), abs(above)), abs=0.015)


def test_flip_beyond_the_span_gives_no_error(run_deck):
    # -5 mV moves code 4's flip 4.6% above its balance, outside the deck's 3% span
    figures, log = run_deck(offset=(0, 0, 0, 0, -5e-3, 0, 0, 0))
    assert "a flip point lies beyond 3% of the balance, so decide_error_pct is not given" in log
    assert figures["cal_code"] == 5
    assert figures["term_ohm_cal"] == pytest.approx(99.5, abs=1e-3)
    assert "decide_error_pct" not in figures


# FAILURES

def test_hi_moving_after_the_clock_fell_gives_no_figure(run_deck):
    # hi is inverted from 183 to 183.5 ns, inside the first decision at every code
    figures, log = run_deck(toggle=1, toggle_delay=15e-9, toggle_width=0.5e-9)
    assert "hi moved after the clock fell in 8 decisions over the codes" in log
    assert "hi is not held by the latch, so no figure is given" in log
    assert figures == {}


def test_latch_that_holds_near_the_balance_gives_the_error(run_deck):
    # hi is inverted from 180 to 180.5 ns near the balance, while the clock is still high
    figures, log = run_deck(toggle=1, toggle_delay=12e-9, toggle_width=0.5e-9, toggle_near=0.5e-3)
    assert "Error" not in log
    assert "hi moved" not in log
    assert figures["cal_code"] == 5
    assert figures["decide_error_pct"] == pytest.approx(0, abs=0.02)


def test_latch_that_lets_hi_move_near_the_balance_gives_no_figure(run_deck):
    # hi is inverted from 183 to 183.5 ns within 0.5 mV of the balance, which the code sweep's 1.3 mV
    # never reaches and six of the eight trials on either side do: the first and the last five
    figures, log = run_deck(toggle=1, toggle_delay=15e-9, toggle_width=0.5e-9, toggle_near=0.5e-3)
    assert "code 4 rx_term 103 ohm, replica 103.75 ohm, hi 1" in log
    assert "code 5 rx_term 99.5 ohm, replica 101.25 ohm, hi 0" in log
    assert "decisions over the codes" not in log
    assert "hi moved after the clock fell in 12 decisions of the flip search" in log
    assert "hi is not held by the latch, so no figure is given" in log
    assert figures == {}


@pytest.mark.parametrize("text", [
    "",
    "flip error at codes either side of the change -0.45 % and x %\n",
    "flip error at codes either side of the change 1 % and 2 %\n" * 2,
])
def test_garbled_flip_line_fails(text):
    with pytest.raises(ValueError):
        read_flips(text)
