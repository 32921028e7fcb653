import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "driver.sp"
STAND_INS = ROOT / "tests" / "cases" / "driver_stand_ins.spice"

FIGURES = ("cmfb_pm_deg", "cmfb_crossover_mhz", "cmfb_gain_10khz_db", "swing_mvppd", "rlm")
FAILED = "cmfb loop gain has no unity crossing or starts with the wrong sign"
VDD = 1.8
LOOPS = [(code, load) for code in (0, 7) for load in (1, 2, 3)]

# The output pole falls with the pad load, so load 1 has the least margin.
OUTPUT_POLE = {
    "gm": 5e-3, "rout": 40e3, "cpad": 3.8e-12, "rsense": 10e3, "csense": 1e-12, "cgate": 50e-15,
    "rsquare": 1, "code_gain": 1, "gdm": 2e-3,
    "gdiff": 0, "gcode": 0, "glevel": 0, "rcx": 1e12, "ccx": 1e-15, "rlx": 1e12, "llx": 1e-12,
}
# The gate pole is dominant and the pad load sets the second pole, so load 3 has the least margin.
GATE_POLE = {**OUTPUT_POLE, "gm": 0.1, "rout": 2e3, "cpad": 0.3e-12, "cgate": 100e-12, "rsquare": 10e3}


# DECK

def pad_loads(text):
    loads = {}
    for side in "pn":
        for load, value in re.findall(rf"^c{side}(\d) {side}\1 0 (\S+)$", text, re.MULTILINE):
            number = float(value.lower().replace("p", "e-12").replace("f", "e-15"))
            loads.setdefault(int(load), set()).add(number)
    if sorted(loads) != [1, 2, 3] or any(len(values) != 1 for values in loads.values()):
        raise ValueError(f"pad loads not found or unequal: {loads}")
    return {load: values.pop() for load, values in loads.items()}


