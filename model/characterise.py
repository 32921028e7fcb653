import argparse
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import rawfile  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
UI = 500e-12
DT = 4e-12
SCHEMA = 1
LEVELS = (-3, -1, 1, 3)
AGGRESSOR_CM = 0.9
AGGRESSOR_UNIT = 0.0667  # volts a symbol unit on each side, as in the lane
# zq_cal's balance: its replica's seventh of the precision resistor stands for 102.5 ohm, half a trim
# step above 100 ohm, so the first code below it is the nearest to 100 ohm.
PRECISION_OHM = 102.5
RESET_TRIM = 4  # TRIM register after reset


class CharacteriseError(RuntimeError):
    pass


# MEASUREMENTS

def crossing(time, value, level, after=None, direction=0):
    """First time after `after` at which value crosses level, interpolated linearly.

    direction is +1 for a rising crossing, -1 for a falling one and 0 for either.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if len(time) != len(value) or len(time) < 2:
        raise CharacteriseError("crossing: time and value differ in length or are empty")
    if not np.all(np.isfinite(value)):
        raise CharacteriseError("crossing: the waveform holds non-finite values")
    start = 0 if after is None else int(np.searchsorted(time, after, side="right"))
    start = max(start - 1, 0)
    before, later = value[start:-1], value[start + 1:]
    rising = (before < 0) & (later >= 0)
    falling = (before > 0) & (later <= 0)
    if after is not None:
        rising &= time[start + 1:] > after
        falling &= time[start + 1:] > after
    hits = rising if direction > 0 else falling if direction < 0 else rising | falling
    found = np.flatnonzero(hits)
    if not len(found):
        where = "" if after is None else f" after {after:.4g} s"
        raise CharacteriseError(f"no crossing of {level:.4g}{where}")
    k = start + int(found[0])
    return float(time[k] - value[k] * (time[k + 1] - time[k]) / (value[k + 1] - value[k]))


def crossings(time, value, level, direction, start=None, stop=None):
    """Every crossing of level in one direction between start and stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if len(time) != len(value) or len(time) < 2:
        raise CharacteriseError("crossings: time and value differ in length or are empty")
    if direction > 0:
        hits = np.flatnonzero((value[:-1] < 0) & (value[1:] >= 0))
    else:
        hits = np.flatnonzero((value[:-1] > 0) & (value[1:] <= 0))
    found = time[hits] - value[hits] * (time[hits + 1] - time[hits]) / (value[hits + 1] - value[hits])
    low = -np.inf if start is None else start
    high = np.inf if stop is None else stop
    return found[(found > low) & (found < high)]


def settled(time, value, start, stop):
    """Mean of value over [start, stop], which must lie inside the run and hold samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise CharacteriseError(f"window {start:.4g}..{stop:.4g} s is outside the run "
                                f"{time[0]:.4g}..{time[-1]:.4g} s")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise CharacteriseError(f"window {start:.4g}..{stop:.4g} s holds under two samples")
    grid = np.linspace(start, stop, 64)
    return float(np.mean(np.interp(grid, time, value)))


def resample(time, value, origin, count, dt=DT):
    """value on a uniform grid of count points from origin, which must lie inside the run."""
    time = np.asarray(time, dtype=float)
    last = origin + (count - 1) * dt
    if origin < time[0] or last > time[-1] * (1 + 1e-9):
        raise CharacteriseError(f"grid {origin:.4g}..{last:.4g} s is outside the run "
                                f"{time[0]:.4g}..{time[-1]:.4g} s")
    return np.interp(origin + dt * np.arange(count), time, np.asarray(value, dtype=float))


def normalise_step(samples, low, high):
    """Step response scaled so that low maps to 0 and high to 1."""
    if not np.isfinite(low) or not np.isfinite(high) or abs(high - low) < 1e-6:
        raise CharacteriseError(f"step from {low:.4g} V to {high:.4g} V has no height")
    return (np.asarray(samples, dtype=float) - low) / (high - low)


def first_order(time, value, t_edge, before, after):
    """Time constant and quarter-step settling time of a step from before to after at t_edge.

    The time constant is read where the response has covered 1 - 1/e of the step. The
    settling time is the last moment the response is more than a quarter step away
    from its final value.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    step = after - before
    if not np.isfinite(step) or abs(step) < 1e-7:
        raise CharacteriseError(f"DAC step from {before:.4g} V to {after:.4g} V has no height")
    progress = (value - before) / step
    tau = crossing(time, progress, 1 - np.exp(-1), after=t_edge, direction=+1) - t_edge
    late = (time > t_edge) & (np.abs(progress - 1) > 0.25)
    if np.abs(progress[-1] - 1) > 0.25:
        raise CharacteriseError("the DAC step does not settle to a quarter step within the run")
    settle = float(time[np.flatnonzero(late)[-1] + 1] - t_edge) if np.any(late) else 0.0
    return tau, settle


def integrate(freq, density, low, high):
    """Root of the integral of density squared (V/sqrt(Hz)) from low to high (Hz)."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(freq) != len(density) or len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise CharacteriseError("integrate: frequency grid is empty or not rising")
    if not freq[0] <= low < high <= freq[-1] * (1 + 1e-9):
        raise CharacteriseError(f"band {low:.4g}..{high:.4g} Hz is outside the grid")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise CharacteriseError("integrate: noise density is negative or not finite")
    grid = np.concatenate(([low], freq[(freq > low) & (freq < high)], [high]))
    power = np.interp(grid, freq, density) ** 2
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid))))


def read_table(path, columns):
    """Columns of an ngspice wrdata file, which must hold exactly that many columns."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: table not found")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise CharacteriseError(f"{path}: garbled table ({error})") from None
    if table.shape[0] < 1 or table.shape[1] != columns:
        raise CharacteriseError(f"{path}: {table.shape[1] if table.size else 0} columns, "
                                f"expected {columns}")
    if not np.all(np.isfinite(table)):
        raise CharacteriseError(f"{path}: non-finite values")
    return table


