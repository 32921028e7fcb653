"""Prints the CPU seconds of the ngspice process that runs this script through its shell command."""
import os
import sys


def read_stat(pid, proc="/proc"):
    with open(f"{proc}/{pid}/stat") as stat:
        text = stat.read()
    # The command name is in parentheses and may hold spaces or brackets, so split after the last one.
    start, end = text.find("("), text.rfind(")")
    fields = text[end + 1:].split()
    if start < 0 or end < start or len(fields) < 13:
        raise ValueError(f"unreadable {proc}/{pid}/stat")
    return text[start + 1:end], int(fields[1]), int(fields[11]), int(fields[12])


def simulator_cpu_s(pid, name="ngspice", proc="/proc", ticks=None):
    ticks = ticks or os.sysconf("SC_CLK_TCK")
    while pid > 1:
        command, parent, user, system = read_stat(pid, proc)
        if command == name:
            return (user + system) / ticks
        pid = parent
    raise LookupError(f"no {name} process above this one")


def main():
    try:
        cpu = simulator_cpu_s(os.getppid())
    except (LookupError, OSError, ValueError) as error:
        print(f"\ncpu_s = failed, {error}")
        return 1
    # The leading newline ends any progress line that ngspice left open.
    print(f"\ncpu_s = {cpu:.2f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