def read_loops(text):
    loops = {}
    key = None
    for line in text.splitlines():
        line = line.strip()
        header = re.match(r"^code (\d+) load (\d+)$", line)
        if header:
            key = (int(header.group(1)), int(header.group(2)))
            loops.setdefault(key, {})
            continue
        match = re.match(r"^(\w+)\s*=\s*(.*)$", line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if key is None:
            raise ValueError(f"{name} printed before any code and load")
        if name in loops[key]:
            raise ValueError(f"{name} printed twice at code {key[0]} load {key[1]}")
        number = float(value)
        if not math.isfinite(number):
            raise ValueError(f"{name} = {value}")
        loops[key][name] = number
    return loops


@pytest.fixture(scope="module")
def run_deck(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is needed to run the driver deck"
    text = DECK.read_text().replace("{vdd}", f"{VDD}").replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    stand_ins = STAND_INS.read_text()
    runs = {}

    def run(values):
        key = tuple(sorted(values.items()))
        if key not in runs:
            folder = tmp_path_factory.mktemp("driver")
            parameters = ".param " + " ".join(f"{name}={value:.9g}" for name, value in values.items())
            (folder / "driver.cir").write_text("\n".join([title, parameters, stand_ins, body]))
            result = subprocess.run(["ngspice", "-b", "driver.cir"], cwd=folder,
                                    capture_output=True, text=True, timeout=120)
            runs[key] = result.returncode, result.stdout + result.stderr
        return runs[key]

    return run


# KNOWN ANSWERS

def loop_gain(frequency, values, cload, code):
    """Return ratio of the stand-in's common-mode transconductance, both pads in parallel."""
    s = 2j * np.pi * frequency
    gm = values["gm"] * (values["code_gain"] if code == 7 else 1)
    gate = values["rsquare"] + 1 / (s * values["cgate"])
    sense = s * values["csense"] + 1 / gate
    branch = values["rsense"] / 2 + 1 / sense
    pads = 2 / values["rout"] + 2 * s * (values["cpad"] + cload) + 1 / branch
    return gm / pads / (sense * branch) / (s * values["cgate"] * gate)


def margin(values, cload, code):
    """Crossover in MHz, phase margin in degrees and gain in dB at 10 kHz, where the deck's sweep starts."""
    frequency = np.logspace(4, 10, 6001)
    gain = loop_gain(frequency, values, cload, code)
    below = int(np.argmax(abs(gain) < 1))
    assert below > 0
    crossover = brentq(lambda f: abs(loop_gain(f, values, cload, code)) - 1,
                       frequency[below - 1], frequency[below])
    path = np.append(frequency[:below], crossover)
    phase = np.degrees(np.unwrap(np.angle(loop_gain(path, values, cload, code))))[-1]
    return crossover / 1e6, 180 + phase, 20 * math.log10(abs(gain[0]))


def expected(values):
    loads = pad_loads(DECK.read_text())
    return {(code, load): margin(values, loads[load], code) for code, load in LOOPS}


def measured(run_deck, values):
    returncode, log = run_deck(values)
    assert returncode == 0, log
    loops = read_loops(log)
    assert {key for key, figures in loops.items() if "cmfb_pm_deg" in figures} == set(LOOPS), log
    return loops


def check_loops(loops, values):
    for key, (crossover, phase_margin, gain) in expected(values).items():
        assert loops[key]["cmfb_crossover_mhz"] == pytest.approx(crossover, rel=2e-3), key
        assert loops[key]["cmfb_pm_deg"] == pytest.approx(phase_margin, abs=0.1), key
        assert loops[key]["cmfb_gain_10khz_db"] == pytest.approx(gain, abs=0.01), key


# LOOP GAIN

def test_known_loop_reads_its_crossover_margin_and_gain(run_deck):
    # transconductor, output pole and RC low-pass: 49.80 MHz, 35.65 deg and 40.00 dB on load 1
    loops = measured(run_deck, OUTPUT_POLE)
    assert loops[0, 1]["cmfb_crossover_mhz"] == pytest.approx(49.80, abs=0.05)
    assert loops[0, 1]["cmfb_pm_deg"] == pytest.approx(35.65, abs=0.1)
    assert loops[0, 1]["cmfb_gain_10khz_db"] == pytest.approx(40.00, abs=0.01)


@pytest.mark.parametrize("values, worst_load", [(OUTPUT_POLE, 1), (GATE_POLE, 3)])
def test_every_load_reads_its_own_margin(run_deck, values, worst_load):
    loops = measured(run_deck, values)
    check_loops(loops, values)
    margins = {key: loops[key]["cmfb_pm_deg"] for key in LOOPS}
    assert min(margins, key=margins.get)[1] == worst_load
    assert max(margins.values()) - min(margins.values()) > 20


@pytest.mark.parametrize("code_gain, worst_code", [(2, 7), (0.5, 0)])
def test_slew_code_reaches_the_loop_in_either_order(run_deck, code_gain, worst_code):
    values = {**OUTPUT_POLE, "code_gain": code_gain}
    loops = measured(run_deck, values)
    check_loops(loops, values)
    margins = {key: loops[key]["cmfb_pm_deg"] for key in LOOPS}
    assert min(margins, key=margins.get) == (worst_code, 1)


# LEVELS

def test_linear_bridge_gives_equal_levels(run_deck):
    loops = measured(run_deck, OUTPUT_POLE)
    half = 1 / (1 / OUTPUT_POLE["rout"] + 1 / OUTPUT_POLE["rsense"] + 1 / 50)  # 50 ohm is half of rload
    swing = 2 * OUTPUT_POLE["gdm"] * 3 * VDD * half * 1e3
    for key in LOOPS:
        assert loops[key]["swing_mvppd"] == pytest.approx(swing, rel=1e-3), key
        assert loops[key]["rlm"] == pytest.approx(1, abs=1e-3), key


def test_loop_with_its_dominant_pole_below_the_sweep_is_read(run_deck):
    # the gate pole near 1.6 kHz turns the phase by about 80 degrees before the sweep starts
    values = {**GATE_POLE, "cgate": 10e-9}
    check_loops(measured(run_deck, values), values)


# FAILURES

@pytest.mark.parametrize("changes", [
    {"gm": 1e-5},                                               # 0.2 at DC
    {"gm": 100, "rsense": 1, "csense": 1e-18, "cgate": 1e-18},  # still above unity at 10 GHz
    {"gm": -5e-3},                                              # positive feedback
], ids=["below unity", "above unity", "wrong sign"])
def test_loop_without_a_falling_crossing_stops_the_deck(run_deck, changes):
    returncode, log = run_deck({**OUTPUT_POLE, **changes})
    assert returncode == 1, log
    assert FAILED in log
    assert "cmfb_pm_deg" not in log


@pytest.mark.parametrize("text", [
    "code 0 load 1\ncmfb_pm_deg = 41.2x\n",
    "code 0 load 1\ncmfb_pm_deg = nan\n",
    "code 0 load 1\ncmfb_pm_deg =\n",
    "code 0 load 1\ncmfb_pm_deg = 41.2\ncmfb_pm_deg = 43.0\n",
    "cmfb_pm_deg = 41.2\ncode 0 load 1\n",
])
def test_garbled_figures_fail(text):
    with pytest.raises(ValueError):
        read_loops(text)


@pytest.mark.parametrize("text", [
    "cp1 p1 0 200f\ncn1 n1 0 200f\ncp2 p2 0 7.7p\ncn2 n2 0 7.7p\n",
    "cp1 p1 0 200f\ncn1 n1 0 300f\ncp2 p2 0 7.7p\ncn2 n2 0 7.7p\ncp3 p3 0 1p\ncn3 n3 0 1p\n",
])
def test_garbled_pad_loads_fail(text):
    with pytest.raises(ValueError):
        pad_loads(text)


# OUTPUT ADMITTANCE

ADMITTANCE = ("out_g_ms", "out_c_ff", "gamma_near")
WORST = ("out_g_worst_ms", "gamma_near_worst", "settle_ps")
CODES = range(8)
LEVELS = (-3, -1, 1, 3)
REPORTED_HZ = (1e7, 5e8, 1e9, 2e9, 3e9)
GRID_HZ = np.linspace(1e7, 3e9, 300)


def read_figures(text):
    """Figures under their headers: (code, level, freq) for the admittance, (code,) for the worst
    admittance per code and (code, load) for settling."""
    figures = {}
    key = None
    for line in text.splitlines():
        line = line.strip()
        header = re.match(r"^code (\d+)(?: level (-?\d+) freq (\S+)| load (\d+))?$", line)
        if header:
            code, level, freq, load = header.groups()
            if level is not None:
                key = (int(code), int(level), float(freq))
            elif load is not None:
                key = (int(code), int(load))
            else:
                key = (int(code),)
            continue
        match = re.match(r"^(\w+)\s*=\s*(.*)$", line)
        if not match or match.group(1) not in ADMITTANCE + WORST:
            continue
        name, value = match.groups()
        if key is None:
            raise ValueError(f"{name} printed before any header")
        entry = figures.setdefault(key, {})
        if name in entry:
            raise ValueError(f"{name} printed twice under {key}")
        number = float(value)
        if not math.isfinite(number):
            raise ValueError(f"{name} = {value}")
        entry[name] = number
    return figures


def driver_admittance(values, code, frequency, level_volts=0.0):
    """The stand-in's own differential admittance between its pads."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    conductance = (1 / (2 * values["rout"]) + 1 / (2 * values["rsense"]) + values["gdiff"]
                   + (values["gcode"] if code >= 4 else 0) + 2 * values["glevel"] * level_volts)
    return (conductance + s * values["cpad"] / 2 + 1 / (values["rcx"] + 1 / (s * values["ccx"]))
            + 1 / (values["rlx"] + s * values["llx"]))


def near_reflection(y):
    return abs((1 - 100 * y) / (1 + 100 * y))


def admittance(run_deck, values):
    returncode, log = run_deck(values)
    assert returncode == 0, log
    figures = read_figures(log)
    keys = {(code, level, freq) for code in CODES for level in LEVELS for freq in REPORTED_HZ}
    assert {key for key in figures if len(key) == 3} == keys, log
    return figures


@pytest.mark.parametrize("gdiff", [0.5e-3, -2e-3], ids=["positive", "negative"])
def test_admittance_of_a_known_conductance_and_capacitance(run_deck, gdiff):
    # 2 kohm across the pads or -2 mS, beside the stand-in's own 0.0625 mS and 1.9 pF a side
    values = {**OUTPUT_POLE, "gdiff": gdiff}
    figures = admittance(run_deck, values)
    for (code, level, freq), entry in ((k, v) for k, v in figures.items() if len(k) == 3):
        y = driver_admittance(values, code, freq)
        assert entry["out_g_ms"] == pytest.approx(1e3 * y.real, rel=1e-3, abs=1e-5), (code, level, freq)
        assert entry["out_c_ff"] == pytest.approx(1e15 * y.imag / (2 * np.pi * freq), rel=1e-3)
        assert entry["gamma_near"] == pytest.approx(near_reflection(y), rel=1e-4)
    sign = 1 if gdiff > 0 else -1
    assert all(np.sign(figures[key]["out_g_worst_ms"]) == sign for key in [(code,) for code in CODES])


@pytest.mark.parametrize("gcode, worst", [(-1e-3, 7), (1e-3, 0)])
def test_worst_conductance_per_code_in_either_order(run_deck, gcode, worst):
    values = {**OUTPUT_POLE, "gdiff": -1e-3, "gcode": gcode}
    figures = admittance(run_deck, values)
    worst_g = {code: figures[(code,)]["out_g_worst_ms"] for code in CODES}
    for code in CODES:
        y = driver_admittance(values, code, GRID_HZ)
        assert worst_g[code] == pytest.approx(1e3 * y.real.min(), rel=1e-3)
        assert figures[(code,)]["gamma_near_worst"] == pytest.approx(near_reflection(y).max(), rel=1e-4)
    assert min(worst_g, key=worst_g.get) // 4 == worst // 4


@pytest.mark.parametrize("branch, worst_hz", [
    ({"rcx": 1e3, "ccx": 0.2e-12}, 1e7),    # conductance rises with frequency
    ({"rlx": 1e3, "llx": 200e-9}, 3e9),     # and falls
], ids=["rising", "falling"])
def test_worst_conductance_over_frequency_in_either_order(run_deck, branch, worst_hz):
    values = {**OUTPUT_POLE, "gdiff": -2e-3, **branch}
    figures = admittance(run_deck, values)
    y = driver_admittance(values, 0, GRID_HZ)
    assert figures[(0,)]["out_g_worst_ms"] == pytest.approx(1e3 * y.real.min(), rel=1e-3)
    assert GRID_HZ[np.argmin(y.real)] == pytest.approx(worst_hz)
    printed = {freq: figures[(0, 3, freq)]["out_g_ms"] for freq in REPORTED_HZ}
    assert min(printed, key=printed.get) == worst_hz
    assert figures[(0,)]["out_g_worst_ms"] == pytest.approx(min(printed.values()), rel=1e-3)


@pytest.mark.parametrize("glevel, worst_level", [(2e-3, -3), (-2e-3, 3)])
def test_worst_conductance_over_levels_in_either_order(run_deck, glevel, worst_level):
    values = {**OUTPUT_POLE, "gdiff": -1e-3, "glevel": glevel}
    figures = admittance(run_deck, values)
    by_level = {level: figures[(0, level, 1e7)]["out_g_ms"] for level in LEVELS}
    assert min(by_level, key=by_level.get) == worst_level
    assert figures[(0,)]["out_g_worst_ms"] == pytest.approx(by_level[worst_level], rel=1e-3)
    assert max(by_level.values()) - min(by_level.values()) > 0.5


# SETTLING

def ramp_response(t, tau, ramp):
    """First-order response to a unit ramp of the given duration, from the ramp's start."""
    t = np.asarray(t, dtype=float)
    during = (t - tau * (1 - np.exp(-t / tau))) / ramp
    after = 1 - tau / ramp * (np.exp(ramp / tau) - 1) * np.exp(-t / tau)
    return np.where(t < ramp, during, after)


def test_first_order_step_settles_at_its_known_time(run_deck):
    figures = read_figures(measured_log(run_deck, OUTPUT_POLE))
    side = 1 / (1 / OUTPUT_POLE["rout"] + 1 / OUTPUT_POLE["rsense"] + 1 / 50)
    tau = side * (OUTPUT_POLE["cpad"] + pad_loads(DECK.read_text())[1])
    ramp = 40e-12
    t50 = brentq(lambda t: ramp_response(t, tau, ramp) - 0.5, 0, 10 * tau)
    t95 = tau * math.log(tau / ramp * (math.exp(ramp / tau) - 1) / 0.05)
    expected_ps = 1e12 * (t95 - t50)  # 463 ps for a 199 ps time constant
    for code in CODES:
        assert figures[code, 1]["settle_ps"] == pytest.approx(expected_ps, rel=0.01), code


def test_step_with_a_slow_tail_stops_the_deck(run_deck):
    # a 1 uH branch across the pads halves the level over 5 ns, past the 8 ns window at 5%
    returncode, log = run_deck({**OUTPUT_POLE, "rlx": 100, "llx": 1e-6})
    assert returncode == 1, log
    assert "does not settle to 5%" in log
    assert "settle_ps" not in log


def measured_log(run_deck, values):
    returncode, log = run_deck(values)
    assert returncode == 0, log
    return log


@pytest.mark.parametrize("text", [
    "out_g_ms = 1.2\n",
    "code 0 level 3 freq 1e9\nout_g_ms = 1.2x\n",
    "code 0 level 3 freq 1e9\nout_g_ms = nan\n",
    "code 0 level 3 freq 1e9\nout_g_ms =\n",
    "code 0 level 3 freq 1e9\nout_g_ms = 1.2\nout_g_ms = 1.3\n",
    "code 0 level 3 freq 1e9x\nout_g_ms = 1.2\n",
])
def test_garbled_admittance_fails(text):
    with pytest.raises(ValueError):
        read_figures(text)
