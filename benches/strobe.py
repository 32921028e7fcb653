import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.characterise import CharacteriseError, crossings  # noqa: E402
from model.rawfile import RawFileError, read_raw  # noqa: E402

PERIOD = 1e-9
PERIOD_TOLERANCE = 0.02
CODE_BITS = 4
FIRST_CODE = 8
WINDOWS = ((4.9e-9, 2.9e-9), (2.9e-9, 0.9e-9))  # before the end of the chosen code's period
SETTLED = 1e-12  # largest difference of the two windows' mean duty errors


class StrobeError(RuntimeError):
    pass


def codes(data, level):
    """The duty code at each time point, from the code pins."""
    value = 0
    for bit in range(CODE_BITS):
        pin = np.asarray(data[f"v(dc{bit})"])
        if not np.all(np.isfinite(pin)):
            raise StrobeError(f"dc{bit} holds non-finite values")
        value += (pin > level).astype(int) << bit
    return value


def segments(time, code, decision):
    """(code, start, end, dhi at the end) for each stretch of one code, in order."""
    changes = np.flatnonzero(np.diff(code)) + 1
    starts = np.concatenate(([0], changes))
    ends = np.concatenate((changes - 1, [len(code) - 1]))
    return [(int(code[a]), float(time[a]), float(time[b]), int(decision[b])) for a, b in zip(starts, ends)]


def search(trials):
    """The code that an MSB-first search ends at, given (trial code, dhi) pairs, checked in order."""
    code = 0
    for step, (trial, high) in enumerate(trials[:CODE_BITS]):
        expected = code + 2 ** (CODE_BITS - 1 - step) if step else FIRST_CODE
        if trial != expected:
            raise StrobeError(f"trial {step + 1} is code {trial}, the search would try {expected}")
        if not high:
            code = trial
    if len(trials) < CODE_BITS:
        raise StrobeError(f"{len(trials)} trial codes, {CODE_BITS} needed")
    return code


def duty_errors(time, value, level, start, end):
    """High time less half the period for each clk period that starts within [start, end)."""
    if not np.all(np.isfinite(value)):
        raise StrobeError("the clock holds non-finite values")
    rising = crossings(time, value, level, +1)
    falling = crossings(time, value, level, -1)
    errors = []
    for first, second in zip(rising[:-1], rising[1:]):
        if not start <= first < end:
            continue
        fall = falling[(falling > first) & (falling < second)]
        if len(fall) != 1:
            raise StrobeError(f"{len(fall)} falling edges in the period from {first:.4g} s")
        length = second - first
        if abs(length - PERIOD) > PERIOD_TOLERANCE * PERIOD:
            raise StrobeError(f"period of {length:.4g} s from {first:.4g} s, the strobe's is {PERIOD:.4g} s")
        errors.append(fall[0] - first - 0.5 * length)
    if not errors:
        raise StrobeError(f"no complete clk period starts between {start:.4g} and {end:.4g} s")
    return np.array(errors)


def worst(errors):
    """The error of largest magnitude, with its sign."""
    errors = np.asarray(errors, dtype=float)
    return float(errors[np.argmax(np.abs(errors))])


def measure(data):
    time = data["time"]
    middle = 0.5 * float(np.mean(data["v(vdd)"]))
    decision = data["v(dhi)"] > middle
    parts = segments(time, codes(data, middle), decision)
    trials = [(code, high) for code, _, _, high in parts]
    chosen = search(trials)
    if len(parts) != CODE_BITS + (chosen == 0):
        raise StrobeError(f"{len(parts)} code periods in the run, {CODE_BITS + (chosen == 0)} expected")
    seen = {}
    for code, high in trials:
        seen[code] = high
    if chosen == 2 ** CODE_BITS - 1 and not seen[chosen]:
        raise StrobeError(f"the search ends at code {chosen} and dhi still asks for a longer high time")
    if chosen == 0 and seen[0]:
        raise StrobeError("the search ends at code 0 and dhi still asks for a shorter high time")

    _, _, end, _ = [part for part in parts if part[0] == chosen][-1]
    windows = [duty_errors(time, data["v(clk)"], middle, end - before, end - after) for before, after in WINDOWS]
    drift = float(np.mean(windows[1]) - np.mean(windows[0]))
    if abs(drift) > SETTLED:
        raise StrobeError(f"duty error moves by {drift:.3g} s between the two windows at code {chosen}")
    errors = np.concatenate(windows)
    limiter = duty_errors(time, data["v(xrxs.sclk)"], middle, end - WINDOWS[0][0], end - WINDOWS[-1][1])

    figures = {"duty_error_ps": abs(worst(errors)) * 1e12,
               "clk_duty_ps": worst(errors) * 1e12,
               "duty_drift_ps": drift * 1e12,
               "limiter_duty_ps": worst(limiter) * 1e12,
               "duty_code": chosen,
               "decision_at_code": int(seen[chosen])}
    if chosen + 1 in seen:
        figures["decision_above_code"] = int(seen[chosen + 1])
    if chosen - 1 in seen:
        figures["decision_below_code"] = int(seen[chosen - 1])
    return figures


def simulator_cpu(pid=None, proc=Path("/proc")):
    """CPU seconds of the nearest ngspice process above this one."""
    pid = os.getppid() if pid is None else pid
    tick = os.sysconf("SC_CLK_TCK")
    while pid > 1:
        if (proc / str(pid) / "comm").read_text().strip() == "ngspice":
            # The command name can hold spaces, so the fields are counted after its closing bracket.
            fields = (proc / str(pid) / "stat").read_text().rsplit(")", 1)[1].split()
            return (int(fields[11]) + int(fields[12])) / tick
        pid = int((proc / str(pid) / "stat").read_text().rsplit(")", 1)[1].split()[1])
    raise StrobeError("no ngspice process above this one")


def main(argv=None):
    parser = argparse.ArgumentParser(description="duty error of the strobe bench's clock at the searched code")
    parser.add_argument("raw", nargs="?", help="the bench's raw file (default $SIGNOFF_DIR/strobe.raw)")
    parser.add_argument("--cpu", action="store_true", help="print the calling ngspice's CPU time and stop")
    args = parser.parse_args(argv)
    if args.cpu:
        try:
            print(f"cpu_s = {simulator_cpu():.2f}")
        except (StrobeError, OSError, ValueError) as error:
            print(f"strobe: {error}", file=sys.stderr)
            return 1
        return 0
    if args.raw:
        path = Path(args.raw)
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "strobe.raw"
    else:
        print("strobe: no raw file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        figures = measure(read_raw(path))
    except (StrobeError, CharacteriseError, RawFileError, KeyError) as error:
        print(f"strobe: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
