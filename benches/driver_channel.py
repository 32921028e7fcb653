import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import eye, pam4, rawfile  # noqa: E402
from model.characterise import (OP_OPTIONS, UI, Bench, CharacteriseError, code_nets,  # noqa: E402
                                slew_alters)
from model.lane import LaneError, overshoot_pct  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

CHANNELS = ("short", "long")
CODES = range(8)
LEVELS = (-3, -1, 1, 3)
REFERENCE_OHM = 100.0
FIXTURE_OHM = 100.0
FIXTURE_PAD_F = 200e-15
GRID = (10e6, 3e9, 300)  # ac lin: 10 MHz steps
REPORTED_HZ = (10e6, 500e6, 1e9, 2e9, 3e9)
# rx_term code 4 (98 ohm at typical) stands for the calibrated code, which this bench does not know per corner.
TRIM = 4

# PATTERN
# The run starts at +3, so its operating point gives the settled +3 level that the held step ends on. An
# operating point of its own on the long channel costs 5 CPU s.
LEAD_SYMBOLS = 2
PRBS_SYMBOLS = 48
HOLD_SYMBOLS = 8
STEP_HOLD_SYMBOLS = 12  # the +3 hold, long enough for the long channel's echoes to die
START = 0.2e-9
PAD_LATENCY = (0.0, 4 * UI)
RX_LATENCY = (0.0, 16 * UI)
# The eyes skip the lead-in symbols and the next 8, two round trips of the long channel. With 2 symbols
# skipped, the lead-in's tail took the long channel's pad eye at code 7 from 53.6 to 29.6 mV.
SKIP = LEAD_SYMBOLS + 8
SETTLE_BAND = 0.05
# Twice the characterisation's step limit, to keep the bench within its CPU budget. On the long channel at
# code 0 (typical) it moved the pad eye from 116.7 to 117.8 mV, settling by 0.5 ps and overshoot by 0.004%.
STEP_LIMIT = "20p"
SAVED = ["v(padp_tx)", "v(padn_tx)", "v(padp_rx)", "v(padn_rx)"]


class ChannelBenchError(RuntimeError):
    pass


# STIMULUS

def pattern():
    """+3, PAM4 PRBS7 symbols, then -3 and +3 held."""
    msb, lsb = pam4.pam4_prbs7(PRBS_SYMBOLS)
    prbs = pam4.bits_to_levels(msb, lsb)
    return np.concatenate([np.full(LEAD_SYMBOLS, 3), prbs, np.full(HOLD_SYMBOLS, -3),
                           np.full(STEP_HOLD_SYMBOLS, 3)])


def data_symbols(symbols):
    return symbols[:LEAD_SYMBOLS + PRBS_SYMBOLS]


def symbol_changes(symbols):
    return [(START + k * UI, int(s)) for k, s in enumerate(symbols)]


def run_stop(symbols):
    return START + len(symbols) * UI + 0.1e-9


# ADMITTANCE AND REFLECTION

def port_admittance(vd, port_amps=0.5):
    """Differential admittance of a port driven by port_amps into p and out of n."""
    return port_amps / np.asarray(vd, dtype=complex)


