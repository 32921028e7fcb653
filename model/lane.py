import argparse
import os
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import energy, eye, pam4, rawfile  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
UI = 500e-12
WORD = 8 * UI
STARTUP_SYMBOLS = 16
DEMUX_ORDER = (0, 1, 2, 3)
SUPPLIES = {"vdd_tx": "vtx", "vdd_txs": "vtxs", "vdd_rx": "vrx", "vdd_rxs": "vrxs"}


class LaneError(RuntimeError):
    pass


@dataclass
class Codes:
    """Fixed register codes used until the logic trains them."""

    slew: int = 0
    boost: int = 4
    trim: int = 4
    delay: int = 2
    thresholds: tuple = (7, 32, 57, 7, 32, 57)

    def describe(self):
        return (f"slew {self.slew}, boost {self.boost}, trim {self.trim}, "
                f"delay {self.delay}, thresholds {list(self.thresholds)}")


@dataclass
class Timing:
    """Bench timing against the 1 GHz bench clock, taken from the serializer's bench."""

    reset_end: float = 5.495e-9
    first_launch: float = 4.52e-9
    order: tuple = (0, 1, 2, 3, 4, 5, 6, 7)
    edge: float = 50e-12
    clock_edge: float = 40e-12


@dataclass
class Stimulus:
    symbols: np.ndarray
    msb: np.ndarray
    lsb: np.ndarray
    words: int
    aggressor: np.ndarray = field(default=None)


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def pwl(times, levels, edge):
    """PWL points for a stepped waveform that changes at each time with a linear edge."""
    points = [(0.0, levels[0])]
    for t, previous, level in zip(times, levels[:-1], levels[1:]):
        if level != previous:
            points.append((t, previous))
            points.append((t + edge, level))
    return " ".join(f"{t:.4e} {v:.4g}" for t, v in points)


def make_stimulus(words, seed_aggressor=0x5A):
    count = words * 8
    msb, lsb = pam4.pam4_prbs7(count)
    aggressor = pam4.bits_to_levels(pam4.prbs7(count, seed_aggressor), pam4.prbs7(count, 0x11))
    return Stimulus(pam4.bits_to_levels(msb, lsb), msb, lsb, words, aggressor)


def source_lines(stim, timing, vdd):
    """Bench clock, reset and the 16 data inputs, each through its source impedance."""
    lines = []
    period = 2 * UI
    low, high = 0.75, 1.05
    edge = timing.clock_edge
    lines.append("* BENCH CLOCK")
    lines.append(f"vckp ckp_src 0 pulse({low} {high} 0 {edge:.3e} {edge:.3e} "
                 f"{period / 2 - edge:.4e} {period:.4e})")
    lines.append(f"vckn ckn_src 0 pulse({high} {low} 0 {edge:.3e} {edge:.3e} "
                 f"{period / 2 - edge:.4e} {period:.4e})")
    lines.append("rckp ckp_src ckp 50")
    lines.append("rckn ckn_src ckn 50")

    lines.append("* DIVIDER RESET")
    lines.append(f"vrst rst_src 0 pwl(0 {vdd} {timing.reset_end:.4e} {vdd} "
                 f"{timing.reset_end + timing.edge:.4e} 0)")
    lines.append("rrst rst_src rst 200")

    lines.append("* DATA WORDS")
    launches = [timing.first_launch + w * WORD for w in range(stim.words)]
    for plane, name in ((stim.msb, "dm"), (stim.lsb, "dl")):
        for pin in range(8):
            slot = timing.order.index(pin)
            levels = [0.0] + [vdd * plane[w * 8 + slot] for w in range(stim.words)]
            lines.append(f"v{name}{pin} {name}{pin}_src 0 pwl({pwl(launches, levels, timing.edge)})")
            lines.append(f"r{name}{pin} {name}{pin}_src {name}{pin} 200")
    return lines


def aggressor_lines(stim, timing, start):
    """Neighbouring lane: independent PAM4 PRBS through 50 ohm a side, 100 ohm at the far end."""
    times = [start + n * UI for n in range(len(stim.aggressor))]
    levels = [0.0] + list(stim.aggressor)
    swing = 2 * 0.0667
    positive = [0.9 + swing * v / 2 for v in levels]
    negative = [0.9 - swing * v / 2 for v in levels]
    return [
        "* AGGRESSOR LANE",
        f"vagp agp_src 0 pwl({pwl(times, positive, timing.edge)})",
        f"vagn agn_src 0 pwl({pwl(times, negative, timing.edge)})",
        "ragp agp_src ap_tx 50",
        "ragn agn_src an_tx 50",
        "vagcm agcm 0 0.9",
        "ragpf ap_rx agcm 50",
        "ragnf an_rx agcm 50",
    ]


