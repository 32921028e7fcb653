import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

import bench  # noqa: E402
import logic_bench  # noqa: E402
import sim  # noqa: E402


# PINS

def test_tx_symbols_read_msb_and_lsb_planes():
    value = 0
    value |= 1 << 0 | 1 << 8              # lane 0 slot 0: msb 1, lsb 1
    value |= 1 << 1                       # lane 0 slot 1: msb 1, lsb 0
    value |= 1 << 10                      # lane 0 slot 2: msb 0, lsb 1
    value |= 1 << (16 * 7 + 8 + 7)        # lane 7 slot 7: msb 0, lsb 1
    symbols = bench.tx_symbols(value)
    assert symbols.shape == (8, 8)
    assert list(symbols[0, :4]) == [3, 1, -1, -3]
    assert symbols[7, 7] == -1
    assert np.count_nonzero(symbols != -3) == 4


def test_thermometer_decodes_each_level():
    decisions = np.array([[0, 0, 0], [1, 0, 0], [1, 1, 0], [1, 1, 1]], dtype=bool)
    msb, lsb = bench.thermometer(decisions)
    assert list(msb) == [0, 0, 1, 1]
    assert list(lsb) == [0, 1, 0, 1]


def test_thermometer_needs_three_bits():
    with pytest.raises(ValueError):
        bench.thermometer(np.zeros((8, 8, 2), dtype=bool))


def demux_words(first_even, odd_lag, windows=3):
    """Words from a stream whose msb marks every third sample and lsb every fifth."""
    demux = bench.Demux(1, first_even, odd_lag)
    words = []
    for window in range(windows):
        index = 8 * window + np.arange(8)
        words += demux.push((index % 3 == 0)[None, :], (index % 5 == 0)[None, :])
    return words, [n % 3 == 0 for n in range(8 * windows)], [n % 5 == 0 for n in range(8 * windows)]


def test_demux_puts_even_samples_on_q0_to_q3_and_odd_on_q8_to_q11():
    words, msb, lsb = demux_words(0, False)
    first = words[0][0]
    assert list(first[0:4]) == [msb[n] for n in (0, 2, 4, 6)]
    assert list(first[4:8]) == [lsb[n] for n in (0, 2, 4, 6)]
    assert list(first[8:12]) == [msb[n] for n in (1, 3, 5, 7)]
    assert list(first[12:16]) == [lsb[n] for n in (1, 3, 5, 7)]


def test_demux_start_phase_and_odd_lag():
    words, msb, _ = demux_words(1, False)
    assert list(words[0][0][0:4]) == [msb[n] for n in (2, 4, 6, 8)]
    assert list(words[0][0][8:12]) == [msb[n] for n in (3, 5, 7, 9)]

    words, msb, _ = demux_words(0, True)
    assert list(words[0][0][8:12]) == [0, 0, 0, 0]
    assert list(words[1][0][0:4]) == [msb[n] for n in (8, 10, 12, 14)]
    assert list(words[1][0][8:12]) == [msb[n] for n in (1, 3, 5, 7)]


def test_demux_rejects_a_phase_out_of_range():
    with pytest.raises(ValueError):
        bench.Demux(8, 4)


def test_pack_rx_places_lane_and_pin():
    words = np.zeros((8, 16), dtype=np.uint8)
    words[1, 3] = 1
    words[7, 15] = 1
    assert bench.pack_rx(words) == (1 << 19) | (1 << 127)


def test_thresholds_of_reads_each_lane_and_slicer():
    value = (45 << (6 * (6 * 2 + 4))) | (1 << 0) | (63 << (6 * 47))
    codes = bench.thresholds_of(value)
    assert codes[2][4] == 45
    assert codes[0][0] == 1
    assert codes[7][5] == 63
    assert sum(sum(lane) for lane in codes) == 45 + 1 + 63


def test_timeouts_lists_steps():
    assert bench.timeouts(0b10 | 1 << 2 | 1 << 8) == [1, 7]
    assert bench.timeouts(0b10) == []


# SCORING

def write_checks(path, records):
    path.write_text("".join(json.dumps(record) + "\n" for record in records))


