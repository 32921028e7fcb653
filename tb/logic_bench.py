#!/usr/bin/env python3
import argparse
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import sim  # noqa: E402
from model import link  # noqa: E402

CASES = ("long_channel", "short_channel", "zq_stuck", "duty_stuck", "strobe_phase", "stuck_lane",
         "word_alignment", "channel_switch", "resume", "resume_stale")
FIGURES = ("full_word_clocks", "resume_word_clocks")
RESET_CASE = "reset"
RESET_LINE = re.compile(r"^\s*(\d+) passed, (\d+) failed\s*$")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def read_checks(path):
    """Failed checks of the cocotb cases, as (case, check, detail), the cases that recorded any
    and the figures that the cases recorded."""
    path = Path(path)
    if not path.is_file():
        return [], set(), {}
    failed, seen, figures = [], set(), {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            record = json.loads(line)
            if "figure" in record:
                figures[str(record["figure"])] = float(record["value"])
                continue
            case, check, ok = record["case"], record["check"], record["ok"]
        except (json.JSONDecodeError, KeyError, TypeError, ValueError):
            raise sim.SimulationError(f"{path}:{number}: unreadable check record {line!r}") from None
        seen.add(case)
        if ok is not True:
            failed.append((case, check, record.get("detail", "")))
    return failed, seen, figures


def score(outcome, failed, seen, cases=CASES):
    """Failed checks, plus one for each case that did not run or did not end cleanly."""
    misses = list(failed)
    for case in cases:
        if case not in outcome:
            misses.append((case, "case ran", "no result from cocotb"))
        elif not outcome[case] and not any(miss[0] == case for miss in failed):
            misses.append((case, "case ran to its end", "ended without a failed check (crash or time-out)"))
        elif case not in seen:
            misses.append((case, "case recorded its checks", "no check recorded"))
    return misses


def reset_test(build_dir):
    """Run tb/reset_tb.sv in plain Icarus; its misses, none when it passes."""
    testbench = sim.TB / "reset_tb.sv"
    if not testbench.is_file():
        return [(RESET_CASE, "reset test ran", "tb/reset_tb.sv not found")]
    image = Path(build_dir) / "reset_tb.vvp"
    sources = [str(testbench)] + [str(source) for source in sim.rtl_sources()]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources],
                              capture_output=True, text=True)
    if compiled.returncode:
        return [(RESET_CASE, "reset test compiles", compiled.stderr.strip()[-400:])]
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=build_dir)
    (Path(build_dir) / "reset_tb.log").write_text(ran.stdout + ran.stderr)

    lines = [line for line in ran.stdout.splitlines() if line.strip()]
    match = RESET_LINE.match(lines[-1]) if lines else None
    if ran.returncode:
        return [(RESET_CASE, "reset test passes", f"vvp returned {ran.returncode}, last line {lines[-1:]!r}")]
    if not match:
        return [(RESET_CASE, "reset test prints its count", f"last line {lines[-1:]!r}")]
    if int(match.group(2)) or not int(match.group(1)):
        return [(RESET_CASE, "reset test passes", lines[-1].strip())]
    return []


def main(argv=None):
    parser = argparse.ArgumentParser(description="Self-checking logic bench on the link model")
    parser.add_argument("--build", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", sim.ROOT / "build")) / "logic")
    parser.add_argument("--char", default=str(sim.ROOT / "model/data/char_typical.json"),
                        help='characterisation file, or "synthetic" for the link model\'s own')
    parser.add_argument("--case", action="append", choices=CASES, help="run only these cases")
    for channel in ("long", "short"):
        parser.add_argument(f"--{channel}-boost", type=int,
                            help="CTLE boost code (default: the link model's best at the lowest slew code)")
        parser.add_argument(f"--{channel}-lowest-slew", type=int, help="lowest allowed slew code")
    args = parser.parse_args(argv)

    build_dir = args.build.resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    checks = build_dir / "checks.jsonl"
    checks.unlink(missing_ok=True)
    cases = tuple(args.case or CASES)
    char = args.char if args.char == "synthetic" else Path(args.char).resolve()
    if char != "synthetic" and not char.is_file():
        print(f"characterisation {char} not found", file=sys.stderr)
        return 2
    # Training sweeps the trim and a case can end on any of them, so every trim must be there.
    if char != "synthetic":
        try:
            loaded = link.load_characterisation(char)
        except link.CharacterisationError as error:
            print(error, file=sys.stderr)
            return 2
        partial = [name for name, lane in loaded["channels"].items() if len(lane["trims"]) != 8]
        if partial:
            print(f"{char}: channels {partial} are not characterised at all eight rx_term trims "
                  "(make characterise)", file=sys.stderr)
            return 2
        if "duty" not in loaded["strobe"]:
            print(f"{char}: no clock duty at each duty code, which the duty step needs "
                  "(make characterise)", file=sys.stderr)
            return 2

    try:
        runner = sim.build(build_dir)
        env = sim.environment(SAVREL_CHAR=char, SAVREL_CHECKS=checks,
                              SAVREL_LONG_BOOST=args.long_boost, SAVREL_SHORT_BOOST=args.short_boost,
                              SAVREL_LONG_LOWEST_SLEW=args.long_lowest_slew,
                              SAVREL_SHORT_LOWEST_SLEW=args.short_lowest_slew)
        outcome = sim.run(runner, build_dir, "test_logic", env, testcase=list(cases))
        failed, seen, figures = read_checks(checks)
    except sim.SimulationError as error:
        print(error, file=sys.stderr)
        return 2

    misses = score(outcome, failed, seen, cases)
    if "resume" in cases:
        misses += [("resume", f"{name} recorded", "no figure") for name in FIGURES if name not in figures]
    misses += reset_test(build_dir)

    print(f"failures = {len(misses)}")
    print(f"cases = {len(cases) + 1}")
    for name in FIGURES:
        if name in figures:
            print(f"{name} = {figures[name]:g}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    for case, check, detail in misses:
        print(f"miss: {case}: {check}: {detail}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
