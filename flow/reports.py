import re


class ReportError(Exception):
    pass


NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


def _last_int(pattern, text, what):
    found = re.findall(pattern, text)
    if not found:
        raise ReportError(f"no {what} in the report")
    return int(found[-1])


def route_violations(log_text):
    """DRC violations left at the end of detailed routing, from the route log."""
    if not re.search(r"Complete detail routing", log_text):
        raise ReportError("detailed routing did not complete")
    return _last_int(r"Number of violations = (\d+)", log_text, "violation count")


def antenna_violations(log_text):
    """Net and pin violations of the last antenna check in the route log."""
    nets = _last_int(r"Found (\d+) net violations", log_text, "antenna net count")
    pins = _last_int(r"Found (\d+) pin violations", log_text, "antenna pin count")
    return nets, pins


def worst_slack(sta_text, side):
    """The worst of every 'worst slack max|min' line."""
    if side not in ("max", "min"):
        raise ValueError(side)
    found = re.findall(rf"^worst slack {side} {NUMBER}\s*$", sta_text, re.MULTILINE)
    if not found:
        raise ReportError(f"no worst {side} slack in the timing report")
    return min(float(value) for value in found)


def clock_periods(sta_text):
    """Clock name to period, from the 'clock NAME period P' lines."""
    found = re.findall(rf"^clock (\S+) period {NUMBER}\s*$", sta_text, re.MULTILINE)
    if not found:
        raise ReportError("no clock periods in the timing report")
    periods = {name: float(value) for name, value in found}
    if any(period <= 0 for period in periods.values()):
        raise ReportError(f"clock without a positive period: {periods}")
    return periods


def smallest_period(sta_text):
    return min(clock_periods(sta_text).values())


def cell_count(sta_text):
    return _last_int(r"(?m)^cells (\d+)\s*$", sta_text, "cell count")


def cell_area(sta_text):
    found = re.findall(rf"^cell area {NUMBER}\s*$", sta_text, re.MULTILINE)
    if not found:
        raise ReportError("no cell area in the timing report")
    return float(found[-1])


def derate_percent(sdc_text):
    """Smallest early and late derate in percent, from write_sdc's output.

    Every side must be derated on cell and net delays of clock and data paths. A line that names
    none of -cell_delay and -net_delay, or none of -clock and -data, covers both."""
    lowest = {}
    for line in _joined(sdc_text):
        words = line.split()
        if not words or words[0] != "set_timing_derate" or "-cell_check" in words:
            continue
        sides = [side for side in ("early", "late") if f"-{side}" in words]
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in words] \
            or ["cell_delay", "net_delay"]
        paths = [path for path in ("clock", "data") if f"-{path}" in words] or ["clock", "data"]
        try:
            factor = float(words[-1])
        except ValueError:
            raise ReportError(f"unreadable derate line {line!r}") from None
        if len(sides) != 1:
            raise ReportError(f"derate line without one side: {line!r}")
        percent = (1 - factor) * 100 if sides[0] == "early" else (factor - 1) * 100
        for kind in kinds:
            for path in paths:
                key = (sides[0], kind, path)
                lowest[key] = min(percent, lowest.get(key, percent))
    needed = [(side, kind, path) for side in ("early", "late") for kind in ("cell_delay", "net_delay")
              for path in ("clock", "data")]
    missing = [key for key in needed if key not in lowest]
    if missing:
        raise ReportError(f"no derate for {missing}")
    return min(lowest.values())


def _joined(text):
    """SDC lines with their backslash continuations joined."""
    return re.sub(r"\\\n\s*", " ", text).splitlines()