def rounded(value, digits=4):
    """Nested lists and floats rounded to significant digits for the JSON file."""
    if isinstance(value, dict):
        return {key: rounded(item, digits) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [rounded(item, digits) for item in value]
    if isinstance(value, (float, np.floating)):
        return float(f"{float(value):.{digits}g}")
    if isinstance(value, np.integer):
        return int(value)
    return value


# DECKS

def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def code_nets(value, width):
    """Static code pins, least significant first, tied to the bench's rails."""
    return " ".join("hi" if bit else "lo" for bit in bits(value, width))


def pwl(points):
    return "pwl(" + " ".join(f"{t:.5e} {v:.5g}" for t, v in points) + ")"


def alter_pwl(source, points):
    return f"alter {source} pwl = [ " + " ".join(f"{t:.5e} {v:.5g}" for t, v in points) + " ]"


def stepped(initial, changes, edge):
    """PWL points of a level that moves to each (time, level) of changes with a linear edge."""
    points = [(0.0, initial)]
    level = initial
    for t, new in changes:
        if new != level:
            points += [(t, level), (t + edge, new)]
            level = new
    return points


# Operating points: where Newton's method fails (ff at -40 C, in every deck that holds
# rx_front or the driver), gmin stepping fails as well and source stepping, or else
# ngspice's transient operating point, finds the point. So gmin stepping is left out: at
# fast a driver operating point takes 10 s in place of 55, with the same levels to six
# digits. reset drops options, so a deck sets them again after each reset.
OP_OPTIONS = ["option itl1=100", "option gminsteps=0"]

# Every transient here and in the lane run takes the same step limit, so that the model's delays
# and the lane's come from one integration. Against 5 ps, 10 ps cuts the lane's Newton iterations by
# 38% and moves its slicer input by at most 3.4 mV and its decisions by at most 9 ps over the first
# 20 ns at typical, about what trapezoidal against Gear integration moves them at 5 ps.
STEP_LIMIT = "10p"


class Bench:
    """Deck writer and ngspice runner for one corner, counting CPU time and memory."""

    drive_ohm = 300  # the predriver inputs are driven as on the driver bench
    drive_edge = 40e-12

    def __init__(self, workdir, header, netlist, vdd, trim=RESET_TRIM):
        self.workdir = Path(workdir)
        self.header = header
        self.netlist = netlist
        self.vdd = float(vdd)
        self.trim = trim  # rx_term trim of every receiver in the decks
        self.cpu_s = {}
        self.peak_rss_mb = 0.0

    def head(self, title, levels=(), channel=None):
        lines = [f"Savrel characterisation, {title}",
                 f".include {self.header}",
                 f".include {self.netlist}"]
        lines += [f".include {ROOT}/analog/{level}.spice" for level in levels]
        if channel:
            lines.append(f".include {ROOT}/channel/{channel}.spice")
        lines += ["", "* SUPPLIES",
                  f"vdd vdd 0 {self.vdd}",
                  f"vhi hi 0 {self.vdd}",
                  "vlo lo 0 0"]
        return lines

    def reference(self, name):
        """Bench reference current through its own source impedance, as in the lane."""
        return [f"i{name} vdd {name} 100u", f"r{name} {name} 0 200k", f"c{name} {name} 0 50f"]

    def drive(self, node, level):
        """CMOS data input from a PWL source through the final stage's output resistance."""
        return [f"v{node} {node}_src 0 pwl(0 {self.vdd * level} 1 {self.vdd * level})",
                f"r{node} {node}_src {node} {self.drive_ohm}"]

    def drive_points(self, initial, changes):
        """Points of a data input that starts at initial (0 or 1) and takes each (time, bit)."""
        return stepped(self.vdd * initial, [(t, self.vdd * bit) for t, bit in changes],
                       self.drive_edge)

    def data_driver(self, slew_nets):
        """tx_output and the LSB balance unit as analog/tx.spice wires them, inputs at -3."""
        lines = []
        for node, level in (("mp", 0), ("mn", 1), ("lp", 0), ("ln", 1)):
            lines += self.drive(node, level)
        lines += [f"xdata mp mn mp mn lp ln {slew_nets} iref_tx padp_tx padn_tx vdd 0 tx_output",
                  "xbalance lp ln balance_p balance_n 0 vdd 0 predriver"]
        lines += [f"cw{node} {node} 0 8f" for node in ("mp", "mn", "lp", "ln")]
        return lines + self.reference("iref_tx")

    def symbol_alters(self, initial, changes=()):
        """alter commands that make the data inputs send initial, then each (time, symbol)."""
        msb = [(t, int(s > 0)) for t, s in changes]
        lsb = [(t, int(s in (-1, 3))) for t, s in changes]
        m0, l0 = int(initial > 0), int(initial in (-1, 3))
        return [alter_pwl("vmp", self.drive_points(m0, msb)),
                alter_pwl("vmn", self.drive_points(1 - m0, [(t, 1 - b) for t, b in msb])),
                alter_pwl("vlp", self.drive_points(l0, lsb)),
                alter_pwl("vln", self.drive_points(1 - l0, [(t, 1 - b) for t, b in lsb]))]

    def strobe_driver(self, slew_nets):
        """The strobe's tx_output copy, its three units driven from one final stage, held low."""
        lines = self.drive("sp", 0) + self.drive("sn", 1)
        lines += [f"xstrobe sp sn sp sn sp sn {slew_nets} iref_txs strobep_tx stroben_tx"
                  " vdd 0 tx_output",
                  "cwsp sp 0 12f",
                  "cwsn sn 0 12f"]
        return lines + self.reference("iref_txs")

    def strobe_alters(self, changes):
        """alter commands for the strobe inputs, low at first, then each (time, bit)."""
        return [alter_pwl("vsp", self.drive_points(0, changes)),
                alter_pwl("vsn", self.drive_points(1, [(t, 1 - b) for t, b in changes]))]

    @staticmethod
    def aggressor():
        """Neighbouring lane as the lane bench drives it, 50 ohm a side and at the far end, at -3."""
        low, high = AGGRESSOR_CM - 3 * AGGRESSOR_UNIT, AGGRESSOR_CM + 3 * AGGRESSOR_UNIT
        return [f"vagp agp_src 0 pwl(0 {low:.5g} 1 {low:.5g})",
                f"vagn agn_src 0 pwl(0 {high:.5g} 1 {high:.5g})",
                "ragp agp_src ap_tx 50",
                "ragn agn_src an_tx 50",
                f"vagcm agcm 0 {AGGRESSOR_CM}",
                "ragpf ap_rx agcm 50",
                "ragnf an_rx agcm 50"]

    @staticmethod
    def aggressor_alters(changes, edge=50e-12):
        """alter commands that step the aggressor through each (time, symbol) from -3."""
        positive = stepped(AGGRESSOR_CM - 3 * AGGRESSOR_UNIT,
                           [(t, AGGRESSOR_CM + s * AGGRESSOR_UNIT) for t, s in changes], edge)
        negative = stepped(AGGRESSOR_CM + 3 * AGGRESSOR_UNIT,
                           [(t, AGGRESSOR_CM - s * AGGRESSOR_UNIT) for t, s in changes], edge)
        return [alter_pwl("vagp", positive), alter_pwl("vagn", negative)]

    def data_receiver(self, trim=None, boost=4):
        """rx_front with the wire of analog/rx.spice on its outputs."""
        trim = self.trim if trim is None else trim
        lines = [f"xfront padp_rx padn_rx {code_nets(trim, 3)} {code_nets(boost, 3)} iref_rx"
                 " slicep slicen vdd 0 rx_front",
                 "cwslp slicep 0 20f",
                 "cwsln slicen 0 20f"]
        return lines + self.reference("iref_rx")

    @staticmethod
    def slicer_load(clock="lo", clockb="lo"):
        """The six slicers on the CTLE output, their references from one DAC at code 32."""
        lines = [f"xdac {code_nets(32, 6)} refp refn vdd 0 thr_dac"]
        for k in range(6):
            lines.append(f"xslice{k} slicep slicen refp refn {clock if k < 3 else clockb}"
                         f" q{k} qb{k} vdd 0 slicer")
        return lines

    def strobe_front(self, trim=None):
        """The pad side of analog/rx_strobe.spice, which loads a quiet strobe pair."""
        trim = self.trim if trim is None else trim
        return [f"xsterm strobep_rx stroben_rx {code_nets(trim, 3)} 0 rx_term",
                "xsbias iref_rxs svbn vdd 0 rx_bias",
                "xsctle strobep_rx stroben_rx ssp ssn lo lo hi svbn vdd 0 ctle",
                "cwssp ssp 0 10f",
                "cwssn ssn 0 10f"] + self.reference("iref_rxs")

    def control(self, body, saved=(), klu=True):
        lines = ["", ".control", "set num_threads=1", "set filetype=binary"]
        if klu:
            lines.append("option klu")
        lines += OP_OPTIONS
        if saved:
            lines.append("save " + " ".join(saved))
        lines += list(body)
        lines += ["rusage all", "quit", ".endc", ".end"]
        return lines

    def run(self, name, lines):
        """Write name.sp, run ngspice on it and return its log; any failure raises."""
        deck = self.workdir / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        log_path = self.workdir / f"{name}.log"

        # The run's own usage comes from wait4, because several runs can share the process.
        with open(log_path, "w") as stream:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.workdir,
                                       stdout=stream, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        log = log_path.read_text(errors="replace")
        self.cpu_s[name] = usage.ru_utime + usage.ru_stime
        self.peak_rss_mb = max(self.peak_rss_mb, usage.ru_maxrss / 1024)
        if process.returncode != 0:
            raise CharacteriseError(f"{name}: ngspice exited with {process.returncode}, see {name}.log")
        for line in log.splitlines():
            lower = line.lower()
            if lower.lstrip().startswith("error") or "aborted" in lower \
                    or "timestep too small" in lower or "singular matrix" in lower \
                    or "could not be simulated" in lower or "dc solution failed" in lower:
                raise CharacteriseError(f"{name}: {line.strip()} (see {name}.log)")
        return log


# DRIVER INTO THE CHANNEL

STEP_AT = 0.2e-9
STEP_SAMPLES = {"long": 2000, "short": 1100}  # 8 and 4.4 ns, past settling to 0.2% at typical
XTALK_SAMPLES = 1500
LAUNCH = 0.5e-9  # from the source edge to the TX-pad crossing, 0.2 ns at slow_cold
XTALK_WINDOW = LAUNCH + XTALK_SAMPLES * DT
STROBE_CYCLES = 5
PADS = ("padp_tx", "padn_tx", "padp_rx", "padn_rx", "strobep_tx", "stroben_tx",
        "strobep_rx", "stroben_rx", "ap_tx", "an_tx", "ap_rx", "an_rx")
CHANNEL_VECTORS = ["v(padp_tx)", "v(padn_tx)", "v(padp_rx)", "v(padn_rx)", "v(ap_tx)", "v(an_tx)",
                   "v(strobep_tx)", "v(stroben_tx)", "v(strobep_rx)", "v(stroben_rx)"]


def slew_alters(slew, vdd):
    return [f"alter vs{k} dc = {vdd * bit}" for k, bit in enumerate(bits(slew, 3))]


def pad_nodeset(vdd):
    """Pads at mid-supply to start the operating point. Without it the driver's operating
    point takes gmin stepping, at twenty times the cost, and the results are the same."""
    return [".nodeset " + " ".join(f"v({pad})={0.5 * vdd:.4g}" for pad in PADS)]


def quiet_pair(bench, positive, negative):
    return [f"vmid_{positive} mid_{positive} 0 {0.5 * bench.vdd}",
            f"xhold_{positive} {positive} mid_{positive} 0 sky130_fd_pr__res_high_po w=0.35 l=21.5",
            f"xhold_{negative} {negative} mid_{positive} 0 sky130_fd_pr__res_high_po w=0.35 l=21.5"]


def channel_lines(bench, channel, strobe_driver):
    lines = bench.head(f"{channel} channel, driver " + ("and strobe steps" if strobe_driver
                                                        else "steps"),
                       ("tx_output", "rx_front"), channel)
    lines += ["", "* SLEW CODE"] + [f"vs{k} s{k} 0 0" for k in range(3)]
    lines += ["", "* DATA DRIVER"] + bench.data_driver("s0 s1 s2")
    if strobe_driver:
        lines += ["", "* STROBE DRIVER"] + bench.strobe_driver("s0 s1 s2")
    else:
        # The quiet strobe driver is left out of the step runs: with it, the long channel's
        # step at slew code 0 moved by 0.02 mV at most. Its pads are held at mid-supply
        # through 20 kohm, as its common-mode loop would hold them. The strobe path run
        # treats the quiet data pair the same way.
        lines += ["", "* QUIET STROBE PAIR"] + quiet_pair(bench, "strobep_tx", "stroben_tx")
    lines += ["", "* AGGRESSOR LANE"] + bench.aggressor()
    lines += ["", "* CHANNEL",
              "xchannel ap_tx an_tx padp_tx padn_tx strobep_tx stroben_tx"
              f" ap_rx an_rx padp_rx padn_rx strobep_rx stroben_rx 0 channel_{channel}"]
    lines += ["", "* RECEIVERS"] + bench.data_receiver() + bench.strobe_front()
    return lines + pad_nodeset(bench.vdd)


def step_run(channel):
    return STEP_AT + LAUNCH + STEP_SAMPLES[channel] * DT


def channel_deck(bench, channel, slews=range(8)):
    """Every slew code's -1 level and outer step, then a step of the neighbouring lane.

    The driver, channel and receiver are the same seen from either pad, so the +1 and +3
    levels are the -1 and -3 levels negated (operating points of both signs agreed within
    10 uV at typical and fast). The -3 level is the first point of each step run, its own
    operating point.
    """
    lines = channel_lines(bench, channel, strobe_driver=False)
    body = bench.symbol_alters(-1)
    for slew in slews:
        body += slew_alters(slew, bench.vdd)
        body += ["op",
                 "let rx = v(padp_rx) - v(padn_rx)",
                 "let tx = v(padp_tx) - v(padn_tx)",
                 "let cm = 0.5 * (v(padp_rx) + v(padn_rx))",
                 f'echo "inner {slew} $&rx $&tx $&cm"']

    # An operating point after a transient starts from its last state and lands on a false
    # solution, so every transient begins from a reset circuit.
    restart = ["reset", "option klu"] + OP_OPTIONS + ["save " + " ".join(CHANNEL_VECTORS)]
    for slew in slews:
        body += restart + slew_alters(slew, bench.vdd)
        body += bench.symbol_alters(-3, [(STEP_AT, 3)])
        body += [f"tran 1p {step_run(channel):.9e} 0 {STEP_LIMIT}", f"write {channel}_slew{slew}.raw"]
    body += restart + slew_alters(0, bench.vdd) + bench.symbol_alters(-3)
    body += bench.aggressor_alters([(STEP_AT, 3)])
    body += [f"tran 1p {STEP_AT + XTALK_WINDOW:.9e} 0 {STEP_LIMIT}", f"write {channel}_neighbour.raw"]
    return lines + bench.control(body, saved=CHANNEL_VECTORS)


def strobe_step_deck(bench, channel):
    """A step of the strobe driver beside the quiet data lane, then the strobe toggling."""
    lines = channel_lines(bench, channel, strobe_driver=True)
    toggle_at = STEP_AT + XTALK_WINDOW
    toggles = [(toggle_at + k * UI, k % 2) for k in range(2 * STROBE_CYCLES)]
    stop = toggle_at + 2 * STROBE_CYCLES * UI
    body = bench.strobe_alters([(STEP_AT, 1)] + toggles)
    body += [f"tran 1p {stop:.9e} 0 {STEP_LIMIT}", f"write {channel}_strobe.raw"]
    return lines + bench.control(body, saved=CHANNEL_VECTORS), stop


# CTLE

PAIR_DEVICES = ("xin_p", "xin_n", "xref_n", "xref_p", "xtail", "xtailref")


def slicer_pair(netlist):
    """The input and reference pairs and their tails as the slicer netlist holds them."""
    found = {}
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "slicer"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0] in PAIR_DEVICES:
            found[words[0]] = line.strip()
    missing = [name for name in PAIR_DEVICES if name not in found]
    if missing:
        raise CharacteriseError(f"the slicer in {netlist} has no {missing}")
    return [found[name] for name in PAIR_DEVICES]


