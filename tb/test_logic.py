import json
import os

import cocotb
import numpy as np

import bench
from bench import LANES, UI, Case, Harness, link

TRAIN_BOUND = 20000         # core clocks, the most that a training may take
PRBS_WORDS = 400
USER_WORDS = (0x8E3B_52C6, 0x17A4_E90D)
LOWEST_SLEW = {"long": 0, "short": 1}
SKIPPED = 1                 # a time-out of one clock ends a step at once and keeps its registers
RESUME_DRIFT_S = 45e-12     # strobe drift before a resume, about four delay codes at typical
STALE_THRESHOLD_CODES = 12  # middle thresholds moved this far make the stored codes fail

trained = {}                # codes of the last long-channel training whose searches all ended
settings = {}


def setting(channel):
    """Boost and lowest allowed slew code of a channel, from the environment or else the model."""
    if channel not in settings:
        name = channel.upper()
        lowest = int(os.environ.get(f"SAVREL_{name}_LOWEST_SLEW", LOWEST_SLEW[channel]))
        boost = os.environ.get(f"SAVREL_{name}_BOOST")
        if boost is None:
            boost = link.LinkModel(bench.load_char(), channel).best_boost(lowest)
        settings[channel] = (int(boost), lowest)
    return settings[channel]


def long_case(**values):
    boost, lowest = setting("long")
    return Case("long", boost, lowest, **values)


class Checks:
    """Named checks of one case, each appended to the file in SAVREL_CHECKS."""

    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.failed = []
        self.path = os.environ.get("SAVREL_CHECKS")

    def __call__(self, name, ok, detail=""):
        record = {"case": self.case, "check": name, "ok": bool(ok), "detail": str(detail)}
        if self.path:
            with open(self.path, "a") as stream:
                stream.write(json.dumps(record) + "\n")
        (self.dut._log.info if ok else self.dut._log.error)(f"{self.case}: {name}: {detail}")
        if not ok:
            self.failed.append(name)
        return bool(ok)

    def figure(self, name, value):
        """A figure that the bench prints, such as the word clocks of a training."""
        if self.path:
            with open(self.path, "a") as stream:
                stream.write(json.dumps({"case": self.case, "figure": name, "value": value}) + "\n")
        self.dut._log.info(f"{self.case}: {name} = {value}")

    def finish(self):
        assert not self.failed, f"{self.case} failed {self.failed}"


# STEPS SHARED BY THE CASES

async def session(dut, case):
    harness = Harness(dut, bench.load_char(), case)
    await harness.start()
    return harness


async def run_training(harness, check, label="", resume=False):
    result = await bench.train(harness, TRAIN_BOUND, resume=resume)
    check(f"{label}training ends", result["ended"],
          f"status {result['status']:#x} after {result['waited_clocks']} clocks, "
          f"{result['word_clocks']} word clocks"
          + (f", step {result['overran']} ran past its time-out" if result["overran"] else ""))
    return result


def expect_timeouts(check, label, result, expected=()):
    unexpected = sorted(set(result["timeouts"]) - set(expected))
    check(f"{label}no time-out", not unexpected, f"time-outs {result['timeouts']}")


def prbs_clean(check, label, errors, words, lanes=range(LANES)):
    counts = [sum(errors[lane]) for lane in lanes]
    check(f"{label}PRBS error-free", sum(counts) == 0 and words >= PRBS_WORDS,
          f"{sum(counts)} errors in {words} words, per lane {counts}")


async def start_from_trained(dut, check, case, skip):
    """A fresh session with the long channel's trained codes loaded and the listed steps skipped."""
    harness = await session(dut, case)
    if "long" not in trained:
        base = await session_training(harness, check, "base: ")
        if not base:
            return harness, False
    await bench.load_codes(harness, trained["long"], case.lowest_slew)
    await bench.configure(harness, trained["long"]["boost"], case.lowest_slew, slew=trained["long"]["slew"],
                          timeouts={step: SKIPPED for step in skip})
    return harness, True


