import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import characterise as ch  # noqa: E402
from model.rawfile import RawData  # noqa: E402

PERIOD = 1e-9


def ramp_step(time, start, rise, low, high):
    """Linear edge from low to high, starting at start and lasting rise."""
    return low + (high - low) * np.clip((time - start) / rise, 0, 1)


# CROSSINGS

def test_crossing_interpolates_a_linear_edge():
    time = np.arange(0, 2e-9, 10e-12)
    value = ramp_step(time, 0.5e-9, 100e-12, -0.2, 0.2)
    assert ch.crossing(time, value, 0.0, direction=+1) == pytest.approx(0.55e-9, abs=1e-15)
    assert ch.crossing(time, value, 0.1, direction=+1) == pytest.approx(0.575e-9, abs=1e-15)


def test_crossing_keeps_the_direction_asked_for():
    time = np.arange(0, 3e-9, 10e-12)
    value = ramp_step(time, 0.5e-9, 100e-12, 0, 1) - ramp_step(time, 1.5e-9, 100e-12, 0, 1)
    assert ch.crossing(time, value, 0.5, direction=-1) == pytest.approx(1.55e-9, abs=1e-15)
    assert ch.crossing(time, value, 0.5, direction=+1) == pytest.approx(0.55e-9, abs=1e-15)
    assert ch.crossing(time, value, 0.5, after=1e-9) == pytest.approx(1.55e-9, abs=1e-15)


def test_crossing_without_an_edge_fails():
    time = np.arange(0, 1e-9, 10e-12)
    with pytest.raises(ch.CharacteriseError):
        ch.crossing(time, np.zeros_like(time), 0.5)
    with pytest.raises(ch.CharacteriseError):
        ch.crossing(time, ramp_step(time, 0.2e-9, 50e-12, 0, 1), 0.5, direction=-1)
    with pytest.raises(ch.CharacteriseError):
        ch.crossing(time, np.full_like(time, np.nan), 0.5)


def test_crossings_lists_every_rising_edge_of_a_clock():
    time = np.arange(0, 5e-9, 5e-12)
    clock = 0.9 + 0.9 * np.sin(2 * np.pi * time / PERIOD)
    found = ch.crossings(time, clock, 0.9, +1, 0.1e-9, 4.5e-9)
    assert found == pytest.approx([1e-9, 2e-9, 3e-9, 4e-9], abs=0.1e-12)
    falling = ch.crossings(time, clock, 0.9, -1)
    assert falling == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9, 4.5e-9], abs=0.1e-12)


# LEVELS AND STEPS

def test_settled_is_the_window_mean():
    time = np.linspace(0, 10e-9, 1001)
    value = np.where(time < 5e-9, -0.2, 0.2)
    assert ch.settled(time, value, 1e-9, 4e-9) == pytest.approx(-0.2)
    assert ch.settled(time, value, 6e-9, 9e-9) == pytest.approx(0.2)


def test_settled_outside_the_run_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(ch.CharacteriseError):
        ch.settled(time, time, 9e-9, 11e-9)
    with pytest.raises(ch.CharacteriseError):
        ch.settled(time, time, 5e-9, 5.01e-9)


def test_normalised_step_runs_from_zero_to_one():
    time = np.arange(0, 6e-9, 1e-12)
    value = ramp_step(time, 1e-9, 200e-12, -0.18, 0.22)
    samples = ch.resample(time, value, 1.1e-9, 2000, 2e-12)
    step = ch.normalise_step(samples, -0.18, 0.22)
    assert step[0] == pytest.approx(0.5)
    assert step[50] == pytest.approx(1.0)
    assert step[25] == pytest.approx(0.75)


def test_normalised_step_catches_swapped_levels_and_no_height():
    samples = np.array([-0.2, 0.0, 0.2])
    assert ch.normalise_step(samples, 0.2, -0.2) == pytest.approx([1, 0.5, 0])
    with pytest.raises(ch.CharacteriseError):
        ch.normalise_step(samples, 0.1, 0.1)
    with pytest.raises(ch.CharacteriseError):
        ch.normalise_step(samples, np.nan, 0.1)


def test_resample_past_the_end_fails():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ch.CharacteriseError):
        ch.resample(time, time, 0.5e-9, 500, 2e-12)


def test_coupled_response_is_per_volt_and_signed():
    time = np.arange(0, 12e-9, 2e-12)
    aggressor = ramp_step(time, 2e-9, 50e-12, -0.1, 0.3)
    bump = np.exp(-((time - 3e-9) / 100e-12) ** 2)
    victim = 0.05 + 0.008 * bump
    response, origin = ch.coupled_response(time, aggressor, victim, (1e-9, 1.9e-9), (10e-9, 11e-9), 2000)
    assert origin == pytest.approx(2.025e-9, abs=1e-15)
    assert response.max() == pytest.approx(0.02, rel=1e-3)
    assert abs(response[0]) < 1e-6
    falling, _ = ch.coupled_response(time, -aggressor, victim, (1e-9, 1.9e-9), (10e-9, 11e-9), 2000)
    assert falling.min() == pytest.approx(-0.02, rel=1e-3)


def pad_step(low=-0.2, high=0.2, start=ch.STEP_AT, flight=1e-9):
    time = np.arange(0, 8e-9, 2e-12)
    tx = ramp_step(time, start, 60e-12, 1.2 * low, 1.2 * high)
    rx = ramp_step(time, start + flight, 200e-12, low, high)
    return RawData({"time": time, "v(padp_tx)": 0.9 + tx / 2, "v(padn_tx)": 0.9 - tx / 2,
                    "v(padp_rx)": 0.9 + rx / 2, "v(padn_rx)": 0.9 - rx / 2})


