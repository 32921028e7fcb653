import re
from pathlib import Path

import pytest

from stand_in_decks import printed_figures, stand_in_runner

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "rx_decision.sp"
STAND_INS = ROOT / "tests" / "cases" / "rx_decision_stand_ins.spice"

FIGURES = ("symbol_shift", "symbols", "errors", "even_errors", "odd_errors", "small_symbols", "small_errors",
           "odd_rise_symbols", "odd_rise_passed", "odd_lsb_leads", "odd_lsb_lead_ps")

WORD_START = 6.525e-9  # first ck4 edge after 5 ns
WORDS = 11             # given by the stand-in; the deck reads 9 of them
NOMINAL = {"lsb_early": 0.1e-9, "lsb_late": 0.1e-9, "lsb_every": 1, "capture": 0.55e-9,
           "capture_every": 1, "clkb_low": 0}


def sent_symbols(name):
    match = re.search(rf"^compose {name} values ([0-3 ]+)$", DECK.read_text(), re.MULTILINE)
    assert match, f"no {name} sequence in the deck"
    return [int(symbol) for symbol in match.group(1).split()]


SENT = sent_symbols("sent")
SMALL_SENT = sent_symbols("small_sent")


# DECK

def control_section(text):
    """The bench's title and control section, with the circuit left to the stand-ins."""
    title = text.split("\n", 1)[0]
    start, end = text.index("\n.control\n"), text.index("\n.endc\n")
    return title + text[start:end] + "\n.endc\n.end\n"


def shifted(sent, shift, flipped=()):
    """Decoded symbol i is sent symbol i + shift, with 0 outside the sent sequence and the lsb of
    the symbols at the flipped positions inverted."""
    decoded = [sent[i + shift] if 0 <= i + shift < len(sent) else 0 for i in range(8 * WORDS)]
    for position in flipped:
        decoded[position] ^= 1
    return decoded