AC_SWEEP = "dec 50 10e6 20e9"
NOISE_SWEEP = "dec 50 10e6 21e9"  # ngspice's noise grid stops short of its last frequency
NOISE_BAND = (10e6, 20e9)
# Differential source volts for the DC transfer, past the outer slicer ramps (RAMP_WINDOWS
# beyond DAC codes 12 and 52) at a DC gain near 0.4.
TRANSFER_SOURCE = np.linspace(-0.7, 0.7, 29)


def ctle_deck(bench, common_mode):
    """AC transfer and output noise from the pads to the slicer input at every boost code.

    Two sources drive the pads differentially through 50 ohm a side, and their resistors
    are noiseless so that the noise is the receiver's own. Slicers 0 to 2 are
    in reset and 3 to 5 in evaluation, as at a sampling edge.
    """
    lines = bench.head("CTLE transfer and noise", ("rx_front",))
    lines += ["", "* BOOST CODE"] + [f"vb{k} b{k} 0 0" for k in range(3)]
    lines += ["", "* PADS",
              f"vsp srcp 0 dc {common_mode:.5g} ac 0.5",
              f"vsn srcn 0 dc {common_mode:.5g} ac -0.5",
              "rsp srcp padp_rx 50 noisy=0",
              "rsn srcn padn_rx 50 noisy=0"]
    lines += ["", "* RECEIVER",
              f"xfront padp_rx padn_rx {code_nets(bench.trim, 3)} b0 b1 b2 iref_rx slicep slicen vdd 0 rx_front",
              "cwslp slicep 0 20f",
              "cwsln slicen 0 20f"] + bench.reference("iref_rx")
    lines += bench.slicer_load(clockb="hi")
    lines += ["", "* SLICER INPUT STAGE",
              "* The slicer's pairs and tails at the start of evaluation, drains held near vdd,",
              "* inputs on noiseless resistors at the CTLE's output level.",
              ".subckt slicer_pair inp inn refp refn clk left right vss"]
    lines += slicer_pair(bench.netlist) + [".ends",
                                           "vncm ncm 0 1.2",
                                           "vnin nsp ncm dc 0 ac 1",
                                           "rnp nsp ninp 1k noisy=0",
                                           "rnn ncm ninn 1k noisy=0",
                                           "xpair ninp ninn refp refn hi nleft nright 0 slicer_pair",
                                           "rnl vdd nleft 100 noisy=0",
                                           "rnr vdd nright 100 noisy=0"]
    body = [f"alter vb{k} dc = {bench.vdd * bit}" for k, bit in enumerate(bits(4, 3))]
    body += ["op", "let cm = 0.5 * (v(slicep) + v(slicen))", 'echo "ctle_cm 0 $&cm"',
             "alter vncm dc = $&cm",
             "noise v(nleft, nright) vnin dec 50 10e6 50e9",
             "setplot previous",
             "wrdata slicer_noise.txt inoise_spectrum"]
    for index, source in enumerate(TRANSFER_SOURCE):
        body += [f"alter vsp dc = {common_mode + 0.5 * source:.5g}",
                 f"alter vsn dc = {common_mode - 0.5 * source:.5g}",
                 "op",
                 "let slice = v(slicep) - v(slicen)",
                 f'echo "transfer {index} {source:.4g} $&slice"']
    body += [f"alter vsp dc = {common_mode:.5g}", f"alter vsn dc = {common_mode:.5g}"]
    for boost in range(8):
        body += [f"alter vb{k} dc = {bench.vdd * bit}" for k, bit in enumerate(bits(boost, 3))]
        body += [f"ac {AC_SWEEP}",
                 "let gain = (v(slicep) - v(slicen)) / (v(padp_rx) - v(padn_rx))",
                 "let gain_re = real(gain)",
                 "let gain_im = imag(gain)",
                 f"wrdata ctle_ac{boost}.txt gain_re gain_im",
                 f"noise v(slicep, slicen) vsp {NOISE_SWEEP}",
                 "setplot previous",
                 f"wrdata ctle_noise{boost}.txt onoise_spectrum"]
    return lines + bench.control(body, klu=False)


def measure_ctle(workdir):
    """Complex gain on the sweep's grid, and the output noise referred to the pads at peak gain."""
    result = {"boost": [], "noise_out_v_rms": [], "noise_in_v_rms": []}
    freq = None
    for boost in range(8):
        table = read_table(Path(workdir) / f"ctle_ac{boost}.txt", 4)
        noise = read_table(Path(workdir) / f"ctle_noise{boost}.txt", 2)
        if freq is None:
            freq = table[:, 0]
            if freq[0] > 1.001 * NOISE_BAND[0] or freq[-1] < 0.999 * NOISE_BAND[1]:
                raise CharacteriseError(f"the AC sweep covers {freq[0]:.4g} to {freq[-1]:.4g} Hz only")
        if len(table) != len(freq) or not np.allclose(table[:, 0], freq):
            raise CharacteriseError(f"boost {boost}: the AC grid differs from boost 0's")
        gain = table[:, 1] + 1j * table[:, 3]
        total = integrate(noise[:, 0], noise[:, 1], *NOISE_BAND)
        result["boost"].append({"re": gain.real, "im": gain.imag})
        result["noise_out_v_rms"].append(total)
        result["noise_in_v_rms"].append(total / np.max(np.abs(gain)))
    result["freq_hz"] = freq
    return result


# TERMINATION