def keep_codes(result):
    """Keep the codes of a training whose delay, threshold and slew searches all succeeded."""
    searched = result["ended"] and not set(result["timeouts"]) & {3, 4, 5, 6, 7}
    if searched and not result["fallback"] & 0xFF:
        trained["long"] = result["codes"]
    return "long" in trained


async def session_training(harness, check, label):
    """A full training of the long channel whose codes the later cases start from."""
    await bench.configure(harness, harness.case.boost, harness.case.lowest_slew)
    return keep_codes(await run_training(harness, check, label))


async def channel_case(dut, name, case):
    check = Checks(dut, name)
    harness = await session(dut, case)
    await bench.configure(harness, case.boost, case.lowest_slew)
    result = await run_training(harness, check)
    codes = result["codes"]
    expect_timeouts(check, "", result)
    check("no fallback", result["fallback"] == 0, f"FALLBACK {result['fallback']:#x}")
    ohm = harness.model.char["term"]["ohm"]
    check("trim next to the precision resistor", codes["trim"] in bench.bracketing_trims(ohm),
          f"trim {codes['trim']}, {ohm[codes['trim']]:.1f} ohm")
    check_duty_flip(check, harness.model, codes["duty"])
    check("slew at or above the lowest allowed", codes["slew"] >= case.lowest_slew,
          f"slew {codes['slew']}, lowest {case.lowest_slew}")
    check("boost from the channel register", codes["boost"] == case.boost, f"boost {codes['boost']}")
    errors, words = await bench.count_prbs(harness, PRBS_WORDS)
    prbs_clean(check, "", errors, words)
    if case.channel == "long":
        keep_codes(result)
    harness.stop()
    check.finish()


def check_duty_flip(check, model, duty):
    """The duty code is the highest at which clk's high time is not over half a period."""
    flips = [code for code in range(15) if not model.dhi(code) and model.dhi(code + 1)]
    check("duty code where dhi flips", flips == [duty],
          f"duty {duty}, dhi flips above {flips}, duty error "
          f"{1e12 * model.duty_error_s(duty):.2f} ps")


# CASES

@cocotb.test()
async def long_channel(dut):
    await channel_case(dut, "long_channel", long_case())


@cocotb.test()
async def short_channel(dut):
    await channel_case(dut, "short_channel", Case("short", *setting("short")))


@cocotb.test()
async def zq_stuck(dut):
    """The comparator held high asks for the lowest resistance (code 7), held low for the
    highest (code 0). The first training runs every step on the end code, the second only the
    calibration and the duty step."""
    check = Checks(dut, "zq_stuck")
    for level, end_code, skip in ((1, 7, ()), (0, 0, (3, 4, 5, 6, 7, 8))):
        label = f"zq_hi held {level}: "
        harness = await session(dut, long_case(zq_stuck=level))
        await bench.configure(harness, harness.case.boost, harness.case.lowest_slew,
                              timeouts={step: SKIPPED for step in skip})
        result = await run_training(harness, check, label)
        check(f"{label}calibration status bit set", 1 in result["timeouts"],
              f"time-outs {result['timeouts']}")
        check(f"{label}end code {end_code} committed", result["codes"]["trim"] == end_code
              and await harness.read(bench.TRIM) == end_code, f"trim {result['codes']['trim']}")
        expect_timeouts(check, f"{label}later steps: ", result, expected=(1,) + skip)
        limit = await harness.read(bench.TIMEOUT)
        check(f"{label}calibration ends after one sweep", result["step_clocks"][0] < limit,
              f"step 1 took {result['step_clocks'][0]} word clocks against a time-out of {limit}")
        harness.stop()
    check.finish()