def test_score_counts_failed_checks_and_missing_cases(tmp_path):
    checks = tmp_path / "checks.jsonl"
    write_checks(checks, [{"case": "a", "check": "x", "ok": True},
                          {"case": "a", "check": "y", "ok": False},
                          {"case": "b", "check": "x", "ok": True}])
    failed, seen, _ = logic_bench.read_checks(checks)
    misses = logic_bench.score({"a": False, "b": True}, failed, seen, cases=("a", "b", "c"))
    assert [(case, check) for case, check, _ in misses] == [("a", "y"), ("c", "case ran")]


def test_score_counts_a_case_that_crashed_without_a_failed_check(tmp_path):
    checks = tmp_path / "checks.jsonl"
    write_checks(checks, [{"case": "a", "check": "x", "ok": True}])
    failed, seen, _ = logic_bench.read_checks(checks)
    misses = logic_bench.score({"a": False}, failed, seen, cases=("a",))
    assert len(misses) == 1 and misses[0][1] == "case ran to its end"
    misses = logic_bench.score({"a": True}, [], set(), cases=("a",))
    assert len(misses) == 1 and misses[0][1] == "case recorded its checks"


def test_garbled_check_record_fails(tmp_path):
    checks = tmp_path / "checks.jsonl"
    checks.write_text('{"case": "a", "check": "x", "ok": true}\n{"case": "a", "ok": tru\n')
    with pytest.raises(sim.SimulationError):
        logic_bench.read_checks(checks)


def test_figures_are_read_beside_the_checks(tmp_path):
    checks = tmp_path / "checks.jsonl"
    write_checks(checks, [{"case": "resume", "check": "x", "ok": True},
                          {"case": "resume", "figure": "full_word_clocks", "value": 9410},
                          {"case": "resume", "figure": "resume_word_clocks", "value": 1975}])
    failed, seen, figures = logic_bench.read_checks(checks)
    assert failed == [] and seen == {"resume"}
    assert figures == {"full_word_clocks": 9410, "resume_word_clocks": 1975}


def test_garbled_figure_record_fails(tmp_path):
    checks = tmp_path / "checks.jsonl"
    for record in ({"case": "resume", "figure": "resume_word_clocks"},
                   {"case": "resume", "figure": "resume_word_clocks", "value": "many"}):
        write_checks(checks, [record])
        with pytest.raises(sim.SimulationError):
            logic_bench.read_checks(checks)


def test_fallback_bit_is_apart_from_the_time_outs():
    status = bench.DONE | bench.FELL_BACK | 1 << 4
    assert bench.timeouts(status) == [3]
    assert status & bench.FELL_BACK and not (bench.DONE | 1 << 9) & bench.FELL_BACK


def test_reset_line_needs_both_counts():
    assert logic_bench.RESET_LINE.match("12 passed, 0 failed").groups() == ("12", "0")
    assert logic_bench.RESET_LINE.match("12 passed") is None


def test_results_missing_garbled_or_skipped(tmp_path):
    with pytest.raises(sim.SimulationError):
        sim.read_results(tmp_path / "none.xml")
    garbled = tmp_path / "garbled.xml"
    garbled.write_text("<testsuites><testsuite><testcase name=")
    with pytest.raises(sim.SimulationError):
        sim.read_results(garbled)
    results = tmp_path / "results.xml"
    results.write_text('<testsuites><testsuite><testcase name="a"/><testcase name="b"><skipped/>'
                       '</testcase><testcase name="c"><failure/></testcase></testsuite></testsuites>')
    assert sim.read_results(results) == {"a": True, "b": False, "c": False}


# TRAINING RUNNER

def test_train_needs_a_characterisation(tmp_path):
    from model import train
    with pytest.raises(train.TrainingError):
        train.train(tmp_path / "missing.json", "long", tmp_path, 4, 0)


def training_result(codes):
    return {"trace": {"word_clocks": [0, 40, 900], "codes": codes}, "word_clocks": 1500,
            "step_clocks": [40, 600, 500, 300, 50, 10, 0]}


def test_trace_plot_is_a_small_png(tmp_path):
    from model import train
    path = tmp_path / "trace.png"
    codes = [[0, 4, 4, 64, 7, 32, 57, 7, 32, 57], [0, 4, 3, 64, 7, 32, 57, 7, 32, 57],
             [1, 4, 3, 70, 9, 31, 55, 8, 33, 56]]
    train.plot_trace(path, training_result(codes), "trace")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert path.stat().st_size < 60_000