def test_step_starts_at_the_tx_crossing_and_scales_to_the_levels():
    data = pad_step()
    step = ch.measure_step(data, -0.2, 0.2, -0.24, 0.24, 1000)
    # the TX crossing is 30 ps into its edge, the RX one 100 ps into its own, 1 ns later
    half = (1e-9 + 100e-12 - 30e-12) / ch.DT
    time = np.arange(1000)
    assert np.interp(half, time, step) == pytest.approx(0.5, abs=1e-3)
    assert step[int(half) - 30] == pytest.approx(0, abs=1e-9)
    assert step[-1] == pytest.approx(1)


def test_step_from_the_wrong_level_fails():
    with pytest.raises(ch.CharacteriseError):
        ch.measure_step(pad_step(low=-0.1), -0.2, 0.2, -0.24, 0.24, 1000)


def pad_start(rx=-0.2, tx=-0.24, cm=0.9):
    time = np.arange(0, 1e-9, 10e-12)
    flat = np.ones_like(time)
    return RawData({"time": time, "v(padp_rx)": (cm + rx / 2) * flat, "v(padn_rx)": (cm - rx / 2) * flat,
                    "v(padp_tx)": (0.9 + tx / 2) * flat, "v(padn_tx)": (0.9 - tx / 2) * flat})


def test_pad_levels_mirror_the_lower_two():
    levels = ch.pad_levels(pad_start(), (-0.07, -0.08, 0.91))
    assert levels[:, 0] == pytest.approx([-0.2, -0.07, 0.07, 0.2])
    assert levels[:, 1] == pytest.approx([-0.24, -0.08, 0.08, 0.24])
    assert levels[:, 2] == pytest.approx([0.9, 0.91, 0.91, 0.9])


def test_pad_levels_out_of_order_or_missing_fail():
    with pytest.raises(ch.CharacteriseError):
        ch.pad_levels(pad_start(rx=-0.05), (-0.07, -0.08, 0.91))
    with pytest.raises(ch.CharacteriseError):
        ch.pad_levels(pad_start(rx=0.2, tx=0.24), (-0.07, -0.08, 0.91))
    with pytest.raises(ch.CharacteriseError):
        ch.pad_levels(pad_start(), (-0.07, 0.91))
    with pytest.raises(ch.CharacteriseError):
        ch.pad_levels(pad_start(), (-0.07, float("nan"), 0.91))


def test_step_settles_near_the_mirrored_outer_level():
    assert ch.settled_mirror(pad_step(), -0.2) == pytest.approx(0.2)
    with pytest.raises(ch.CharacteriseError):
        ch.settled_mirror(pad_step(high=0.1), -0.2)
    with pytest.raises(ch.CharacteriseError):
        ch.settled_mirror(pad_step(high=0.4), -0.2)
    with pytest.raises(ch.CharacteriseError):
        ch.settled_mirror(pad_step(), 0.2)


# DAC SETTLING

def exponential_steps(taus, vth=(0.0, 0.005, 0.010)):
    time = np.concatenate([np.linspace(0, ch.DAC_RUN, 40001)])
    value = np.full_like(time, vth[0])
    for tau, start, before, after in zip(taus, (ch.DAC_STEP_AT, ch.DAC_RUN / 2 + ch.DAC_STEP_AT),
                                         vth[:2], vth[1:]):
        later = time >= start
        value[later] = after - (after - before) * np.exp(-(time[later] - start) / tau)
    return time, value


def dac_log(vth=(0.0, 0.005, 0.010)):
    lines = []
    for code in range(64):
        level = {31: vth[0], 32: vth[1], 33: vth[2]}.get(code, 0.005 * (code - 32))
        lines.append(f"dac {code} {level} {1.25 + level / 2} {1.25 - level / 2}")
    return "\n".join(lines)


def test_first_order_reads_tau_and_quarter_step_settling():
    time, value = exponential_steps((100e-9, 100e-9))
    first = time < ch.DAC_RUN / 2
    tau, settle = ch.first_order(time[first], value[first], ch.DAC_STEP_AT, 0.0, 0.005)
    assert tau == pytest.approx(100e-9, rel=0.01)
    assert settle == pytest.approx(100e-9 * np.log(4), rel=0.01)


def test_first_order_of_a_falling_step():
    time, value = exponential_steps((50e-9, 50e-9), vth=(0.010, 0.005, 0.0))
    first = time < ch.DAC_RUN / 2
    tau, _ = ch.first_order(time[first], value[first], ch.DAC_STEP_AT, 0.010, 0.005)
    assert tau == pytest.approx(50e-9, rel=0.01)


def test_first_order_fails_when_the_step_never_settles():
    time = np.linspace(0, 1e-6, 1001)
    value = 0.005 * (1 - np.exp(-time / 2e-6))
    with pytest.raises(ch.CharacteriseError):
        ch.first_order(time, value, 0.0, 0.0, 0.005)


@pytest.mark.parametrize("taus", [(40e-9, 120e-9), (120e-9, 40e-9)])
def test_dac_keeps_the_slower_step_in_either_order(taus):
    time, value = exponential_steps(taus)
    data = RawData({"time": time, "v(refp)": 1.25 + value / 2, "v(refn)": 1.25 - value / 2})
    result = ch.measure_dac(dac_log(), data)
    assert result["tau_s"] == pytest.approx(120e-9, rel=0.01)
    assert result["settle_s"] == pytest.approx(120e-9 * np.log(4), rel=0.01)
    assert result["vth_v"][40] == pytest.approx(0.04)


