import math
from pathlib import Path

import pytest

from stand_in_decks import printed_figures, stand_in_runner

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "slicer_trim.sp"
STAND_INS = ROOT / "tests" / "cases" / "slicer_trim_stand_ins.spice"

ROLES = ("bottom", "middle", "top")
TARGETS = {"bottom": -0.133, "middle": 0.0, "top": 0.133}
FIGURES = ("residual_mv", "cpu_s") + tuple(
    f"{kind}_{role}{unit}" for role in ROLES for kind, unit in (("code", ""), ("residual", "_mv"), ("target", "_mv")))
NOMINAL = {"vdd": 1.8, "offset": 0.0175, "gain": 1.2, "step": 5e-3, "stuck": 0}
SPAN = 25.6e-3       # input span of the trip search at the chosen code
RESOLUTION = SPAN / 2**5 / 2


def stand_in_parameters(changes):
    values = {**NOMINAL, **changes}
    return ".param " + " ".join(f"{name}={value:.9g}" for name, value in values.items())


@pytest.fixture(scope="module")
def run_deck(tmp_path_factory):
    text = DECK.read_text().replace("$ROOT", str(ROOT))
    text = text.replace(f".include {ROOT}/analog/rx_front.spice\n", "")
    run = stand_in_runner(tmp_path_factory, "slicer_trim", text, STAND_INS.read_text(), stand_in_parameters,
                          "cpu_s = ")

    def figures(**changes):
        stdout, log = run(**changes)
        return printed_figures(stdout, FIGURES), stdout

    return figures


def expected(offset, step):
    """The largest code that decides 1 at each target, and the residual of its trip point."""
    answers = {}
    for role, target in TARGETS.items():
        code = min(max(math.ceil(32 + (target - offset) / step) - 1, 0), 63)
        answers[role] = code, offset + step * (code - 32) - target
    return answers


# KNOWN ANSWERS

@pytest.mark.parametrize("offset", [0.0175, -0.0175])
def test_codes_and_residuals(run_deck, offset):
    figures, _ = run_deck(offset=offset)
    answers = expected(offset, NOMINAL["step"])
    for role, (code, residual) in answers.items():
        assert figures[f"code_{role}"] == code
        assert figures[f"residual_{role}_mv"] == pytest.approx(1e3 * residual, abs=1e3 * RESOLUTION + 0.05)
    worst = max(abs(residual) for _, residual in answers.values())
    assert figures["residual_mv"] == pytest.approx(1e3 * worst, abs=1e3 * RESOLUTION + 0.05)


def test_the_ctle_gain_is_taken_out(run_deck):
    figures, _ = run_deck(gain=2.4)
    for role, (code, residual) in expected(NOMINAL["offset"], NOMINAL["step"]).items():
        assert figures[f"code_{role}"] == code
        assert figures[f"residual_{role}_mv"] == pytest.approx(1e3 * residual, abs=1e3 * RESOLUTION + 0.05)


@pytest.mark.parametrize("offset, worst", [(0.0175, "bottom"), (-0.0175, "middle")])
def test_the_worst_role_sets_the_residual(run_deck, offset, worst):
    # With a 6 mV step the bottom role is 5.5 mV off at +17.5 mV of offset and the middle one at -17.5.
    figures, _ = run_deck(offset=offset, step=6e-3)
    residuals = {role: abs(figures[f"residual_{role}_mv"]) for role in ROLES}
    assert max(residuals, key=residuals.get) == worst
    assert figures["residual_mv"] == pytest.approx(max(residuals.values()))
    assert figures["residual_mv"] == pytest.approx(5.5, abs=1e3 * RESOLUTION + 0.05)


def test_an_offset_beyond_the_trim_is_reported(run_deck):
    figures, _ = run_deck(offset=0.06)
    assert figures["code_bottom"] == 0
    assert figures["residual_bottom_mv"] == pytest.approx(1e3 * (0.06 - 0.16 + 0.133), abs=1e3 * RESOLUTION + 0.05)
    assert figures["residual_mv"] > 12


def test_cpu_seconds_are_printed(run_deck):
    figures, _ = run_deck()
    assert 0 < figures["cpu_s"] < 120


# MISSING INPUT

def test_a_slicer_that_never_decides_gives_no_residual(run_deck):
    figures, stdout = run_deck(stuck=1)
    assert "residual_mv" not in figures
    assert "residual_mv is not given" in stdout
