import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import strobe  # noqa: E402
from model.characterise import CharacteriseError  # noqa: E402
from model.rawfile import RawData, RawFileError  # noqa: E402

PERIOD = 1e-9
EDGE = 30e-12
STEP = 1e-12
TIME = np.arange(0, 6e-9, STEP)
SUPPLY = 1.8


def clock(highs, period=PERIOD, start=0.2e-9, low=0.0, high=SUPPLY, time=TIME):
    """Clock with linear edges whose k-th period is high for highs[k] (the last repeats)."""
    points = [(0.0, low)]
    cycle = 0
    while start + cycle * period < time[-1]:
        rise = start + cycle * period
        fall = rise + highs[min(cycle, len(highs) - 1)]
        points += [(rise - EDGE / 2, low), (rise + EDGE / 2, high),
                   (fall - EDGE / 2, high), (fall + EDGE / 2, low)]
        cycle += 1
    times, values = zip(*points)
    return np.interp(time, times, values)


# DUTY ERROR

def test_known_duty_error():
    errors = strobe.duty_errors(TIME, clock([520e-12]), 0.9, 1e-9, 4e-9)
    assert len(errors) == 3
    assert errors == pytest.approx(20e-12, abs=0.05e-12)


def test_short_high_time_is_negative():
    errors = strobe.duty_errors(TIME, clock([480e-12]), 0.9, 1e-9, 4e-9)
    assert errors == pytest.approx(-20e-12, abs=0.05e-12)


def test_inverted_clock_flips_the_sign():
    errors = strobe.duty_errors(TIME, SUPPLY - clock([520e-12]), 0.9, 1e-9, 4e-9)
    assert errors == pytest.approx(-20e-12, abs=0.05e-12)


def test_only_periods_that_start_in_the_window_count():
    highs = [500e-12, 505e-12, 510e-12, 515e-12, 520e-12]
    errors = strobe.duty_errors(TIME, clock(highs), 0.9, 2e-9, 4e-9)
    assert errors == pytest.approx([10e-12, 15e-12], abs=0.05e-12)


def test_half_rate_clock_fails():
    with pytest.raises(strobe.StrobeError, match="period"):
        long_run = np.arange(0, 12e-9, STEP)
        strobe.duty_errors(long_run, clock([1e-9], period=2 * PERIOD, time=long_run), 0.9, 1e-9, 8e-9)


def test_worst_is_picked_in_either_order():
    assert strobe.worst([3e-12, -2e-12]) == pytest.approx(3e-12)
    assert strobe.worst([-2e-12, 3e-12]) == pytest.approx(3e-12)
    assert strobe.worst([-4e-12, 3e-12]) == pytest.approx(-4e-12)
    assert strobe.worst([3e-12, -4e-12]) == pytest.approx(-4e-12)


def test_an_empty_or_broken_window_fails():
    with pytest.raises(strobe.StrobeError, match="no complete clk period"):
        strobe.duty_errors(TIME, clock([500e-12]), 0.9, 5.5e-9, 6e-9)
    broken = clock([500e-12])
    broken[3000] = np.nan
    with pytest.raises(strobe.StrobeError, match="non-finite"):
        strobe.duty_errors(TIME, broken, 0.9, 1e-9, 4e-9)
    with pytest.raises(CharacteriseError):
        strobe.duty_errors(TIME[:1], clock([500e-12])[:1], 0.9, 0, 1e-9)


# SEARCH

def test_search_keeps_trials_while_dhi_is_low():
    assert strobe.search([(8, False), (12, True), (10, True), (9, False)]) == 9
    assert strobe.search([(8, True), (4, False), (6, True), (5, True)]) == 4
    assert strobe.search([(8, False), (12, False), (14, False), (15, False)]) == 15
    assert strobe.search([(8, True), (4, True), (2, True), (1, True)]) == 0


