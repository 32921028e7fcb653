import importlib.util
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from extracted_netlist import LABELS, emulated_extraction

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "driver.sp"
STAND_INS = ROOT / "tests" / "cases" / "driver_stand_ins.spice"
POST = ROOT / "benches" / "gm2_share.py"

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
    """Runs the deck on stand-in cells and then its post script, as signoff does."""
    assert shutil.which("ngspice"), "ngspice is needed to run the driver deck"
    text = DECK.read_text().replace("{vdd}", f"{VDD}").replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    runs = {}

    def run(values, cells=None):
        cells = STAND_INS.read_text() if cells is None else cells
        key = (tuple(sorted(values.items())), cells)
        if key not in runs:
            folder = tmp_path_factory.mktemp("driver")
            parameters = ".param " + " ".join(f"{name}={value:.9g}" for name, value in values.items())
            (folder / "driver.cir").write_text("\n".join([title, parameters, cells, body]))
            result = subprocess.run(["ngspice", "-b", "driver.cir"], cwd=folder,
                                    capture_output=True, text=True, timeout=120)
            returncode, log = result.returncode, result.stdout + result.stderr
            if returncode == 0:
                post = subprocess.run([sys.executable, str(POST), str(folder), "--netlist", str(folder / "driver.cir")],
                                      cwd=ROOT, capture_output=True, text=True, timeout=60)
                returncode, log = post.returncode, log + post.stdout + post.stderr
            runs[key] = returncode, log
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


def test_deck_without_the_link_stops(run_deck):
    cells = STAND_INS.read_text().replace("Rcbrk cm cmg sky130_fd_pr__res_generic_m1 w=1 l=1\n", "")
    assert cells != STAND_INS.read_text()
    returncode, log = run_deck(OUTPUT_POLE, cells)
    assert returncode == 1, log
    assert "no CMFB link from cm to cmg in copy 1" in log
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


def measured_log(run_deck, values, cells=None):
    returncode, log = run_deck(values, cells)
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


# COMMON-MODE STEP

def test_common_mode_step_runs_on_the_closed_loop(run_deck):
    # 20 uA into each pad against both pads' rout and the loop's gm: 7.92 mV; with the link still
    # open after the loop-gain runs, the pads would climb towards 0.8 V
    log = measured_log(run_deck, OUTPUT_POLE)
    before = [float(value) for value in re.findall(r"(?m)^cmpre\s+=\s+(\S+)", log)]
    after = [float(value) for value in re.findall(r"(?m)^cmend\s+=\s+(\S+)", log)]
    assert len(before) == len(after) == 3, log
    shift = 40e-6 / (2 / OUTPUT_POLE["rout"] + OUTPUT_POLE["gm"])
    for start, end in zip(before, after):
        assert end - start == pytest.approx(shift, rel=1e-3)


# GM2 SHARE

def gm2_shares(log):
    shares = {int(code): float(value) for code, value in re.findall(r"(?m)^code (\d+)\ngm2_share = (\S+)$", log)}
    top = [float(value) for value in re.findall(r"(?m)^gm2_share_top = (\S+)$", log)]
    assert len(top) == 1, log
    return shares, top[0]


def test_gm2_share_of_known_tails(run_deck):
    # c of the 12.5 uA cells pass through switches, beside the fixed tail's ten: c / (c + 10)
    shares, top = gm2_shares(measured_log(run_deck, OUTPUT_POLE))
    assert sorted(shares) == list(CODES)
    for code in CODES:
        assert shares[code] == pytest.approx(code / (code + 10), rel=1e-5, abs=1e-6), code
    assert top == pytest.approx(7 / 17, rel=1e-5)


# EXTRACTED NETLIST

def printed(log):
    return [(name, float(value)) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)]