def test_resume_figures_of_a_training():
    from model import bench as model_bench
    figures = model_bench.resume_figures({"word_clocks": 9300, "resume": {"word_clocks": 1975, "fell_back": False}})
    assert figures == {"resume_word_clocks": 1975, "resume_fallback": 0}
    figures = model_bench.resume_figures({"resume": {"word_clocks": 11200, "fell_back": True}})
    assert figures["resume_fallback"] == 1


def test_resume_figures_need_the_resume():
    from model import bench as model_bench
    for training in ({"word_clocks": 9300}, {"resume": {"word_clocks": 1975}}, {"resume": None}):
        with pytest.raises(model_bench.BenchError):
            model_bench.resume_figures(training)


def test_trace_plot_fails_on_an_empty_or_garbled_trace(tmp_path):
    from model import train
    with pytest.raises(train.TrainingError):
        train.plot_trace(tmp_path / "empty.png", training_result([]))
    with pytest.raises(train.TrainingError):
        train.plot_trace(tmp_path / "short.png", training_result([[0, 4, 4], [1, 4, 4], [1, 4, 3]]))


# STROBE WINDOWS

def window_model(step_s=8e-12):
    from model import link
    char = link.synthetic_characterisation(tau_s=100e-12, flight_s=1e-9, strobe_flight_s=1e-9,
                                           levels_v=(-0.12, -0.04, 0.04, 0.12),
                                           delay_base_s=300e-12, delay_step_s=step_s)
    return link.LinkModel(char, "long")


def codes_at(middle):
    return {"slew": 0, "boost": 4, "trim": 4, "delay": 0, "thresholds": [(7, middle, 57) * 2] * 8}


def test_outer_windows_are_centred_on_the_pulse_peak():
    model = window_model()
    windows = bench.outer_windows(model, codes_at(32))
    closed = [(first, last) for first, last, closed in windows if closed]
    assert len(closed) == 1
    first, last = closed[0]
    centre = (first + last) / 2
    peak = model.cursor_s(bench.model_codes(model, codes_at(32)))
    phase = ((model.clock_time(round(centre)) - peak) / bench.UI + 0.5) % 1.0 - 0.5
    assert abs(phase) < 0.03
    assert 40 < last - first < 62            # most of a UI of 62.5 codes
    assert windows[0][0] == 0 and not windows[0][2]
    assert windows[-1][1] == 127 and not windows[-1][2]


def test_outer_windows_follow_the_delay_step():
    wide = [last - first for first, last, closed in bench.outer_windows(window_model(8e-12), codes_at(32))
            if closed]
    narrow = [last - first for first, last, closed in bench.outer_windows(window_model(16e-12), codes_at(32))
              if closed]
    assert wide and narrow
    assert 1.8 < wide[0] / narrow[0] < 2.2


def test_outer_windows_close_with_a_threshold_above_the_outer_level():
    assert bench.outer_windows(window_model(), codes_at(63)) == []


def test_bracketing_trims_in_either_direction():
    assert bench.bracketing_trims([90, 94, 97.5, 99.9, 103, 106, 109, 112]) == [3, 4]
    assert bench.bracketing_trims([112, 108, 105, 103.5, 101, 97, 93, 89]) == [3, 4]
    assert bench.bracketing_trims([80, 82, 84, 86, 88, 90, 92, 94]) == []


# CHARACTERISATION FILE

def test_logic_bench_refuses_a_file_without_every_trim(tmp_path, capsys):
    from model import link
    old = link.synthetic_characterisation(length_s=5e-9)
    old["channels"] = {name: lane["trims"]["4"] for name, lane in old["channels"].items()}
    partial = link.synthetic_characterisation(length_s=5e-9, trims=(3, 4))
    for name, char, message in (("old", old, "without its rx_term trim"),
                                ("partial", partial, "all eight rx_term trims")):
        path = tmp_path / f"{name}.json"
        path.write_text(json.dumps(char))
        assert logic_bench.main(["--build", str(tmp_path / name), "--char", str(path)]) == 2
        assert message in capsys.readouterr().err


def test_logic_bench_refuses_a_file_without_the_duty_table(tmp_path, capsys):
    from model import link
    char = link.synthetic_characterisation(length_s=5e-9, trims=tuple(range(8)))
    del char["strobe"]["duty"]
    path = tmp_path / "char.json"
    path.write_text(json.dumps(char))
    assert logic_bench.main(["--build", str(tmp_path / "build"), "--char", str(path)]) == 2
    assert "duty step" in capsys.readouterr().err