def code_nets(value, width):
    """Static code bits, least significant first, tied to the bench's high and low rails."""
    return ["hi" if b else "lo" for b in bits(value, width)]


SAVED = ["v(slicep)", "v(slicen)", "v(padp_rx)", "v(padn_rx)", "v(padp_tx)", "v(padn_tx)",
         "v(clk)", "v(ck4)"] + [f"v(q{k})" for k in range(16)] + \
        ["i(vdd_tx)", "i(vdd_txs)", "i(vdd_rx)", "i(vdd_rxs)", "v(vtx)", "v(vtxs)", "v(vrx)", "v(vrxs)"]


def write_deck(path, header, netlist, channel, stim, timing, codes, vdd, stop):
    k = []
    for code in codes.thresholds:
        k += code_nets(code, 6)
    lines = [
        f"Savrel lane, {channel} channel",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/analog/tx_serializer.spice",
        f".include {ROOT}/analog/tx_output.spice",
        f".include {ROOT}/analog/rx_front.spice",
        f".include {ROOT}/analog/rx_decision.spice",
        f".include {ROOT}/analog/rx_strobe.spice",
        f".include {ROOT}/analog/tx.spice",
        f".include {ROOT}/analog/rx.spice",
        f".include {ROOT}/channel/{channel}.spice",
        "",
        "* SUPPLIES",
        f"vdd_tx vtx 0 {vdd}",
        f"vdd_txs vtxs 0 {vdd}",
        f"vdd_rx vrx 0 {vdd}",
        f"vdd_rxs vrxs 0 {vdd}",
        f"vhi hi 0 {vdd}",
        "vlo lo 0 0",
        "",
        "* REFERENCE CURRENTS",
    ]
    for name, supply in (("iref_tx", "vtx"), ("iref_txs", "vtxs"), ("iref_rx", "vrx"),
                         ("iref_rxs", "vrxs")):
        lines += [f"i{name} {supply} {name} 100u", f"r{name} {name} 0 200k",
                  f"c{name} {name} 0 50f"]
    lines += [""] + source_lines(stim, timing, vdd)
    lines += [""] + aggressor_lines(stim, timing, timing.first_launch)
    slew = " ".join(code_nets(codes.slew, 3))
    lines += [
        "",
        "* TRANSMITTER",
        "xtx ckp ckn rst " + " ".join(f"dm{p}" for p in range(8)) + " "
        + " ".join(f"dl{p}" for p in range(8)) + f" {slew} iref_tx iref_txs"
        " padp_tx padn_tx strobep_tx stroben_tx ck250 vtx vtxs 0 tx",
        "",
        "* CHANNEL",
        f"xchannel ap_tx an_tx padp_tx padn_tx strobep_tx stroben_tx"
        f" ap_rx an_rx padp_rx padn_rx strobep_rx stroben_rx 0 channel_{channel}",
        "",
        "* RECEIVER",
        "xrx padp_rx padn_rx strobep_rx stroben_rx " + " ".join(code_nets(codes.trim, 3))
        + " " + " ".join(code_nets(codes.boost, 3)) + " iref_rx iref_rxs "
        + " ".join(code_nets(codes.delay, 7)) + " " + " ".join(k)
        + " slicep slicen clk clkb ck2 ck4 " + " ".join(f"q{n}" for n in range(16))
        + " vrx vrxs 0 rx",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "option klu",
        "save " + " ".join(SAVED),
        f"tran 1p {stop:.4e} 0 5p",
        "write lane.raw " + " ".join(SAVED),
        "quit",
        ".endc",
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def received_symbols(data, order, phase_offset, start, stop):
    """Sample the 16 demux outputs once per 250 MHz word clock and rebuild the symbol stream.

    order[j] is the demux output (0..3) that holds the j-th of four consecutive bits of a
    phase, and phase_offset is how many words the odd-phase demux lags the even one. Only
    words sampled between start and stop are kept.
    """
    time = data["time"]
    ck4 = data["v(ck4)"]
    threshold = 0.5 * (ck4.max() + ck4.min())
    rising = np.flatnonzero((ck4[:-1] < threshold) & (ck4[1:] >= threshold))
    edges = time[rising]
    if len(edges) < 4:
        raise LaneError("the RX word clock ck4 did not toggle")
    samples = edges[:-1] + 0.5 * WORD
    sampled = np.empty((16, len(samples)), dtype=int)
    for q in range(16):
        sampled[q] = np.interp(samples, time, data[f"v(q{q})"]) > threshold
    symbols = []
    for w in range(len(samples)):
        if not start <= samples[w] <= stop or not 0 <= w + phase_offset < len(samples):
            continue
        for j in range(4):
            for base, word in ((0, w), (8, w + phase_offset)):
                msb = sampled[base + order[j], word]
                lsb = sampled[base + 4 + order[j], word]
                symbols.append(2 * (2 * msb + lsb) - 3)
    return np.array(symbols, dtype=int)


def compare_bits(data, sent, start, stop):
    """Word alignment: the demux phase pairing and symbol shift with the fewest errors."""
    best = None
    for phase_offset in (-1, 0, 1):
        received = received_symbols(data, DEMUX_ORDER, phase_offset, start, stop)
        if len(received) < 8 or len(received) > len(sent):
            continue
        result = pam4.align_and_count(sent, received, 0, len(sent) - len(received))
        if best is None or result.errors < best.errors:
            best = result
    if best is None:
        raise LaneError("no received words fall inside the data window")
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="transistor lane: PAM4 PRBS7 through a channel, bits compared with those sent")
    parser.add_argument("--channel", choices=("long", "short"), default="long")
    parser.add_argument("--words", type=int, default=20)
    parser.add_argument("--plot", help="write the slicer-input eye diagram to this PNG")
    parser.add_argument("--raw", help="measure this raw file of an earlier run instead of simulating")
    args = parser.parse_args(argv)

    codes = Codes()
    timing = Timing()
    stim = make_stimulus(args.words)
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    if args.raw:
        data = rawfile.read_raw(args.raw)
        return measure(data, stim, timing, codes, None, args, Path(args.raw).parent, corner)

    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    if not header or not netlist:
        raise LaneError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's models and cells")

    stop = timing.first_launch + (args.words + 4) * WORD
    deck = workdir / "lane.sp"
    write_deck(deck, header, netlist, args.channel, stim, timing, codes, vdd, stop)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run(["ngspice", "-b", "lane.sp"], cwd=workdir, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (workdir / "lane.log").write_text(run.stdout + run.stderr)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if run.returncode != 0:
        raise LaneError(f"ngspice failed with exit code {run.returncode}, see lane.log")

    data = rawfile.read_raw(workdir / "lane.raw")
    if data["time"][-1] < 0.999 * stop:
        raise LaneError(f"the transient stopped at {data['time'][-1]:.4g} s of {stop:.4g} s, see lane.log")
    return measure(data, stim, timing, codes, cpu, args, workdir, corner)


def measure(data, stim, timing, codes, cpu, args, workdir, corner):
    sent = stim.symbols
    time = data["time"]
    slicer = data["v(slicep)"] - data["v(slicen)"]
    eyes = eye.pam4_eyes(time, slicer, sent, UI, timing.first_launch, n_skip=STARTUP_SYMBOLS,
                         latency_range=(0, 48 * UI))

    # The demux lags the slicer input by up to three words, and the last words sent are
    # followed by held levels that are no data.
    valid = timing.first_launch + eyes["latency"]
    alignment = compare_bits(data, sent, valid + 3 * WORD, valid + len(sent) * UI)
    title = (f"Slicer input, {args.channel} channel, {corner} corner, schematic "
             f"(lane_{args.channel}, {len(sent)} symbols)")
    for path in filter(None, (args.plot, workdir / "eye.png")):
        eye.plot_eyes(path, time, slicer, UI, timing.first_launch, eyes, title)

    # The energy window ends with the last word launched, so held levels count no bits.
    start = timing.first_launch + 4 * WORD
    stop = timing.first_launch + len(sent) * UI
    joules = {}
    for supply, node in SUPPLIES.items():
        voltage = f"v({node})" if f"v({node})" in data else float(os.environ.get("SIGNOFF_VDD", "1.8"))
        joules[supply] = energy.supply_energy(data, f"i({supply})", voltage, start, stop)
    total = sum(joules.values())

    figures = {
        "errors": alignment.errors,
        "symbols": alignment.compared,
        "eye_height_mv": eyes["height_mv"],
        "eye_width_ui": eyes["width_ui"],
    }
    for name in ("bottom", "middle", "top"):
        figures[f"eye_{name}_height_mv"] = eyes["eyes"][name]["height_mv"]
        figures[f"eye_{name}_width_ui"] = eyes["eyes"][name]["width_ui"]
    figures["energy_pj_per_bit"] = energy.energy_per_bit(total, start, stop, UI)
    for supply in SUPPLIES:
        figures[f"energy_{supply}_pj_per_bit"] = energy.energy_per_bit(joules[supply], start, stop, UI)
    figures["bits_simulated"] = 2 * len(sent)
    if cpu is not None:
        figures["cpu_s"] = cpu
        figures["cpu_s_per_bit"] = cpu / (2 * len(sent))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"codes: {codes.describe()}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, rawfile.RawFileError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
