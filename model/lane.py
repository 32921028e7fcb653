import argparse
import json
import os
import time as time_module
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import bench, characterise, energy, eye, link, pam4, rawfile, train  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
UI = 500e-12
WORD = 8 * UI
STARTUP_SYMBOLS = 16
DEMUX_ORDER = (0, 1, 2, 3)
SUPPLIES = {"vdd_tx": "vtx", "vdd_txs": "vtxs", "vdd_rx": "vrx", "vdd_rxs": "vrxs"}


class LaneError(RuntimeError):
    pass


@dataclass
class Timing:
    """Bench timing against the 1 GHz bench clock, taken from the serializer's bench."""

    reset_end: float = 5.495e-9
    first_launch: float = 4.52e-9
    order: tuple = (0, 1, 2, 3, 4, 5, 6, 7)
    edge: float = 50e-12
    clock_edge: float = 40e-12


# After the PRBS the overshoot run holds -3 and then +3 for this many symbols each: at least the
# 8 UI that the specification's overshoot row asks, and whole words together.
HOLD_SYMBOLS = 12


@dataclass
class Stimulus:
    symbols: np.ndarray
    msb: np.ndarray
    lsb: np.ndarray
    words: int
    aggressor: np.ndarray = field(default=None)
    prbs: int = None  # how many of the symbols are PRBS; held levels follow them


@dataclass
class Aggressor:
    symbols: np.ndarray
    unit_v: float  # TX-pad volts a symbol unit
    lead_s: float  # ahead of the victim's symbol of the same index, at the TX pads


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


def make_stimulus(words, seed_aggressor=0x5A, hold=0):
    """words of PAM4 PRBS7, then hold symbols of -3 and hold of +3 when hold is not 0."""
    count = words * 8
    msb, lsb = pam4.pam4_prbs7(count)
    symbols = pam4.bits_to_levels(msb, lsb)
    if hold:
        if (2 * hold) % 8:
            raise ValueError("the held symbols must fill whole words")
        symbols = np.concatenate([symbols, np.full(hold, -3), np.full(hold, 3)])
        msb, lsb = pam4.levels_to_bits(symbols)
    total = len(symbols)
    aggressor = pam4.bits_to_levels(pam4.prbs7(total, seed_aggressor), pam4.prbs7(total, 0x11))
    return Stimulus(symbols, msb, lsb, total // 8, aggressor, count)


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
         "v(strobep_tx)", "v(stroben_tx)", "v(clk)", "v(clkb)", "v(ck4)"] + \
        [f"v(q{k})" for k in range(16)] + \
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
        + " slicep slicen clk clkb ck2 ck4 " + " ".join(code_nets(codes.duty, 4)) + " dhi "
        + " ".join(f"q{n}" for n in range(16))
        + " vrx vrxs 0 rx",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "option klu",
        "save " + " ".join(SAVED),
        f"tran 1p {stop:.4e} 0 {characterise.STEP_LIMIT}",
        "write lane.raw " + " ".join(SAVED),
        "rusage all",
        "quit",
        ".endc",
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


RUN_STATISTICS = {"Transient timepoints": "lane_timepoints",
                  "Rejected timepoints": "lane_rejected_timepoints",
                  "Transient iterations": "lane_newton_iterations",
                  "Circuit Equations": "lane_equations"}


def run_statistics(log):
    """Time points, rejected steps, Newton iterations and equations from ngspice's rusage report.

    Each line must be there once, with a whole number after its '='."""
    found = {}
    for line in log.splitlines():
        name, _, value = line.partition("=")
        name = name.strip()
        if name in RUN_STATISTICS:
            if name in found:
                raise LaneError(f"ngspice reported '{name}' twice")
            try:
                found[name] = int(value.strip())
            except ValueError:
                raise LaneError(f"unreadable ngspice report line: {line.strip()}") from None
    missing = [name for name in RUN_STATISTICS if name not in found]
    if missing:
        raise LaneError("ngspice's report lacks " + ", ".join(missing))
    return {RUN_STATISTICS[name]: value for name, value in found.items()}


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


