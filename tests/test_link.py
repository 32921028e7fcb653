import json
import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize, special

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import link, pam4  # noqa: E402

UI = 500e-12
TAU = 50e-12
FLIGHT = 200e-12
# Levels of ±60 mV and ±180 mV put the ideal thresholds on DAC codes 8, 32 and 56.
CENTRED = link.Codes(delay=0, thresholds=(8, 32, 56, 8, 32, 56))


def model_of(**options):
    jitter = {key: options.pop(key) for key in ("rj_rms_s", "dj_pp_s", "noise") if key in options}
    return link.LinkModel(link.synthetic_characterisation(**options), "long", **jitter)


@pytest.fixture(scope="module")
def quiet_model():
    return model_of(noise=False)


def prbs_symbols(count):
    return pam4.bits_to_levels(*pam4.pam4_prbs7(count))


def worst_edge_distance(probability, rj=3e-12, dj=20e-12):
    """Distance inside a wall, failed by patterns of the given probability, at which
    Gaussian RJ with dual-Dirac DJ gives a BER of 1e-12."""
    def ber(distance):
        return probability * 0.5 * (special.ndtr((-distance - dj / 2) / rj)
                                    + special.ndtr((-distance + dj / 2) / rj)) - 1e-12
    return optimize.brentq(ber, 0, 100e-12)


# CHARACTERISATION FILE

def test_missing_file_raises(tmp_path):
    with pytest.raises(link.CharacterisationError, match="not found"):
        link.load_characterisation(tmp_path / "char.json")


def test_garbled_file_raises(tmp_path):
    path = tmp_path / "char.json"
    path.write_text('{"schema": 1, "ui_s": 5e-10, "dt_s"')
    with pytest.raises(link.CharacterisationError, match="not JSON"):
        link.load_characterisation(path)


def lane_of(char, trim=4, channel="long"):
    return char["channels"][channel]["trims"][str(trim)]


def single_response(char):
    """The file's layout before the channels carried their trim."""
    char["channels"] = {name: lane_of(char, channel=name) for name in char["channels"]}


@pytest.mark.parametrize("damage, message", [
    (lambda c: c["dac"].pop("tau_s"), "dac.tau_s"),
    (lambda c: c["strobe"]["delay_s"].pop(), "strobe.delay_s"),
    (lambda c: lane_of(c)["slew"].pop(), "8 slew codes"),
    (lambda c: c["ctle"]["boost"][3]["im"].pop(), "boost 3 im"),
    (lambda c: c["slicer"].update(noise_v_rms="1e-3"), "noise_v_rms"),
    (lambda c: lane_of(c)["slew"][2]["levels_v"].reverse(), "do not rise"),
    (single_response, "without its rx_term trim"),
    (lambda c: c["channels"]["long"].update(trim=3), "trim 3 has no response"),
    (lambda c: c["channels"]["long"].pop("trim"), "missing channels.long.trim"),
    (lambda c: c["channels"]["long"]["trims"].update({"8": lane_of(c)}), "trim codes 0 to 7"),
    (lambda c: lane_of(c).pop("strobe_flight_s"), "strobe_flight_s"),
    (lambda c: c["strobe"]["duty"]["error_s"].pop(), "strobe.duty.error_s"),
    (lambda c: c["strobe"]["duty"]["codes"].reverse(), "rising from 0 to 15"),
    (lambda c: c["strobe"]["duty"].update(codes=[0, 4, 8, 12, 14]), "rising from 0 to 15"),
    (lambda c: c["strobe"]["duty"].update(codes=[0, 4.5, 8, 12, 15]), "rising from 0 to 15"),
])
def test_damaged_file_raises(tmp_path, damage, message):
    char = link.synthetic_characterisation()
    damage(char)
    path = tmp_path / "char.json"
    path.write_text(json.dumps(char))
    with pytest.raises(link.CharacterisationError, match=message):
        link.load_characterisation(path)


def test_file_round_trip(tmp_path):
    path = tmp_path / "char.json"
    path.write_text(json.dumps(link.synthetic_characterisation()))
    model = link.LinkModel(path, "short")
    assert model.threshold_v(40) == pytest.approx(0.040)
    with pytest.raises(link.CharacterisationError, match="no medium channel"):
        link.LinkModel(path, "medium")


# CODES