def test_search_out_of_order_or_short_fails():
    with pytest.raises(strobe.StrobeError, match="trial 2 is code 4"):
        strobe.search([(8, False), (4, False), (6, False), (7, False)])
    with pytest.raises(strobe.StrobeError, match="trial 1 is code 7"):
        strobe.search([(7, False), (12, False), (14, False), (15, False)])
    with pytest.raises(strobe.StrobeError, match="3 trial codes"):
        strobe.search([(8, False), (12, True), (10, True)])


def test_codes_and_segments_follow_the_pins():
    time = np.arange(6.0)
    pins = {f"v(dc{bit})": np.zeros(6) for bit in range(4)}
    pins["v(dc3)"][:] = SUPPLY
    pins["v(dc2)"][3:] = SUPPLY
    pins["v(dc0)"][5:] = SUPPLY
    code = strobe.codes(pins, SUPPLY / 2)
    assert list(code) == [8, 8, 8, 12, 12, 13]
    decision = np.array([0, 0, 1, 0, 1, 0], dtype=bool)
    assert strobe.segments(time, code, decision) == [(8, 0.0, 2.0, 1), (12, 3.0, 4.0, 1), (13, 5.0, 5.0, 0)]


# WHOLE RUN

SEGMENT = 8e-9
FIRST_END = 12.3e-9


def error_of(code, slope=4e-12, centre=9.5):
    return (code - centre) * slope


def run_data(trials, error=error_of, drift=0.0, drop=()):
    """Vectors of a search whose clock's duty error follows error(code), with dhi from its sign."""
    ends = [FIRST_END + k * SEGMENT for k in range(len(trials))]
    time = np.arange(0, ends[-1] + STEP / 2, STEP)
    starts = [0.0] + ends[:-1]
    code = np.zeros(len(time), dtype=int)
    dhi = np.zeros(len(time))
    highs = []
    for trial, start, end in zip(trials, starts, ends):
        inside = (time >= start) & (time <= end + STEP / 2)
        code[inside] = trial
        dhi[inside] = SUPPLY * (error(trial) > 0)
    for cycle in range(int(time[-1] / PERIOD) + 1):
        rise = 0.3e-9 + cycle * PERIOD
        segment = max(k for k, start in enumerate(starts) if rise >= start)
        late = drift * (rise - starts[segment] > ends[segment] - starts[segment] - 2.9e-9)
        highs.append(0.5 * PERIOD + error(trials[segment]) + late)
    data = {"time": time, "v(vdd)": np.full_like(time, SUPPLY), "v(dhi)": dhi,
            "v(clk)": clock(highs, start=0.3e-9, time=time),
            "v(xrxs.sclk)": clock([0.5 * PERIOD + 3e-12], start=0.1e-9, time=time)}
    for bit in range(4):
        data[f"v(dc{bit})"] = SUPPLY * ((code >> bit) & 1).astype(float)
    for name in drop:
        del data[name]
    return RawData(data, "test")


def test_duty_error_is_read_at_the_chosen_code():
    figures = strobe.measure(run_data([8, 12, 10, 9]))
    assert figures["duty_code"] == 9
    assert figures["duty_error_ps"] == pytest.approx(2.0, abs=0.05)
    assert figures["clk_duty_ps"] == pytest.approx(-2.0, abs=0.05)
    assert figures["limiter_duty_ps"] == pytest.approx(3.0, abs=0.05)
    assert figures["decision_at_code"] == 0
    assert figures["decision_above_code"] == 1
    assert figures["duty_drift_ps"] == pytest.approx(0.0, abs=0.05)


def test_chosen_code_from_an_earlier_trial():
    figures = strobe.measure(run_data([8, 12, 10, 11], error=lambda code: error_of(code, centre=10.5)))
    assert figures["duty_code"] == 10
    assert figures["clk_duty_ps"] == pytest.approx(-2.0, abs=0.05)
    assert figures["decision_above_code"] == 1
    figures = strobe.measure(run_data([8, 4, 2, 1, 0], error=lambda code: error_of(code, centre=0.5)))
    assert figures["duty_code"] == 0
    assert figures["clk_duty_ps"] == pytest.approx(-2.0, abs=0.05)
    assert figures["decision_at_code"] == 0
    assert figures["decision_above_code"] == 1


