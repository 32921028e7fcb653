#!/usr/bin/env python3
import argparse
import os
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import reports  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STAGE = Path("sky130hd/savrel_byte/base")
LIBRARY = Path("sky130A/libs.ref/sky130_fd_sc_hd/lib")
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}


def children_usage():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime, usage.ru_maxrss / 1024


def read(path):
    path = Path(path)
    if not path.is_file():
        raise reports.ReportError(f"{path} not found")
    return path.read_text(errors="replace")


def run_flow(work, threads):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    env = dict(os.environ, SAVREL_FLOW_DIR=str(work), SAVREL_FLOW_THREADS=str(threads))
    with open(work / "flow.log", "w") as log:
        done = subprocess.run([str(ROOT / "flow/run.sh")], cwd=ROOT, env=env, stdout=log,
                              stderr=subprocess.STDOUT)
    if done.returncode:
        raise reports.ReportError(f"the flow returned {done.returncode} (see {work / 'flow.log'})")


def time_corner(work, corner):
    """Worst slack and the applied constraints of the routed layout at one corner."""
    results = work / "results" / STAGE
    folder = work / "sta" / corner
    folder.mkdir(parents=True, exist_ok=True)
    library = Path(os.environ["PDK_ROOT"]) / LIBRARY / CORNERS[corner]
    for needed in (library, results / "6_final.odb", results / "6_final.spef"):
        if not needed.is_file():
            raise reports.ReportError(f"{needed} not found")
    env = dict(os.environ, SAVREL_STA_LIB=str(library), SAVREL_STA_ODB=str(results / "6_final.odb"),
               SAVREL_STA_SPEF=str(results / "6_final.spef"), SAVREL_STA_DIR=str(folder),
               SAVREL_SDC=str(ROOT / "flow/constraint.sdc"))
    with open(folder / "sta.log", "w") as log:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1",
                               str(ROOT / "flow/sta.tcl")],
                              cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT)
    text = read(folder / "sta.log")
    if done.returncode:
        raise reports.ReportError(f"timing at {corner} returned {done.returncode} (see {folder / 'sta.log'})")
    return {
        "setup": reports.worst_slack(text, "max"),
        "hold": reports.worst_slack(text, "min"),
        "periods": reports.clock_periods(text),
        "derate": reports.derate_percent(read(folder / "applied.sdc")),
        "cells": reports.cell_count(text),
        "area": reports.cell_area(text),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="OpenROAD flow of the byte logic and its routed timing")
    parser.add_argument("--work", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow")
    parser.add_argument("--threads", type=int, default=int(os.environ.get("SAVREL_FLOW_THREADS", 4)))
    parser.add_argument("--timing-only", action="store_true",
                        help="time the layout already in --work without running the flow")
    args = parser.parse_args(argv)
    work = args.work.resolve()
    start = time.monotonic()

    try:
        for name in ("FLOW_HOME", "PDK_ROOT"):
            if not os.environ.get(name):
                raise reports.ReportError(f"{name} is not set")
        if not args.timing_only:
            run_flow(work, args.threads)
        logs = work / "logs" / STAGE
        route_log = read(logs / "5_2_route.log")
        drc = reports.route_violations(route_log)
        antenna_nets, antenna_pins = reports.antenna_violations(route_log)
        read(logs / "6_report.log")
        with ThreadPoolExecutor(len(CORNERS)) as pool:
            timing = dict(zip(CORNERS, pool.map(lambda corner: time_corner(work, corner), CORNERS)))
    except reports.ReportError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 2

    slow, fast = timing["slow"], timing["fast"]
    cpu, memory = children_usage()
    print(f"violations = {drc + antenna_nets}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna_nets}")
    print(f"antenna_pin_violations = {antenna_pins}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {timing[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {timing[corner]['hold']:.4f}")
    print(f"derate_pct = {min(slow['derate'], fast['derate']):.2f}")
    print(f"clock_period_ns = {min(min(slow['periods'].values()), min(fast['periods'].values())):.3f}")
    print(f"cells = {slow['cells']}")
    print(f"area_um2 = {slow['area']:.0f}")
    print(f"runtime_s = {time.monotonic() - start:.0f}")
    print(f"cpu_s = {cpu:.0f}")
    print(f"peak_memory_mb = {memory:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