def test_clock_time_follows_delay_table():
    model = model_of(strobe_flight_s=210e-12, delay_base_s=300e-12, delay_step_s=8e-12)
    assert model.clock_time(0) == pytest.approx(510e-12)
    assert model.clock_time(100) == pytest.approx(1310e-12)
    table = np.array(model.char["strobe"]["delay_s"])
    table[17] += 123e-12
    model.char["strobe"]["delay_s"] = table.tolist()
    assert model.clock_time(17) - model.clock_time(16) == pytest.approx(131e-12)


def test_odd_edge_moves_by_duty_error():
    model = model_of(duty_error_s=7e-12)
    clk, clkb = model.sample_times(CENTRED)
    assert clkb - clk == pytest.approx(UI + 7e-12)


def test_duty_error_follows_the_duty_code():
    model = model_of(duty_error_s=-5e-12, duty_step_s=2e-12)
    assert model.duty_error_s() == pytest.approx(-5e-12)
    assert model.duty_error_s(0) == pytest.approx(-21e-12)
    assert model.duty_error_s(15) == pytest.approx(9e-12)
    table = model.char["strobe"]["duty"]
    table["error_s"][table["codes"].index(12)] += 4e-12
    assert model.duty_error_s(10) == pytest.approx(-1e-12 + 2e-12)
    assert model.duty_error_s(14) == pytest.approx(7e-12 + (9e-12 - 7e-12) * 2 / 3)
    with pytest.raises(ValueError):
        model.duty_error_s(16)


def test_dhi_is_the_sign_of_the_duty_error():
    rising = model_of(duty_error_s=-1e-12, duty_step_s=2e-12)
    assert [rising.dhi(code) for code in (7, 8, 9)] == [False, False, True]
    falling = model_of(duty_error_s=1e-12, duty_step_s=-2e-12)
    assert [falling.dhi(code) for code in (7, 8, 9)] == [True, True, False]


def test_clkb_edge_moves_with_the_duty_code():
    model = model_of(duty_error_s=3e-12, duty_step_s=2e-12)
    for duty, error in ((8, 3e-12), (2, -9e-12), (15, 17e-12)):
        clk, clkb = model.sample_times(replace(CENTRED, duty=duty))
        assert clk == pytest.approx(model.sample_times(CENTRED)[0])
        assert clkb - clk == pytest.approx(UI + error)


def test_a_file_without_the_duty_table_answers_at_the_reset_code_only():
    model = model_of(duty_error_s=4e-12)
    del model.char["strobe"]["duty"]
    assert model.duty_error_s(link.DUTY_RESET) == pytest.approx(4e-12)
    with pytest.raises(link.CharacterisationError, match="no duty table"):
        model.dhi(7)


def test_model_refuses_a_trim_it_has_no_response_for():
    model = model_of(noise=False)
    assert model.trim == 4 and model.trims == [4]
    for ask in (lambda: model.levels_v(replace(CENTRED, trim=6)),
                lambda: model.pulse(replace(CENTRED, trim=3)),
                lambda: model.clock_time(0, trim=5),
                lambda: model.bathtub(replace(CENTRED, trim=5))):
        with pytest.raises(link.CharacterisationError, match="no response at rx_term trim"):
            ask()
    with pytest.raises(link.CharacterisationError, match="trim 7"):
        link.ByteStream(model).step(np.full((8, 8), 1), replace(CENTRED, trim=7), 0.0)


def two_trim_characterisation():
    """Trim 4 as synthesised, and trim 2 with a step twice as slow, levels 10% lower and 30 ps
    more strobe flight."""
    char = link.synthetic_characterisation(trims=(2, 4))
    slow = link.synthetic_characterisation(tau_s=2 * TAU, levels_v=(-0.162, -0.054, 0.054, 0.162),
                                           strobe_flight_s=230e-12)
    char["channels"]["long"]["trims"]["2"] = lane_of(slow)
    return char