def driver_admittance(freq, vd, load_ohm=FIXTURE_OHM, pad_f=FIXTURE_PAD_F):
    """The driver's own admittance from the fixture's port voltage: the load resistor and the two
    pad capacitors in series across the pads are taken off."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    return port_admittance(vd) - 1 / load_ohm - 1j * omega * pad_f / 2


def reflection_of_admittance(y, reference=REFERENCE_OHM):
    return (1 - reference * y) / (1 + reference * y)


def reflection_of_impedance(z, reference=REFERENCE_OHM):
    return (z - reference) / (z + reference)


def worst_echo(gamma_near, z_in, code):
    """Round-trip echo at each frequency, the largest over the levels of one code: the near-end
    reflection times the reflection looking into the channel."""
    gamma_in = reflection_of_impedance(z_in)
    return np.max([np.abs(gamma_near[code, level] * gamma_in) for level in LEVELS], axis=0)


def read_table(path, columns):
    """wrdata table with a name row, every named column present and every value finite."""
    path = Path(path)
    if not path.is_file():
        raise ChannelBenchError(f"{path}: table not found")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        raise ChannelBenchError(f"{path}: no column {missing}")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ChannelBenchError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or not len(rows) or not np.isfinite(rows).all():
        raise ChannelBenchError(f"{path}: garbled table")
    return {name: rows[:, names.index(name)] for name in columns}


def grid_index(freq, wanted):
    index = int(np.argmin(np.abs(freq - wanted)))
    if abs(freq[index] - wanted) > 1e-6 * wanted:
        raise ChannelBenchError(f"{wanted:.3g} Hz is not on the ac grid")
    return index


# SETTLING AND EYES

def settle_time(time, value, start, stop, low, high, band=SETTLE_BAND):
    """Time from the step's 50% crossing after start to the last exit from band * step about high,
    interpolated to the band's edge. The step may rise or fall; it must be inside the band by stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) != len(value) or len(time) < 2 or not np.isfinite(value).all():
        raise ChannelBenchError("the waveform and its time axis do not match")
    step = high - low
    if abs(step) < 1e-3:
        raise ChannelBenchError(f"a step of {step:.3g} V is too small to settle")
    if time[0] > start or time[-1] < stop:
        raise ChannelBenchError("the run does not cover the step")
    window = (time >= start) & (time <= stop)
    t, v = time[window], value[window]
    rising = (v - 0.5 * (low + high)) * np.sign(step)
    after = np.nonzero((rising[:-1] < 0) & (rising[1:] >= 0))[0]
    if not len(after):
        raise ChannelBenchError("the step has no 50% crossing")
    k = after[0]
    t50 = t[k] + (t[k + 1] - t[k]) * -rising[k] / (rising[k + 1] - rising[k])
    excess = np.abs(v - high) - band * abs(step)
    outside = np.nonzero(excess > 0)[0]
    last = outside[-1]
    if last == len(v) - 1:
        raise ChannelBenchError(f"the step is not within {100 * band:g}% by {stop:.4g} s")
    t_settle = t[last] + (t[last + 1] - t[last]) * excess[last] / (excess[last] - excess[last + 1])
    return t_settle - t50


def pad_eye(time, vd, symbols):
    """Smallest of the three eye heights (mV) at the transmit pads, each at its best phase."""
    try:
        result = eye.pam4_eyes(time, vd, symbols, UI, START, n_skip=SKIP, latency_range=PAD_LATENCY)
    except ValueError as error:
        raise ChannelBenchError(f"pad eye: {error}") from None
    return result["height_mv"], result["latency"]


def receiver_overshoot(time, vd, symbols):
    """overshoot_pct of the held -3 and +3 at the receiver pads, placed by the pads' own latency."""
    latency = eye.find_latency(time, vd, data_symbols(symbols), UI, START, n_skip=SKIP,
                               latency_range=RX_LATENCY)
    low_start = START + latency + (LEAD_SYMBOLS + PRBS_SYMBOLS) * UI
    high_start = low_start + HOLD_SYMBOLS * UI
    high_end = START + latency + len(symbols) * UI
    try:
        return overshoot_pct(time, vd, low_start, high_start, min(high_end, time[-1]), UI)
    except LaneError as error:
        raise ChannelBenchError(f"receiver overshoot: {error}") from None


# DECKS