def test_dac_with_a_missing_code_fails():
    time, value = exponential_steps((40e-9, 40e-9))
    data = RawData({"time": time, "v(refp)": value, "v(refn)": 0 * value})
    log = "\n".join(line for line in dac_log().splitlines() if not line.startswith("dac 17 "))
    with pytest.raises(ch.CharacteriseError):
        ch.measure_dac(log, data)


# LOG AND TABLE PARSING

def test_parse_rows_reads_indexed_lines_and_ignores_others():
    log = "Note: something\nterm 1 101.5\nterm 0 99.5\nterminal 2 3.0\ntrim 4\n"
    assert ch.parse_rows(log, "term", 1, 2)[:, 0] == pytest.approx([99.5, 101.5])


def test_parse_rows_fails_on_missing_or_garbled_values():
    with pytest.raises(ch.CharacteriseError):
        ch.parse_rows("term 0 99.5\n", "term", 1, 2)
    with pytest.raises(ch.CharacteriseError):
        ch.parse_rows("term 0 99.5\nterm 1 abc\n", "term", 1, 2)
    with pytest.raises(ch.CharacteriseError):
        ch.parse_rows("term 0 99.5\nterm 1 nan\n", "term", 1, 2)
    with pytest.raises(ch.CharacteriseError):
        ch.parse_rows("term 0 99.5\nterm = 101\n", "term", 1, 2)