def masks(decoded):
    """Outputs 0 to 15 are the even msb, even lsb, odd msb and odd lsb of lanes 0 to 3 in turn, and
    bit k of an output's mask is its value in word k."""
    values = []
    for output in range(16):
        lane = output % 4
        phase, lsb = divmod(output // 4, 2)
        position = 1 - lsb
        values.append(sum(((decoded[8 * word + 2 * lane + phase] >> position) & 1) << word for word in range(WORDS)))
    return values


def stand_in_parameters(changes):
    values = {**NOMINAL, "word_start": WORD_START}
    changes = dict(changes)
    main = changes.pop("main", shifted(SENT, 4))
    small = changes.pop("small", shifted(SMALL_SENT, 2))
    values.update({f"main{output}": mask for output, mask in enumerate(masks(main))})
    values.update({f"small{output}": mask for output, mask in enumerate(masks(small))})
    values.update(changes)
    return ".param " + " ".join(f"{name}={value:.9g}" for name, value in values.items())


@pytest.fixture(scope="module")
def run_deck(tmp_path_factory):
    text = control_section(DECK.read_text()).replace("$ROOT", str(ROOT))
    run = stand_in_runner(tmp_path_factory, "rx_decision", text, STAND_INS.read_text(), stand_in_parameters,
                          "cpu_s = ")

    def figures(**changes):
        frozen = {name: tuple(value) if isinstance(value, list) else value for name, value in changes.items()}
        stdout, log = run(**frozen)
        return printed_figures(stdout, FIGURES), log

    return figures


# WORDS

@pytest.mark.parametrize("shift, symbols", [(4, 60), (-5, 64)])
def test_words_give_the_known_shift(run_deck, shift, symbols):
    figures, log = run_deck(main=shifted(SENT, shift))
    assert "Error" not in log
    assert figures["symbol_shift"] == shift
    assert figures["symbols"] == symbols
    assert (figures["errors"], figures["even_errors"], figures["odd_errors"]) == (0, 0, 0)


@pytest.mark.parametrize("output, even, odd", [(0, 3, 0), (5, 4, 0), (10, 0, 2), (15, 0, 5)])
def test_each_output_is_read_as_its_own_bit(run_deck, output, even, odd):
    # q0, q5, q10 and q15 are the even msb, even lsb, odd msb and odd lsb of lanes 0 to 3. Each
    # count is the number of ones that output carries in the 60 compared symbols.
    figures, log = run_deck(**{f"main{output}": 0})
    assert figures["symbol_shift"] == 4
    assert (figures["errors"], figures["even_errors"], figures["odd_errors"]) == (even + odd, even, odd)


# COMPARE

@pytest.mark.parametrize("flipped, even, odd", [((10, 20, 30, 15), 3, 1), ((10, 15, 25, 35), 1, 3)])
def test_errors_are_counted_by_phase(run_deck, flipped, even, odd):
    figures, log = run_deck(main=shifted(SENT, 4, flipped))
    assert figures["symbol_shift"] == 4
    assert figures["symbols"] == 60
    assert (figures["errors"], figures["even_errors"], figures["odd_errors"]) == (4, even, odd)


@pytest.mark.parametrize("first, second, errors, symbols", [(2, 5, 21, 62), (5, 2, 19, 59)])
def test_the_shift_with_fewest_errors_wins(run_deck, first, second, errors, symbols):
    # the first 40 decoded symbols follow one shift and the rest another, so each shift's errors
    # are the other part's symbols that differ from the sent ones
    decoded = shifted(SENT, first)[:40] + shifted(SENT, second)[40:]
    figures, log = run_deck(main=decoded)
    assert figures["symbol_shift"] == first
    assert figures["symbols"] == symbols
    assert figures["errors"] == errors


def test_a_shift_comparing_fewer_than_48_symbols_is_passed_over(run_deck):
    # Six words are read, so every negative shift compares fewer than 48 symbols. Shift -2 has no
    # error in 46 and shift 3 is the best of the rest, with 31 errors in 48.
    figures, log = run_deck(word_start=18.525e-9, main=shifted(SENT, -2))
    assert figures["symbol_shift"] == 3
    assert figures["symbols"] == 48
    assert (figures["errors"], figures["even_errors"], figures["odd_errors"]) == (31, 16, 15)


# SMALL OVERDRIVE

def test_small_overdrive_words_and_odd_rises(run_deck):
    # the sent pattern repeats every 6 symbols, so shift 2 has the shifts 8 and -4 beside it, and
    # the odd rises are the symbols 7, 13, ... 61
    figures, log = run_deck()
    assert "Error" not in log
    assert figures["small_symbols"] == 64
    assert figures["small_errors"] == 0
    assert figures["odd_rise_symbols"] == 10
    assert figures["odd_rise_passed"] == 10


@pytest.mark.parametrize("position, passed", [(5, 9), (4, 10)])
def test_a_wrong_rise_counts_only_on_the_odd_phase(run_deck, position, passed):
    # decoded 5 is sent 7, an odd rise, and decoded 4 is sent 6, an even one
    figures, log = run_deck(small=shifted(SMALL_SENT, 2, (position,)))
    assert figures["small_symbols"] == 64
    assert figures["small_errors"] == 1
    assert figures["odd_rise_symbols"] == 10
    assert figures["odd_rise_passed"] == passed


# ODD LSB LEAD

@pytest.mark.parametrize("lsb, capture, lead_ps", [
    (0.1e-9, 0.55e-9, 450),
    (0.5e-9, 0.7e-9, 200),     # after clkb_small falls, whose edge would give 1200
    (0.5e-9, 0.45e-9, -50),    # a late lsb
    (0.1e-9, 0.25e-9, 1150),   # a ck2 edge under 300 ps after clkb_small is passed over
])
def test_lead_is_from_the_lsb_change_to_its_ck2_edge(run_deck, lsb, capture, lead_ps):
    figures, log = run_deck(lsb_early=lsb, lsb_late=lsb, capture=capture)
    assert "Error" not in log
    assert figures["odd_lsb_leads"] == 28
    assert figures["odd_lsb_lead_ps"] == pytest.approx(lead_ps, abs=3)


@pytest.mark.parametrize("early, late", [(0.1e-9, 0.25e-9), (0.25e-9, 0.1e-9)])
def test_least_lead_in_either_order(run_deck, early, late):
    figures, log = run_deck(lsb_early=early, lsb_late=late)
    assert figures["odd_lsb_leads"] == 28
    assert figures["odd_lsb_lead_ps"] == pytest.approx(300, abs=3)


def test_only_lsb_changes_within_a_nanosecond_of_clkb_count(run_deck):
    # the lsb changes after edges 9, 12, ... 36 alone
    figures, log = run_deck(lsb_every=3)
    assert figures["odd_lsb_leads"] == 10
    assert figures["odd_lsb_lead_ps"] == pytest.approx(450, abs=3)


# FAILURES

def test_no_ck4_edge_gives_no_error_count(run_deck):
    figures, log = run_deck(word_start=60e-9)
    assert "no shift compares 48 decoded symbols, so the error counts are not given" in log
    assert "no shift compares 48 small-overdrive symbols, so their error counts are not given" in log
    assert set(figures) == {"odd_lsb_leads", "odd_lsb_lead_ps"}


def test_stuck_small_overdrive_output_gives_errors(run_deck):
    # sq13, the odd lsb of lane 1, is 1 three times in the 64 compared symbols
    figures, log = run_deck(small13=0)
    assert figures["small_symbols"] == 64
    assert figures["small_errors"] == 3


@pytest.mark.parametrize("changes, message", [
    ({"lsb_every": 1000}, "the odd lsb never changes within 1 ns of a clkb_small edge"),
    ({"capture_every": 1000}, "28 odd lsb decisions have no clkb_small or ck2_l edge"),
    ({"clkb_low": 1.8}, "28 odd lsb decisions have no clkb_small or ck2_l edge"),
])
def test_missing_lsb_or_clock_edge_gives_no_lead(run_deck, changes, message):
    figures, log = run_deck(**changes)
    assert f"{message}, so odd_lsb_lead_ps is not given" in log
    assert figures["odd_lsb_leads"] == 0
    assert "odd_lsb_lead_ps" not in figures
