import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

TB = Path(__file__).resolve().parent
ROOT = TB.parent
TOP = "savrel_byte"


class SimulationError(RuntimeError):
    pass


def rtl_sources():
    # packages before the modules that import them
    sources = sorted((ROOT / "rtl").glob("*.sv"),
                     key=lambda path: (not path.stem.endswith("_pkg"), path.name))
    if not any(source.name == f"{TOP}.sv" for source in sources):
        raise SimulationError(f"rtl/{TOP}.sv not found")
    return sources


def build(build_dir):
    """Compile the RTL with Icarus into build_dir, never into the source tree."""
    from cocotb_tools.runner import get_runner

    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=rtl_sources(), hdl_toplevel=TOP, build_dir=build_dir, always=True,
                     timescale=("1ps", "1ps"), log_file=build_dir / "build.log")
    except Exception as error:
        raise SimulationError(f"Icarus build failed: {error} (see {build_dir / 'build.log'})") from None
    return runner


def run(runner, build_dir, module, env, testcase=None):
    """Run cocotb tests of module on a built design; returns {test name: passed}."""
    build_dir = Path(build_dir).resolve()
    for path in (str(TB), str(ROOT)):
        if path not in sys.path:
            sys.path.insert(0, path)
    results = build_dir / f"{module}.results.xml"
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=build_dir, test_dir=build_dir,
                    testcase=testcase, seed=1, extra_env=env, results_xml=results.name,
                    timescale=("1ps", "1ps"), log_file=build_dir / f"{module}.log")
    except Exception as error:
        raise SimulationError(f"cocotb run of {module} failed: {error}") from None
    return read_results(results)


def read_results(path):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no cocotb results")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise SimulationError(f"{path}: unreadable results ({error})") from None
    outcome = {}
    for testcase in tree.iter("testcase"):
        name = testcase.get("name")
        if not name:
            raise SimulationError(f"{path}: a test case without a name")
        outcome[name] = not any(child.tag in ("failure", "error", "skipped") for child in testcase)
    if not outcome:
        raise SimulationError(f"{path}: no test cases")
    return outcome


def environment(**values):
    env = {key: str(value) for key, value in values.items() if value is not None}
    env.setdefault("COCOTB_LOG_LEVEL", os.environ.get("COCOTB_LOG_LEVEL", "INFO"))
    return env