def test_read_table_checks_its_columns(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 1e7 0.5 1e7 0.1\n 2e7 0.4 2e7 0.2\n")
    assert ch.read_table(good, 4)[:, 3] == pytest.approx([0.1, 0.2])
    with pytest.raises(ch.CharacteriseError):
        ch.read_table(good, 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 1e7 0.5 1e7 0.1\n 2e7 x 2e7 0.2\n")
    with pytest.raises(ch.CharacteriseError):
        ch.read_table(garbled, 4)
    with pytest.raises(ch.CharacteriseError):
        ch.read_table(tmp_path / "missing.txt", 4)


# NOISE

def test_integrate_white_noise_over_a_band():
    freq = np.geomspace(1e6, 1e10, 500)
    density = np.full_like(freq, 10e-9)
    assert ch.integrate(freq, density, 1e6, 1e9) == pytest.approx(10e-9 * np.sqrt(1e9 - 1e6), rel=1e-6)
    assert ch.integrate(freq, density, 1e6, 4e9) == pytest.approx(
        2 * ch.integrate(freq, density, 1e6, 1e9), rel=2e-3)


def test_integrate_outside_the_grid_fails():
    freq = np.geomspace(1e6, 1e10, 50)
    with pytest.raises(ch.CharacteriseError):
        ch.integrate(freq, np.ones_like(freq), 1e6, 2e10)
    with pytest.raises(ch.CharacteriseError):
        ch.integrate(freq, -np.ones_like(freq), 1e6, 1e9)


# SLICER THRESHOLD

def test_trip_point_is_midway_between_the_last_zero_and_first_one():
    inputs = np.linspace(-6e-3, 6e-3, 13)
    assert ch.trip_point(inputs, inputs > 1.5e-3) == pytest.approx(1.5e-3)
    assert ch.trip_point(inputs, inputs > -2.5e-3) == pytest.approx(-2.5e-3)


def test_trip_point_fails_without_a_single_clean_change():
    inputs = np.linspace(-6e-3, 6e-3, 13)
    with pytest.raises(ch.CharacteriseError):
        ch.trip_point(inputs, np.ones(13, dtype=bool))
    with pytest.raises(ch.CharacteriseError):
        ch.trip_point(inputs, np.zeros(13, dtype=bool))
    flicker = inputs > 0
    flicker[3] = True
    with pytest.raises(ch.CharacteriseError):
        ch.trip_point(inputs, flicker)
    with pytest.raises(ch.CharacteriseError):
        ch.trip_point(inputs[::-1], inputs > 0)


# STROBE PATH

def delayed_clocks(delays, time):
    """Path waves of a 1 GHz clock at the pads and at each hop, each hop later by its delay."""
    waves = []
    shift = 0.0
    for delay in [0.0] + list(delays):
        shift += delay
        phase = ((time - shift) % PERIOD) / PERIOD
        wave = np.where((phase > 0.02) & (phase < 0.52), 1.8, 0.0) * (time > shift)
        waves.append((np.convolve(wave, np.ones(5) / 5, mode="same"), 0.9))
    return waves


HOPS = [0.15e-9, 0.55e-9, 0.6e-9, 0.6e-9, 0.6e-9, 0.3e-9]


def test_path_delay_follows_every_hop_past_a_period():
    time = np.arange(0, 12e-9, 2e-12)
    waves = delayed_clocks(HOPS, time)
    start = ch.crossing(time, waves[0][0], 0.9, after=3e-9, direction=+1)
    assert ch.path_delay(time, waves, start) == pytest.approx(sum(HOPS), abs=1e-12)


def test_path_delay_with_a_hop_over_most_of_a_period_fails():
    time = np.arange(0, 12e-9, 2e-12)
    waves = delayed_clocks([0.3e-9, 0.95e-9, 0.2e-9], time)
    start = ch.crossing(time, waves[0][0], 0.9, after=3e-9, direction=+1)
    with pytest.raises(ch.CharacteriseError):
        ch.path_delay(time, waves, start)


def test_full_path_delay_takes_a_whole_crossing_inside_the_window():
    time = np.arange(0, 12e-9, 2e-12)
    waves = delayed_clocks(HOPS, time)
    first = ch.full_path_delay(time, waves, 3e-9, 11e-9, last=False)
    assert first == pytest.approx(sum(HOPS), abs=1e-12)
    assert ch.full_path_delay(time, waves, 3e-9, 11e-9, last=True) == pytest.approx(first, abs=1e-12)
    with pytest.raises(ch.CharacteriseError):
        ch.full_path_delay(time, waves, 3e-9, 5.5e-9, last=True)


def test_line_schedule_gives_each_code_its_own_edge():
    schedule, stop = ch.line_schedule(2.2e-9, 3.6e-9)
    assert [code for code, _, _, _ in schedule] == list(ch.LINE_CODES)
    for (code, change, entry, end), following in zip(schedule, schedule[1:] + [(0, stop, 0, 0)]):
        assert entry >= change + ch.CODE_SETTLE
        assert entry % ch.STROBE_PERIOD == pytest.approx(0, abs=1e-15) or \
            entry % ch.STROBE_PERIOD == pytest.approx(ch.STROBE_PERIOD, abs=1e-15)
        assert end == pytest.approx(entry + 2.2e-9 + 1.4e-9 * code / 127 + ch.LINE_MARGIN)
        assert following[1] >= end


def test_line_schedule_starts_at_line_start_and_stays_short():
    # 38 codes at 2.2 to 3.6 ns a code: each code takes its delay, the margin, the switch settle
    # and at most one period's wait for its edge, so the sweep is under 150 ns (it was 153 ns
    # with an 8 ns start and 150 ps margins) and over 100 ns.
    schedule, stop = ch.line_schedule(2.2e-9, 3.6e-9)
    assert schedule[0][1] == pytest.approx(ch.LINE_START)
    assert schedule[0][2] - ch.LINE_START <= ch.CODE_SETTLE + ch.STROBE_PERIOD
    assert 100e-9 < stop < 150e-9


def test_line_schedule_must_start_at_code_zero():
    with pytest.raises(ch.CharacteriseError):
        ch.line_schedule(2.2e-9, 3.6e-9, codes=(4, 0, 8, 12))


WEIGHTS = np.array([11e-12, 23e-12, 45e-12, 89e-12, 180e-12, 360e-12, 719e-12])


def additive_delay(code, first=2.2e-9):
    return first + sum(w for k, w in enumerate(WEIGHTS) if code >> k & 1)


def test_line_table_rebuilds_every_code_from_every_fourth_and_the_low_bits():
    delays = [additive_delay(code) for code in ch.LINE_CODES]
    table, residual = ch.line_table(ch.LINE_CODES, delays)
    assert len(table) == 128
    assert residual < 1e-15
    assert table == pytest.approx([additive_delay(code) for code in range(128)], abs=1e-15)
    # unequal neighbours: code 64 is 11 ps above code 63, not below
    assert table[64] - table[63] == pytest.approx(11e-12, abs=1e-15)


def test_line_table_fails_where_the_low_bits_differ_at_the_two_ends():
    delays = [additive_delay(code) for code in ch.LINE_CODES]
    delays[ch.LINE_CODES.index(127)] += 20e-12
    with pytest.raises(ch.CharacteriseError):
        ch.line_table(ch.LINE_CODES, delays)
    # within the limit the table takes the mean of the two ends, off by half the difference
    delays[ch.LINE_CODES.index(127)] -= 18e-12
    table, residual = ch.line_table(ch.LINE_CODES, delays)
    assert residual == pytest.approx(1e-12, abs=1e-15)
    assert table[3] - table[0] == pytest.approx(WEIGHTS[0] + WEIGHTS[1] + 1e-12, abs=1e-15)


def test_line_table_with_a_missing_code_or_delay_fails():
    codes = [code for code in ch.LINE_CODES if code != 64]
    with pytest.raises(ch.CharacteriseError):
        ch.line_table(codes, [additive_delay(code) for code in codes])
    with pytest.raises(ch.CharacteriseError):
        ch.line_table(ch.LINE_CODES, [additive_delay(code) for code in ch.LINE_CODES][:-1])


# FILE

def test_rounded_keeps_four_significant_digits():
    value = {"a": [1.234567e-12, np.float64(98.76543)], "b": np.array([0.000123456]), "n": 3}
    assert ch.rounded(value) == {"a": [1.235e-12, 98.77], "b": [0.0001235], "n": 3}


def test_stepped_points_hold_then_move():
    points = ch.stepped(0.0, [(1e-9, 1.8), (2e-9, 1.8), (3e-9, 0.0)], 40e-12)
    assert np.array(points) == pytest.approx(np.array(
        [(0.0, 0.0), (1e-9, 0.0), (1.04e-9, 1.8), (3e-9, 1.8), (3.04e-9, 0.0)]))


# CTLE TABLES

def write_ctle(folder, stop=20e9, boosts=8):
    freq = np.geomspace(10e6, stop, 50)
    noise = np.geomspace(10e6, 21e9, 60)
    for boost in range(boosts):
        gain = (1 + 0.2 * boost) / (1 + 1j * freq / 5e9)
        np.savetxt(folder / f"ctle_ac{boost}.txt", np.column_stack([freq, gain.real, freq, gain.imag]))
        np.savetxt(folder / f"ctle_noise{boost}.txt", np.column_stack([noise, np.full(60, 10e-9)]))


def test_ctle_noise_is_referred_to_the_pads_at_peak_gain(tmp_path):
    write_ctle(tmp_path)
    result = ch.measure_ctle(tmp_path)
    total = 10e-9 * np.sqrt(20e9 - 10e6)
    assert result["noise_out_v_rms"][3] == pytest.approx(total, rel=1e-3)
    assert result["noise_in_v_rms"][3] == pytest.approx(total / 1.6, rel=1e-3)
    assert result["boost"][7]["re"][0] == pytest.approx(2.4, rel=1e-3)
    assert result["boost"][7]["im"][-1] < 0


def test_ctle_with_a_short_sweep_or_a_missing_code_fails(tmp_path):
    write_ctle(tmp_path, stop=10e9)
    with pytest.raises(ch.CharacteriseError):
        ch.measure_ctle(tmp_path)
    write_ctle(tmp_path, boosts=7)
    (tmp_path / "ctle_ac7.txt").unlink()
    with pytest.raises(ch.CharacteriseError):
        ch.measure_ctle(tmp_path)


def line_data(delays, stop):
    """Raw vectors of the strobe path with the same hop delays all through the run."""
    time = np.arange(0, stop, 5e-12)
    waves = delayed_clocks(delays, time)
    data = {"time": time, "v(strobep_rx)": 0.9 + (waves[0][0] - 0.9) / 10,
            "v(stroben_rx)": 0.9 - (waves[0][0] - 0.9) / 10}
    for name, (wave, _) in zip(ch.LINE_HOPS, waves[1:]):
        data[name] = wave
    return RawData(data)


def test_line_sweep_reads_one_edge_a_code():
    hops = [0.15e-9] + [0.2e-9] * 10 + [0.25e-9]
    schedule, stop = ch.line_schedule(sum(hops) - 5e-12, sum(hops) + 5e-12)
    delays = ch.measure_line(line_data(hops, stop), schedule, 1.8)
    assert len(delays) == len(ch.LINE_CODES)
    assert delays == pytest.approx(sum(hops), abs=6e-12)


def strobe_data(hops, high=0.5, stop=ch.FULL_STOP):
    """Full-path vectors whose clk is high for the fraction high of each period."""
    data = dict(line_data(hops, stop).items())
    time = data["time"]
    phase = ((time - sum(hops)) % PERIOD) / PERIOD
    clock = np.where((phase > 0.02) & (phase < 0.02 + high), 1.8, 0.0) * (time > sum(hops))
    data["v(clk)"] = np.convolve(clock, np.ones(5) / 5, mode="same")
    return RawData(data)


def test_strobe_path_reads_the_delay_duty_and_pads():
    hops = [0.15e-9] + [0.2e-9] * 10 + [0.25e-9]
    strobe = ch.measure_strobe(strobe_data(hops), 1.8)
    assert strobe["delays"][0] == pytest.approx(sum(hops), abs=6e-12)
    assert strobe["delays"][127] == pytest.approx(sum(hops), abs=6e-12)
    assert strobe["duty_error_s"] == pytest.approx(0, abs=2e-12)
    assert strobe["amplitude_v"] == pytest.approx(0.18, rel=1e-3)
    assert strobe["common_mode_v"] == pytest.approx(0.9, abs=1e-6)
    assert strobe["period_s"] == pytest.approx(PERIOD, rel=1e-3)
    wide = ch.measure_strobe(strobe_data(hops, high=0.6), 1.8)
    assert wide["duty_error_s"] == pytest.approx(0.1e-9, abs=2e-12)
    narrow = ch.measure_strobe(strobe_data(hops, high=0.4), 1.8)
    assert narrow["duty_error_s"] == pytest.approx(-0.1e-9, abs=2e-12)


def test_strobe_path_without_a_whole_edge_in_its_window_fails():
    hops = [0.15e-9] + [0.5e-9] * 10 + [0.25e-9]
    with pytest.raises(ch.CharacteriseError):
        ch.measure_strobe(strobe_data(hops), 1.8)


def duty_data(error_of, latency=1.0e-9, stuck_from=None):
    """A 1 GHz clk whose high time follows the duty code of the sweep: half a period plus
    error_of(code) for each period that rises latency or more after the code is set. A period
    that rises after stuck_from has a high time of 0.4 ns plus 3 ps for each period before it."""
    time = 1e-12 * np.arange(int(round(ch.DUTY_STOP / 1e-12)))
    clock = np.zeros(len(time))
    changes = [(-latency, ch.DUTY_RESET)] + [(at, code) for code, at, _ in ch.duty_schedule()[0]]
    for n in range(int(ch.DUTY_STOP / PERIOD) + 1):
        rise = 0.3e-9 + n * PERIOD
        code = [code for at, code in changes if at + latency <= rise][-1]
        high = 0.5 * PERIOD + error_of(code)
        if stuck_from is not None and rise > stuck_from:
            high = 0.4e-9 + 3e-12 * n
        first = int(round(rise / 1e-12))
        clock[first:first + int(round(high / 1e-12))] = 1.8
    return RawData({"time": time, "v(clk)": np.convolve(clock, np.ones(5) / 5, mode="same")})


def test_duty_sweep_reads_both_ends_and_keeps_the_reset_code():
    duty = ch.measure_duty(duty_data(lambda code: 3e-12 * (code - 8) - 2e-12), 1.8, -2e-12)
    assert duty["codes"] == [0, 8, 15]
    assert duty["error_s"] == pytest.approx([-26e-12, -2e-12, 19e-12], abs=0.5e-12)


def test_duty_sweep_keeps_a_falling_sign_and_the_reset_error_given():
    duty = ch.measure_duty(duty_data(lambda code: -4e-12 * (code - 8)), 1.8, 7e-12)
    assert duty["error_s"] == pytest.approx([32e-12, 7e-12, -28e-12], abs=0.5e-12)


def test_duty_schedule_sets_the_first_code_after_the_timed_edge_and_waits_for_each():
    schedule, stop = ch.duty_schedule()
    assert [code for code, _, _ in schedule] == [0, 15]
    assert ch.FULL_SWITCH + ch.CODE_SETTLE + PERIOD < schedule[0][1] < ch.FULL_STOP
    assert schedule[0][2] - schedule[0][1] >= ch.DUTY_SETTLE
    assert schedule[1][2] - schedule[1][1] == pytest.approx(ch.DUTY_SETTLE)
    assert stop == pytest.approx(schedule[1][2] + 8.5 * PERIOD)


def test_duty_sweep_that_has_not_settled_or_stops_fails():
    second = ch.duty_schedule()[0][1][2]
    with pytest.raises(ch.CharacteriseError, match="not settled"):
        ch.measure_duty(duty_data(lambda code: 0.0, stuck_from=second), 1.8, 0.0)
    data = duty_data(lambda code: 0.0)
    clock = np.array(data["v(clk)"])
    clock[data["time"] > second + 2 * PERIOD] = 0.0
    with pytest.raises(ch.CharacteriseError, match="too few clk edges"):
        ch.measure_duty(RawData({"time": data["time"], "v(clk)": clock}), 1.8, 0.0)


def test_strobe_deck_sweeps_the_duty_code_after_the_full_path():
    bench = ch.Bench(Path("."), "header.spice", "cells.spice", 1.8, trim=4)
    deck = "\n".join(ch.strobe_deck(bench, "long"))
    assert " ck2 ck4 dc0 dc1 dc2 dc3 dhi vdd 0 rx_strobe" in deck
    assert f"tran 1p {ch.DUTY_STOP:.9e} " in deck
    # dc3 is high at reset and low from code 0 on, which is set during the full path's code 127
    dc3 = [line for line in deck.splitlines() if line.startswith("vdc3 ")][0]
    assert dc3.startswith("vdc3 dc3_src 0 pwl(0.00000e+00 1.8 1.50000e-08 1.8 ")
    schedule, stop = ch.line_schedule(300e-12, 1300e-12)
    line = "\n".join(ch.line_deck(bench, 0.1, 1.0, schedule, stop))
    assert " ck2 ck4 lo lo lo hi dhi vdd 0 rx_strobe" in line


def test_line_sweep_with_a_schedule_too_short_fails():
    hops = [0.15e-9] + [0.2e-9] * 10 + [0.25e-9]
    schedule, stop = ch.line_schedule(sum(hops) - 0.5e-9, sum(hops) - 0.5e-9)
    with pytest.raises(ch.CharacteriseError):
        ch.measure_line(line_data(hops, stop), schedule, 1.8)


# CTLE DC TRANSFER

def transfer_log(gain=0.41, skip=None, flat_from=None):
    lines = ["Circuit: savrel characterisation, ctle transfer and noise"]
    for index, source in enumerate(ch.TRANSFER_SOURCE):
        if index == skip:
            continue
        out = gain * min(source, flat_from) if flat_from is not None else gain * source
        lines.append(f"transfer {index} {source:.4g} {out:.6g}")
    return "\n".join(lines)


def test_ctle_transfer_reads_the_source_against_the_slicer_input():
    table = ch.ctle_transfer(transfer_log())
    assert table.shape == (len(ch.TRANSFER_SOURCE), 2)
    assert table[-1] == pytest.approx([0.7, 0.287])
    assert table[0] == pytest.approx([-0.7, -0.287])


def test_ctle_transfer_that_flattens_or_misses_a_point_fails():
    with pytest.raises(ch.CharacteriseError):
        ch.ctle_transfer(transfer_log(flat_from=0.5))
    with pytest.raises(ch.CharacteriseError):
        ch.ctle_transfer(transfer_log(skip=3))


def test_slicer_ramps_past_the_ctle_reach_fail():
    table = ch.ctle_transfer(transfer_log(gain=0.2))
    with pytest.raises(ch.CharacteriseError):
        ch.slicer_schedule([-0.13, 0.0, 0.13], table)
    points, ramps, stop = ch.slicer_schedule([-0.1, 0.0, 0.1], ch.ctle_transfer(transfer_log()))
    assert len(ramps) == 3 and stop > ramps[-1][1]


def test_line_deck_runs_to_the_stop_that_its_check_asks_for(tmp_path):
    # a stop that five decimals of mantissa would round down by 4e-6 of itself
    bench = ch.Bench(tmp_path, "header.spice", "cells.spice", 1.8)
    schedule, _ = ch.line_schedule(2.2e-9, 3.6e-9)
    stop = 1.2999946e-07
    lines = ch.line_deck(bench, 0.2, 0.9, schedule, stop)
    tran = [line for line in lines if line.startswith("tran ")]
    assert len(tran) == 1
    assert float(tran[0].split()[2]) >= stop


# TERMINATION TRIM

FALLING = [124.9, 116.8, 109.7, 103.5, 97.9, 92.9, 88.3, 84.2]
RISING = FALLING[::-1]


def test_calibrated_trim_keeps_the_code_not_above_the_precision_resistor():
    assert ch.calibrated_trim(FALLING) == 4
    assert ch.calibrated_trim(RISING) == 3
    assert ch.calibrated_trim([100.0, 101.0, 102.0, 102.4, 102.6, 110.0, 115.0, 120.0]) == 3


def test_calibrated_trim_reaches_the_end_codes():
    assert ch.calibrated_trim([130, 125, 120, 115, 110, 106, 103, 99]) == 7
    assert ch.calibrated_trim([99, 103, 106, 110, 115, 120, 125, 130]) == 0
    assert ch.calibrated_trim([125, 99, 97, 95, 93, 91, 89, 87]) == 1


def test_calibrated_trim_stops_at_the_first_change():
    assert ch.calibrated_trim([110, 100, 110, 100, 110, 100, 110, 100]) == 1


def test_calibrated_trim_without_a_change_commits_the_end_code_it_points_to():
    assert ch.calibrated_trim([130, 125, 120, 115, 110, 106, 104, 103]) == 7
    assert ch.calibrated_trim([103, 104, 106, 110, 115, 120, 125, 130]) == 7
    assert ch.calibrated_trim([94, 92, 90, 88, 86, 84, 82, 80]) == 0
    assert ch.calibrated_trim([80, 82, 84, 86, 88, 90, 92, 94]) == 0


def test_calibrated_trim_of_a_broken_table_fails():
    for table in (FALLING[:7], FALLING[:7] + [float("nan")], ["a"] * 8, FALLING[:7] + [0.0]):
        with pytest.raises(ch.CharacteriseError):
            ch.calibrated_trim(table)


def test_decks_put_every_receiver_at_the_bench_trim(tmp_path):
    bench = ch.Bench(tmp_path, "header.spice", "cells.spice", 1.8, trim=6)
    trim_nets = ch.code_nets(6, 3)
    assert trim_nets == "lo hi hi"
    assert f"xfront padp_rx padn_rx {trim_nets} " in bench.data_receiver()[0]
    assert f"xsterm strobep_rx stroben_rx {trim_nets} 0 rx_term" == bench.strobe_front()[0]
    assert f"padp_rx padn_rx {ch.code_nets(1, 3)} " in bench.data_receiver(trim=1)[0]
    deck = "\n".join(ch.channel_deck(bench, "long"))
    assert f"xfront padp_rx padn_rx {trim_nets} lo lo hi iref_rx" in deck
    assert f"xsterm strobep_rx stroben_rx {trim_nets} 0 rx_term" in deck
    assert "padp_rx padn_rx lo lo hi lo lo hi" not in deck
    assert f" {trim_nets} " in "\n".join(ch.strobe_step_deck(bench, "long")[0])
    assert f"xrxs strobep_rx stroben_rx {trim_nets} iref_rxs" in "\n".join(ch.strobe_deck(bench, "long"))
    schedule, stop = ch.line_schedule(300e-12, 1300e-12)
    line = "\n".join(ch.line_deck(bench, 0.1, 1.0, schedule, stop))
    assert f"xrxs strobep_rx stroben_rx {trim_nets} iref_rxs" in line
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt slicer a b\n" + "".join(f"{name} a b 0 0 nfet\n" for name in ch.PAIR_DEVICES)
                     + ".ends\n")
    bench.netlist = cells
    assert f"padp_rx padn_rx {trim_nets} b0 b1 b2" in "\n".join(ch.ctle_deck(bench, 0.9))


def term_log(table):
    return "\n".join(f"term {code} {ohm}" for code, ohm in enumerate(table)) + "\n"


def fake_entry(trim):
    """A channel entry that names its trim in its levels."""
    return {"slew": [{"levels_v": [-0.1 * trim - 0.1, 0, 1, 2], "step": [0, 1]}] * 8,
            "xtalk": {"neighbour": [0, 0], "strobe": [0, 0]}, "strobe_flight_s": 1e-9 + trim * 1e-12}


@pytest.fixture
def stubbed_channels(monkeypatch):
    """Bench.run answers the term deck with a table and channel_entry records its calls."""
    calls = []
    table = list(FALLING)

    def run(bench, name, lines):
        bench.cpu_s[name] = 1.0
        if name == "term":
            assert "vcm cm 0 0.9" in lines
            return term_log(table)
        raise AssertionError(f"unexpected run {name}")

    def entry(bench, channel):
        calls.append((channel, bench.trim, bench.workdir))
        bench.cpu_s[f"{channel}_run"] = 10.0
        return fake_entry(bench.trim), 0.8 + 0.01 * bench.trim, 0.001

    monkeypatch.setattr(ch.Bench, "run", run)
    monkeypatch.setattr(ch, "channel_entry", entry)
    return calls, table


def test_channels_are_characterised_at_the_calibrated_trim(tmp_path, stubbed_channels):
    calls, _ = stubbed_channels
    bench = ch.Bench(tmp_path, "header.spice", "cells.spice", 1.8)
    char, figures = {"channels": {}}, {}
    common_mode = ch.terminated_channels(bench, char, figures, ["long", "short"])
    assert bench.trim == 4 and figures["term_trim"] == 4
    assert figures["term_ohm_trimmed"] == pytest.approx(97.9)
    assert sorted(calls) == [("long", 4, tmp_path), ("short", 4, tmp_path)]
    for channel in ("long", "short"):
        assert char["channels"][channel]["trim"] == 4
        assert list(char["channels"][channel]["trims"]) == ["4"]
    assert common_mode == pytest.approx(0.84)
    assert list(char["term"]["ohm"]) == FALLING


def test_a_rising_table_moves_the_channel_trim(tmp_path, stubbed_channels):
    calls, table = stubbed_channels
    table.reverse()
    bench = ch.Bench(tmp_path, "header.spice", "cells.spice", 1.8)
    char = {"channels": {}}
    ch.terminated_channels(bench, char, {}, ["long"])
    assert calls == [("long", 3, tmp_path)] and char["channels"]["long"]["trim"] == 3
    assert char["channels"]["long"]["trims"]["3"]["strobe_flight_s"] == pytest.approx(1.003e-9)


def test_all_trims_run_each_in_its_own_folder(tmp_path, stubbed_channels):
    calls, _ = stubbed_channels
    bench = ch.Bench(tmp_path, "header.spice", "cells.spice", 1.8)
    char, figures = {"channels": {}}, {}
    common_mode = ch.terminated_channels(bench, char, figures, ["long"], all_trims=True, jobs=3)
    assert sorted(trim for _, trim, _ in calls) == list(range(8))
    for _, trim, folder in calls:
        assert folder == (tmp_path if trim == 4 else tmp_path / f"trim{trim}")
    trims = char["channels"]["long"]["trims"]
    assert sorted(trims, key=int) == [str(trim) for trim in range(8)]
    for key, entry in trims.items():
        assert entry["slew"][0]["levels_v"][0] == pytest.approx(-0.1 * int(key) - 0.1)
    assert char["channels"]["long"]["trim"] == 4
    assert common_mode == pytest.approx(0.84)
    assert bench.cpu_s["long_run_trim0"] == 10.0 and "long_run_trim4" not in bench.cpu_s


def test_a_given_trim_overrides_the_calibration(tmp_path, stubbed_channels):
    calls, _ = stubbed_channels
    bench = ch.Bench(tmp_path, "header.spice", "cells.spice", 1.8)
    char = {"channels": {}}
    ch.terminated_channels(bench, char, {}, ["long"], trim=6)
    assert calls == [("long", 6, tmp_path)] and char["channels"]["long"]["trim"] == 6


def test_a_term_log_short_of_a_code_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ch.Bench, "run", lambda bench, name, lines: term_log(FALLING[:7]))
    bench = ch.Bench(tmp_path, "header.spice", "cells.spice", 1.8)
    with pytest.raises(ch.CharacteriseError, match=r"no term line for \[7\]"):
        ch.terminated_channels(bench, {"channels": {}}, {}, ["long"])


