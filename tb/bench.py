import os
import sys
from collections import deque
from dataclasses import dataclass, field
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import characterise, link, pam4  # noqa: E402

LANES = 8
UI = 500e-12
WORD = 8 * UI
CLK_PS = 8000
GEAR_PS = 4000
PRECISION_OHM = characterise.PRECISION_OHM
DEMUX_WORDS = 1
DHI_SETTLE_PS = 16000       # duty comparator's answer after a code change, rx_strobe


# SYMBOLS AND PINS

def tx_symbols(value, lanes=LANES):
    """Symbols of one TX word from tx_data: lane l, slot k on dm k (msb) and dl k (lsb)."""
    data = np.frombuffer(int(value).to_bytes(2 * lanes, "little"), dtype=np.uint8)
    bits = np.unpackbits(data, bitorder="little").reshape(lanes, 2, 8).astype(int)
    return 2 * (2 * bits[:, 0] + bits[:, 1]) - 3


def thermometer(decisions):
    """MSB and LSB of each sample from the three comparator bits (t0 bottom, t1 middle, t2 top)."""
    decisions = np.asarray(decisions, dtype=bool)
    if decisions.shape[-1] != 3:
        raise ValueError(f"expected three comparator bits a sample, got shape {decisions.shape}")
    t0, t1, t2 = decisions[..., 0], decisions[..., 1], decisions[..., 2]
    return t1.astype(int), (t2 | (t0 & ~t1)).astype(int)


def pack_rx(words):
    """rx_data from an array of 16 demux bits a lane (lane l, pin q n at bit 16 l + n)."""
    words = np.asarray(words, dtype=np.uint8)
    return int.from_bytes(np.packbits(words.reshape(-1), bitorder="little").tobytes(), "little")