def test_model_uses_each_trims_own_response():
    model = link.LinkModel(two_trim_characterisation(), "long", noise=False)
    assert model.trims == [2, 4] and model.trim == 4
    assert model.levels_v(replace(CENTRED, trim=2))[3] == pytest.approx(0.162)
    assert model.levels_v(replace(CENTRED, trim=4))[3] == pytest.approx(0.18)
    assert model.clock_time(0, trim=2) - model.clock_time(0) == pytest.approx(30e-12)
    assert model.sample_times(replace(CENTRED, trim=2))[0] == pytest.approx(model.clock_time(0, 2))

    # the slow step reaches 1 - 1/e one tau later at trim 2
    time = model.dt * np.arange(model.step_length)
    fast = model._response(0, 4, 4).step
    slow = model._response(0, 4, 2).step
    fast_at = np.interp(1 - np.exp(-1), fast / fast[-1], time)
    slow_at = np.interp(1 - np.exp(-1), slow / slow[-1], time)
    assert slow_at - fast_at == pytest.approx(TAU, abs=4e-12)

    # the same history through the stream follows the trim's levels
    symbols = np.full((8, 8), 3)
    for trim, level in ((4, 0.18), (2, 0.162)):
        stream = link.ByteStream(model)
        for word in range(40):
            stream.step(symbols, replace(CENTRED, trim=trim), word * 8 * UI)
        setup = stream._setup(replace(CENTRED, trim=trim))
        assert setup["groups"][0]["levels"][0][6] == pytest.approx(level)


def test_stream_idles_an_unmodelled_trim_only_when_asked():
    model = model_of(noise=False)
    symbols = np.full((8, 8), 3)
    idle = link.ByteStream(model, idle_unmodelled=True)
    for word in range(30):
        decisions = idle.step(symbols, replace(CENTRED, trim=6), word * 8 * UI)
    assert idle.idled_trims == {6}
    # 0 V sits above the bottom threshold and below the middle and top ones
    assert decisions[:, :, 0].all() and not decisions[:, :, 1:].any()
    for word in range(30, 60):
        decisions = idle.step(symbols, CENTRED, word * 8 * UI)
    assert decisions.all()
    assert idle.idled_trims == {6}


# RESPONSES

def test_ctle_pole_and_gain_through_fft():
    tau_ctle = 80e-12
    model = model_of(ctle_gain=(2.0,) * 8, ctle_pole_hz=1 / (2 * math.pi * tau_ctle), noise=False)
    time = model.dt * np.arange(2000) - FLIGHT
    late = np.clip(time, 0, None)
    expected = np.where(time >= 0, 2 * (1 - (TAU * np.exp(-late / TAU) - tau_ctle * np.exp(-late / tau_ctle))
                                        / (TAU - tau_ctle)), 0)
    step = model._response(0, 4).step[:2000]
    assert np.max(np.abs(step - expected)) < 2e-3


def test_slicer_input_after_a_step():
    model = model_of(noise=False)
    symbols = np.array([-3] * 4 + [3] * 4 + [-1] * 4)
    times = np.array([4 * UI + FLIGHT + 60e-12, 8 * UI + FLIGHT + 100e-12])
    wave = model.slicer_input(symbols, times, CENTRED)
    assert wave[0] == pytest.approx(0.18 - 0.36 * math.exp(-60e-12 / TAU), abs=1e-3)
    assert wave[1] == pytest.approx(-0.06 + 0.24 * math.exp(-100e-12 / TAU), abs=1e-3)


def test_pulse_is_a_sixth_of_the_outer_swing():
    model = model_of(noise=False)
    time, pulse = model.pulse(CENTRED)
    assert pulse.max() == pytest.approx(0.06 * (1 - math.exp(-UI / TAU)), rel=1e-3)
    assert time[np.argmax(pulse)] == pytest.approx(FLIGHT + UI, abs=4e-12)


def test_crosstalk_follows_aggressor_edges():
    # Each aggressor step couples a bump 0.05 (g(t) - g(t - tau)) of the channel's step g.
    model = model_of(xtalk=0.05, noise=False)
    bump = 0.05 * (1 - math.exp(-1))
    rise = FLIGHT + TAU
    assert model.strobe_xtalk(CENTRED, [rise, rise + UI, rise + 2 * UI]) == pytest.approx(
        [0.36 * bump, -0.36 * bump, 0.36 * bump], rel=1e-2)

    victim = np.full(8, -1)
    aggressor = np.array([-3, -3, 1, 1, 1, 1, 1, 1])
    times = np.array([2 * UI + rise, 3 * UI + rise])
    coupled = (model.slicer_input(victim, times, CENTRED, neighbours=[aggressor])
               - model.slicer_input(victim, times, CENTRED))
    assert coupled[0] == pytest.approx(0.24 * bump, rel=1e-2)
    assert abs(coupled[1]) < 1e-3 * coupled[0]


# STATISTICAL EYE AND BATHTUB