@cocotb.test()
async def duty_stuck(dut):
    """dhi held high asks for a shorter high time at every code, so the search must end at
    code 0, and held low at code 15, each with the duty step's status bit. Only the duty step
    runs."""
    check = Checks(dut, "duty_stuck")
    for level, end_code in ((1, 0), (0, 15)):
        label = f"dhi held {level}: "
        harness, ready = await start_from_trained(dut, check, long_case(dhi_stuck=level),
                                                  skip=(1, 3, 4, 5, 6, 7, 8))
        if not ready:
            harness.stop()
            break
        result = await run_training(harness, check, label)
        check(f"{label}duty status bit set", 2 in result["timeouts"], f"time-outs {result['timeouts']}")
        expect_timeouts(check, label, result, expected=(1, 2, 3, 4, 5, 6, 7, 8))
        duty = await harness.read(bench.DUTY)
        check(f"{label}end code {end_code} committed", result["codes"]["duty"] == end_code == duty,
              f"duty {result['codes']['duty']}, register {duty}")
        limit = await harness.read(bench.TIMEOUT + 1)
        check(f"{label}search ends before its time-out", result["step_clocks"][1] < limit,
              f"step 2 took {result['step_clocks'][1]} word clocks against a time-out of {limit}")
        harness.stop()
    check.finish()


@cocotb.test()
async def strobe_phase(dut):
    """Eye centre moved by a bench offset on the strobe's flight: a quarter UI at a time from the
    low end of the delay range, then at the high end. Only the strobe coarse search runs."""
    check = Checks(dut, "strobe_phase")
    char = bench.load_char()
    probe = link.LinkModel(char, "long")
    delays = np.asarray(char["strobe"]["delay_s"])
    step_s = (delays[-1] - delays[0]) / (len(delays) - 1)

    def offset_for(code):
        """Strobe offset that puts the clk edge of code on the pulse peak."""
        codes = trained.get("long")
        peak = probe.cursor_s(link.Codes(codes["slew"] if codes else 0, setting("long")[0]))
        return peak - probe.clock_time(code)

    centres = [2 + round(q * UI / 4 / step_s) for q in range(4)] + [len(delays) - 3]
    for centre in centres:
        label = f"centre at code {centre}"
        case = long_case(strobe_offset_s=offset_for(centre))
        harness, ready = await start_from_trained(dut, check, case, skip=(1, 4, 5, 6, 7, 8))
        if not ready:
            harness.stop()
            break
        result = await run_training(harness, check, f"{label}: ")
        expect_timeouts(check, f"{label}: ", result, expected=(1, 4, 5, 6, 7, 8))
        delay = result["codes"]["delay"]
        windows = bench.outer_windows(harness.model, result["codes"])
        inside = [(first, last, closed) for first, last, closed in windows if first + 2 <= delay <= last - 2]
        check(f"{label}: delay inside a window closed on both sides", inside and inside[0][2],
              f"delay {delay}, model windows {windows}")
        harness.stop()
    check.finish()


@cocotb.test()
async def stuck_lane(dut):
    check = Checks(dut, "stuck_lane")
    lane = 5
    harness, ready = await start_from_trained(dut, check, long_case(stuck_lane=lane),
                                              skip=(1, 4, 5, 6, 7, 8))
    if ready:
        errors, words = await bench.count_prbs(harness, PRBS_WORDS)
        stuck = sum(errors[lane])
        check("checker counts errors on the stuck lane", stuck >= words,
              f"{stuck} errors in {words} words")
        prbs_clean(check, "other lanes: ", errors, words, [other for other in range(LANES) if other != lane])

        delay = harness.current["delay"]
        result = await run_training(harness, check)
        check("stuck lane fails the strobe search", 3 in result["timeouts"],
              f"time-outs {result['timeouts']}")
        check("delay kept", result["codes"]["delay"] == delay,
              f"delay {result['codes']['delay']}, was {delay}")
    harness.stop()
    check.finish()


ALIGN_SKIP = (1, 3, 4, 5, 6, 7)