def test_extracted_stand_ins_give_the_same_figures(run_deck):
    # renamed devices, split multipliers, exchanged drains and sources and a_<n># nets, with the
    # extracted cell ahead of the schematic's as signoff writes them
    text = STAND_INS.read_text()
    wiring = (("d0", "vss", 1e-15), ("d2", "vss", 2e-15), ("kg", "vss", 1e-15))
    extracted, renamed = emulated_extraction(text, labels=(*LABELS, "mid"), wiring=wiring)
    assert "Rcbrk" in renamed.values() and "a_1#" in extracted
    schematic = printed(measured_log(run_deck, OUTPUT_POLE))
    drawn = printed(measured_log(run_deck, OUTPUT_POLE, extracted + text))
    assert [name for name, _ in drawn] == [name for name, _ in schematic]
    assert {name for name, _ in drawn} >= {*FIGURES, "gm2_share", "gm2_share_top", "vcm_v", "skew_ps"}
    # code 0's share is the off switches' leakage (about 5 pA), which moves when the devices are split
    for (name, value), (_, expected) in zip(drawn, schematic):
        assert value == pytest.approx(expected, rel=1e-6, abs=1e-6 if name == "gm2_share" else 1e-12), name


# CHANNEL BENCH

def load_channel_bench():
    spec = importlib.util.spec_from_file_location("driver_channel", ROOT / "benches" / "driver_channel.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


channel_bench = load_channel_bench()
UI = channel_bench.UI


def test_driver_admittance_takes_off_the_fixture():
    # -2 mS and 0.5 pF of driver beside the fixture's 100 ohm and 200 fF a side
    frequency = np.array([1e7, 1e9, 3e9])
    omega = 2 * np.pi * frequency
    driver = -2e-3 + 1j * omega * 0.5e-12
    port = driver + 1 / 100 + 1j * omega * 100e-15
    y = channel_bench.driver_admittance(frequency, 0.5 / port)
    assert y == pytest.approx(driver, rel=1e-9)


@pytest.mark.parametrize("y, z_in, expected", [
    (0.5e-3, 150, 0.95 / 1.05 * 0.2),    # 2 kohm driver, 150 ohm line input
    (-2e-3, 75, 1.2 / 0.8 / 7),          # -2 mS driver, 75 ohm line input
])
def test_echo_of_a_known_mismatch(y, z_in, expected):
    gamma_near = {(0, level): channel_bench.reflection_of_admittance(np.array([y])) for level in LEVELS}
    assert channel_bench.worst_echo(gamma_near, np.array([z_in]), 0)[0] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("worst", [-3, 3])
def test_echo_takes_the_worst_level_at_each_frequency(worst):
    z_in = np.array([150.0, 60.0])
    gamma_near = {(0, level): channel_bench.reflection_of_admittance(np.array([1e-3, 1e-3]))
                  for level in LEVELS}
    gamma_near[0, worst] = channel_bench.reflection_of_admittance(np.array([-3e-3, 2e-3]))
    echoes = channel_bench.worst_echo(gamma_near, z_in, 0)
    assert echoes[0] == pytest.approx(1.3 / 0.7 * 0.2)           # the worst level at 150 ohm
    assert echoes[1] == pytest.approx(0.9 / 1.1 * 40 / 160)      # another level at 60 ohm


def exponential_step(time, start, low, high, tau):
    return np.where(time < start, low, high - (high - low) * np.exp(-(time - start) / tau))


@pytest.mark.parametrize("low, high", [(-0.2, 0.2), (0.2, -0.2)], ids=["rising", "falling"])
def test_first_order_step_settles_in_tau_ln_10(low, high):
    time = np.linspace(0, 4e-9, 4001)
    value = exponential_step(time, 1e-9, low, high, 200e-12)
    settle = channel_bench.settle_time(time, value, 0.5e-9, 3.9e-9, low, high)
    assert settle == pytest.approx(200e-12 * math.log(10), rel=2e-3)  # 461 ps


def test_ringing_step_settles_at_its_last_exit():
    def ring(t):
        return 1 - np.exp(-t / 600e-12) * np.cos(2 * np.pi * t / 500e-12)

    time = np.linspace(0, 8e-9, 16001)
    value = np.where(time < 1e-9, 0, ring(np.clip(time - 1e-9, 0, None)))
    outside = np.nonzero(np.abs(value - 1) > 0.05)[0][-1]
    exit_time = brentq(lambda t: abs(ring(t) - 1) - 0.05, time[outside] - 1e-9, time[outside + 1] - 1e-9)
    expected = exit_time - brentq(lambda t: ring(t) - 0.5, 0, 125e-12)
    settle = channel_bench.settle_time(time, value, 0.5e-9, 7.9e-9, 0, 1)
    assert settle == pytest.approx(expected, abs=1e-12)
    assert settle > 1.5e-9


@pytest.mark.parametrize("change", ["late", "flat", "nan", "short", "outside"])
def test_step_that_cannot_be_read_fails(change):
    time = np.linspace(0, 4e-9, 4001)
    value = exponential_step(time, 1e-9, -0.2, 0.2, 200e-12 if change != "late" else 2e-9)
    stop = 3.9e-9
    if change == "flat":
        value = np.full_like(time, -0.2)
    if change == "nan":
        value[2000] = np.nan
    if change == "short":
        value = value[:-1]
    if change == "outside":
        stop = 5e-9
    with pytest.raises(channel_bench.ChannelBenchError):
        channel_bench.settle_time(time, value, 0.5e-9, stop, -0.2, 0.2)


def pam4_wave(symbols, latency, levels, edge=60e-12, step=2e-12):
    """Symbols with raised-cosine edges, symbol k from START + latency + k UI."""
    time = np.arange(0, channel_bench.START + latency + (len(symbols) + 2) * UI, step)
    value = np.full_like(time, levels[symbols[0]])
    for k in range(1, len(symbols)):
        t0 = channel_bench.START + latency + k * UI - edge / 2
        ramp = np.clip((time - t0) / edge, 0, 1)
        value += (levels[symbols[k]] - levels[symbols[k - 1]]) * (1 - np.cos(np.pi * ramp)) / 2
    return time, value


@pytest.mark.parametrize("small", [3, -3], ids=["top", "bottom"])
def test_pad_eye_is_the_smallest_eye(small):
    symbols = channel_bench.data_symbols(channel_bench.pattern())
    levels = {-3: -0.3, -1: -0.1, 1: 0.1, 3: 0.3}
    levels[small] = 0.18 * np.sign(small)   # its eye 80 mV high, the others 200 mV
    time, value = pam4_wave(symbols, 150e-12, levels)
    height, _ = channel_bench.pad_eye(time, value, symbols)
    assert height == pytest.approx(80, abs=0.5)


def test_receiver_overshoot_of_a_known_ring():
    symbols = channel_bench.pattern()
    levels = {-3: -0.3, -1: -0.1, 1: 0.1, 3: 0.3}
    latency = 700e-12
    time, value = pam4_wave(symbols, latency, levels)
    held = channel_bench.LEAD_SYMBOLS + channel_bench.PRBS_SYMBOLS + channel_bench.HOLD_SYMBOLS
    edge = channel_bench.START + latency + held * UI
    after = np.clip(time - edge, 0, None)
    value += 0.6 * 0.06 * np.sin(np.pi * np.clip(after / 400e-12, 0, 1))   # 6% of the 0.6 V step
    assert channel_bench.receiver_overshoot(time, value, symbols) == pytest.approx(6, abs=0.05)


@pytest.mark.parametrize("text", [
    "frequency vdr vdi\n1e7 1 2\n2e7 1\n",
    "frequency vdr vdi\n1e7 1 nan\n",
    "frequency vdr vdi\n1e7 1 2x\n",
    "frequency vdr\n1e7 1\n",
    "frequency vdr vdi\n",
])
def test_garbled_table_fails(tmp_path, text):
    (tmp_path / "table.txt").write_text(text)
    with pytest.raises(channel_bench.ChannelBenchError):
        channel_bench.read_table(tmp_path / "table.txt", ["frequency", "vdr", "vdi"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(channel_bench.ChannelBenchError):
        channel_bench.read_table(tmp_path / "table.txt", ["frequency"])


def test_step_levels_from_the_operating_point_and_the_held_low():
    time = np.linspace(0, 10e-9, 10001)
    value = np.where(time < 4e-9, 0.23, np.where(time < 6e-9, -0.21, 0.23))
    assert channel_bench.step_levels(time, value, 6e-9) == pytest.approx((-0.21, 0.23))


@pytest.mark.parametrize("change", ["late start", "low start", "step outside"])
def test_step_levels_that_cannot_be_read_fail(change):
    time = np.linspace(0, 10e-9, 10001)
    value = np.where(time < 4e-9, 0.23, np.where(time < 6e-9, -0.21, 0.23))
    step_at = 6e-9
    if change == "late start":
        time = time + 1e-12
    if change == "low start":
        value[0] = -0.21
    if change == "step outside":
        step_at = 12e-9
    with pytest.raises(channel_bench.ChannelBenchError):
        channel_bench.step_levels(time, value, step_at)


def test_missing_common_mode_fails():
    with pytest.raises(channel_bench.ChannelBenchError):
        channel_bench.parse_common_mode("pad_cm\n")


STAND_IN_CHANNEL = """.subckt channel_{name} ap_tx an_tx vp_tx vn_tx sp_tx sn_tx ap_rx an_rx vp_rx vn_rx sp_rx sn_rx vss
rvp vp_tx vp_rx {half}
rvn vn_tx vn_rx {half}
cv vp_tx vn_tx 1p
rap ap_tx ap_rx 1
ran an_tx an_rx 1
rsp sp_tx sp_rx 1
rsn sn_tx sn_rx 1
.ends
"""
STAND_IN_CELLS = """.subckt sky130_fd_pr__res_high_po r0 r1 b w=1 l=1
r r0 r1 {1000 * l / w}
.ends
.subckt rx_term padp padn t0 t1 t2 vss
r padp padn 100
.ends
"""


def test_channel_input_impedance_of_a_known_network(tmp_path):
    # 10 and 40 ohm a side into the 100 ohm stand-in termination, 1 pF across the near end
    (tmp_path / "short.spice").write_text(STAND_IN_CHANNEL.format(name="short", half=10))
    (tmp_path / "long.spice").write_text(STAND_IN_CHANNEL.format(name="long", half=40))
    (tmp_path / "cells.spice").write_text(STAND_IN_CELLS)
    (tmp_path / "header.spice").write_text("* no models\n")
    bench = channel_bench.Bench(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", VDD)
    bench.run("input", channel_bench.input_deck(bench, 0.9, channels=tmp_path))
    table = channel_bench.read_table(tmp_path / "input.txt", ["frequency", "zr_s", "zi_s", "zr_l", "zi_l"])
    frequency = table["frequency"]
    assert frequency[[0, 49, 99, 199, 299]] == pytest.approx(REPORTED_HZ)
    for part, resistance in (("s", 120), ("l", 180)):
        expected = 1 / (1 / resistance + 2j * np.pi * frequency * 1e-12)
        measured = table[f"zr_{part}"] + 1j * table[f"zi_{part}"]
        assert np.abs(measured / expected - 1).max() < 1e-3, part


def test_fixture_deck_reads_a_known_driver(tmp_path):
    values = {**OUTPUT_POLE, "gdiff": -2e-3, "gcode": -1e-3}
    parameters = ".param " + " ".join(f"{name}={value:.9g}" for name, value in values.items())
    (tmp_path / "cells.spice").write_text(parameters + "\n" + STAND_INS.read_text())
    (tmp_path / "header.spice").write_text("* no models\n")
    bench = channel_bench.Bench(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", VDD)
    log = bench.run("fixture", channel_bench.fixture_deck(bench))
    assert 0.5 < channel_bench.parse_common_mode(log) < 1.3
    for code in (0, 7):
        for level in LEVELS:
            table = channel_bench.read_table(tmp_path / f"fixture_{code}_{level + 3}.txt",
                                             ["frequency", "vdr", "vdi"])
            y = channel_bench.driver_admittance(table["frequency"], table["vdr"] + 1j * table["vdi"])
            expected = driver_admittance(values, code, table["frequency"])
            assert np.abs(y / expected - 1).max() < 1e-3, (code, level)


def figures_of(lines, header, name):
    """The value printed under name after the header line."""
    at = lines.index(header)
    for line in lines[at + 1:]:
        if line.startswith("code ") or line.startswith("channel "):
            break
        if line.startswith(f"{name} = "):
            return float(line.split(" = ")[1])
    raise KeyError(f"{name} under {header}")


def report_inputs(first_eye=100.0):
    freq = np.linspace(*channel_bench.GRID[:2], channel_bench.GRID[2])
    z_in = {"short": np.full(len(freq), 150.0), "long": np.full(len(freq), 75.0)}
    gamma_near = {(code, level): channel_bench.reflection_of_admittance(np.full(len(freq), 1e-3 - 0.5e-3 * code))
                  for code in CODES for level in LEVELS}
    patterns = {channel: {code: {"eye_mv": first_eye if code == 0 else 100.0 - 10 * code,
                                 "settle_ps": 1000.0 + code, "overshoot_pct": 4.0 + code}
                          for code in CODES} for channel in ("short", "long")}
    return freq, z_in, gamma_near, patterns


def test_report_prints_each_code():
    lines = channel_bench.report(*report_inputs())
    assert figures_of(lines, "code 5", "pad_eye_long_ratio") == pytest.approx(0.5)
    assert figures_of(lines, "code 5", "rx_overshoot_pct") == pytest.approx(9)
    assert figures_of(lines, "code 7", "echo_short_worst") == pytest.approx(1.25 / 0.75 * 0.2, rel=1e-5)
    assert figures_of(lines, "code 7 freq 1e+09", "echo_long") == pytest.approx(1.25 / 0.75 / 7, rel=1e-5)
    assert figures_of(lines, "channel long freq 3e+09", "gamma_in_long") == pytest.approx(1 / 7, rel=1e-5)


def test_report_with_a_closed_first_eye_fails():
    with pytest.raises(channel_bench.ChannelBenchError):
        channel_bench.report(*report_inputs(first_eye=-5.0))


def overshoot_report(overshoots):
    freq, z_in, gamma_near, patterns = report_inputs()
    for code, value in enumerate(overshoots):
        patterns["short"][code]["overshoot_pct"] = value
    lines = channel_bench.report(freq, z_in, gamma_near, patterns)
    return float(next(line for line in lines if line.startswith("rx_overshoot_least_ratio")).split(" = ")[1])


def test_overshoot_ratio_takes_the_least_code_above_zero():
    assert overshoot_report([4.0, 3.9, 3.0, 2.0, 1.0, 0.5, 1.5, 2.5]) == pytest.approx(0.125)
    assert overshoot_report([4.0, 2.5, 1.5, 0.5, 1.0, 2.0, 3.0, 3.9]) == pytest.approx(0.125)


def test_overshoot_ratio_leaves_code_zero_out():
    # code 0 itself never counts, so a driver whose codes all ring harder reads above one
    assert overshoot_report([2.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0]) == pytest.approx(2.0)


def test_overshoot_ratio_without_code_zero_overshoot_fails():
    with pytest.raises(channel_bench.ChannelBenchError):
        overshoot_report([0.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0])