def test_eye_height_after_one_pole():
    # Sampled 150 ps after arrival, the ±1 and ±3 eyes are all 120 mV - 480 mV * exp(-3).
    model = model_of(strobe_flight_s=50e-12, noise=False)
    eyes = model.stat_eye(CENTRED)["eyes"]
    expected = 0.12 - 0.48 * math.exp(-150e-12 / TAU)
    for name in ("even_bottom", "even_middle", "odd_top"):
        assert eyes[name]["sample_s"] == pytest.approx(FLIGHT + 150e-12)
        assert eyes[name]["height_v"] == pytest.approx(expected, abs=0.2e-3)


def test_bathtub_edges_for_rj_and_dual_dirac():
    # Without jitter the top eye opens from tau ln 6 after arrival to tau ln 1.2 after the
    # next, each wall failed by one pattern of two symbols (1/16). The middle eye's left
    # wall is at tau ln 4 and fails two patterns.
    model = model_of(noise=False)
    tubs = model.bathtub(CENTRED)["eyes"]
    inside = worst_edge_distance(1 / 16)
    assert tubs["even_top"]["left_s"] == pytest.approx(FLIGHT + TAU * math.log(6) + inside, abs=1e-12)
    assert tubs["odd_top"]["right_s"] == pytest.approx(FLIGHT + UI + TAU * math.log(1.2) - inside, abs=1e-12)
    middle = FLIGHT + TAU * math.log(4) + worst_edge_distance(2 / 16)
    assert tubs["even_middle"]["left_s"] == pytest.approx(middle, abs=1e-12)


def test_margin_is_twice_the_nearer_edge():
    model = model_of(noise=False)
    tub = model.bathtub(CENTRED)
    top = tub["eyes"]["even_top"]
    nearer = min(top["sample_s"] - top["left_s"], top["right_s"] - top["sample_s"])
    assert top["margin_ui"] == pytest.approx(2 * nearer / UI)
    assert model.margin_ui(CENTRED) == pytest.approx(tub["margin_ui"])
    assert 0.6 < tub["margin_ui"] < 0.8


# An offset that moves a bottom slicer down mirrors one that moves a top slicer up.
@pytest.mark.parametrize("offsets, worst", [((-0.03, 0, 0.02, 0, 0, 0), "even_bottom"),
                                            ((-0.02, 0, 0.03, 0, 0, 0), "even_top"),
                                            ((0, 0, 0, -0.03, 0, 0.02), "odd_bottom"),
                                            ((0, 0, 0, -0.02, 0, 0.03), "odd_top"),
                                            ((-0.03, 0, 0, -0.02, 0, 0), "even_bottom"),
                                            ((-0.02, 0, 0, -0.03, 0, 0), "odd_bottom")])
def test_worst_eye_is_picked_in_either_order(quiet_model, offsets, worst):
    quiet_model.char["slicer"]["offset_v"] = list(offsets)
    tub = quiet_model.bathtub(CENTRED)
    assert tub["worst"] == worst
    assert tub["margin_ui"] == min(eye["margin_ui"] for eye in tub["eyes"].values())
    assert tub["margin_ui"] < min(eye["margin_ui"] for name, eye in tub["eyes"].items()
                                  if name != worst) - 0.03


def test_noise_closes_the_bathtub():
    quiet = model_of(noise=False).margin_ui(CENTRED)
    noisy = model_of(slicer_noise_v=4e-3).margin_ui(CENTRED)
    assert noisy < quiet - 0.05


def test_sampling_outside_the_eye_gives_negative_margin():
    model = model_of(strobe_flight_s=0.0, delay_base_s=FLIGHT + 20e-12, noise=False)
    assert model.margin_ui(CENTRED) < 0


def model_with_ctle_poles(poles):
    char = link.synthetic_characterisation(slicer_noise_v=1e-3)
    freq = np.asarray(char["ctle"]["freq_hz"])
    for boost, pole in enumerate(poles):
        gain = 1 / (1 + 1j * freq / pole)
        char["ctle"]["boost"][boost] = {"re": gain.real.tolist(), "im": gain.imag.tolist()}
    return link.LinkModel(char, "long")


@pytest.mark.parametrize("wide, narrow", [(3, 4), (4, 3)])
def test_best_boost_is_the_widest_eye_in_either_order(wide, narrow):
    poles = [0.3e9] * 8
    poles[wide], poles[narrow] = 3e9, 0.6e9
    assert model_with_ctle_poles(poles).best_boost(0) == wide