def thresholds_of(value, lanes=LANES):
    """Six threshold codes a lane from thr_code (lane l, slicer s at bits 6 (6 l + s) and up)."""
    data = np.frombuffer(int(value).to_bytes(36 * lanes // 8, "little"), dtype=np.uint8)
    bits = np.unpackbits(data, bitorder="little").reshape(lanes, 6, 6)
    return [tuple(int(code) for code in lane) for lane in bits @ (1 << np.arange(6))]


class Demux:
    """The two 1:4 demultiplexers of every lane, started at a given divider phase.

    first_even drops that many samples of each phase before the first word, so it picks the even
    symbol that lands on q0. odd_lag delays the odd phase by one word.
    """

    def __init__(self, lanes=LANES, first_even=0, odd_lag=False):
        if not 0 <= first_even <= 3:
            raise ValueError(f"first_even must be 0..3, got {first_even}")
        self.skip = first_even
        self.even = np.zeros((lanes, 2, 0), dtype=np.uint8)
        self.odd = np.zeros((lanes, 2, 4 if odd_lag else 0), dtype=np.uint8)

    def push(self, msb, lsb):
        """Take one window of eight samples a lane (even, odd, ...) and return the finished words."""
        samples = np.stack([msb, lsb], axis=1).astype(np.uint8)
        self.even = np.concatenate([self.even, samples[:, :, 0::2]], axis=2)
        odd = samples[:, :, 1::2]
        if self.skip:
            self.even = self.even[:, :, self.skip:]
            odd = odd[:, :, self.skip:]
            self.skip = 0
        self.odd = np.concatenate([self.odd, odd], axis=2)

        words = []
        while self.even.shape[2] >= 4 and self.odd.shape[2] >= 4:
            even, odd = self.even[:, :, :4], self.odd[:, :, :4]
            words.append(np.concatenate([even.reshape(len(even), 8), odd.reshape(len(odd), 8)], axis=1))
            self.even, self.odd = self.even[:, :, 4:], self.odd[:, :, 4:]
        return words


# REGISTERS

CONTROL = 0x00
STATUS = 0x01
FALLBACK = 0x02
TRAIN_CLOCKS = 0x03
CHANNEL_REG = {"long": 0x04, "short": 0x05}
TRIM = 0x06
DELAY = 0x07
DUTY = 0x0D
USER_WORD = 0x0A
WORDS = 0x0B
TIMEOUT = 0x10              # steps 1 to 8 at 0x10 to 0x17
STEP_CLOCKS = 0x18
THRESHOLD = 0x20            # + 2 lane + phase
ALIGN = 0x30                # + lane
RX_WORD = 0x38
ERRORS = 0x40               # + 8 lane + slicer
WORD_ERRORS = 0x46          # + 8 lane

START = 1 << 0
SHORT = 1 << 1
RESUME = 1 << 2
CLEAR = 1 << 8
CAPTURE = 1 << 9
BUSY = 1 << 0
DONE = 1 << 1
FELL_BACK = 1 << 10
STEPS = 8

PATTERN = {"prbs": 0, "outer": 1, "inner": 2, "upper": 3, "lower": 4, "user": 5, "marker": 6}


def timeouts(status):
    """Steps (1 to 8) whose time-out bit is set in STATUS."""
    return [step for step in range(1, STEPS + 1) if status >> (step + 1) & 1]


# HARNESS

@dataclass
class Case:
    channel: str = "long"
    boost: int = 4
    lowest_slew: int = 0
    rx_phase_ps: int = 1700     # clk_rx rising edge after clk's
    first_even: int = 0
    odd_lag: bool = False
    strobe_offset_s: float = 0.0
    zq_stuck: int | None = None
    dhi_stuck: int | None = None
    stuck_lane: int | None = None
    seed: int = 1


@dataclass
class Trace:
    clocks: list = field(default_factory=list)
    codes: list = field(default_factory=list)

    def add(self, clock, codes):
        if not self.codes or self.codes[-1] != codes:
            self.clocks.append(clock)
            self.codes.append(codes)


class Harness:
    """Clocks, the link model between tx_data and rx_data, the zq stand-in and register access."""

    def __init__(self, dut, char, case, idle_unmodelled=False):
        self.dut = dut
        self.case = case
        channels = {name: dict(lane, trims={key: dict(entry) for key, entry in lane["trims"].items()})
                    for name, lane in char["channels"].items()}
        for lane in channels.values():
            for entry in lane["trims"].values():
                entry["strobe_flight_s"] += case.strobe_offset_s
        self.char = dict(char, channels=channels)
        self.idle_unmodelled = idle_unmodelled
        self.models = {}
        self.use_channel(case.channel)
        self.term_ohm = np.asarray(char["term"]["ohm"], dtype=float)
        self.demux = Demux(LANES, case.first_even, case.odd_lag)
        self.words = deque()
        self.clock = 0
        self.trace = Trace()
        self.tasks = []
        self.clocks = []
        self.current = None
        self.lane_key = None
        self.lane_cache = None
        self.rx_word = None
        self.zq_hi = None
        self.dhi = None
        self.duty_change = (None, 0)
        self.recording = 0

    # CLOCKS AND RESET

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_addr.value = 0
        dut.reg_write.value = 0
        dut.reg_wdata.value = 0
        dut.zq_hi.value = 0
        dut.dhi.value = 0
        dut.rx_data.value = 0
        self.clocks = [Clock(dut.clk, CLK_PS, unit="ps", impl="gpi"),
                       Clock(dut.clk_tx, GEAR_PS, unit="ps", impl="gpi")]
        for clock in self.clocks:
            clock.start()
        await Timer(self.case.rx_phase_ps % GEAR_PS + 1, unit="ps")
        self.clocks.append(Clock(dut.clk_rx, GEAR_PS, unit="ps", impl="gpi"))
        self.clocks[-1].start()

        await ClockCycles(dut.clk, 4)
        self.current = self.codes()
        for _ in range(self.latency_words()):
            self.words.append(0)
        self.tasks = [cocotb.start_soon(loop()) for loop in (self.tx_loop, self.rx_loop, self.core_loop)]
        await ClockCycles(dut.clk, 8)
        dut.rst_n.value = 1
        await ClockCycles(dut.clk, 8)

    def stop(self):
        for task in self.tasks:
            task.cancel()
        for clock in self.clocks:
            clock.stop()

    def use_channel(self, channel, strobe_drift_s=0.0):
        """Put the channel's link model between the pins, with the strobe strobe_drift_s late.

        The byte stream starts again from an idle line, as after a switch of the route.
        """
        if channel not in self.models:
            self.models[channel] = link.LinkModel(self.char, channel)
        self.case.channel = channel
        self.model = self.models[channel]
        self.stream = link.ByteStream(self.model, lanes=LANES, seed=self.case.seed,
                                      strobe_offset_s=strobe_drift_s, idle_unmodelled=self.idle_unmodelled)

    def latency_words(self):
        """Words from a launch to its demux word: flight, strobe path and the last sample, then the demux."""
        latest = self.model.clock_time(self.current["delay"]) + WORD
        return int(np.ceil(latest / WORD)) + DEMUX_WORDS

    # ANALOG SIDE

    def codes(self):
        dut = self.dut
        return {
            "slew": dut.slew_code.value.to_unsigned(),
            "boost": dut.boost_code.value.to_unsigned(),
            "trim": dut.trim_code.value.to_unsigned(),
            "duty": dut.duty_code.value.to_unsigned(),
            "delay": dut.delay_code.value.to_unsigned(),
            "thresholds": thresholds_of(dut.thr_code.value.to_unsigned()),
        }

    def lane_codes(self):
        """Link model codes of every lane, rebuilt only when the RTL changes a code."""
        key = lane_zero(self.current) + (self.current["duty"],) + tuple(self.current["thresholds"][1:])
        if key != self.lane_key:
            codes = self.current
            self.lane_key = key
            self.lane_cache = [link.Codes(codes["slew"], codes["boost"], codes["trim"],
                                          codes["delay"], codes["thresholds"][lane], codes["duty"])
                               for lane in range(LANES)]
        return self.lane_cache

    async def tx_loop(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk_tx)
            symbols = tx_symbols(dut.tx_data.value.to_unsigned())
            decisions = self.stream.step(symbols, self.lane_codes(), get_sim_time("ps") * 1e-12)
            msb, lsb = thermometer(decisions)
            for word in self.demux.push(msb, lsb):
                if self.case.stuck_lane is not None:
                    word[self.case.stuck_lane] = 0
                self.words.append(pack_rx(word))

    async def rx_loop(self):
        while True:
            await FallingEdge(self.dut.clk_rx)
            if self.words:
                word = self.words.popleft()
                if word != self.rx_word:
                    self.dut.rx_data.value = self.rx_word = word

    async def core_loop(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk)
            self.clock += 1
            self.current = codes = self.codes()
            if self.case.zq_stuck is None:
                zq_hi = int(self.term_ohm[codes["trim"]] > PRECISION_OHM)
            else:
                zq_hi = self.case.zq_stuck
            if zq_hi != self.zq_hi:
                dut.zq_hi.value = self.zq_hi = zq_hi

            # dhi keeps its old answer until the settle time after a duty code change has passed.
            now = get_sim_time("ps")
            if codes["duty"] != self.duty_change[0]:
                self.duty_change = (codes["duty"], now)
            if self.case.dhi_stuck is not None:
                dhi = self.case.dhi_stuck
            elif now - self.duty_change[1] >= DHI_SETTLE_PS or self.dhi is None:
                dhi = int(self.model.dhi(codes["duty"]))
            else:
                dhi = self.dhi
            if dhi != self.dhi:
                dut.dhi.value = self.dhi = dhi
            if self.recording:
                self.trace.add(self.clock - self.recording, lane_zero(codes))

    # REGISTER ACCESS

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_write.value = 1
        await FallingEdge(dut.clk)
        dut.reg_write.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.reg_addr.value = address
        dut.reg_write.value = 0
        await FallingEdge(dut.clk)
        await FallingEdge(dut.clk)
        return dut.reg_rdata.value.to_unsigned()

    async def wait_clocks(self, count):
        await ClockCycles(self.dut.clk, count)


def lane_zero(codes):
    return (codes["slew"], codes["boost"], codes["trim"], codes["delay"]) + tuple(codes["thresholds"][0])


# PROCEDURES

async def configure(harness, boost, lowest_slew, slew=None, timeouts=None):
    slew = lowest_slew if slew is None else slew
    await harness.write(CHANNEL_REG[harness.case.channel], (boost << 8) | (lowest_slew << 4) | slew)
    for step, clocks in (timeouts or {}).items():
        await harness.write(TIMEOUT + step - 1, clocks)


async def load_codes(harness, codes, lowest_slew=0):
    """Write trained codes back into the registers, as a retraining would start from them."""
    await configure(harness, codes["boost"], lowest_slew, slew=codes["slew"])
    await harness.write(TRIM, codes["trim"])
    await harness.write(DUTY, codes["duty"])
    await harness.write(DELAY, codes["delay"])
    for lane, thresholds in enumerate(codes["thresholds"]):
        for phase in range(2):
            bottom, middle, top = thresholds[3 * phase:3 * phase + 3]
            await harness.write(THRESHOLD + 2 * lane + phase, bottom | middle << 8 | top << 16)


def control(harness, pattern="prbs"):
    return (SHORT if harness.case.channel == "short" else 0) | (PATTERN[pattern] << 4)


async def select_channel(harness, channel):
    """Switch the link model and the logic's channel set together."""
    harness.use_channel(channel)
    await harness.write(CONTROL, control(harness))


async def train(harness, bound_clocks, poll=64, margin=128, resume=False):
    """Start a training, or a resume from the stored codes, and wait for done.

    The wait ends early when a step runs past its own time-out by more than margin clocks, and
    in any case after bound_clocks.
    """
    limits = [await harness.read(TIMEOUT + step) for step in range(STEPS)]
    harness.trace = Trace()
    harness.recording = harness.clock
    await harness.write(CONTROL, control(harness) | START | (RESUME if resume else 0))
    status, waited, step, step_start, overran = 0, 0, 0, 0, None
    while waited < bound_clocks:
        await harness.wait_clocks(poll)
        waited += poll
        status = await harness.read(STATUS)
        if status & DONE and not status & BUSY:
            break
        running = status >> 12 & 15
        if running != step:
            step, step_start = running, waited
        elif step and waited - step_start > limits[step - 1] + margin:
            overran = step
            break
    harness.recording = 0

    return {
        "ended": bool(status & DONE and not status & BUSY),
        "overran": overran,
        "waited_clocks": waited,
        "status": status,
        "timeouts": timeouts(status),
        "fell_back": bool(status & FELL_BACK),
        "fallback": await harness.read(FALLBACK),
        "word_clocks": await harness.read(TRAIN_CLOCKS),
        "step_clocks": [await harness.read(STEP_CLOCKS + step) for step in range(STEPS)],
        "codes": harness.codes(),
        "trace": {"word_clocks": harness.trace.clocks, "codes": harness.trace.codes,
                  "fields": ["slew", "boost", "trim", "delay"] + [f"threshold{s}" for s in range(6)]},
    }


async def count_prbs(harness, words):
    """Full PAM4 PRBS for a number of words; errors a lane and slicer, and words checked.

    The checkers go on counting while registers are read, so the pattern is switched to the
    user word first, which neither plane checker scores.
    """
    await harness.write(CONTROL, control(harness, "prbs"))
    await harness.wait_clocks(32)
    await harness.write(CONTROL, control(harness, "prbs") | CLEAR)
    await harness.wait_clocks(words)
    await harness.write(CONTROL, control(harness, "user"))
    checked = await harness.read(WORDS)
    errors = [[await harness.read(ERRORS + 8 * lane + slicer) for slicer in range(6)]
              for lane in range(LANES)]
    return errors, checked


async def check_user_word(harness, word, words=32):
    """Send a user word on every lane; word errors and the captured aligned word of each lane."""
    await harness.write(USER_WORD, word)
    await harness.write(CONTROL, control(harness, "user"))
    await harness.wait_clocks(32)
    await harness.write(CONTROL, control(harness, "user") | CLEAR)
    await harness.wait_clocks(words)
    await harness.write(CONTROL, control(harness, "user") | CAPTURE)
    await harness.write(CONTROL, control(harness, "prbs"))
    word_errors = [await harness.read(WORD_ERRORS + 8 * lane) for lane in range(LANES)]
    captured = [await harness.read(RX_WORD + lane) for lane in range(LANES)]
    return word_errors, captured


def outer_windows(model, codes, length=254):
    """Runs of delay codes at which the outer pattern clears the even middle slicer.

    A code passes when the noise-free outer eye clears the threshold by three sigma of noise plus
    the kickback at its phase and at the stated jitter either side of it. Each run is
    (first, last, closed), closed when a failing code lies on both sides of it.
    """
    lane = model_codes(model, codes)
    symbols = 3 * (2 * pam4.prbs7(length).astype(int) - 1)
    cursor = model.cursor_s(lane)
    delays = np.arange(len(model.char["strobe"]["delay_s"]))
    phase = np.array([((model.clock_time(delay, lane.trim) - cursor) / UI + 0.5) % 1.0 - 0.5
                      for delay in delays])
    jitter = (0.5 * model.dj_pp_s + 3 * model.rj_rms_s) / UI
    margin = 3 * model.sigma_v(lane) + model.char["slicer"]["kickback_v"]
    threshold = model.threshold_v(lane.thresholds[1]) + model.char["slicer"]["offset_v"][1]

    index = np.arange(16, length - 16)
    sent = symbols[index]
    clearance = np.full(len(delays), np.inf)
    for shift in (-jitter, 0.0, jitter):
        times = (index[None, :] + phase[:, None] + shift) * UI + cursor
        wave = model.slicer_input(symbols, times, lane) - threshold
        clearance = np.minimum(clearance, np.minimum(wave[:, sent > 0].min(axis=1),
                                                     -wave[:, sent < 0].max(axis=1)))
    passing = clearance > margin

    runs, first = [], None
    for delay in delays:
        if passing[delay] and first is None:
            first = delay
        if first is not None and (not passing[delay] or delay == delays[-1]):
            last = delay if passing[delay] else delay - 1
            runs.append((int(first), int(last), bool(first > 0 and last < delays[-1])))
            first = None
    return runs


def bracketing_trims(ohm):
    """Trim codes next to the precision resistor, each with a neighbour on the other side of it."""
    above = [value > PRECISION_OHM for value in ohm]
    return [code for code in range(len(above))
            if any(0 <= other < len(above) and above[other] != above[code] for other in (code - 1, code + 1))]


def sampling_phase_ui(model, codes):
    """Distance in UI (-0.5 to 0.5) of the clk edge at the trained delay from the pulse peak."""
    offset = (model.clock_time(codes["delay"], codes["trim"]) - model.cursor_s(model_codes(model, codes))) / UI
    return float((offset + 0.5) % 1.0 - 0.5)


def model_codes(model, codes, lane=0):
    return link.Codes(codes["slew"], codes["boost"], codes["trim"], codes["delay"],
                      tuple(codes["thresholds"][lane]), codes.get("duty", link.DUTY_RESET))


def load_char(path=None):
    """The characterisation named by the caller, or the model's synthetic one for "synthetic"."""
    path = str(path or os.environ.get("SAVREL_CHAR") or ROOT / "model/data/char_typical.json")
    if path not in loaded:
        if path == "synthetic":
            loaded[path] = link.validate(link.synthetic_characterisation(**SYNTHETIC))
        else:
            loaded[path] = link.load_characterisation(path)
    return loaded[path]


loaded = {}


# A single pole behind about a nanosecond of flight, as on the long route, with some noise,
# crosstalk and slicer offset so that a search has edges to find.
SYNTHETIC = {"tau_s": 250e-12, "flight_s": 1.0e-9, "strobe_flight_s": 1.0e-9, "xtalk": 0.02,
             "ctle_noise_v": 1e-3, "slicer_noise_v": 1e-3, "kickback_v": 2e-3,
             "offsets_v": (4e-3, -3e-3, 2e-3, -2e-3, 3e-3, -4e-3), "trims": tuple(range(8))}