def term_deck(bench, common_mode):
    """rx_term alone, 10 mV across the pads at common_mode, every trim code."""
    lines = bench.head("termination")
    lines += ["", "* PADS",
              f"vcm cm 0 {common_mode:.5g}",
              "vdp padp cm dc 5m",
              "vdn cm padn dc 5m",
              "", "* TRIM CODE"] + [f"vt{k} t{k} 0 0" for k in range(3)]
    lines += ["", "xterm padp padn t0 t1 t2 0 rx_term"]
    body = []
    for trim in range(8):
        body += [f"alter vt{k} dc = {bench.vdd * bit}" for k, bit in enumerate(bits(trim, 3))]
        body += ["op", "let ohm = (v(padp) - v(padn)) / -i(vdp)", f'echo "term {trim} $&ohm"']
    return lines + bench.control(body, klu=False)


def calibrated_trim(ohm, precision=PRECISION_OHM):
    """Trim that training's termination step commits for rx_term's resistance at each code.

    The step sets codes 0 to 7 in turn and stops at the first code where the comparator, high
    while the termination is above the precision resistor, differs from the code before. It
    keeps whichever of the two codes is not above. Where the comparator never changes, the step
    commits code 7 if it stayed high and code 0 if it stayed low, because rx_term falls with
    the code.
    """
    try:
        ohm = np.asarray(ohm, dtype=float)
    except (TypeError, ValueError):
        raise CharacteriseError("calibrated_trim: the termination table is not numbers") from None
    if ohm.shape != (8,) or not np.all(np.isfinite(ohm)) or np.any(ohm <= 0):
        raise CharacteriseError(f"calibrated_trim: need 8 positive resistances, got {ohm.tolist()}")
    above = ohm > precision
    for code in range(1, 8):
        if above[code] != above[code - 1]:
            return code - 1 if above[code] else code
    return 7 if above[0] else 0


def parse_rows(log, key, fields, count):
    """Lines "key index value..." of a log as a table, one row for every index below count."""
    rows = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) != 2 + fields or words[0] != key:
            continue
        try:
            index = int(words[1])
            rows[index] = [float(word) for word in words[2:]]
        except ValueError:
            raise CharacteriseError(f"garbled {key} line {line!r}") from None
    missing = [index for index in range(count) if index not in rows]
    if missing:
        raise CharacteriseError(f"the log has no {key} line for {missing}")
    table = np.array([rows[index] for index in range(count)])
    if not np.all(np.isfinite(table)):
        raise CharacteriseError(f"non-finite {key} values")
    return table


# THRESHOLD DAC

DAC_STEPS = ((31, 32), (32, 33))
DAC_STEP_AT = 1e-9
DAC_RUN = 4e-6
DAC_VECTORS = ["v(refp)", "v(refn)"]


def dac_deck(bench, common_mode):
    """thr_dac with its slicer on the reference pins: DC at every code, then two one-code steps.

    The slicer's inputs sit on a quiet rx_front output, and its clock is held low.
    """
    lines = bench.head("threshold DAC", ("rx_front",))
    lines += ["", "* CODE"]
    for k in range(6):
        lines += [f"vc{k} c{k}_src 0 pwl(0 0 1 0)", f"rc{k} c{k}_src c{k} 200"]
    lines += ["", "* DAC AND ITS SLICER",
              "xdac c0 c1 c2 c3 c4 c5 refp refn vdd 0 thr_dac",
              "xslice slicep slicen refp refn lo q qb vdd 0 slicer",
              "", "* QUIET FRONT END",
              f"vcm cm 0 {common_mode:.5g}",
              "rpadp cm padp_rx 50",
              "rpadn cm padn_rx 50"] + bench.data_receiver()
    body = []
    for code in range(64):
        body += [f"alter vc{k} pwl = [ 0 {bench.vdd * bit} 1 {bench.vdd * bit} ]"
                 for k, bit in enumerate(bits(code, 6))]
        body += ["op", "let vth = v(refp) - v(refn)", "let vp = v(refp)", "let vn = v(refn)",
                 f'echo "dac {code} $&vth $&vp $&vn"']
    first, second = DAC_STEPS
    for k in range(6):
        changes = [(DAC_STEP_AT, bits(first[1], 6)[k]), (DAC_RUN / 2 + DAC_STEP_AT, bits(second[1], 6)[k])]
        body.append(alter_pwl(f"vc{k}", stepped(bench.vdd * bits(first[0], 6)[k],
                                                 [(t, bench.vdd * b) for t, b in changes], 50e-12)))
    body += [f"tran 1n {DAC_RUN:.5e} 0 {DAC_RUN / 4000:.5e}", "write dac_step.raw"]
    return lines + bench.control(body, saved=DAC_VECTORS)


def measure_dac(log, data):
    table = parse_rows(log, "dac", 3, 64)
    vth = table[:, 0]
    time = data["time"]
    value = data["v(refp)"] - data["v(refn)"]
    results = []
    for (before, after), start in zip(DAC_STEPS, (DAC_STEP_AT, DAC_RUN / 2 + DAC_STEP_AT)):
        stop = start + DAC_RUN / 2 - DAC_STEP_AT
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 10:
            raise CharacteriseError("the DAC step run holds too few points")
        results.append(first_order(time[inside], value[inside], start, vth[before], vth[after]))
    return {"vth_v": vth, "tau_s": max(r[0] for r in results),
            "settle_s": max(r[1] for r in results), "refs_v": table[:, 1:]}


# SLICERS

# Each group's slicers are measured at the DAC code where training puts them (12, 31 and
# 51 at typical), as their input pairs compress a large reference: at slow the outer
# slicers trip more than 50 mV beyond their DAC threshold at codes 7 and 57.
SLICER_CODES = (12, 32, 52, 12, 32, 52)
SLICER_CLOCK_OHM = 100
CLOCK_EDGE = 30e-12
CLOCK_START = 1e-9
KICK_CYCLES = 3
# Volts below and above each group's DAC threshold that its ramp covers: the outer slicers
# trip beyond their thresholds, away from the middle, so their ramps reach further out.
RAMP_WINDOWS = ((100e-3, 25e-3), (25e-3, 25e-3), (25e-3, 100e-3))
RAMP_SLOPE = 4e-3 / 1e-9  # a decision every 4 mV, at one clock a nanosecond
RAMP_SETTLE = 1.5e-9
SLICER_NODES = ["even_t0", "even_t1", "even_t2", "odd_t0", "odd_t1", "odd_t2"]
SLICER_VECTORS = ["v(slicep)", "v(slicen)", "v(clk)", "v(clkb)", "v(xslice1.outl)", "v(xslice1.outr)"] + \
    [f"v({node})" for node in SLICER_NODES]


def ctle_transfer(log):
    """Source differential against slicer differential, which must rise.

    ctle_deck sweeps it at boost code 4, the code of the slicer run, before its boost loop.
    The transfer only places the slicer ramps; their trip points are read at the slicer input
    itself.
    """
    table = parse_rows(log, "transfer", 2, len(TRANSFER_SOURCE))
    if np.any(np.diff(table[:, 0]) <= 0) or np.any(np.diff(table[:, 1]) <= 0):
        raise CharacteriseError("the CTLE's DC transfer does not rise")
    return table


def slicer_schedule(thresholds, transfer):
    """Source differential PWL points: a kickback level, then one slow ramp a slicer group.

    thresholds are the three group thresholds at the slicer input, and transfer the
    CTLE's DC transfer from the source, which maps them back through its compression.
    """
    def source(level):
        if not transfer[0, 1] < level < transfer[-1, 1]:
            raise CharacteriseError(f"{level:.4g} V at the slicer input is beyond the CTLE's reach")
        return float(np.interp(level, transfer[:, 1], transfer[:, 0]))

    points = [(0.0, source(0.5 * (thresholds[1] + thresholds[2])))]
    t = CLOCK_START + KICK_CYCLES * 2 * UI
    ramps = []
    for threshold, (below, above) in zip(thresholds, RAMP_WINDOWS):
        start, stop = threshold - below, threshold + above
        if t > points[-1][0]:
            points.append((t, points[-1][1]))
        points.append((t + 0.1e-9, source(start)))
        t += RAMP_SETTLE
        points.append((t, source(start)))
        ramps.append((t, t + (stop - start) / RAMP_SLOPE))
        t = ramps[-1][1]
        points += [(t_ramp, source(level)) for t_ramp, level in
                   zip(np.linspace(ramps[-1][0], t, 9)[1:], np.linspace(start, stop, 9)[1:])]
    return points, ramps, t + 0.5e-9


