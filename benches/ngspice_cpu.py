import os
import sys
from pathlib import Path


class CpuError(Exception):
    pass


def read_stat(proc, pid):
    """Name, parent and CPU ticks (user plus system) of one process from its stat file."""
    path = Path(proc) / str(pid) / "stat"
    try:
        text = path.read_text()
    except OSError as error:
        raise CpuError(f"{path}: {error}") from error
    if "(" not in text or ")" not in text:
        raise CpuError(f"{path}: garbled stat line")
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 1:].split()
    try:
        return name, int(fields[1]), int(fields[11]) + int(fields[12])
    except (IndexError, ValueError) as error:
        raise CpuError(f"{path}: garbled stat line") from error


def simulator_cpu_s(start, proc="/proc", name="ngspice", ticks=None):
    """CPU seconds of the nearest process called name at or above start."""
    ticks = ticks or os.sysconf("SC_CLK_TCK")
    pid = start
    while pid > 1:
        process, parent, used = read_stat(proc, pid)
        if process == name:
            return used / ticks
        pid = parent
    raise CpuError(f"no {name} process above {start}")


if __name__ == "__main__":
    try:
        print(f"\ncpu_s = {simulator_cpu_s(os.getppid()):.2f}")
    except CpuError as error:
        print(f"ngspice_cpu: {error}", file=sys.stderr)
        sys.exit(1)