def overshoot_pct(time, diff, low_start, high_start, high_end, ui):
    """Peak of a held +3 beyond its settled level, as a share of the settled step from -3.

    diff holds -3 from low_start and +3 from high_start to high_end (times at the receiver
    pads). Each level is settled over the last two UI of its hold, ending half a UI early, and
    the peak is sought over the +3 hold from half a UI before it begins."""
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    if len(time) != len(diff) or len(time) < 2:
        raise LaneError("the pad waveform and its time axis do not match")
    if high_start - low_start < 3 * ui or high_end - high_start < 3 * ui:
        raise LaneError("the held levels are too short to settle")
    if time[0] > low_start or time[-1] < high_end:
        raise LaneError("the run does not cover the held levels at the receiver pads")

    def settled(end):
        window = (time >= end - 2.5 * ui) & (time <= end - 0.5 * ui)
        return float(np.mean(diff[window]))

    low, high = settled(high_start), settled(high_end)
    hold = (time >= high_start - 0.5 * ui) & (time <= high_end - 0.5 * ui)
    peak = float(np.max(diff[hold]))
    if not np.isfinite([low, high, peak]).all():
        raise LaneError("the pad waveform is not finite over the held levels")
    if not high > low:
        raise LaneError("the held step at the receiver pads does not rise")
    return 100 * max(peak - high, 0.0) / (high - low)


def pad_overshoot(data, stim, timing):
    """overshoot_pct of the held -3 and +3 after the PRBS, differential at the receiver pads,
    placed by the pads' own latency on the PRBS."""
    time = data["time"]
    pads = data["v(padp_rx)"] - data["v(padn_rx)"]
    latency = eye.find_latency(time, pads, stim.symbols[:stim.prbs], UI, timing.first_launch,
                               n_skip=STARTUP_SYMBOLS, latency_range=(0, 48 * UI))
    hold = (len(stim.symbols) - stim.prbs) // 2
    low_start = timing.first_launch + latency + stim.prbs * UI
    return overshoot_pct(time, pads, low_start, low_start + hold * UI, low_start + 2 * hold * UI, UI)


def pad_latency(data, sent, first_launch):
    """Latency of symbol 0 at the TX pads, where the edges between opposite symbols cross zero.

    The characterised steps start at that crossing, the middle of the edge."""
    time = data["time"]
    pads = data["v(padp_tx)"] - data["v(padn_tx)"]

    # The correlation peak is flat over the settled part of each symbol, so it only picks
    # out which crossing belongs to which edge.
    rough = eye.find_latency(time, pads, sent, UI, first_launch, n_skip=STARTUP_SYMBOLS,
                             latency_range=(0, 48 * UI))
    found = np.sort(np.concatenate([characterise.crossings(time, pads, 0.0, direction)
                                    for direction in (1, -1)]))
    index = np.flatnonzero(sent[1:] == -sent[:-1]) + 1
    expected = first_launch + rough + UI * index[index >= STARTUP_SYMBOLS]
    if len(found) < 8 or len(expected) < 8:
        raise LaneError("too few edges between opposite symbols at the TX pads")
    after = np.clip(np.searchsorted(found, expected), 1, len(found) - 1)
    nearest = np.where(expected - found[after - 1] < found[after] - expected,
                       found[after - 1], found[after])
    offsets = nearest - expected
    offsets = offsets[np.abs(offsets) < 0.5 * UI]
    if len(offsets) < 8:
        raise LaneError("the TX pads do not cross zero at the edges between opposite symbols")
    return float(rough + np.mean(offsets))


def lane_aggressor(data, stim, timing, neighbour_run):
    """The bench's aggressor as the model takes it, with its TX-pad level and pad delay from
    the characterisation's neighbour step, which drives it from the same sources."""
    run = rawfile.read_raw(neighbour_run, ["v(ap_tx)", "v(an_tx)"])
    unit, delay = characterise.neighbour_drive(run)

    # write_deck starts the aggressor's sources at first launch, while the victim's symbol 0
    # reaches its pads only after the serializer.
    victim = pad_latency(data, stim.symbols[:stim.prbs], timing.first_launch)
    return Aggressor(stim.aggressor, unit, victim - delay)