def slicer_deck(bench, common_mode, thresholds, transfer):
    """rx_front into the slicers and DACs of rx_decision at the hand-set codes, clocked from the bench.

    The thermometer decoders and demultiplexers are left out, as they only load the latch
    outputs behind the SR latches.
    """
    points, ramps, stop = slicer_schedule(thresholds, transfer)
    positive = [(t, common_mode + 0.5 * v) for t, v in points]
    negative = [(t, common_mode - 0.5 * v) for t, v in points]
    period = 2 * UI
    high = period / 2 - CLOCK_EDGE
    lines = bench.head("slicers", ("rx_front",))
    lines += ["", "* PADS",
              f"vpadp padp_src 0 {pwl(positive)}",
              f"vpadn padn_src 0 {pwl(negative)}",
              "rpadp padp_src padp_rx 50",
              "rpadn padn_src padn_rx 50",
              "", "* SLICER CLOCKS",
              f"vclk clk_src 0 pulse(0 {bench.vdd} {CLOCK_START:.5e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e}"
              f" {high:.5e} {period:.5e})",
              f"vclkb clkb_src 0 pulse({bench.vdd} 0 {CLOCK_START:.5e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e}"
              f" {high:.5e} {period:.5e})",
              f"rclk clk_src clk {SLICER_CLOCK_OHM}",
              f"rclkb clkb_src clkb {SLICER_CLOCK_OHM}",
              "cwck clk 0 16f",
              "cwckb clkb 0 16f",
              "", "* RECEIVER"] + bench.data_receiver()
    lines += ["", "* SLICERS AND DACS"]
    for k, (code, node) in enumerate(zip(SLICER_CODES, SLICER_NODES)):
        clock = "clk" if k < 3 else "clkb"
        lines += [f"xdac{k} {code_nets(code, 6)} refp{k} refn{k} vdd 0 thr_dac",
                  f"xslice{k} slicep slicen refp{k} refn{k} {clock} {node} {node}b vdd 0 slicer",
                  f"cw{node} {node} 0 5f"]
    body = [f"tran 10p {stop:.9e} 0 20p", "write slicers.raw"]
    return lines + bench.control(body, saved=SLICER_VECTORS), ramps, stop


def trip_point(inputs, decisions):
    """Input midway between the last 0 and the first 1 of a rising ramp of decisions."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if len(inputs) != len(decisions) or len(inputs) < 2:
        raise CharacteriseError("trip_point: inputs and decisions differ in length")
    if decisions[0] or not decisions[-1]:
        raise CharacteriseError("the ramp does not cross the slicer's threshold")
    if np.any(np.diff(inputs) <= 0):
        raise CharacteriseError("trip_point: the ramp does not rise")
    first_one = int(np.argmax(decisions))
    last_zero = len(decisions) - 1 - int(np.argmax(~decisions[::-1]))
    if last_zero > first_one:
        raise CharacteriseError("the slicer's decisions do not change once along the ramp")
    return 0.5 * (inputs[last_zero] + inputs[first_one])


def measure_slicers(data, ramps, thresholds, vdd):
    time = data["time"]
    diff = data["v(slicep)"] - data["v(slicen)"]
    half = 0.5 * vdd
    edges = {"clk": crossings(time, data["v(clk)"], half, +1),
             "clkb": crossings(time, data["v(clkb)"], half, +1)}

    # kickback before the first ramp, against the level held ahead of the clocks
    quiet = settled(time, diff, 0.5 * CLOCK_START, 0.95 * CLOCK_START)
    kick_stop = CLOCK_START + KICK_CYCLES * 2 * UI
    inside = (time > CLOCK_START) & (time < kick_stop)
    kickback = float(np.max(np.abs(diff[inside] - quiet)))

    offsets = []
    for slicer in range(6):
        clock = edges["clk" if slicer < 3 else "clkb"]
        start, stop = ramps[slicer % 3]
        sampled = clock[(clock > start + 0.05e-9) & (clock < stop - 0.05e-9)]
        if len(sampled) < 4:
            raise CharacteriseError(f"slicer {slicer}: {len(sampled)} clock edges on its ramp")
        inputs = np.interp(sampled - 10e-12, time, diff)
        decided = np.interp(sampled + 0.8e-9, time, data[f"v({SLICER_NODES[slicer]})"]) > half
        offsets.append(trip_point(inputs, decided) - thresholds[slicer % 3])

    # integration time of the middle slicer at its first decision, until a latch output
    # has fallen by about a PMOS threshold and regeneration takes over
    first = edges["clk"][0]
    drop = min(crossing(time, data[name], vdd - 0.5, after=first - 50e-12, direction=-1)
               for name in ("v(xslice1.outl)", "v(xslice1.outr)"))
    return {"offset_v": offsets, "kickback_v": kickback, "integration_s": drop - first}


def slicer_noise(workdir, integration_s):
    """Input-referred noise of a slicer in evaluation, over the band of its integration time."""
    table = read_table(Path(workdir) / "slicer_noise.txt", 2)
    band = 0.5 / integration_s
    return integrate(table[:, 0], table[:, 1], table[0, 0], band), band


# STROBE PATH

STROBE_PERIOD = 2 * UI
LINE_HOPS = (["v(xrxs.sclk)"] + [f"v(xrxs.xline.n{stage})" for stage in range(6, 61, 6)]
             + ["v(clk)"])
STROBE_VECTORS = ["v(strobep_tx)", "v(stroben_tx)", "v(strobep_rx)", "v(stroben_rx)"] + LINE_HOPS
CODE_EDGE = 50e-12
CODE_SETTLE = 0.3e-9  # the line's switches settle within 200 ps of a code change
FULL_CODES = (0, 127)
FULL_SETTLE = 8e-9  # strobe_rx settles its duty cycle after the operating point
FULL_SWITCH = 12.5e-9
FULL_STOP = 20e-9
# The sine at the pads starts from a zero differential, so the line deck needs no long settle:
# its code-0 delay was within 0.5 ps of its later value from the edge at 3 ns on, at fast and at
# typical. The margin after the predicted exit of each edge covers the delay's departure from a
# straight line between the full path's two codes, 6 ps at most at fast; an edge that outlasts
# it fails the sweep (measure_line).
LINE_START = 4e-9
LINE_MARGIN = 0.08e-9
# The sweep runs every fourth code and the two low bits at both ends of the range: the
# delay of a code is its multiple of four's plus the low bits' increment, the mean of the
# two ends, which is off by half their difference at either end; a sweep where that error
# exceeds LINE_FIT_LIMIT fails. A fit of all seven bit weights alone left 8.4 ps at
# slow_cold, where the upper bits' loads slow the edges that their neighbours' loads then
# delay.
LINE_CODES = tuple(range(0, 128, 4)) + (1, 2, 3, 125, 126, 127)
LINE_FIT_LIMIT = 4e-12  # under half the smallest step of the line, 9 ps at typical

# After the full path's two delay codes the line goes back to code 0 and the duty code is read at
# each end of its range over eight clk periods. The divider pattern repeats every four periods,
# so the high times are averaged over four, and the two averages must agree within
# DUTY_SETTLED. The trim takes about 7 ns to settle from one end to the other at typical. To
# save that wait once, the first code is set at DUTY_FIRST, while the line is still at code 127
# and after the edge that times it has passed the trim (the first pad edge after
# FULL_SWITCH + CODE_SETTLE comes by 13.8 ns). The reset code's duty comes from the full path's
# first window, and the model interpolates between the three codes.
DUTY_RESET = 8
DUTY_SWEEP = (0, 15)
DUTY_FIRST = 15e-9
DUTY_LINE_SETTLE = 3e-9  # the line's switch back to code 0, with the edges inside it
DUTY_SETTLE = 7e-9
DUTY_PERIODS = 4
DUTY_WINDOW = (2 * DUTY_PERIODS + 0.5) * STROBE_PERIOD


def duty_schedule():
    """(code, time set, time its reading starts) for each code of DUTY_SWEEP, and the run's stop."""
    schedule = [(DUTY_SWEEP[0], DUTY_FIRST, FULL_STOP + DUTY_LINE_SETTLE)]
    for code in DUTY_SWEEP[1:]:
        change = schedule[-1][2] + DUTY_WINDOW
        schedule.append((code, change, change + DUTY_SETTLE))
    return schedule, schedule[-1][2] + DUTY_WINDOW


DUTY_STOP = duty_schedule()[1]
DUTY_SETTLED = 1e-12


def code_sources(name, width, changes, vdd):
    """Code pins from PWL sources through 200 ohm, each (time, code) applied at once."""
    lines = []
    for k in range(width):
        points = stepped(vdd * bits(changes[0][1], width)[k],
                         [(t, vdd * bits(code, width)[k]) for t, code in changes[1:]], CODE_EDGE)
        lines += [f"v{name}{k} {name}{k}_src 0 {pwl(points)}", f"r{name}{k} {name}{k}_src {name}{k} 200"]
    return lines


def strobe_receiver(delay_nets, trim, duty_nets=None):
    """rx_strobe at an rx_term trim with the wire loads of analog/rx.spice on its clocks, its
    duty code at reset unless duty_nets are given."""
    duty_nets = duty_nets or code_nets(DUTY_RESET, 4)
    return [f"xrxs strobep_rx stroben_rx {code_nets(trim, 3)} iref_rxs {delay_nets} clk clkb ck2 ck4"
            f" {duty_nets} dhi vdd 0 rx_strobe",
            "cwck clk 0 16f",
            "cwckb clkb 0 16f",
            "cwck2 ck2 0 8f",
            "cwck4 ck4 0 8f"]