def fixture_deck(bench):
    """The transmitter into the fixture, an ac port on its pads, every code at every level."""
    lines = bench.head("driver admittance", ("tx_output",))
    lines += ["", "* SLEW CODE"] + [f"vs{k} s{k} 0 0" for k in range(3)]
    lines += ["", "* DATA DRIVER"] + bench.data_driver("s0 s1 s2")
    lines += ["", "* FIXTURE",
              f"rload padp_tx padn_tx {FIXTURE_OHM:g}",
              f"cpadp padp_tx 0 {FIXTURE_PAD_F:.4g}",
              f"cpadn padn_tx 0 {FIXTURE_PAD_F:.4g}",
              "iadp 0 padp_tx dc 0 ac 0.5",
              "iadn padn_tx 0 dc 0 ac 0.5"]
    body = ["set wr_singlescale", "set wr_vecnames"]
    for code in CODES:
        body += slew_alters(code, bench.vdd)
        for level in LEVELS:
            body += bench.symbol_alters(level)
            body += [f"ac lin {GRID[2]} {GRID[0]:.6g} {GRID[1]:.6g}",
                     "let vdr = real(v(padp_tx) - v(padn_tx))",
                     "let vdi = imag(v(padp_tx) - v(padn_tx))",
                     "let vcm = real(v(padp_tx) + v(padn_tx)) / 2",
                     f"wrdata fixture_{code}_{level + 3}.txt vdr vdi",
                     "destroy all"]
        # common mode of the pads, for the channels' hold
        if code == 0:
            body += bench.symbol_alters(-3) + ["op", "let vcm = (v(padp_tx) + v(padn_tx)) / 2",
                                               'echo "pad_cm $&vcm"', "destroy all"]
    return lines + bench.control(body)


def input_deck(bench, common_mode, channels=ROOT / "channel"):
    """Both channels, their near ends on an ac port held at the pads' common mode, their far ends
    on rx_term. The aggressor and strobe conductors are held quiet as in the characterisation."""
    lines = bench.head("channel input impedance", ())
    for channel in CHANNELS:
        lines.append(f".include {channels}/{channel}.spice")
    lines += [f"vcm cm 0 {common_mode:.5g}", f"vagcm agcm 0 {common_mode:.5g}"]
    for channel in CHANNELS:
        c = channel[0]
        lines += ["", f"* {channel.upper()} CHANNEL",
                  f"xchannel_{c} ap_{c} an_{c} vp_{c} vn_{c} sp_{c} sn_{c} "
                  f"apr_{c} anr_{c} vpr_{c} vnr_{c} spr_{c} snr_{c} 0 channel_{channel}",
                  # A 200 kohm hold on each pad sets the bias and costs 0.03% of the admittance.
                  f"xholdp_{c} vp_{c} cm 0 sky130_fd_pr__res_high_po w=0.35 l=215",
                  f"xholdn_{c} vn_{c} cm 0 sky130_fd_pr__res_high_po w=0.35 l=215",
                  f"iinp_{c} 0 vp_{c} dc 0 ac 0.5",
                  f"iinn_{c} vn_{c} 0 dc 0 ac 0.5",
                  f"xterm_{c} vpr_{c} vnr_{c} {code_nets(TRIM, 3)} 0 rx_term",
                  f"xsterm_{c} spr_{c} snr_{c} {code_nets(TRIM, 3)} 0 rx_term",
                  f"xsholdp_{c} sp_{c} cm 0 sky130_fd_pr__res_high_po w=0.35 l=21.5",
                  f"xsholdn_{c} sn_{c} cm 0 sky130_fd_pr__res_high_po w=0.35 l=21.5",
                  f"ragp_{c} ap_{c} agcm 50",
                  f"ragn_{c} an_{c} agcm 50",
                  f"ragpf_{c} apr_{c} agcm 50",
                  f"ragnf_{c} anr_{c} agcm 50"]
    body = ["set wr_singlescale", "set wr_vecnames",
            f"ac lin {GRID[2]} {GRID[0]:.6g} {GRID[1]:.6g}"]
    for channel in CHANNELS:
        c = channel[0]
        body += [f"let zr_{c} = real(v(vp_{c}) - v(vn_{c})) / 0.5",
                 f"let zi_{c} = imag(v(vp_{c}) - v(vn_{c})) / 0.5"]
    body.append("wrdata input.txt " + " ".join(f"zr_{c[0]} zi_{c[0]}" for c in CHANNELS))
    return lines + bench.control(body)


