import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from ngspice_cpu import CpuError, simulator_cpu_s  # noqa: E402


def write_process(proc, pid, name, parent, user, system):
    folder = proc / str(pid)
    folder.mkdir(parents=True)
    fields = ["S", str(parent)] + ["0"] * 9 + [str(user), str(system)] + ["0"] * 10
    (folder / "stat").write_text(f"{pid} ({name}) " + " ".join(fields) + "\n")


@pytest.fixture
def tree(tmp_path):
    write_process(tmp_path, 10, "signoff", 1, 9000, 900)
    write_process(tmp_path, 20, "ngspice", 10, 250, 150)
    write_process(tmp_path, 30, "sh", 20, 1, 1)
    write_process(tmp_path, 40, "python3", 30, 7, 3)
    return tmp_path


def test_nearest_simulator_user_plus_system(tree):
    assert simulator_cpu_s(40, proc=tree, ticks=100) == pytest.approx(4.0)


def test_start_at_the_simulator_itself(tree):
    assert simulator_cpu_s(20, proc=tree, ticks=100) == pytest.approx(4.0)


def test_name_with_spaces_and_brackets(tmp_path):
    write_process(tmp_path, 5, "ngspice", 1, 30, 10)
    write_process(tmp_path, 6, "a (b) c", 5, 0, 0)
    assert simulator_cpu_s(6, proc=tmp_path, ticks=10) == pytest.approx(4.0)


def test_no_simulator_above_fails(tree):
    with pytest.raises(CpuError):
        simulator_cpu_s(10, proc=tree, ticks=100)


def test_missing_process_fails(tree):
    with pytest.raises(CpuError):
        simulator_cpu_s(99, proc=tree, ticks=100)


def test_garbled_stat_fails(tmp_path):
    (tmp_path / "7").mkdir()
    (tmp_path / "7" / "stat").write_text("7 ngspice S 1\n")
    with pytest.raises(CpuError):
        simulator_cpu_s(7, proc=tmp_path, ticks=100)