async def align_case(dut, check, label, first_even, odd_lag, stuck_lane=None):
    """One alignment with the demux started at first_even and the odd phase a word late if
    odd_lag; the lanes' alignment registers after it, or None where the session did not start."""
    case = long_case(first_even=first_even, odd_lag=odd_lag, stuck_lane=stuck_lane,
                     rx_phase_ps=700 + 900 * first_even + 450 * odd_lag)
    harness, ready = await start_from_trained(dut, check, case, skip=ALIGN_SKIP)
    if not ready:
        harness.stop()
        return None
    before = [await harness.read(bench.ALIGN + lane) for lane in range(LANES)]
    result = await run_training(harness, check, f"{label}: ")
    expect_timeouts(check, f"{label}: ", result, expected=ALIGN_SKIP)
    registers = [await harness.read(bench.ALIGN + lane) for lane in range(LANES)]
    others = [lane for lane in range(LANES) if lane != stuck_lane]
    named = 0 if stuck_lane is None else 1 << stuck_lane
    check(f"{label}: FALLBACK names {'no lane' if stuck_lane is None else f'lane {stuck_lane} alone'}",
          result["fallback"] == named << 8, f"FALLBACK {result['fallback']:#x}")
    if stuck_lane is not None:
        check(f"{label}: lane {stuck_lane} keeps its alignment",
              registers[stuck_lane] == before[stuck_lane],
              f"{registers[stuck_lane]:#x}, was {before[stuck_lane]:#x}")
    for word in USER_WORDS:
        word_errors, captured = await bench.check_user_word(harness, word)
        wrong = [lane for lane in others if captured[lane] != word or word_errors[lane]]
        check(f"{label}: user word {word:#010x} on {'every lane' if stuck_lane is None else 'the others'}",
              not wrong, f"wrong lanes {wrong}, captured {[hex(value) for value in captured]}, "
              f"word errors {word_errors}")
    harness.stop()
    return registers


@cocotb.test()
async def word_alignment(dut):
    """Every start phase of the demux, then one lane without a marker: the other seven must
    commit the alignment that they took with every lane there."""
    check = Checks(dut, "word_alignment")
    aligned = {}
    for first_even in range(4):
        for odd_lag in (False, True):
            label = f"q0 on even symbol {first_even}, odd {'a word late' if odd_lag else 'same word'}"
            registers = await align_case(dut, check, label, first_even, odd_lag)
            if registers is None:
                check.finish()
                return
            aligned[first_even, odd_lag] = registers

    lane = 5
    label = f"lane {lane} stuck at zero, q0 on even symbol 0, odd a word late"
    registers = await align_case(dut, check, label, 0, True, stuck_lane=lane)
    if registers is not None:
        moved = [other for other in range(LANES)
                 if other != lane and registers[other] != aligned[0, True][other]]
        check(f"{label}: the other lanes commit their slip", not moved and any(aligned[0, True]),
              f"lanes {moved} differ from the run with every lane, "
              f"{[hex(value) for value in registers]} against {[hex(value) for value in aligned[0, True]]}")
    check.finish()


# CHANNEL SETS AND RESUME

STORED = ("slew", "boost", "delay", "thresholds")


@cocotb.test()
async def channel_switch(dut):
    """Both channels trained in turn, then long and short selected again: each must bring back
    the codes that its own training committed and run PRBS on its own model without errors."""
    check = Checks(dut, "channel_switch")
    harness = await session(dut, long_case())
    committed = {}
    for channel in ("long", "short"):
        if channel != harness.case.channel:
            await bench.select_channel(harness, channel)
        boost, lowest = setting(channel)
        await bench.configure(harness, boost, lowest)
        result = await run_training(harness, check, f"{channel} training: ")
        expect_timeouts(check, f"{channel} training: ", result)
        committed[channel] = {name: result["codes"][name] for name in STORED}
    check("the channels store different codes", committed["long"] != committed["short"],
          f"long {committed['long']}, short {committed['short']}")

    for channel in ("long", "short"):
        label = f"{channel} selected again: "
        await bench.select_channel(harness, channel)
        await harness.wait_clocks(4)
        codes = {name: harness.codes()[name] for name in STORED}
        differ = [name for name in STORED if codes[name] != committed[channel][name]]
        check(f"{label}outputs carry its stored codes", not differ,
              f"{differ} differ, outputs {codes}, committed {committed[channel]}")
        delay = await harness.read(bench.DELAY)
        slew = await harness.read(bench.CHANNEL_REG[channel]) & 7
        check(f"{label}registers read its set", (delay, slew) == (committed[channel]["delay"],
                                                                     committed[channel]["slew"]),
              f"DELAY {delay}, slew {slew}")
        errors, words = await bench.count_prbs(harness, PRBS_WORDS)
        prbs_clean(check, label, errors, words)
    harness.stop()
    check.finish()