def test_widest_opening_at_one_level():
    # Two eyes: 30 samples open from 0 to 10 mV and 50 samples open from 5 to 8 mV
    upper = np.full(100, -1.0)
    lower = np.full(100, 1.0)
    upper[10:40], lower[10:40] = 10e-3, 0.0
    upper[45:95], lower[45:95] = 8e-3, 5e-3
    assert link._widest_at_one_level(upper, lower) == 50
    assert link._widest_at_one_level(upper[::-1], lower[::-1]) == 50


def test_a_thin_eye_loses_to_a_taller_one_with_a_code_of_tolerance():
    upper = np.full(100, -1.0)
    lower = np.full(100, 1.0)
    upper[10:40], lower[10:40] = 10e-3, 0.0
    upper[45:95], lower[45:95] = 8e-3, 5e-3
    assert link._widest_at_one_level(upper, lower, tolerance_v=2e-3) == 30
    assert link._widest_at_one_level(upper[::-1], lower[::-1], tolerance_v=2e-3) == 30


def test_contours_that_clear_only_at_different_levels_are_not_open():
    # Upper stays above lower throughout, but no single level lies between them for long
    phase = np.arange(100)
    lower = 1e-3 * phase
    upper = lower + 5e-3
    assert link._widest_at_one_level(upper, lower) <= 6


@pytest.mark.parametrize("upper, lower", [(np.zeros(5), np.zeros(4)), (np.zeros((2, 2)), np.zeros((2, 2)))])
def test_widest_opening_rejects_garbled_contours(upper, lower):
    with pytest.raises(ValueError):
        link._widest_at_one_level(upper, lower)


def test_closed_contours_give_no_opening():
    assert link._widest_at_one_level(np.zeros(10), np.ones(10)) == 0


# BYTE STREAM

def run_stream(stream, symbols, codes, words):
    decisions = []
    for word in range(words):
        sent = symbols[:, 8 * word:8 * word + 8]
        decisions.append(stream.step(sent, codes, word * 8 * UI))
    return np.concatenate(decisions, axis=1)


def test_ideal_channel_returns_sent_symbols_at_each_edge():
    model = model_of(tau_s=5e-12, rj_rms_s=0, dj_pp_s=0, noise=False)
    symbols = np.array([np.roll(prbs_symbols(160), 11 * lane) for lane in range(8)])
    for offset in (0.0, 0.3 * UI, 1.1 * UI):
        stream = link.ByteStream(model, strobe_offset_s=offset)
        edges = []
        decisions = []
        for word in range(20):
            decisions.append(stream.step(symbols[:, 8 * word:8 * word + 8], CENTRED, word * 8 * UI))
            edges.append(stream.edge_times)
        decisions = np.concatenate(decisions, axis=1)
        edges = np.concatenate(edges)
        assert edges[0] == pytest.approx((model.clock_time(0) + offset) % (2 * UI) - 8 * UI)
        assert np.diff(edges) == pytest.approx(UI)
        index = np.floor((edges - FLIGHT) / UI).astype(int)
        usable = (index >= 0) & (index < 160)
        received = 2 * decisions.sum(axis=2) - 3
        assert np.array_equal(received[:, usable], symbols[:, index[usable]])


def test_stuck_lane_holds_minus_three():
    model = model_of(noise=False)
    stream = link.ByteStream(model, stuck_lane=5)
    symbols = np.tile(prbs_symbols(80), (8, 1))
    decisions = run_stream(stream, symbols, CENTRED, 10)
    assert not decisions[5].any()
    assert decisions[4].any()


def test_dac_settles_after_a_code_change():
    # Input +1 (60 mV). The top thresholds move from code 56 (120 mV) to code 2 (-150 mV)
    # and cross the input after tau ln(270/210).
    dac_tau = 100e-9
    model = model_of(dac_tau_s=dac_tau, rj_rms_s=0, dj_pp_s=0, noise=False)
    stream = link.ByteStream(model)
    symbols = np.ones((8, 8), dtype=int)
    for word in range(4):
        assert not stream.step(symbols, CENTRED, word * 8 * UI)[:, :, 2].any()
    moved = replace(CENTRED, thresholds=(8, 32, 2, 8, 32, 2))
    # the step at word 4 returns word 3's edges, and the new codes act from its start
    change = 3 * 8 * UI
    flipped = None
    for word in range(4, 40):
        top = stream.step(symbols, moved, word * 8 * UI)[0, :, 2]
        if top.any():
            flipped = stream.edge_times[np.argmax(top)]
            break
    assert flipped is not None
    assert flipped - change == pytest.approx(dac_tau * math.log(270 / 210), abs=UI)