def strobe_deck(bench, channel, shunt=False):
    """Strobe driver, channel and rx_strobe clocking the six slicers, at two delay codes, then
    the duty code stepped through DUTY_SWEEP."""
    toggles = [(0.2e-9 + k * UI, (k + 1) % 2) for k in range(int((DUTY_STOP - 0.2e-9) / UI))]
    lines = bench.head(f"strobe path, {channel} channel",
                       ("tx_output", "rx_front", "rx_strobe"), channel)
    lines += ["", "* STROBE DRIVER"] + bench.strobe_driver("lo lo lo")
    lines += ["", "* QUIET DATA PAIR"] + quiet_pair(bench, "padp_tx", "padn_tx")
    lines += ["", "* AGGRESSOR LANE"] + bench.aggressor()
    lines += ["", "* CHANNEL",
              "xchannel ap_tx an_tx padp_tx padn_tx strobep_tx stroben_tx"
              f" ap_rx an_rx padp_rx padn_rx strobep_rx stroben_rx 0 channel_{channel}"]
    lines += ["", "* DELAY AND DUTY CODES"]
    lines += code_sources("d", 7, [(0, FULL_CODES[0]), (FULL_SWITCH, FULL_CODES[1]),
                                   (FULL_STOP, FULL_CODES[0])], bench.vdd)
    lines += code_sources("dc", 4, [(0, DUTY_RESET)] + [(change, code) for code, change, _ in duty_schedule()[0]],
                          bench.vdd)
    lines += ["", "* STROBE RECEIVER"] + strobe_receiver(" ".join(f"d{k}" for k in range(7)), bench.trim,
                                                         " ".join(f"dc{k}" for k in range(4)))
    lines += bench.reference("iref_rxs")
    lines += ["", "* DATA RECEIVER AND SLICERS"] + bench.data_receiver()
    lines += bench.slicer_load(clock="clk", clockb="clkb") + pad_nodeset(bench.vdd)
    # With rx_strobe's duty trim and sense, source stepping and the transient ramp both fail to
    # find the operating point at typical and gmin stepping finds it in about 6 s, so this deck
    # keeps gmin stepping.
    body = ["option gminsteps=1"] + (["option rshunt=1e12"] if shunt else []) + bench.strobe_alters(toggles)
    body += [f"tran 1p {DUTY_STOP:.9e} 0 {STEP_LIMIT}", "write strobe.raw"]
    return lines + bench.control(body, saved=STROBE_VECTORS)


def path_waves(data, vdd):
    pads = data["v(strobep_rx)"] - data["v(stroben_rx)"]
    return [(pads, 0.0)] + [(data[name], 0.5 * vdd) for name in LINE_HOPS]


def full_path_delay(time, waves, start, stop, last):
    """Pad-to-clk delay of a pad edge after start whose clk edge comes before stop, the
    last such edge if last is set, else the first."""
    delays = []
    for edge in crossings(time, waves[0][0], waves[0][1], +1, start, stop):
        try:
            delay = path_delay(time, waves, edge)
        except CharacteriseError:
            break
        if edge + delay >= stop:
            break
        delays.append(delay)
        if not last:
            break
    if not delays:
        raise CharacteriseError(f"strobe path: no edge crosses the whole path between "
                                f"{start:.4g} and {stop:.4g} s")
    return delays[-1]


def measure_strobe(data, vdd):
    """Pad-to-clk delay at both codes of the full path, clk duty error and pad amplitude."""
    time = data["time"]
    waves = path_waves(data, vdd)
    delays = {FULL_CODES[0]: full_path_delay(time, waves, FULL_SETTLE, FULL_SWITCH, last=True),
              FULL_CODES[1]: full_path_delay(time, waves, FULL_SWITCH + CODE_SETTLE, FULL_STOP,
                                             last=False)}

    clock = data["v(clk)"]
    rising = crossings(time, clock, 0.5 * vdd, +1, FULL_SETTLE, FULL_SWITCH)
    falling = crossings(time, clock, 0.5 * vdd, -1, FULL_SETTLE, FULL_SWITCH)
    if len(rising) < 3:
        raise CharacteriseError("strobe path: too few clk edges for the duty cycle")
    period = float(np.mean(np.diff(rising)))
    highs = [falling[falling > edge][0] - edge for edge in rising if np.any(falling > edge)]
    duty_error = float(np.mean(highs)) - 0.5 * period

    pads = waves[0][0]
    inside = (time > FULL_SETTLE) & (time < FULL_SWITCH)
    amplitude = 0.5 * float(np.max(pads[inside]) - np.min(pads[inside]))
    cm = settled(time, 0.5 * (data["v(strobep_rx)"] + data["v(stroben_rx)"]), FULL_SETTLE, FULL_SWITCH)
    return {"delays": delays, "duty_error_s": duty_error, "amplitude_v": amplitude,
            "common_mode_v": cm, "period_s": period}


def high_times(time, clock, level, start, stop):
    """clk's high times of the periods that rise between start and stop and fall by stop plus
    half a period, and the mean period of their rising edges."""
    rising = crossings(time, clock, level, +1, start, stop)
    falling = crossings(time, clock, level, -1, start, stop + 0.5 * STROBE_PERIOD)
    highs = [falling[falling > edge][0] - edge for edge in rising if np.any(falling > edge)]
    if len(rising) < 2 or len(highs) < len(rising):
        raise CharacteriseError(f"strobe path: too few clk edges for the duty cycle between "
                                f"{start:.4g} and {stop:.4g} s")
    return np.array(highs), float(np.mean(np.diff(rising)))


def measure_duty(data, vdd, reset_error):
    """clk's duty error at each code of DUTY_SWEEP and at the reset code, as a table rising in
    code. A code whose two high times differ by more than DUTY_SETTLED has not settled and fails."""
    time = data["time"]
    errors = {DUTY_RESET: float(reset_error)}
    for code, _, start in duty_schedule()[0]:
        halves = [high_times(time, data["v(clk)"], 0.5 * vdd, start + half * DUTY_PERIODS * STROBE_PERIOD,
                             start + (half + 1) * DUTY_PERIODS * STROBE_PERIOD) for half in (0, 1)]
        means = [float(np.mean(highs)) for highs, _ in halves]
        if abs(means[1] - means[0]) > DUTY_SETTLED:
            raise CharacteriseError(f"strobe path: clk's high time at duty code {code} moves by "
                                    f"{1e12 * (means[1] - means[0]):.2f} ps over {DUTY_PERIODS} "
                                    "periods, not settled")
        errors[code] = means[1] - 0.5 * halves[1][1]
    codes = sorted(errors)
    return {"codes": codes, "error_s": [errors[code] for code in codes]}


def line_schedule(delay_first, delay_last, codes=LINE_CODES):
    """Code changes for the sweep, each followed by one edge that crosses the whole line.

    An edge that was inside the line at a code change keeps part of the old code's delay,
    even in the hops that it crosses later, so each code gets its own edge, entering after
    the switches settle. The delay is predicted from the full-path run's two codes. The
    sweep starts at code 0, where the code sources start.
    """
    if codes[0] != 0:
        raise CharacteriseError("the line sweep must start at code 0")
    schedule = []
    t = LINE_START
    for code in codes:
        entry = STROBE_PERIOD * np.ceil((t + CODE_SETTLE) / STROBE_PERIOD)
        predicted = delay_first + (delay_last - delay_first) * code / 127
        end = entry + predicted + LINE_MARGIN
        schedule.append((code, t, entry, end))
        t = end
    return schedule, t + 0.1e-9


def line_deck(bench, amplitude, common_mode, schedule, stop):
    """rx_strobe from a 1 GHz sine at the pads, the delay code changing as scheduled.

    The six slicer clock pins are about 16 fF each, so 48 fF a side stands in for them
    here. The full-path run has the slicers themselves and sets the absolute delay.
    """
    lines = bench.head("strobe delay at every code", ("rx_strobe",))
    lines += ["", "* PADS",
              f"vsp sp_src 0 sin({common_mode:.5g} {amplitude:.5g} 1e9)",
              f"vsn sn_src 0 sin({common_mode:.5g} {-amplitude:.5g} 1e9)",
              "rsp sp_src strobep_rx 50",
              "rsn sn_src stroben_rx 50"]
    lines += ["", "* DELAY CODE"] + code_sources(
        "d", 7, [(0, 0)] + [(change, code) for code, change, _, _ in schedule[1:]], bench.vdd)
    lines += ["", "* STROBE RECEIVER"] + strobe_receiver(" ".join(f"d{k}" for k in range(7)), bench.trim)
    lines += bench.reference("iref_rxs")
    lines += ["cslk clk 0 48f", "cslkb clkb 0 48f"]
    saved = ["v(strobep_rx)", "v(stroben_rx)"] + LINE_HOPS
    body = [f"tran 1p {stop:.9e} 0 {STEP_LIMIT}", "write line.raw"]
    return lines + bench.control(body, saved=saved)


def path_delay(time, waves, start, period=STROBE_PERIOD):
    """Delay from the pad edge at start to clk, following the same edge hop by hop."""
    t = start
    for wave, level in waves[1:]:
        arrival = crossing(time, wave, level, after=t, direction=+1)
        if arrival - t > 0.9 * period:
            raise CharacteriseError(f"a hop of the strobe path takes {arrival - t:.4g} s, "
                                    "over 0.9 of a period")
        t = arrival
    return t - start


def measure_line(data, schedule, vdd):
    time = data["time"]
    waves = path_waves(data, vdd)
    delays = []
    for code, change, entry, end in schedule:
        edges = crossings(time, waves[0][0], waves[0][1], +1, entry - 0.25 * STROBE_PERIOD,
                          entry + 0.25 * STROBE_PERIOD)
        if len(edges) != 1 or edges[0] < change + CODE_SETTLE:
            raise CharacteriseError(f"line sweep: no pad edge after the change to code {code}")
        delay = path_delay(time, waves, edges[0])
        if edges[0] + delay > end:
            raise CharacteriseError(f"line sweep: the edge at code {code} left the line after "
                                    "the next change")
        delays.append(delay)
    return np.array(delays)