def pattern_deck(bench, channel, symbols):
    """The transmitter on the channel with rx_term at the far end, the PRBS and the held step at
    every code."""
    lines = bench.head(f"{channel} channel pattern", ("tx_output",), channel)
    lines += ["", "* SLEW CODE"] + [f"vs{k} s{k} 0 0" for k in range(3)]
    lines += ["", "* DATA DRIVER"] + bench.data_driver("s0 s1 s2")
    lines += ["", "* QUIET STROBE PAIR",
              f"vmid mid 0 {0.5 * bench.vdd:.4g}",
              "xholdp strobep_tx mid 0 sky130_fd_pr__res_high_po w=0.35 l=21.5",
              "xholdn stroben_tx mid 0 sky130_fd_pr__res_high_po w=0.35 l=21.5"]
    lines += ["", "* AGGRESSOR LANE"] + bench.aggressor()
    lines += ["", "* CHANNEL",
              "xchannel ap_tx an_tx padp_tx padn_tx strobep_tx stroben_tx"
              f" ap_rx an_rx padp_rx padn_rx strobep_rx stroben_rx 0 channel_{channel}",
              "", "* RECEIVER TERMINATIONS",
              f"xterm padp_rx padn_rx {code_nets(TRIM, 3)} 0 rx_term",
              f"xsterm strobep_rx stroben_rx {code_nets(TRIM, 3)} 0 rx_term",
              ".nodeset " + " ".join(f"v({pad})={0.5 * bench.vdd:.4g}"
                                     for pad in ("padp_tx", "padn_tx", "padp_rx", "padn_rx"))]
    # Every transient starts from a reset circuit, as in the characterisation.
    body = []
    restart = ["reset", "option klu"] + OP_OPTIONS + ["save " + " ".join(SAVED)]
    stop = run_stop(symbols)
    for code in CODES:
        body += (restart if code else []) + slew_alters(code, bench.vdd)
        body += bench.symbol_alters(int(symbols[0]), symbol_changes(symbols)[1:])
        body += [f"tran 1p {stop:.9e} 0 {STEP_LIMIT}", f"write {channel}_{code}.raw"]
    return lines + bench.control(body, saved=SAVED)


def parse_common_mode(log):
    values = [float(line.split()[1]) for line in log.splitlines() if line.startswith("pad_cm ")]
    if len(values) != 1 or not 0 < values[0] < 5:
        raise ChannelBenchError(f"pad common mode not read: {values}")
    return values[0]


# MEASUREMENT

def step_levels(time, vd, step_at):
    """The settled +3 level from the run's operating point and the -3 level over the last UI before
    the held step."""
    high = float(vd[0])
    before = (time >= step_at - UI) & (time < step_at)
    if time[0] != 0 or not np.any(before):
        raise ChannelBenchError("the run does not start from its operating point or misses the step")
    low = float(np.mean(vd[before]))
    if not high > 0.05 > -0.05 > low:
        raise ChannelBenchError(f"held levels {low:.4g} V and {high:.4g} V are not -3 and +3")
    return low, high


def measure_pattern(workdir, channel, symbols):
    step_at = START + (LEAD_SYMBOLS + PRBS_SYMBOLS + HOLD_SYMBOLS) * UI
    stop = run_stop(symbols)
    results = {}
    for code in CODES:
        data = rawfile.read_raw(Path(workdir) / f"{channel}_{code}.raw", SAVED)
        if data["time"][-1] < stop * (1 - 1e-6):
            raise ChannelBenchError(f"{channel} code {code}: the run stopped at {data['time'][-1]:.4g} s")
        time = data["time"]
        tx = data["v(padp_tx)"] - data["v(padn_tx)"]
        rx = data["v(padp_rx)"] - data["v(padn_rx)"]
        height, _ = pad_eye(time, tx, data_symbols(symbols))
        settle = settle_time(time, tx, step_at, stop - 0.1e-9, *step_levels(time, tx, step_at))
        results[code] = {"eye_mv": height, "settle_ps": 1e12 * settle}
        if channel == "short":
            results[code]["overshoot_pct"] = receiver_overshoot(time, rx, symbols)
    return results