def test_stream_is_repeatable_with_a_seed():
    model = model_of(slicer_noise_v=20e-3)
    symbols = np.tile(prbs_symbols(80), (8, 1))
    first = run_stream(link.ByteStream(model, seed=3), symbols, CENTRED, 10)
    again = run_stream(link.ByteStream(model, seed=3), symbols, CENTRED, 10)
    other = run_stream(link.ByteStream(model, seed=4), symbols, CENTRED, 10)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_stream_rejects_bad_symbols():
    stream = link.ByteStream(model_of())
    with pytest.raises(ValueError):
        stream.step(np.full((8, 8), 2), CENTRED, 0.0)


def test_short_crosstalk_record_is_held_at_its_last_value():
    char = link.synthetic_characterisation(xtalk=0.02)
    full = link.LinkModel(char, "long", noise=False)
    for aggressor in ("strobe", "neighbour"):
        record = lane_of(char)["xtalk"][aggressor]
        lane_of(char)["xtalk"][aggressor] = record[:2 * len(record) // 3]
    short = link.LinkModel(char, "long", noise=False)
    symbols = np.tile(prbs_symbols(80), (8, 1))
    run_stream(link.ByteStream(short), symbols, CENTRED, 10)

    # a record that ends inside the victim's pulse still runs
    clipped = link.synthetic_characterisation(xtalk=0.02)
    lane_of(clipped)["xtalk"]["neighbour"] = lane_of(clipped)["xtalk"]["neighbour"][:200]
    run_stream(link.ByteStream(link.LinkModel(clipped, "long", noise=False)), symbols, CENTRED, 10)

    # the coupling has settled well before the cut, so the held tail changes nothing
    times = np.arange(0, 60 * UI, UI / 10)
    neighbour = [prbs_symbols(60)]
    assert short.slicer_input(prbs_symbols(60), times, CENTRED, neighbours=neighbour) == \
        pytest.approx(full.slicer_input(prbs_symbols(60), times, CENTRED, neighbours=neighbour), abs=1e-6)


def ringing_characterisation(overshoots):
    """A synthetic characterisation whose pad step at each slew code rises to 1 + overshoot
    and settles at 1."""
    char = link.synthetic_characterisation()
    time = char["dt_s"] * np.arange(len(lane_of(char)["slew"][0]["step"]))
    for slew, overshoot in enumerate(overshoots):
        step = np.clip(time / 100e-12, 0, 1) + overshoot * np.exp(-((time - 400e-12) / 100e-12) ** 2)
        lane_of(char)["slew"][slew]["step"] = step.tolist()
    return char


def test_pad_overshoot_is_the_peak_over_the_settled_step():
    model = link.LinkModel(ringing_characterisation([0.12, 0.0, 0.05] + [0.3] * 5), "long")
    assert model.pad_overshoot_pct(0) == pytest.approx(12.0, abs=0.05)
    assert model.pad_overshoot_pct(1) == pytest.approx(0.0, abs=1e-9)
    assert model.pad_overshoot_pct(2) == pytest.approx(5.0, abs=0.05)


@pytest.mark.parametrize("overshoots, lowest", [
    ([0.12, 0.08, 0.05, 0.3, 0.3, 0.3, 0.3, 0.3], 1),
    ([0.05, 0.12, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3], 0),
    ([0.3] * 7 + [0.09], 7),
    ([0.3, 0.3, 0.2, 0.25, 0.3, 0.3, 0.3, 0.3], 2),
    ([0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.11], 7),
])
def test_lowest_slew_is_the_first_code_within_the_limit_or_the_least_overshoot(overshoots, lowest):
    model = link.LinkModel(ringing_characterisation(overshoots), "long")
    assert model.lowest_slew(10.0) == lowest


def test_falling_pad_step_fails():
    char = ringing_characterisation([0.0] * 8)
    lane_of(char)["slew"][3]["step"] = (-np.asarray(lane_of(char)["slew"][3]["step"])).tolist()
    with pytest.raises(link.CharacterisationError, match="slew 3 step"):
        link.LinkModel(char, "long")