@cocotb.test()
async def resume(dut):
    """A full training, then a resume after the strobe has drifted by a few delay codes."""
    check = Checks(dut, "resume")
    harness = await session(dut, long_case())
    await bench.configure(harness, harness.case.boost, harness.case.lowest_slew)
    full = await run_training(harness, check, "full: ")
    expect_timeouts(check, "full: ", full)

    harness.use_channel("long", strobe_drift_s=RESUME_DRIFT_S)
    resumed = await run_training(harness, check, "resume: ", resume=True)
    expect_timeouts(check, "resume: ", resumed)
    check("resume keeps to the stored codes", not resumed["fell_back"] and resumed["fallback"] == 0,
          f"status {resumed['status']:#x}, FALLBACK {resumed['fallback']:#x}")
    check("resume is shorter than the full training", resumed["word_clocks"] < full["word_clocks"],
          f"{resumed['word_clocks']} against {full['word_clocks']} word clocks, steps "
          f"{resumed['step_clocks']} against {full['step_clocks']}")
    check("delay moves against the drift", resumed["codes"]["delay"] < full["codes"]["delay"],
          f"delay {resumed['codes']['delay']}, was {full['codes']['delay']}")
    check.figure("full_word_clocks", full["word_clocks"])
    check.figure("resume_word_clocks", resumed["word_clocks"])
    errors, words = await bench.count_prbs(harness, PRBS_WORDS)
    prbs_clean(check, "after the resume: ", errors, words)
    harness.stop()
    check.finish()


@cocotb.test()
async def resume_stale(dut):
    """Stored codes that no longer work: middle thresholds written far off, then the strobe
    moved by half a UI. Each resume must fall back to the full training and say so."""
    check = Checks(dut, "resume_stale")
    harness = await session(dut, long_case())
    await bench.configure(harness, harness.case.boost, harness.case.lowest_slew)
    full = await run_training(harness, check, "full: ")
    expect_timeouts(check, "full: ", full)

    async def thresholds_off():
        for lane, codes in enumerate(full["codes"]["thresholds"]):
            for phase in range(2):
                bottom, middle, top = codes[3 * phase:3 * phase + 3]
                middle = min(middle + STALE_THRESHOLD_CODES, 63)
                await harness.write(bench.THRESHOLD + 2 * lane + phase, bottom | middle << 8 | top << 16)

    async def strobe_moved():
        harness.use_channel("long", strobe_drift_s=UI / 2)

    for label, spoil in (("thresholds off", thresholds_off), ("strobe moved", strobe_moved)):
        await spoil()
        result = await run_training(harness, check, f"{label}: ", resume=True)
        check(f"{label}: resume falls back to the full training", result["fell_back"],
              f"status {result['status']:#x} after {result['word_clocks']} word clocks")
        expect_timeouts(check, f"{label}: ", result)
        check(f"{label}: no fallback lanes", result["fallback"] == 0, f"FALLBACK {result['fallback']:#x}")
        errors, words = await bench.count_prbs(harness, PRBS_WORDS)
        prbs_clean(check, f"{label}: ", errors, words)
    harness.stop()
    check.finish()