def echo_table(workdir):
    """Near-end reflection of every code and level, and the channels' round-trip echoes."""
    inputs = read_table(Path(workdir) / "input.txt",
                        ["frequency"] + [f"z{part}_{c[0]}" for c in CHANNELS for part in "ri"])
    freq = inputs["frequency"]
    z_in = {c: inputs[f"zr_{c[0]}"] + 1j * inputs[f"zi_{c[0]}"] for c in CHANNELS}
    gamma_near = {}
    for code in CODES:
        for level in LEVELS:
            table = read_table(Path(workdir) / f"fixture_{code}_{level + 3}.txt", ["frequency", "vdr", "vdi"])
            if len(table["frequency"]) != len(freq) or np.any(np.abs(table["frequency"] - freq) > 1):
                raise ChannelBenchError(f"fixture_{code}_{level + 3}.txt: frequency grid differs")
            y = driver_admittance(freq, table["vdr"] + 1j * table["vdi"])
            gamma_near[code, level] = reflection_of_admittance(y)
    return freq, z_in, gamma_near


def report(freq, z_in, gamma_near, patterns):
    """Printed figures: the channels' input reflection, then each code's echoes, settling, pad eyes
    and receiver overshoot."""
    lines = []
    points = [grid_index(freq, f) for f in REPORTED_HZ]
    for channel in CHANNELS:
        gamma_in = np.abs(reflection_of_impedance(z_in[channel]))
        for point in points:
            lines.append(f"channel {channel} freq {freq[point]:.3g}")
            lines.append(f"gamma_in_{channel} = {gamma_in[point]:.6g}")
    first = {channel: patterns[channel][0]["eye_mv"] for channel in CHANNELS}
    for code in CODES:
        echoes = {channel: worst_echo(gamma_near, z_in[channel], code) for channel in CHANNELS}
        for point in points:
            lines.append(f"code {code} freq {freq[point]:.3g}")
            for channel in CHANNELS:
                lines.append(f"echo_{channel} = {echoes[channel][point]:.6g}")
        lines.append(f"code {code}")
        for channel in CHANNELS:
            lines.append(f"echo_{channel}_worst = {np.max(echoes[channel]):.6g}")
        for channel in CHANNELS:
            result = patterns[channel][code]
            lines.append(f"settle_{channel}_ps = {result['settle_ps']:.6g}")
            lines.append(f"pad_eye_{channel}_mv = {result['eye_mv']:.6g}")
            if first[channel] <= 0:
                raise ChannelBenchError(f"the {channel} channel's pad eye is closed at code 0")
            lines.append(f"pad_eye_{channel}_ratio = {result['eye_mv'] / first[channel]:.6g}")
        lines.append(f"rx_overshoot_pct = {patterns['short'][code]['overshoot_pct']:.6g}")

    # The slew codes are there to lower the short channel's ringing, so the least overshoot
    # of codes 1 to 7 is also given against code 0's.
    base = patterns["short"][0]["overshoot_pct"]
    if base <= 0:
        raise ChannelBenchError("the short channel does not overshoot at code 0, so no code can lower it")
    least = min(patterns["short"][code]["overshoot_pct"] for code in CODES if code > 0)
    lines.append(f"rx_overshoot_least_ratio = {least / base:.6g}")
    return lines


def main(argv=None):
    argparse.ArgumentParser(description="driver on the real channels at every slew code").parse_args(argv)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ChannelBenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's models and cells")
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    benches = {name: Bench(workdir, header, netlist, vdd) for name in ("fixture", *CHANNELS)}
    symbols = pattern()

    # Two ngspice runs at a time: the long channel's pattern beside the rest.
    def pattern_run(channel):
        return benches[channel].run(f"pattern_{channel}", pattern_deck(benches[channel], channel, symbols))

    with ThreadPoolExecutor(max_workers=1) as pool:
        long_run = pool.submit(pattern_run, "long")
        pattern_run("short")
        log = benches["fixture"].run("fixture", fixture_deck(benches["fixture"]))
        benches["fixture"].run("input", input_deck(benches["fixture"], parse_common_mode(log)))
        long_run.result()

    patterns = {channel: measure_pattern(workdir, channel, symbols) for channel in CHANNELS}
    freq, z_in, gamma_near = echo_table(workdir)
    lines = report(freq, z_in, gamma_near, patterns)
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    lines.append(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.6g}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ChannelBenchError, CharacteriseError, rawfile.RawFileError) as error:
        print(f"driver_channel: {error}", file=sys.stderr)
        sys.exit(1)