def check_aggressor(aggressor, count):
    if aggressor is None:
        raise LaneError("no aggressor given for the model's slicer input")
    symbols = np.asarray(aggressor.symbols)
    if symbols.ndim != 1 or len(symbols) < count:
        raise LaneError(f"the aggressor holds {symbols.size} symbols, under the victim's {count}")
    if not np.all(np.isin(symbols, link.SYMBOLS)):
        raise LaneError("the aggressor's symbols are not all -3, -1, +1 or +3")
    if not np.all(np.isfinite([aggressor.unit_v, aggressor.lead_s])) or not aggressor.unit_v > 0:
        raise LaneError(f"the aggressor's level {aggressor.unit_v} V or lead {aggressor.lead_s} s "
                        "is garbled")


def describe(codes):
    return (f"slew {codes.slew}, boost {codes.boost}, trim {codes.trim}, duty {codes.duty}, "
            f"delay {codes.delay}, thresholds {list(codes.thresholds)}")


def rising_edges(time, value, level):
    """Linearly interpolated times where value rises through level."""
    above = value >= level
    index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def clock_phase_error(data, model, codes, start, vdd):
    """Mean error of the model's clk edge against the lane's, both taken from the strobe's
    rising crossing at the TX pads, wrapped into one strobe period."""
    time = data["time"]
    strobe = rising_edges(time, data["v(strobep_tx)"] - data["v(stroben_tx)"], 0.0)
    clock = rising_edges(time, data["v(clk)"], vdd / 2)
    strobe = strobe[strobe >= start]
    if len(strobe) < 4 or len(clock) < 4:
        raise LaneError("the strobe or the slicer clock did not toggle in the data window")
    period = 2 * UI
    predicted = model.clock_time(codes.delay)
    errors = []
    for launch in strobe:
        later = clock[clock > launch + predicted - period / 2]
        if len(later) == 0:
            break
        error = (later[0] - launch) - predicted
        errors.append((error + period / 2) % period - period / 2)
    if not errors:
        raise LaneError("no slicer clock edge follows the strobe edges of the data window")
    return float(np.mean(errors))


def slicer_thresholds(model, codes):
    """Volts at which each slicer decides, from the DAC table and its nominal offset."""
    offsets = model.char["slicer"]["offset_v"]
    return [model.threshold_v(code) + offsets[k] for k, code in enumerate(codes.thresholds)]


def clock_edges(data, vdd):
    """Rising edges of the slicer clocks clk and clkb through half the supply."""
    time = data["time"]
    edges = {}
    for clock in eye.CLOCKS:
        value = np.asarray(data[f"v({clock})"], dtype=float)
        if value.shape != time.shape or not np.all(np.isfinite(value)):
            raise LaneError(f"the {clock} vector is garbled")
        edges[clock] = rising_edges(time, value, vdd / 2)
        if len(edges[clock]) < 4:
            raise LaneError(f"{clock} did not toggle")
    return edges


def model_eyes(model, codes, sent, thresholds, instants, lane_origin, aggressor):
    """The model's eyes on the lane's own symbols and aggressor, noise-free, read by the same
    eye code at the best phase and at the lane's sampling instants.

    lane_origin is where the lane's symbol 0 starts at the slicer (first launch plus latency)."""
    check_aggressor(aggressor, len(sent))
    times = np.arange(0.0, (len(sent) + 56) * UI, 2e-12)
    wave = model.slicer_input(sent, times, codes, neighbours=[aggressor.symbols], strobe=True,
                              lead_s=aggressor.lead_s, neighbour_unit_v=aggressor.unit_v)
    best = eye.pam4_eyes(times, wave, sent, UI, 0.0, n_skip=STARTUP_SYMBOLS,
                         latency_range=(0, 48 * UI), thresholds=thresholds[:3])

    # Each run's latency puts symbol k's start at origin + k UI, so an instant keeps its
    # place within its symbol when it moves from the lane's origin to the model's. The
    # model's own clock placement is left out here and judged by clock_phase_error_ps.
    shift = best["latency"] - lane_origin
    mapped = {clock: (index, at + shift) for clock, (index, at) in instants.items()}
    sampled = eye.sampled_heights(times, wave, sent, UI, 0.0, best["latency"], mapped)
    return best, sampled