def line_table(codes, delays, limit=LINE_FIT_LIMIT):
    """Delay at all 128 codes from every fourth code and the two low bits' increments, and
    the table's largest error at the ends of the range, half the difference between the
    increments measured there."""
    if len(codes) != len(delays):
        raise CharacteriseError("line_table: the sweep has a delay for each code or none")
    measured = dict(zip((int(code) for code in codes), (float(delay) for delay in delays)))
    missing = [code for code in LINE_CODES if code not in measured]
    if missing:
        raise CharacteriseError(f"line_table: no delay for codes {missing}")
    low_start = np.array([measured[k] - measured[0] for k in (1, 2, 3)])
    low_end = np.array([measured[124 + k] - measured[124] for k in (1, 2, 3)])
    residual = 0.5 * float(np.max(np.abs(low_start - low_end)))
    if residual > limit:
        raise CharacteriseError(f"the low bits' delay differs by {2e12 * residual:.3g} ps between "
                                "the two ends of the line's range")
    low = np.concatenate([[0.0], 0.5 * (low_start + low_end)])
    return np.array([measured[code & ~3] + low[code & 3] for code in range(128)]), residual


def measure_step(data, low, high, tx_low, tx_high, count):
    """Normalised step at the RX pads, t = 0 at the TX-pad crossing, from the settled levels."""
    time = data["time"]
    tx = data["v(padp_tx)"] - data["v(padn_tx)"]
    rx = data["v(padp_rx)"] - data["v(padn_rx)"]
    if abs(rx[0] - low) > 1e-3:
        raise CharacteriseError(f"the step starts at {rx[0]:.4g} V, not at the -3 level {low:.4g} V")
    origin = crossing(time, tx, 0.5 * (tx_low + tx_high), after=STEP_AT, direction=+1)
    return normalise_step(resample(time, rx, origin, count), low, high)


def coupled_response(time, aggressor, victim, before, after, count):
    """Victim response per volt of aggressor step, from the aggressor's 50% crossing.

    before and after are (start, stop) windows where the aggressor is settled ahead of
    and after its step.
    """
    low, high = settled(time, aggressor, *before), settled(time, aggressor, *after)
    if abs(high - low) < 1e-3:
        raise CharacteriseError(f"aggressor step of {high - low:.4g} V is too small")
    origin = crossing(time, aggressor, 0.5 * (low + high), after=before[1],
                      direction=1 if high > low else -1)
    base = settled(time, victim, *before)
    return (resample(time, victim, origin, count) - base) / (high - low), origin


NEIGHBOUR_BEFORE = (0.3 * STEP_AT, 0.9 * STEP_AT)  # aggressor settled at -3


def measure_neighbour(data):
    time = data["time"]
    victim = data["v(padp_rx)"] - data["v(padn_rx)"]
    neighbour = data["v(ap_tx)"] - data["v(an_tx)"]
    end = time[-1]
    response, _ = coupled_response(time, neighbour, victim, NEIGHBOUR_BEFORE, (end - 0.4e-9, end),
                                   XTALK_SAMPLES)
    return response


def neighbour_drive(data):
    """The aggressor's TX-pad level a symbol unit in the neighbour step run, and how long its
    pad crossing follows the start of its sources' edge."""
    time = data["time"]
    neighbour = data["v(ap_tx)"] - data["v(an_tx)"]
    low = settled(time, neighbour, *NEIGHBOUR_BEFORE)
    high = settled(time, neighbour, time[-1] - 0.4e-9, time[-1])
    if not high - low > 1e-3:
        raise CharacteriseError(f"aggressor step of {high - low:.4g} V at its TX pads is too small")
    origin = crossing(time, neighbour, 0.5 * (low + high), after=NEIGHBOUR_BEFORE[1], direction=1)
    return (high - low) / 6, origin - STEP_AT


def measure_strobe_step(data):
    """Crosstalk of a strobe step onto the victim, and the toggling strobe's flight time."""
    time = data["time"]
    victim = data["v(padp_rx)"] - data["v(padn_rx)"]
    strobe_tx = data["v(strobep_tx)"] - data["v(stroben_tx)"]
    strobe_rx = data["v(strobep_rx)"] - data["v(stroben_rx)"]
    toggle_at = STEP_AT + XTALK_WINDOW
    quiet = (0.3 * STEP_AT, 0.9 * STEP_AT)
    high = (toggle_at - 0.4e-9, toggle_at - 0.02e-9)
    response, origin = coupled_response(time, strobe_tx, victim, quiet, high, XTALK_SAMPLES)

    # The step's 50% delay picks, for each toggling edge, the RX crossing of that edge.
    low_rx, high_rx = settled(time, strobe_rx, *quiet), settled(time, strobe_rx, *high)
    step_flight = crossing(time, strobe_rx, 0.5 * (low_rx + high_rx), after=origin,
                           direction=+1) - origin
    flights = []
    stop = time[-1] - step_flight - 0.1e-9
    for edge in crossings(time, strobe_tx, 0.0, +1, toggle_at + 1.9e-9, stop):
        arrivals = crossings(time, strobe_rx, 0.0, +1, edge + step_flight - UI,
                             edge + step_flight + UI)
        if len(arrivals) != 1:
            raise CharacteriseError(f"strobe edge at {edge:.4g} s has {len(arrivals)} RX crossings "
                                    "near its step delay")
        flights.append(arrivals[0] - edge)
    if not flights:
        raise CharacteriseError("no toggling strobe edge to time the flight")
    return response, float(np.mean(flights)), step_flight


def pad_levels(data, inner):
    """rx, tx and rx common mode at -3, -1, +1 and +3, from the step run's first point and
    the -1 operating point (rx, tx, cm), the upper two by symmetry."""
    start = [float(data[f"v({pad})"][0]) for pad in ("padp_rx", "padn_rx", "padp_tx", "padn_tx")]
    outer = np.array([start[0] - start[1], start[2] - start[3], 0.5 * (start[0] + start[1])])
    inner = np.asarray(inner, dtype=float)
    if not np.all(np.isfinite(outer)) or inner.shape != (3,) or not np.all(np.isfinite(inner)):
        raise CharacteriseError("the -3 or -1 level is missing or not finite")
    if not outer[0] < inner[0] < 0 or not outer[1] < inner[1] < 0:
        raise CharacteriseError(f"levels -3 and -1 ({outer[0]:.4g} V, {inner[0]:.4g} V) are not "
                                "ordered below zero")
    flip = np.array([-1.0, -1.0, 1.0])
    return np.array([outer, inner, flip * inner, flip * outer])


def settled_mirror(data, low, limit=0.1):
    """The step run's final level against the -3 level negated, which the +3 level is taken to be."""
    time = data["time"]
    rx = data["v(padp_rx)"] - data["v(padn_rx)"]
    final = settled(time, rx, time[-1] - 0.4e-9, time[-1])
    if abs(final + low) > limit * abs(low):
        raise CharacteriseError(f"the step settles at {final:.4g} V, not near the mirrored -3 level "
                                f"{-low:.4g} V")
    return final