def test_characterisation_file_carries_its_trim(tmp_path):
    from model import link
    char = link.synthetic_characterisation(trims=(3,))
    char["channels"]["long"]["trim"] = char["channels"]["short"]["trim"] = 3
    path = tmp_path / "char.json"
    ch.write_json(char, path)
    model = link.LinkModel(link.load_characterisation(path), "long")
    assert model.trim == 3 and model.trims == [3]


def test_jobs_below_one_fail(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    with pytest.raises(ch.CharacteriseError, match="--jobs"):
        ch.main(["--all-trims", "--jobs", "0"])


# TRAINING AT THE CHARACTERISED TRIM

@pytest.fixture
def stubbed_prepare(monkeypatch, tmp_path):
    """prepare() with the characterisation and the training stubbed: the trainings commit the
    trims of the list in turn, and every added trim is recorded."""
    from model import bench, link, train
    state = {"trained": [], "added": [], "trainings": 0}

    def characterise(workdir, header, netlist, channels, vdd, **options):
        char = link.synthetic_characterisation(channels=tuple(channels))
        char["cpu_s"] = 100.0
        return char, {"term_trim": 4, "cpu_s": 100.0}

    def entries(bench_, channels, trims, jobs=1):
        state["added"].append((bench_.trim, bench_.workdir))
        bench_.cpu_s["long"] = 50.0
        entry = link.synthetic_characterisation(tau_s=80e-12)["channels"]["long"]["trims"]["4"]
        return {(channel, trim): (entry, 0.9, 0.0) for channel in channels for trim in trims}

    def training(char_path, channel, workdir, boost, lowest, seed=1, resume=False):
        written = link.load_characterisation(char_path)["channels"][channel]
        trim = state["trained"][state["trainings"]]
        state["trainings"] += 1
        state.setdefault("written", []).append((written["trim"], sorted(int(key) for key in written["trims"])))
        result = {"lane0": {"slew": 0, "boost": boost, "trim": trim, "duty": 6, "delay": 10,
                            "thresholds": [8, 32, 56, 8, 32, 56]},
                  "word_clocks": 9000, "status": 2}
        if resume:
            result["resume"] = {"ended": True, "status": 0x402, "fell_back": True, "word_clocks": 2100}
        return result

    monkeypatch.setattr(bench.characterise, "characterise", characterise)
    monkeypatch.setattr(bench.characterise, "channel_entries", entries)
    monkeypatch.setattr(bench.train, "train", training)
    monkeypatch.setattr(link.LinkModel, "best_boost", lambda self, slew, trim=None: 3)
    return state, lambda: bench.prepare("long", "header.spice", "cells.spice", tmp_path, 1.8)


def test_prepare_trains_once_when_the_trims_agree(stubbed_prepare):
    state, prepare = stubbed_prepare
    state["trained"] = [4]
    model, codes, _, figures = prepare()
    assert state["trainings"] == 1 and state["added"] == []
    assert model.trim == codes.trim == 4
    assert figures["characterised_trim"] == 4 and figures["recharacterised"] == 0
    assert figures["code_trim"] == 4
    assert figures["duty_code"] == codes.duty == 6
    assert figures["resume_word_clocks"] == 2100 and figures["resume_fallback"] == 1


def test_prepare_characterises_again_at_the_trained_trim(stubbed_prepare, tmp_path):
    state, prepare = stubbed_prepare
    state["trained"] = [2, 2]
    model, codes, _, figures = prepare()
    assert state["added"] == [(2, tmp_path / "trim2")]
    assert state["written"] == [(4, [4]), (2, [2, 4])]
    assert model.trim == codes.trim == 2
    assert figures["characterised_trim"] == 4 and figures["recharacterised"] == 1
    assert figures["characterise_cpu_s"] == pytest.approx(150.0)


def test_prepare_fails_when_the_second_training_moves_the_trim(stubbed_prepare):
    from model import bench
    state, prepare = stubbed_prepare
    state["trained"] = [2, 5]
    with pytest.raises(bench.BenchError, match="trim 2.*trim 4.*trim 5"):
        prepare()
    assert state["trainings"] == 2