def test_an_unsettled_duty_fails():
    with pytest.raises(strobe.StrobeError, match="moves by"):
        strobe.measure(run_data([8, 12, 10, 9], drift=2e-12))
    strobe.measure(run_data([8, 12, 10, 9], drift=0.5e-12))


def test_a_search_that_points_past_an_end_code_fails():
    with pytest.raises(strobe.StrobeError, match="code 15"):
        strobe.measure(run_data([8, 12, 14, 15], error=lambda code: error_of(code, centre=30)))
    with pytest.raises(strobe.StrobeError, match="code 0"):
        strobe.measure(run_data([8, 4, 2, 1, 0], error=lambda code: error_of(code, centre=-3)))


def test_a_missing_code_zero_period_fails():
    with pytest.raises(strobe.StrobeError, match="4 code periods"):
        strobe.measure(run_data([8, 4, 2, 1], error=lambda code: error_of(code, centre=-3)))


def test_missing_vector_fails():
    with pytest.raises(RawFileError, match="v\\(dhi\\)"):
        strobe.measure(run_data([8, 12, 10, 9], drop=["v(dhi)"]))


def write_raw(path, data):
    names = list(data.keys()) if hasattr(data, "keys") else list(data)
    table = np.column_stack([data[name] for name in names]).astype("<f8")
    lines = ["Title: strobe test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.tobytes())


def vectors(trials):
    data = run_data(trials)
    names = ["time", "v(vdd)", "v(dhi)", "v(clk)", "v(xrxs.sclk)"] + [f"v(dc{bit})" for bit in range(4)]
    return {name: data[name] for name in names}


def test_main_prints_figures_from_a_raw_file(tmp_path, capsys):
    write_raw(tmp_path / "strobe.raw", vectors([8, 12, 10, 9]))
    assert strobe.main([str(tmp_path / "strobe.raw")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["duty_error_ps"]) == pytest.approx(2.0, abs=0.05)
    assert printed["duty_code"] == "9"


def test_main_fails_on_a_missing_or_garbled_file(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert strobe.main([]) == 1
    assert strobe.main([str(tmp_path / "none.raw")]) == 1
    path = tmp_path / "strobe.raw"
    write_raw(path, vectors([8, 12, 10, 9]))
    path.write_bytes(path.read_bytes().replace(b"No. Points:", b"No. Pts"))
    assert strobe.main([str(path)]) == 1
    write_raw(path, vectors([8, 12, 10, 9]))
    path.write_bytes(path.read_bytes()[:-800])
    assert strobe.main([str(path)]) == 1
    assert capsys.readouterr().out == ""


# CPU TIME

def fake_process(proc, pid, name, parent, user=0, system=0):
    folder = proc / str(pid)
    folder.mkdir()
    (folder / "comm").write_text(name + "\n")
    fields = ["S", str(parent)] + ["0"] * 9 + [str(user), str(system)] + ["0"] * 5
    (folder / "stat").write_text(f"{pid} ({name} x) " + " ".join(fields) + "\n")


def test_cpu_time_of_the_ngspice_above(tmp_path):
    fake_process(tmp_path, 30, "ngspice", 1, user=4000, system=250)
    fake_process(tmp_path, 40, "sh", 30)
    tick = strobe.os.sysconf("SC_CLK_TCK")
    assert strobe.simulator_cpu(40, tmp_path) == pytest.approx(4250 / tick)
    assert strobe.simulator_cpu(30, tmp_path) == pytest.approx(4250 / tick)


def test_cpu_time_without_ngspice_fails(tmp_path):
    fake_process(tmp_path, 40, "sh", 1)
    with pytest.raises(strobe.StrobeError, match="no ngspice"):
        strobe.simulator_cpu(40, tmp_path)