def measure_channel(workdir, channel, log):
    entries = []
    common_mode = None
    tail = 0.0
    inner = parse_rows(log, "inner", 3, 8)
    for slew in range(8):
        data = rawfile.read_raw(Path(workdir) / f"{channel}_slew{slew}.raw", CHANNEL_VECTORS)
        check_stop(data, step_run(channel), f"{channel} slew {slew}")
        levels = pad_levels(data, inner[slew])
        rx, tx = levels[:, 0], levels[:, 1]
        if common_mode is None:
            common_mode = float(levels[0, 2])
        settled_mirror(data, rx[0])
        step = measure_step(data, rx[0], rx[3], tx[0], tx[3], STEP_SAMPLES[channel])
        tail = max(tail, float(np.max(np.abs(step[-STEP_SAMPLES[channel] // 20:] - 1))))
        entries.append({"levels_v": rx, "step": step})
    data = rawfile.read_raw(Path(workdir) / f"{channel}_neighbour.raw", CHANNEL_VECTORS)
    check_stop(data, STEP_AT + XTALK_WINDOW, f"{channel} neighbour step")
    return {"slew": entries, "xtalk": {"neighbour": measure_neighbour(data)}}, common_mode, tail


def check_stop(data, stop, what):
    if data["time"][-1] < stop * (1 - 1e-6):
        raise CharacteriseError(f"{what}: the transient stopped at {data['time'][-1]:.4g} s "
                                f"of {stop:.4g} s")


def channel_entry(bench, channel):
    """Steps, crosstalk and strobe flight of one channel at the bench's trim, the pads' common
    mode and the largest step tail."""
    log = bench.run(channel, channel_deck(bench, channel))
    entry, common_mode, tail = measure_channel(bench.workdir, channel, log)
    lines, stop = strobe_step_deck(bench, channel)
    bench.run(f"{channel}_strobe", lines)
    data = rawfile.read_raw(bench.workdir / f"{channel}_strobe.raw", CHANNEL_VECTORS)
    check_stop(data, stop, f"{channel} strobe step")
    entry["xtalk"]["strobe"], entry["strobe_flight_s"], _ = measure_strobe_step(data)
    return entry, common_mode, tail


def channel_entries(bench, channels, trims, jobs=1):
    """channel_entry of every channel at every trim, jobs runs at a time, keyed by (channel, trim).

    The bench's own trim runs in its folder and every other trim in a folder of its own.
    """
    benches = {}
    for trim in trims:
        if trim == bench.trim:
            benches[trim] = bench
        else:
            benches[trim] = Bench(bench.workdir / f"trim{trim}", bench.header, bench.netlist, bench.vdd, trim)
            benches[trim].workdir.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=max(1, int(jobs))) as pool:
        futures = {(channel, trim): pool.submit(channel_entry, benches[trim], channel)
                   for channel in channels for trim in trims}
        results = {key: future.result() for key, future in futures.items()}
    for trim, other in benches.items():
        if other is not bench:
            bench.cpu_s.update({f"{name}_trim{trim}": seconds for name, seconds in other.cpu_s.items()})
            bench.peak_rss_mb = max(bench.peak_rss_mb, other.peak_rss_mb)
    return results


# CHARACTERISATION

def terminated_channels(bench, char, figures, channels, trim=None, all_trims=False, jobs=1):
    """The termination table, then the channels at the trim that training calibrates from it (or
    at trim), into char and figures. Sets the bench's trim and returns the pads' common mode."""

    # TERMINATION
    # The pads' common mode comes from the channel run, which needs the trim first, so the
    # table is taken at mid-supply as on the zq_cal bench.
    log = bench.run("term", term_deck(bench, 0.5 * bench.vdd))
    ohm = parse_rows(log, "term", 1, 8)[:, 0]
    bench.trim = calibrated_trim(ohm) if trim is None else int(trim)
    char["term"] = {"ohm": ohm, "common_mode_v": 0.5 * bench.vdd}
    figures["term_trim"] = bench.trim
    figures["term_ohm_trimmed"] = ohm[bench.trim]

    # DRIVER, CHANNEL AND PADS
    trims = list(range(8)) if all_trims else [bench.trim]
    entries = channel_entries(bench, channels, trims, jobs)
    common_mode = None
    for channel in channels:
        char["channels"][channel] = {
            "trim": bench.trim,
            "trims": {str(code): entries[channel, code][0] for code in trims}}
        entry, cm, tail = entries[channel, bench.trim]
        if common_mode is None:
            common_mode = cm
        figures[f"{channel}_outer_mv"] = 1e3 * entry["slew"][0]["levels_v"][3]
        figures[f"{channel}_step_tail"] = tail
        figures[f"{channel}_strobe_flight_ps"] = 1e12 * entry["strobe_flight_s"]
    return common_mode


def characterise(workdir, header, netlist, channels, vdd, corner="typical", process="tt", temp=27.0,
                 trim=None, all_trims=False, jobs=1):
    """Run every block characterisation at one corner and return the file's content and figures.

    Every receiver sits at the trim that training calibrates from the termination table, or at
    trim where it is given. With all_trims the channels are characterised at all eight trims
    as well, jobs runs at a time.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    bench = Bench(workdir, header, netlist, vdd)
    char = {"schema": SCHEMA, "corner": corner, "process": process, "vdd": float(vdd),
            "temp": float(temp), "ui_s": UI, "dt_s": DT, "channels": {}}
    figures = {}

    common_mode = terminated_channels(bench, char, figures, channels, trim, all_trims, jobs)

    # CTLE
    log = bench.run("ctle", ctle_deck(bench, common_mode))
    ctle = measure_ctle(workdir)
    transfer = ctle_transfer(log)
    char["ctle"] = {"freq_hz": ctle["freq_hz"], "boost": ctle["boost"],
                    "noise_in_v_rms": ctle["noise_in_v_rms"],
                    "noise_out_v_rms": ctle["noise_out_v_rms"], "noise_band_hz": list(NOISE_BAND)}

    # THRESHOLD DAC
    log = bench.run("dac", dac_deck(bench, common_mode))
    data = rawfile.read_raw(workdir / "dac_step.raw", DAC_VECTORS)
    check_stop(data, DAC_RUN, "DAC step")
    dac = measure_dac(log, data)
    char["dac"] = {"vth_v": dac["vth_v"], "tau_s": dac["tau_s"], "settle_s": dac["settle_s"]}
    figures["dac_tau_ns"] = 1e9 * dac["tau_s"]
    figures["dac_settle_ns"] = 1e9 * dac["settle_s"]

    # SLICERS
    thresholds = [dac["vth_v"][code] for code in SLICER_CODES[:3]]
    lines, ramps, stop = slicer_deck(bench, common_mode, thresholds, transfer)
    bench.run("slicers", lines)
    data = rawfile.read_raw(workdir / "slicers.raw", SLICER_VECTORS)
    check_stop(data, stop, "slicers")
    slicers = measure_slicers(data, ramps, thresholds, vdd)
    noise, band = slicer_noise(workdir, slicers["integration_s"])
    char["slicer"] = {"offset_v": slicers["offset_v"], "kickback_v": slicers["kickback_v"],
                      "noise_v_rms": noise, "noise_band_hz": band}
    figures["kickback_mv"] = 1e3 * slicers["kickback_v"]
    figures["slicer_noise_mv"] = 1e3 * noise

    # STROBE PATH
    channel = channels[0]
    try:
        bench.run("strobe", strobe_deck(bench, channel))
    except CharacteriseError as error:
        # At fast on the short channel's trim every operating-point method failed, and a 1e12 ohm
        # shunt on every node found the point, so the run is repeated once with that shunt.
        if "timestep too small" not in str(error) and "could not be simulated" not in str(error):
            raise
        bench.run("strobe_shunt", strobe_deck(bench, channel, shunt=True))
        bench.cpu_s["strobe"] += bench.cpu_s.pop("strobe_shunt")
    data = rawfile.read_raw(workdir / "strobe.raw", STROBE_VECTORS)
    check_stop(data, DUTY_STOP, "strobe path")
    strobe = measure_strobe(data, vdd)
    duty = measure_duty(data, vdd, strobe["duty_error_s"])
    swept = float(np.mean(np.asarray(data["time"]) > FULL_STOP))
    first, last = (strobe["delays"][code] for code in FULL_CODES)
    schedule, stop = line_schedule(first, last)
    bench.run("line", line_deck(bench, strobe["amplitude_v"], strobe["common_mode_v"], schedule, stop))
    data = rawfile.read_raw(workdir / "line.raw", ["v(strobep_rx)", "v(stroben_rx)"] + LINE_HOPS)
    check_stop(data, stop, "line sweep")
    line, fit = line_table([code for code, _, _, _ in schedule], measure_line(data, schedule, vdd))
    delay = line + (first - line[FULL_CODES[0]])
    char["strobe"] = {"delay_s": delay, "duty_error_s": strobe["duty_error_s"], "duty": duty,
                      "channel": channel, "trim": bench.trim}
    figures["delay_code0_ps"] = 1e12 * delay[0]
    figures["delay_range_ps"] = 1e12 * (delay[-1] - delay[0])
    figures["delay_check_ps"] = 1e12 * (last - delay[FULL_CODES[1]])
    figures["delay_fit_ps"] = 1e12 * fit
    figures["strobe_duty_ps"] = 1e12 * strobe["duty_error_s"]
    for code, error in zip(duty["codes"], duty["error_s"]):
        figures[f"strobe_duty_code{code}_ps"] = 1e12 * error
    # The sweep's CPU is estimated as its share of the strobe run's time points.
    figures["duty_sweep_cpu_s"] = bench.cpu_s["strobe"] * swept

    char["cpu_s"] = sum(bench.cpu_s.values())
    figures["cpu_s"] = char["cpu_s"]
    figures["peak_rss_mb"] = bench.peak_rss_mb
    for name, seconds in bench.cpu_s.items():
        figures[f"cpu_{name}_s"] = seconds
    return char, figures


def write_json(char, path):
    text = json.dumps(rounded(char), separators=(",", ":"))
    Path(path).write_text(text + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="block characterisation at one corner for the link model")
    parser.add_argument("--channel", action="append", choices=("long", "short"),
                        help="channel to characterise, repeated for both (default long)")
    parser.add_argument("--out", help="JSON file to write (default $SIGNOFF_DIR/char.json)")
    parser.add_argument("--all-trims", action="store_true",
                        help="characterise the channels at all eight rx_term trims as well")
    parser.add_argument("--jobs", type=int, default=1, help="channel runs at a time (default 1)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        raise CharacteriseError("--jobs must be at least 1")

    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise CharacteriseError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's models and cells")
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    char, figures = characterise(workdir, header, netlist, args.channel or ["long"],
                                 float(os.environ.get("SIGNOFF_VDD", "1.8")),
                                 os.environ.get("SIGNOFF_CORNER", "typical"),
                                 os.environ.get("SIGNOFF_PROCESS", "tt"),
                                 float(os.environ.get("SIGNOFF_TEMP", "27")),
                                 all_trims=args.all_trims, jobs=args.jobs)
    write_json(char, args.out or workdir / "char.json")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CharacteriseError, rawfile.RawFileError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)