def height_error_pct(model, lane):
    """Largest difference of the model's eye heights from the lane's, relative to the lane's."""
    deviation = []
    for name, _, _ in eye.EYES:
        reference = lane["eyes"][name]["height_mv"]
        if reference == 0:
            raise LaneError(f"the lane's {name} eye height is zero")
        deviation.append(abs(model["eyes"][name]["height_mv"] - reference) / abs(reference))
    return 100 * max(deviation)


def eye_figures(data, sent, timing, model, codes, vdd, aggressor):
    """Eyes at the slicer input: widths at the trained thresholds, heights at the clk and clkb
    edges and at the best phase, and the model's heights at the same instants."""
    time = data["time"]
    slicer = data["v(slicep)"] - data["v(slicen)"]
    thresholds = slicer_thresholds(model, codes)

    # Each phase's slicers are read at their own thresholds over every symbol, and the
    # narrower of the two readings stands.
    phases = [eye.pam4_eyes(time, slicer, sent, UI, timing.first_launch, n_skip=STARTUP_SYMBOLS,
                            latency_range=(0, 48 * UI), thresholds=thresholds[first:first + 3])
              for first in (0, 3)]
    eyes = min(phases, key=lambda result: result["width_ui"])
    sampled = eye.sampled_eyes(time, slicer, sent, UI, timing.first_launch, eyes["latency"],
                               clock_edges(data, vdd), n_skip=STARTUP_SYMBOLS)

    predicted, predicted_sampled = model_eyes(model, codes, sent, thresholds, sampled["instants"],
                                              timing.first_launch + eyes["latency"], aggressor)

    figures = {
        "eye_height_mv": sampled["height_mv"],
        "eye_width_ui": min(result["width_ui"] for result in phases),
        "eye_height_best_mv": eyes["height_mv"],
    }
    for name, _, _ in eye.EYES:
        figures[f"eye_{name}_height_mv"] = sampled["eyes"][name]["height_mv"]
        figures[f"eye_{name}_height_best_mv"] = eyes["eyes"][name]["height_mv"]
        figures[f"eye_{name}_width_ui"] = min(result["eyes"][name]["width_ui"] for result in phases)
        figures[f"model_eye_{name}_height_mv"] = predicted_sampled["eyes"][name]["height_mv"]
        figures[f"model_eye_{name}_height_best_mv"] = predicted["eyes"][name]["height_mv"]
    for clock in eye.CLOCKS:
        figures[f"eye_height_{clock}_mv"] = min(reading["clocks"][clock]["height_mv"]
                                                for reading in sampled["eyes"].values())
        figures[f"sampling_phase_{clock}_ui"] = sampled["phases_ui"][clock]
    figures["model_error_pct"] = height_error_pct(predicted_sampled, sampled)
    return figures, eyes, sampled


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="transistor lane: PAM4 PRBS7 through a channel, bits compared with those sent")
    parser.add_argument("--channel", choices=("long", "short"), default="long")
    parser.add_argument("--words", type=int, default=20)
    parser.add_argument("--overshoot", action="store_true",
                        help="after the PRBS hold -3 and then +3 and print overshoot_pct at the receiver pads")
    parser.add_argument("--plot", help="write the slicer-input eye diagram to this PNG")
    parser.add_argument("--raw", help="measure this raw file of an earlier run instead of simulating; "
                        "its folder must hold that run's char.json, training.json and "
                        "the characterisation's neighbour step")
    args = parser.parse_args(argv)

    timing = Timing()
    stim = make_stimulus(args.words, hold=HOLD_SYMBOLS if args.overshoot else 0)
    corner = os.environ.get("SIGNOFF_CORNER", "typical")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    if args.raw:
        folder = Path(args.raw).parent
        model = link.LinkModel(link.load_characterisation(folder / "char.json"), args.channel)
        training = json.loads((folder / "training.json").read_text())
        codes = bench.lane_codes(training)
        data = rawfile.read_raw(args.raw)
        return measure(data, stim, timing, model, codes, {}, args, folder, corner, vdd)

    header, netlist, workdir, vdd = bench.corner_environment()
    model, codes, training, figures = bench.prepare(args.channel, header, netlist, workdir, vdd)

    stop = timing.first_launch + (stim.words + 4) * WORD
    deck = workdir / "lane.sp"
    write_deck(deck, header, netlist, args.channel, stim, timing, codes, vdd, stop)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run(["ngspice", "-b", "lane.sp"], cwd=workdir, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (workdir / "lane.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LaneError(f"ngspice failed with exit code {run.returncode}, see lane.log")
    figures["lane_cpu_s"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    figures["lane_cpu_s_per_bit"] = figures["lane_cpu_s"] / (2 * len(stim.symbols))
    figures.update(run_statistics(run.stdout + run.stderr))

    data = rawfile.read_raw(workdir / "lane.raw")
    if data["time"][-1] < 0.999 * stop:
        raise LaneError(f"the transient stopped at {data['time'][-1]:.4g} s of {stop:.4g} s, see lane.log")
    return measure(data, stim, timing, model, codes, figures, args, workdir, corner, vdd)


def measure(data, stim, timing, model, codes, figures, args, workdir, corner, vdd):
    sent = stim.symbols[:stim.prbs]
    time = data["time"]
    slicer = data["v(slicep)"] - data["v(slicen)"]
    aggressor = lane_aggressor(data, stim, timing, workdir / f"{args.channel}_neighbour.raw")
    eye_results, eyes, sampled = eye_figures(data, sent, timing, model, codes, vdd, aggressor)

    # The demux lags the slicer input by up to three words, and the last words sent are
    # followed by held levels that are no data.
    valid = timing.first_launch + eyes["latency"]
    alignment = compare_bits(data, sent, valid + 3 * WORD, valid + len(sent) * UI)
    title = (f"Slicer input, {args.channel} channel, {corner} corner, schematic, trained codes "
             f"(lane_{args.channel}, {len(sent)} symbols)")
    for path in filter(None, (args.plot, workdir / "eye.png")):
        eye.plot_eyes(path, time, slicer, UI, timing.first_launch, eyes, title, sampled)

    # The energy window ends with the last word launched, so held levels count no bits.
    start = timing.first_launch + 4 * WORD
    stop = timing.first_launch + len(sent) * UI
    joules = {}
    for supply, node in SUPPLIES.items():
        voltage = f"v({node})" if f"v({node})" in data else vdd
        joules[supply] = energy.supply_energy(data, f"i({supply})", voltage, start, stop)
    total = sum(joules.values())

    figures.update({"errors": alignment.errors, "symbols": alignment.compared})
    figures.update(eye_results)
    figures["clock_phase_error_ps"] = 1e12 * clock_phase_error(data, model, codes, start, vdd)
    figures["energy_pj_per_bit"] = energy.energy_per_bit(total, start, stop, UI)
    for supply in SUPPLIES:
        figures[f"energy_{supply}_pj_per_bit"] = energy.energy_per_bit(joules[supply], start, stop, UI)
    if args.overshoot:
        figures["overshoot_pct"] = pad_overshoot(data, stim, timing)
    figures["bits_simulated"] = 2 * len(stim.symbols)
    cpu, peak = bench.children_usage()
    figures["cpu_s"] = cpu + time_module.process_time()
    figures["peak_rss_mb"] = peak
    bench.report(figures)
    print(f"codes: {describe(codes)}", file=sys.stderr)
    print(f"aggressor: leads by {aggressor.lead_s / UI:.3f} UI at the TX pads, "
          f"{1e3 * aggressor.unit_v:.2f} mV a symbol unit", file=sys.stderr)
    print(f"model assumptions: {model.assumptions(codes)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, ValueError, rawfile.RawFileError, bench.BenchError,
            characterise.CharacteriseError, link.CharacterisationError, train.TrainingError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
