import os
import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import cpu_time  # noqa: E402


def write_stat(proc, pid, name, parent, user, system):
    # Fields after the name: state, ppid, pgrp, session, tty, tpgid, flags, four fault counts, utime, stime, more.
    fields = ["S", parent, pid, pid, 0, -1, 0, 0, 0, 0, 0, user, system, 0, 0, 20, 0, 1]
    folder = proc / str(pid)
    folder.mkdir(parents=True)
    (folder / "stat").write_text(f"{pid} ({name}) " + " ".join(str(field) for field in fields) + "\n")


@pytest.fixture
def proc(tmp_path):
    write_stat(tmp_path, 100, "ngspice", 1, 250, 60)
    write_stat(tmp_path, 200, "sh", 100, 1, 1)
    write_stat(tmp_path, 300, "python3", 200, 7, 3)
    return tmp_path


# KNOWN ANSWERS

def test_user_and_system_time_of_the_simulator(proc):
    assert cpu_time.simulator_cpu_s(300, proc=proc, ticks=100) == pytest.approx(3.10)


def test_ticks_scale_the_answer(proc):
    assert cpu_time.simulator_cpu_s(300, proc=proc, ticks=200) == pytest.approx(1.55)


def test_the_nearest_named_ancestor_counts(proc):
    write_stat(proc, 400, "ngspice", 300, 20, 10)
    assert cpu_time.simulator_cpu_s(400, proc=proc, ticks=100) == pytest.approx(0.30)


def test_name_with_brackets_and_spaces(tmp_path):
    write_stat(tmp_path, 100, "ngspice", 1, 40, 2)
    write_stat(tmp_path, 200, "sh (x) y", 100, 1, 1)
    assert cpu_time.simulator_cpu_s(200, proc=tmp_path, ticks=100) == pytest.approx(0.42)


def test_this_process_after_a_busy_loop():
    name = cpu_time.read_stat(os.getpid())[0]
    start = time.process_time()
    while time.process_time() - start < 0.3:
        pass
    spent = time.process_time()
    assert cpu_time.simulator_cpu_s(os.getpid(), name=name) == pytest.approx(spent, abs=0.05)


# MISSING OR GARBLED INPUT

def test_no_simulator_above(proc):
    with pytest.raises(LookupError):
        cpu_time.simulator_cpu_s(300, name="xyce", proc=proc, ticks=100)


def test_missing_process(proc):
    with pytest.raises(OSError):
        cpu_time.simulator_cpu_s(999, proc=proc, ticks=100)


@pytest.mark.parametrize("text", ["", "100 ngspice S 1 100", "100 (ngspice) S 1 100 100 0 -1 0 0 0 0 0 x 3 0"])
def test_garbled_stat(tmp_path, text):
    (tmp_path / "100").mkdir()
    (tmp_path / "100" / "stat").write_text(text)
    with pytest.raises(ValueError):
        cpu_time.simulator_cpu_s(100, proc=tmp_path, ticks=100)


def test_main_reports_a_failure(monkeypatch, capsys):
    monkeypatch.setattr(cpu_time, "simulator_cpu_s", lambda pid: (_ for _ in ()).throw(LookupError("none")))
    assert cpu_time.main() == 1
    assert capsys.readouterr().out.strip().startswith("cpu_s = failed")
