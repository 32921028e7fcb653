import argparse
import json
import math
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import fft
from scipy.signal import fftconvolve

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import pam4  # noqa: E402
from model.characterise import calibrated_trim  # noqa: E402
from model.eye import save_png  # noqa: E402

SYMBOLS = (-3, -1, 1, 3)
SLICERS = (("even", "bottom", -3, -1), ("even", "middle", -1, 1), ("even", "top", 1, 3),
           ("odd", "bottom", -3, -1), ("odd", "middle", -1, 1), ("odd", "top", 1, 3))
BER_TARGET = 1e-12
TRIM_KEYS = tuple(str(code) for code in range(8))
PULSE_FLOOR = 1e-3       # ByteStream keeps the pulse where it exceeds this fraction of its peak
DJ_HZ = 7.3e6            # ByteStream's sinusoidal DJ
VOLTAGE_BIN = 0.25e-3
LUMP_BELOW_V = 0.5e-3     # cursors smaller than this join one Gaussian
SLOTS = np.arange(8)
PARITY = SLOTS % 2
JITTER_BIN = 0.25e-12
DUTY_RESET = 8            # duty code after reset, at which strobe.duty_error_s is read
DUTY_CODES = 16


class CharacterisationError(ValueError):
    pass


@dataclass
class Codes:
    slew: int = 0
    boost: int = 4
    trim: int = 4
    delay: int = 0
    thresholds: tuple = (7, 32, 57, 7, 32, 57)
    duty: int = DUTY_RESET


# CHARACTERISATION FILE

def load_characterisation(path):
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"{path}: characterisation file not found")
    try:
        char = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise CharacterisationError(f"{path}: not JSON ({error})") from None
    return validate(char, str(path))


def validate(char, source="characterisation"):
    """Check every key and length the model reads, and return char."""
    def fail(message):
        raise CharacterisationError(f"{source}: {message}")

    def get(tree, *keys):
        node = tree
        for key in keys:
            if not isinstance(node, dict) or key not in node:
                fail("missing " + ".".join(str(k) for k in keys))
            node = node[key]
        return node

    def number(*keys, positive=False):
        value = get(char, *keys)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            fail(f"{'.'.join(keys)} is not a finite number")
        if positive and value <= 0:
            fail(f"{'.'.join(keys)} must be positive")
        return float(value)

    def array(value, name, length=None, minimum=2):
        try:
            values = np.asarray(value, dtype=float)
        except (TypeError, ValueError):
            fail(f"{name} is not a list of numbers")
        if values.ndim != 1 or (length is not None and len(values) != length) or len(values) < minimum:
            fail(f"{name} has length {values.size}, expected {length or f'at least {minimum}'}")
        if not np.all(np.isfinite(values)):
            fail(f"{name} holds a value that is not finite")
        return values

    if get(char, "schema") != 1:
        fail(f"schema {char['schema']!r}, expected 1")
    ui = number("ui_s", positive=True)
    dt = number("dt_s", positive=True)
    if abs(ui / dt - round(ui / dt)) > 1e-6:
        fail(f"ui_s {ui} is not a whole number of dt_s {dt}")

    channels = get(char, "channels")
    if not isinstance(channels, dict) or not channels:
        fail("no channels")
    for name in channels:
        if isinstance(channels[name], dict) and "slew" in channels[name]:
            fail(f"channels.{name} holds one response without its rx_term trim, from a characterisation "
                 "older than the per-trim layout; characterise again")
        trim = get(char, "channels", name, "trim")
        trims = get(char, "channels", name, "trims")
        if not isinstance(trims, dict) or not trims:
            fail(f"channels.{name}.trims is empty")
        if any(key not in TRIM_KEYS for key in trims):
            fail(f"channels.{name}.trims has keys {sorted(trims)}, expected trim codes 0 to 7")
        if isinstance(trim, bool) or not isinstance(trim, int) or str(trim) not in trims:
            fail(f"channels.{name}.trim {trim!r} has no response in channels.{name}.trims")
        lengths = set()
        for key, response in trims.items():
            where = f"{name} trim {key}"
            slews = get(response, "slew")
            if not isinstance(slews, list) or len(slews) != 8:
                fail(f"{where} must hold 8 slew codes")
            for code, entry in enumerate(slews):
                levels = array(get(entry, "levels_v"), f"{where} slew {code} levels_v", 4)
                if not np.all(np.diff(levels) > 0):
                    fail(f"{where} slew {code} levels_v do not rise")
                step = array(get(entry, "step"), f"{where} slew {code} step", minimum=int(8 * ui / dt))
                if abs(step[-1] - 1) > 0.1 or abs(step[0]) > 0.1:
                    fail(f"{where} slew {code} step does not run from 0 to 1")
                lengths.add(len(step))
            for aggressor in ("strobe", "neighbour"):
                array(get(response, "xtalk", aggressor), f"{where} xtalk {aggressor}")
            value = get(response, "strobe_flight_s")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                fail(f"{where} strobe_flight_s is not a finite number")
        if len(lengths) != 1:
            fail(f"channels.{name}: the steps differ in length between trims")

    freq = array(get(char, "ctle", "freq_hz"), "ctle.freq_hz")
    if not np.all(np.diff(freq) > 0) or freq[0] <= 0:
        fail("ctle.freq_hz must rise from above 0 Hz")
    boosts = get(char, "ctle", "boost")
    if not isinstance(boosts, list) or len(boosts) != 8:
        fail("ctle.boost must hold 8 boost codes")
    for code, entry in enumerate(boosts):
        array(get(entry, "re"), f"ctle boost {code} re", len(freq))
        array(get(entry, "im"), f"ctle boost {code} im", len(freq))
    array(get(char, "ctle", "noise_in_v_rms"), "ctle.noise_in_v_rms", 8)

    array(get(char, "dac", "vth_v"), "dac.vth_v", 64)
    number("dac", "tau_s")
    number("dac", "settle_s")
    array(get(char, "slicer", "offset_v"), "slicer.offset_v", 6)
    number("slicer", "kickback_v")
    number("slicer", "noise_v_rms")
    array(get(char, "term", "ohm"), "term.ohm", 8)
    array(get(char, "strobe", "delay_s"), "strobe.delay_s", 128)
    number("strobe", "duty_error_s")
    if "duty" in char["strobe"]:
        codes = array(get(char, "strobe", "duty", "codes"), "strobe.duty.codes")
        array(get(char, "strobe", "duty", "error_s"), "strobe.duty.error_s", len(codes))
        if not np.all(codes == np.round(codes)) or not np.all(np.diff(codes) > 0) \
                or codes[0] != 0 or codes[-1] != DUTY_CODES - 1:
            fail("strobe.duty.codes must be whole codes rising from 0 to 15")
    return char


def synthetic_characterisation(tau_s=50e-12, flight_s=200e-12, levels_v=(-0.18, -0.06, 0.06, 0.18),
                               dac_step_v=5e-3, dac_tau_s=20e-9, delay_base_s=300e-12,
                               delay_step_s=8e-12, strobe_flight_s=200e-12, duty_error_s=0.0,
                               duty_step_s=1e-12,
                               xtalk=0.0, ctle_noise_v=0.0, slicer_noise_v=0.0, offsets_v=(0,) * 6,
                               kickback_v=0.0, ctle_gain=(1.0,) * 8, ctle_pole_hz=None,
                               length_s=20e-9, dt_s=2e-12, channels=("long", "short"), trims=(4,)):
    """A single-pole channel, a CTLE of flat gain (or one pole), and a linear DAC, in the
    file's layout. The crosstalk responses are xtalk times a one-tau bump of the step. The
    channel is the same at each of trims, which must hold the calibrated trim (4). The clock's
    duty error is duty_error_s at the reset code and moves by duty_step_s a duty code."""
    time = dt_s * np.arange(int(round(length_s / dt_s)))
    duty_codes = (0, 4, DUTY_RESET, 12, DUTY_CODES - 1)
    arrived = np.clip(time - flight_s, 0, None)
    step = np.where(time >= flight_s, 1 - np.exp(-arrived / tau_s), 0.0)
    bump = xtalk * (step - np.interp(time - tau_s, time, step, left=0))
    response = {
        "slew": [{"levels_v": list(levels_v), "step": step.tolist()} for _ in range(8)],
        "xtalk": {"strobe": bump.tolist(), "neighbour": bump.tolist()},
        "strobe_flight_s": strobe_flight_s,
    }
    ohm = [100.0 + 4 * (code - 4) for code in range(8)]
    channel = {"trim": calibrated_trim(ohm), "trims": {str(trim): response for trim in trims}}
    freq = np.geomspace(1e6, 0.5 / dt_s, 400)
    shape = 1 / (1 + 1j * freq / ctle_pole_hz) if ctle_pole_hz else np.ones(len(freq))
    return {
        "schema": 1, "corner": "synthetic", "process": "none", "vdd": 1.8, "temp": 27,
        "ui_s": 500e-12, "dt_s": dt_s,
        "channels": {name: channel for name in channels},
        "ctle": {"freq_hz": freq.tolist(),
                 "boost": [{"re": (gain * shape.real).tolist(), "im": (gain * shape.imag).tolist()}
                           for gain in ctle_gain],
                 "noise_in_v_rms": [ctle_noise_v] * 8},
        "dac": {"vth_v": (dac_step_v * (np.arange(64) - 32)).tolist(), "tau_s": dac_tau_s,
                "settle_s": dac_tau_s * math.log(4)},
        "slicer": {"offset_v": list(offsets_v), "kickback_v": kickback_v, "noise_v_rms": slicer_noise_v},
        "term": {"ohm": ohm},
        "strobe": {"delay_s": (delay_base_s + delay_step_s * np.arange(128)).tolist(),
                   "duty_error_s": duty_error_s,
                   "duty": {"codes": list(duty_codes),
                            "error_s": [duty_error_s + duty_step_s * (code - DUTY_RESET)
                                        for code in duty_codes]}},
        "cpu_s": 0.0,
    }


# LINK MODEL

@dataclass
class Response:
    step: np.ndarray        # slicer-input step per volt of pad level
    pulse: np.ndarray       # one UI at one volt of pad level
    neighbour_step: np.ndarray
    neighbour: np.ndarray   # neighbour's one-UI pulse per volt of its level
    strobe: np.ndarray      # strobe crosstalk over one strobe period, steady state
    peak: int               # grid index of the main cursor
    cut: int                # last index where |pulse| exceeds PULSE_FLOOR of its peak


class LinkModel:
    # The channel couples the victim to the strobe and to one neighbouring pair, so one
    # neighbour is what the characterisation describes.
    def __init__(self, char, channel, rj_rms_s=3e-12, dj_pp_s=20e-12, noise=True, neighbours=1):
        if not isinstance(char, dict):
            char = load_characterisation(char)
        else:
            validate(char)
        if channel not in char["channels"]:
            raise CharacterisationError(f"no {channel} channel in the characterisation, "
                                        f"have {sorted(char['channels'])}")
        self.char = char
        self.channel = channel
        self.rj_rms_s = rj_rms_s
        self.dj_pp_s = dj_pp_s
        self.noise = noise
        self.neighbours = neighbours
        self.ui = float(char["ui_s"])
        self.dt = float(char["dt_s"])
        self.ui_samples = int(round(self.ui / self.dt))
        self.trim = int(char["channels"][channel]["trim"])
        self._trims = {int(key): entry for key, entry in char["channels"][channel]["trims"].items()}
        self._responses = {}
        self._ctle = {}
        self._cursor_sets = {}
        self._statistics = {}

    # CODES

    @property
    def trims(self):
        """rx_term trims at which the characterisation holds the channel."""
        return sorted(self._trims)

    def has_trim(self, trim):
        return int(trim) in self._trims

    def lane(self, trim=None):
        """The channel's characterised responses at one rx_term trim, the calibrated one by default.

        A trim that was not characterised is refused: the far end's reflection changes the
        shape of the step, not only its height, so no other trim's response stands in.
        """
        trim = self.trim if trim is None else int(trim)
        if trim not in self._trims:
            raise CharacterisationError(f"the {self.channel} channel has no response at rx_term trim "
                                        f"{trim}, only at {self.trims}")
        return self._trims[trim]

    @property
    def step_length(self):
        return len(self.lane()["slew"][0]["step"])

    def levels_v(self, codes):
        """Settled pad levels of -3, -1, +1 and +3."""
        return np.asarray(self.lane(codes.trim)["slew"][codes.slew]["levels_v"], dtype=float)

    def clock_time(self, delay_code, trim=None):
        return float(self.lane(trim)["strobe_flight_s"] + self.char["strobe"]["delay_s"][delay_code])

    def threshold_v(self, code):
        return float(self.char["dac"]["vth_v"][code])

    def duty_error_s(self, code=DUTY_RESET):
        """clk's high time less half its period at a duty code, interpolated between the
        characterised codes. A file without the duty table answers at the reset code only."""
        code = int(code)
        if not 0 <= code < DUTY_CODES:
            raise ValueError(f"duty code {code} is outside 0 to {DUTY_CODES - 1}")
        table = self.char["strobe"].get("duty")
        if table is None:
            if code != DUTY_RESET:
                raise CharacterisationError(f"the characterisation has no duty table, so no clock "
                                            f"duty at code {code} (make characterise)")
            return float(self.char["strobe"]["duty_error_s"])
        return float(np.interp(code, table["codes"], table["error_s"]))

    def dhi(self, code):
        """The duty comparator's answer at a duty code: high while clk is high for longer than
        half its period."""
        return self.duty_error_s(code) > 0

    def sigma_v(self, codes):
        """Random noise at the slicer input. The CTLE's input-referred noise is carried
        over at its peak gain, which overstates it a little."""
        if not self.noise:
            return 0.0
        ctle = self.char["ctle"]["noise_in_v_rms"][codes.boost] * self._ctle_peak_gain(codes.boost)
        return float(math.hypot(ctle, self.char["slicer"]["noise_v_rms"]))

    def assumptions(self, codes):
        return (f"RJ {self.rj_rms_s * 1e12:.1f} ps rms Gaussian, DJ {self.dj_pp_s * 1e12:.1f} ps pp "
                f"dual-Dirac (a {DJ_HZ / 1e6:.1f} MHz sinusoid in ByteStream), noise "
                f"{self.sigma_v(codes) * 1e3:.2f} mV rms and kickback "
                f"±{self.char['slicer']['kickback_v'] * 1e3:.2f} mV at the slicer input, "
                f"{self.neighbours} PRBS neighbours and the strobe as aggressors")

    # RESPONSES

    def _ctle_impulse(self, boost):
        """Discrete impulse response of the CTLE on the dt grid, and how many samples of it
        lie before t = 0."""
        if boost in self._ctle:
            return self._ctle[boost]
        freq = np.asarray(self.char["ctle"]["freq_hz"], dtype=float)
        entry = self.char["ctle"]["boost"][boost]
        gain = np.asarray(entry["re"], dtype=float) + 1j * np.asarray(entry["im"], dtype=float)
        length = self.step_length
        size = 1 << int(math.ceil(math.log2(4 * length)))
        grid = np.fft.rfftfreq(size, self.dt)

        # Magnitude and phase are interpolated against log frequency. Below the first
        # point the magnitude is held and the phase runs linearly to its DC value.
        magnitude = np.log(np.abs(gain))
        phase = np.unwrap(np.angle(gain))
        dc_phase = math.pi * round(phase[0] / math.pi)
        inside = (grid >= freq[0]) & (grid <= freq[-1])
        response = np.zeros(len(grid), dtype=complex)
        log_grid = np.log(grid[inside])
        response[inside] = np.exp(np.interp(log_grid, np.log(freq), magnitude)
                                  + 1j * np.interp(log_grid, np.log(freq), phase))
        below = grid < freq[0]
        response[below] = np.abs(gain[0]) * np.exp(
            1j * (dc_phase + (phase[0] - dc_phase) * grid[below] / freq[0]))

        # A raised-cosine taper over the top fifth of the band keeps the ringing of the
        # band edge short.
        top = min(freq[-1], grid[-1])
        taper = np.clip((top - grid) / (0.2 * top), 0, 1)
        response *= 0.5 - 0.5 * np.cos(np.pi * taper)

        impulse = np.fft.irfft(response, size)
        lead = int(round(0.2 * length))
        kept = np.concatenate([impulse[size - lead:], impulse[:length]])
        # The AC sweep's lowest frequency bounds how well the slow settling is known, so
        # the kept response need only reach the DC gain within 1%.
        dc = response[0].real
        if abs(kept.sum() - dc) > 1e-2 * abs(dc) + 1e-9:
            raise CharacterisationError(
                f"CTLE boost {boost}: the impulse response does not settle within the step's "
                f"length ({kept.sum():.4g} against a DC gain of {dc:.4g})")
        self._ctle[boost] = (kept, lead)
        return kept, lead

    def _ctle_peak_gain(self, boost):
        entry = self.char["ctle"]["boost"][boost]
        return float(np.max(np.hypot(entry["re"], entry["im"])))

    def _through_ctle(self, wave, boost):
        """wave (zero before t = 0, held at its last value after its end) through the CTLE."""
        impulse, lead = self._ctle_impulse(boost)
        wave = np.asarray(wave, dtype=float)
        padded = np.concatenate([wave, np.full(len(impulse), wave[-1])])
        return fftconvolve(padded, impulse)[lead:lead + len(wave)]

    def _one_ui(self, step):
        shifted = np.concatenate([np.zeros(self.ui_samples), step[:-self.ui_samples]])
        return step - shifted

    def _response(self, slew, boost, trim=None):
        trim = self.trim if trim is None else int(trim)
        key = (slew, boost, trim)
        if key in self._responses:
            return self._responses[key]
        lane = self.lane(trim)
        step = self._through_ctle(lane["slew"][slew]["step"], boost)
        pulse = self._one_ui(step)
        # The crosstalk record may be shorter than the victim's step. Its coupling has
        # settled by its end, so the last value is held over the rest.
        xtalk = np.asarray(lane["xtalk"]["neighbour"], dtype=float)[:len(step)]
        xtalk = np.concatenate([xtalk, np.full(len(step) - len(xtalk), xtalk[-1])])
        neighbour_step = self._through_ctle(xtalk, boost)
        neighbour = self._one_ui(neighbour_step)

        # The strobe sits at the outer levels, high for the UI after each even boundary.
        levels = np.asarray(lane["slew"][slew]["levels_v"], dtype=float)
        coupled = self._through_ctle(lane["xtalk"]["strobe"], boost)
        period = 2 * self.ui_samples
        index = np.arange(period)
        strobe = np.full(period, levels[0] * coupled[-1])
        for q in range(len(coupled) // period + 2):
            rise = index + q * period
            fall = rise - self.ui_samples
            strobe += (levels[3] - levels[0]) * (_held(coupled, rise) - _held(coupled, fall))

        peak = int(np.argmax(pulse))
        cut = int(np.flatnonzero(np.abs(pulse) >= PULSE_FLOOR * pulse[peak])[-1])
        response = Response(step, pulse, neighbour_step, neighbour, strobe, peak, cut)
        self._responses[key] = response
        return response

    def pulse(self, codes):
        """Slicer-input response (V) to one symbol of value +1, a sixth of the outer swing."""
        response = self._response(codes.slew, codes.boost, codes.trim)
        levels = self.levels_v(codes)
        time = self.dt * np.arange(len(response.pulse))
        return time, response.pulse * (levels[3] - levels[0]) / 6

    def _centre(self, codes):
        """Grid index of the middle of the span where a symbol's own pulse outweighs
        those of the symbols either side. The pulse's peak can sit near the end of that
        span (a one-pole channel peaks at the end of its UI)."""
        pulse = self._response(codes.slew, codes.boost, codes.trim).pulse
        peak = int(np.argmax(pulse))
        index = np.arange(peak - self.ui_samples, peak + self.ui_samples + 1)
        own = _held(pulse, index, after=0.0)
        others = np.maximum(_held(pulse, index - self.ui_samples, after=0.0),
                            _held(pulse, index + self.ui_samples, after=0.0))
        start = stop = self.ui_samples
        while start > 0 and own[start - 1] >= others[start - 1]:
            start -= 1
        while stop < len(index) - 1 and own[stop + 1] >= others[stop + 1]:
            stop += 1
        return int(index[(start + stop) // 2])

    def cursor_s(self, codes):
        """Centre of a symbol's own span at the slicer input, after its launch. A clock
        edge decides the symbol whose centre is nearest."""
        return self.dt * self._centre(codes)

    def strobe_xtalk(self, codes, times):
        strobe = self._response(codes.slew, codes.boost, codes.trim).strobe
        position = (np.asarray(times, dtype=float) / self.dt) % len(strobe)
        return np.interp(position, np.arange(len(strobe)), strobe, period=len(strobe))

    def slicer_input(self, symbols, times, codes, neighbours=(), strobe=False, lead_s=0.0,
                     neighbour_unit_v=None):
        """Noise-free slicer input for symbol k launched at k UI. The line holds the first
        symbol before t = 0 and the last after the end, and each neighbour likewise.

        A neighbour's symbol k crosses at its TX pads at k UI - lead_s, at neighbour_unit_v
        volts a symbol unit there, or at the victim's own levels when that is not given."""
        response = self._response(codes.slew, codes.boost, codes.trim)
        levels = self.levels_v(codes)
        times = np.asarray(times, dtype=float)
        wave = _superpose(_levels_of(symbols, levels), times, response.step, response.pulse,
                          self.ui, self.dt)
        if neighbour_unit_v is not None:
            levels = neighbour_unit_v * np.asarray(SYMBOLS, dtype=float)
        for aggressor in neighbours:
            wave += _superpose(_levels_of(aggressor, levels), times + lead_s, response.neighbour_step,
                               response.neighbour, self.ui, self.dt)
        if strobe:
            wave += self.strobe_xtalk(codes, times)
        return wave

    # STATISTICAL EYE

    def _cursors(self, codes):
        """Main cursor, ISI and crosstalk cursors on a grid of phases one UI either side
        of a symbol's centre, with their worst-case sums."""
        key = (codes.slew, codes.boost, codes.trim)
        if key in self._cursor_sets:
            return self._cursor_sets[key]
        response = self._response(codes.slew, codes.boost, codes.trim)
        levels = self.levels_v(codes)
        centre = self._centre(codes)
        phases = np.arange(centre - self.ui_samples, centre + self.ui_samples + 1)
        reach = len(response.pulse) // self.ui_samples + 2
        shifts = self.ui_samples * np.arange(-reach, reach + 1)
        isi = _held(response.pulse, phases[None, :] + shifts[:, None], after=0.0)
        coupled = _held(response.neighbour, phases[None, :] + shifts[:, None], after=0.0)
        cursors = np.concatenate([isi[shifts != 0]] + [coupled] * self.neighbours)
        products = levels[:, None, None] * cursors[None]
        cursor_set = {
            "phases": phases, "levels": levels, "cursors": cursors,
            "main": _held(response.pulse, phases, after=0.0),
            "lowest": products.min(axis=0).sum(axis=0),
            "highest": products.max(axis=0).sum(axis=0),
        }
        self._cursor_sets[key] = cursor_set
        return cursor_set

    def _distribution(self, codes):
        """Voltage distribution of everything but the main cursor at each phase."""
        key = (codes.slew, codes.boost, codes.trim)
        if key in self._statistics:
            return self._statistics[key]
        cursor_set = self._cursors(codes)
        levels = cursor_set["levels"]
        cursors = cursor_set["cursors"]
        extent = np.abs(cursors).max(axis=1) * np.abs(levels).max()
        large = extent >= LUMP_BELOW_V
        pmf, voltages = _cursor_pmf(cursors[large], levels, VOLTAGE_BIN)

        # The many small cursors of a lossy channel's tail are summed as one Gaussian of
        # the same mean and variance, which keeps the distribution's grid short.
        small = cursors[~large]
        mean = levels.mean() * small.sum(axis=0)
        variance = levels.var() * (small ** 2).sum(axis=0)
        sigma = self.sigma_v(codes)
        kickback = self.char["slicer"]["kickback_v"]
        if np.any(mean) or np.any(variance) or sigma or kickback:
            pmf, margin = _spread(pmf, mean / VOLTAGE_BIN, np.sqrt(variance + sigma ** 2) / VOLTAGE_BIN,
                                  kickback / VOLTAGE_BIN)
            voltages = voltages[0] + VOLTAGE_BIN * (np.arange(pmf.shape[1]) - margin)
        distribution = dict(cursor_set)
        distribution.update({
            "voltages": voltages,
            "pmf": np.pad(pmf, ((0, 0), (1, 1))),
            "below": np.pad(np.cumsum(pmf, axis=1), ((0, 0), (1, 0))),
            "above": np.pad(np.cumsum(pmf[:, ::-1], axis=1)[:, ::-1], ((0, 0), (0, 1))),
            "sigma": sigma,
        })
        self._statistics[key] = distribution
        return distribution

    def sample_times(self, codes):
        """clk and clkb rising edges at the slicers, the first at the trained delay code."""
        clock = self.clock_time(codes.delay, codes.trim)
        return clock, clock + self.ui + self.duty_error_s(codes.duty)

    def stat_eye(self, codes):
        """BER against phase at each slicer's threshold (noise, no jitter), the eye's
        contours at BER_TARGET, and its heights and width at the sampling phase."""
        distribution = self._distribution(codes)
        phases = self.dt * distribution["phases"]
        levels = distribution["levels"]
        main = distribution["main"]
        eyes = {}
        for index, (phase_name, eye_name, below, above) in enumerate(SLICERS):
            sample = self.sample_times(codes)[phase_name == "odd"]
            symbol = round((sample - self.cursor_s(codes)) / self.ui)
            at = sample - symbol * self.ui
            strobe = self.strobe_xtalk(codes, symbol * self.ui + phases)
            threshold = (self.threshold_v(codes.thresholds[index])
                         + self.char["slicer"]["offset_v"][index])

            ones = [levels[k] * main + strobe for k, a in enumerate(SYMBOLS) if a >= above]
            zeros = [levels[k] * main + strobe for k, a in enumerate(SYMBOLS) if a <= below]
            ber = sum(_probability(distribution, "below", threshold - centre) for centre in ones)
            ber += sum(_probability(distribution, "above", threshold - centre) for centre in zeros)
            ber /= 4

            upper = np.min(ones, axis=0) + _quantile(distribution, "below", BER_TARGET)
            lower = np.max(zeros, axis=0) + _quantile(distribution, "above", BER_TARGET)
            inner = (np.min(ones, axis=0) + distribution["lowest"]
                     - np.max(zeros, axis=0) - distribution["highest"])
            left, right = _opening(phases, ber, at)
            eyes[f"{phase_name}_{eye_name}"] = {
                "sample_s": at, "threshold_v": threshold, "ber": ber, "upper_v": upper,
                "lower_v": lower,
                "height_v": float(np.interp(at, phases, inner)),
                "height_ber_v": float(np.interp(at, phases, upper - lower)),
                "left_s": left, "right_s": right, "width_ui": (right - left) / self.ui,
            }
        return {"phases_s": phases, "sigma_v": distribution["sigma"], "eyes": eyes,
                "assumptions": self.assumptions(codes)}

    def bathtub(self, codes):
        """Each slicer's BER against phase with the strobe jitter, its BER_TARGET edges and
        twice the smaller distance from the sampling phase to them."""
        statistics = self.stat_eye(codes)
        coarse = statistics["phases_s"]
        factor = max(1, int(round(self.dt / JITTER_BIN)))
        fine = np.linspace(coarse[0], coarse[-1], (len(coarse) - 1) * factor + 1)
        kernel = _jitter_kernel(self.rj_rms_s, self.dj_pp_s, (fine[1] - fine[0]))
        half = len(kernel) // 2
        eyes = {}
        for name, eye in statistics["eyes"].items():
            ber = np.interp(fine, coarse, eye["ber"])
            ber = np.convolve(np.pad(ber, half, mode="edge"), kernel, mode="valid")
            left, right = _opening(fine, ber, eye["sample_s"])
            at = eye["sample_s"]
            eyes[name] = {"ber": ber, "left_s": left, "right_s": right, "sample_s": at,
                          "width_ui": (right - left) / self.ui,
                          "margin_ui": 2 * min(at - left, right - at) / self.ui}
        worst = min(eyes, key=lambda name: eyes[name]["margin_ui"])
        return {"phases_s": fine, "eyes": eyes, "worst": worst, "margin_ui": eyes[worst]["margin_ui"],
                "assumptions": statistics["assumptions"]}

    def margin_ui(self, codes):
        """Timing margin at BER_TARGET, an estimate under the stated jitter and noise."""
        return self.bathtub(codes)["margin_ui"]

    def eye_heights(self, codes):
        """Worst-case inner height of the smallest of the six eyes at each phase of the
        clk edge, from the pulse and crosstalk cursors without noise."""
        cursor_set = self._cursors(codes)
        spacing = np.diff(cursor_set["levels"])[:, None] * cursor_set["main"][None, :]
        inner = spacing.min(axis=0) + cursor_set["lowest"] - cursor_set["highest"]
        # The clkb edge samples the same eye, moved by the duty error.
        duty = int(round(self.duty_error_s(codes.duty) / self.dt))
        return self.dt * cursor_set["phases"], np.minimum(inner, np.roll(inner, -duty))

    def eye_openings(self, codes):
        """Widest span of phase, in UI, over which each eye's BER_TARGET contours stay
        apart at one threshold and at the thresholds one DAC code either side of it, at the
        best such threshold for that eye. Training places a threshold to about a code. The
        trained thresholds and delay code are not used."""
        statistics = self.stat_eye(codes)
        step = abs(self.threshold_v(33) - self.threshold_v(32))
        return {name: _widest_at_one_level(eye["upper_v"], eye["lower_v"], tolerance_v=step)
                * self.dt / self.ui for name, eye in statistics["eyes"].items()}

    def pad_overshoot_pct(self, slew, trim=None):
        """Peak of the characterised -3 to +3 step at the receiver pads beyond its settled
        level, as a share of the settled step, differential. The characterisation's check
        holds each step to a rise from 0 to 1."""
        step = np.asarray(self.lane(trim)["slew"][slew]["step"], dtype=float)
        return float(100 * max(step.max() - step[-1], 0.0) / (step[-1] - step[0]))

    def lowest_slew(self, limit_pct, trim=None):
        """Fastest slew code whose pad overshoot stays within limit_pct: where the training's
        slew search starts on this channel. Where no code does, the one that overshoots least."""
        overshoot = [self.pad_overshoot_pct(slew, trim) for slew in range(len(self.lane(trim)["slew"]))]
        within = [slew for slew, value in enumerate(overshoot) if value <= limit_pct]
        return within[0] if within else int(np.argmin(overshoot))

    def best_boost(self, slew, trim=None):
        """Boost whose narrowest eye is widest at its best threshold. A boost picked by
        height instead overequalised at the ff corners, where faster edges leave less ISI."""
        trim = self.trim if trim is None else trim
        widths = [min(self.eye_openings(Codes(slew=slew, boost=boost, trim=trim)).values())
                  for boost in range(8)]
        return int(np.argmax(widths))


# BYTE STREAM

class ByteStream:
    """Decisions of every lane's six slicers, one 250 MHz TX word at a time.

    Edge n of a word is a clk rising edge (slicers 0..2) for even n and a clkb rising
    edge (slicers 3..5) for odd n. The first is the first clk rising edge at or after
    now_s less one word, so a step returns the previous word's edges and codes take effect
    from that word's start. A lane idles at 0 V before its first word.

    A lane at an rx_term trim that the model has no response for is refused, unless
    idle_unmodelled is set. Then its slicer input is held at 0 V, so its decisions are noise,
    and the trim is added to idled_trims. Training needs this while its termination step sweeps
    the trim on a characterisation made at one trim, because that step scores nothing.
    """

    def __init__(self, model, lanes=8, seed=1, strobe_offset_s=0.0, stuck_lane=None, stuck_symbol=-3,
                 idle_unmodelled=False):
        self.model = model
        self.idle_unmodelled = idle_unmodelled
        self.idled_trims = set()
        self.lanes = lanes
        self.strobe_offset_s = strobe_offset_s
        self.stuck_lane = stuck_lane
        self.stuck_symbol = stuck_symbol
        self.rng = np.random.default_rng(seed)
        self.dj_phase = self.rng.uniform(0, 2 * np.pi)
        self.edge_times = None

        length = model.step_length * model.dt
        self.depth = int(math.ceil(length / model.ui)) + 24
        self.symbols = np.full((lanes, self.depth), 3)  # symbol + 3, so 3 is an idle line
        self.aggressors = np.full((lanes, model.neighbours, self.depth), 3)
        self.launch = np.full(self.depth, -np.inf)

        # Each neighbour is a PAM4 PRBS7 from its own pair of states and starting point.
        states = self.rng.integers(1, 128, size=(lanes, model.neighbours, 2))
        starts = self.rng.integers(0, 127, size=(lanes, model.neighbours))
        patterns = np.zeros((lanes, model.neighbours, 127 + 8), dtype=int)
        for lane in range(lanes):
            for n in range(model.neighbours):
                msb, lsb = states[lane, n]
                sequence = np.roll(pam4.bits_to_levels(pam4.prbs7(127, msb), pam4.prbs7(127, lsb)),
                                   -starts[lane, n])
                patterns[lane, n] = np.concatenate([sequence, sequence[:8]]) + 3
        self.patterns = patterns
        self.position = 0

        self.dac_v = None
        self.dac_time = None
        self.previous = None
        self._key = None
        self._cached = None

    def step(self, tx_symbols, codes_per_lane, now_s):
        model = self.model
        ui = model.ui
        sent = np.asarray(tx_symbols, dtype=int).reshape(self.lanes, 8) + 3
        if np.any(sent & 1) or np.any((sent < 0) | (sent > 6)):
            raise ValueError("TX symbols must be -3, -1, +1 or +3")
        setup = self._setup(codes_per_lane)

        # HISTORY
        self.symbols[:, :-8] = self.symbols[:, 8:]
        self.symbols[:, -8:] = sent
        self.launch[:-8] = self.launch[8:]
        self.launch[-8:] = now_s + SLOTS * ui
        self.aggressors[..., :-8] = self.aggressors[..., 8:]
        self.aggressors[..., -8:] = self.patterns[..., self.position:self.position + 8]
        self.position = (self.position + 8) % 127

        # SAMPLING EDGES
        # The edges returned are those of the word before this one, because an edge late in
        # this word can decide a symbol of the next word when the flight is short.
        # An edge that falls within rounding of the window's start belongs to it.
        window = now_s - 8 * ui
        lead = (setup["clock"] - window) % (2 * ui)
        first = window + (0.0 if lead > 2 * ui - 1e-16 else lead)
        edges = first + SLOTS * ui + setup["duty"] * PARITY
        times = edges + 0.5 * model.dj_pp_s * np.sin(2 * np.pi * DJ_HZ * edges + self.dj_phase)
        times += model.rj_rms_s * self.rng.standard_normal(8)
        self.edge_times = edges

        # SLICER INPUT
        signal = np.zeros((self.lanes, 8))
        for group in setup["groups"]:
            used = group["used"]
            delay = times[:, None] - self.launch[None, -used:]
            pulse = np.interp(delay, group["grid"], group["pulse"], left=0, right=0)
            lanes = group["lanes"]
            rows = group["rows"]
            total = group["levels"][rows, self.symbols[lanes, -used:]] @ pulse.T
            if model.neighbours:
                neighbour = np.interp(delay, group["grid"], group["neighbour"], left=0, right=0)
                coupled = group["levels"][rows[:, :, None], self.aggressors[lanes, :, -used:]]
                total += coupled.sum(axis=1) @ neighbour.T
            phase = (times / model.dt) % len(group["strobe"])
            total += np.interp(phase, group["strobe_grid"], group["strobe"], period=len(group["strobe"]))
            signal[lanes] = total
        if self.stuck_lane is not None and setup["stuck_v"] is not None:
            signal[self.stuck_lane] = setup["stuck_v"]
        if setup["idle"]:
            self.idled_trims.update(setup["idle"])

        # THRESHOLDS
        target = setup["target"]
        if self.dac_v is None:
            self.dac_v, self.dac_time = target.copy(), window
        tau = model.char["dac"]["tau_s"]
        end = now_s
        if tau > 0:
            left = np.exp(-np.clip(edges - self.dac_time, 0, None) / tau)
            remaining = math.exp(-(end - self.dac_time) / tau)
        else:
            left, remaining = np.zeros(8), 0.0
        pending = (self.dac_v - target).reshape(self.lanes, 2, 3)[:, PARITY]
        threshold = setup["threshold"] + pending * left[None, :, None]
        self.dac_v = target + (self.dac_v - target) * remaining
        self.dac_time = end

        # DECISIONS
        seen = signal[:, :, None] + setup["sigma_slicer"] * self.rng.standard_normal((self.lanes, 8, 3))
        seen += setup["sigma_ctle"] * self.rng.standard_normal((self.lanes, 8, 1))
        decisions = seen > threshold

        # The other phase's three slicers pull the input against their last decisions. The
        # kick is taken from the decisions made without it, which differ only at the margin.
        kickback = model.char["slicer"]["kickback_v"] / 3
        if kickback:
            before = np.empty((self.lanes, 8))
            before[:, 0] = 1.5 if self.previous is None else self.previous.sum(axis=1)
            before[:, 1:] = decisions[:, :-1].sum(axis=2)
            decisions = seen - (kickback * (2 * before - 3))[:, :, None] > threshold
        self.previous = decisions[:, -1]
        return decisions

    def _setup(self, codes_per_lane):
        """Per-lane tables for a set of codes, kept while the codes stay the same."""
        if isinstance(codes_per_lane, Codes):
            codes_per_lane = [codes_per_lane] * self.lanes
        codes = list(codes_per_lane)
        key = tuple((c.slew, c.boost, c.trim, c.delay, c.duty, tuple(c.thresholds)) for c in codes)
        if key == self._key:
            return self._cached
        if len(codes) != self.lanes:
            raise ValueError(f"expected codes for {self.lanes} lanes, got {len(codes)}")
        if len({c.delay for c in codes}) != 1 or len({c.duty for c in codes}) != 1:
            raise ValueError("the strobe delay and duty codes are one for the byte")

        model = self.model
        idle = {c.trim for c in codes if not model.has_trim(c.trim)}
        if idle and not self.idle_unmodelled:
            model.lane(min(idle))
        groups = []
        for slew, boost, trim in sorted({(c.slew, c.boost, c.trim) for c in codes if c.trim not in idle}):
            lanes = np.array([l for l, c in enumerate(codes) if (c.slew, c.boost, c.trim) == (slew, boost, trim)])
            response = model._response(slew, boost, trim)
            strobe = response.strobe
            groups.append({
                "lanes": lanes,
                "rows": np.arange(len(lanes))[:, None],
                # a word more than the pulse, for the previous word's edges
                "used": min(self.depth, response.cut // model.ui_samples + 18),
                "grid": model.dt * np.arange(response.cut + 1),
                "pulse": response.pulse[:response.cut + 1],
                "neighbour": response.neighbour[:response.cut + 1],
                "levels": np.array([_level_table(model.levels_v(codes[l])) for l in lanes]),
                "strobe": strobe,
                "strobe_grid": np.arange(len(strobe)),
            })

        sigma_slicer = model.char["slicer"]["noise_v_rms"] if model.noise else 0.0
        target = np.array([[model.threshold_v(code) for code in c.thresholds] for c in codes])
        offset = np.asarray(model.char["slicer"]["offset_v"], dtype=float)
        clock_trim = model.trim if codes[0].trim in idle else codes[0].trim
        setup = {
            "idle": idle,
            "stuck_v": None,
            "clock": model.clock_time(codes[0].delay, clock_trim) + self.strobe_offset_s,
            "duty": model.duty_error_s(codes[0].duty),
            "groups": groups,
            "target": target,
            "threshold": (target + offset).reshape(self.lanes, 2, 3)[:, PARITY],
            "sigma_slicer": sigma_slicer,
            "sigma_ctle": math.sqrt(max(model.sigma_v(codes[0]) ** 2 - sigma_slicer ** 2, 0.0)),
        }
        if self.stuck_lane is not None and codes[self.stuck_lane].trim not in idle:
            stuck = codes[self.stuck_lane]
            level = model.levels_v(stuck)[SYMBOLS.index(self.stuck_symbol)]
            setup["stuck_v"] = level * model._response(stuck.slew, stuck.boost, stuck.trim).step[-1]
        self._key, self._cached = key, setup
        return setup


# HELPERS

def _held(wave, index, after=None):
    """wave at integer indices. It is zero before its start and holds its last value
    after its end, unless after is given."""
    index = np.asarray(index)
    values = np.where(index < 0, 0.0, wave[np.clip(index, 0, len(wave) - 1)])
    if after is not None:
        values = np.where(index >= len(wave), after, values)
    return values


def _cursor_pmf(cursors, levels, step):
    """Distribution of the sum of levels[a] * cursor over independent equiprobable
    symbols, one row a phase. Each value is split between its two nearest bins."""
    extents = np.abs(cursors).max(axis=1) * np.abs(levels).max() / step
    reach = int(math.ceil(extents.sum())) + 3 * len(cursors) + 2
    size = 2 * reach + 1
    pmf = np.zeros((cursors.shape[1], size + 1))  # the last column stays empty
    pmf[:, reach] = 1

    # Small cursors go first and only the occupied span is worked on.
    span = 0
    for order in np.argsort(extents):
        position = levels[:, None] * cursors[order][None, :] / step
        whole = np.floor(position).astype(int)
        part = position - whole
        span += int(math.ceil(extents[order])) + 2
        columns = np.arange(reach - span, reach + span + 1)[None, :]
        total = np.zeros((pmf.shape[0], columns.shape[1]))
        for k in range(len(levels)):
            for shift, weight in ((whole[k], 1 - part[k]), (whole[k] + 1, part[k])):
                source = columns - shift[:, None]
                source[(source < 0) | (source >= size)] = size
                total += weight[:, None] * np.take_along_axis(pmf, source, axis=1)
        pmf[:, reach - span:reach + span + 1] = total / len(levels)
    return pmf[:, :size], step * (np.arange(size) - reach)


def _spread(pmf, mean, sigma, kick):
    """Each row of pmf moved by its mean and blurred by its Gaussian sigma (both in bins),
    then split between +kick and -kick bins. Returns the widened pmf and how many bins
    were added at each end."""
    margin = int(math.ceil(np.abs(mean).max() + 12 * sigma.max() + kick)) + 2
    padded = np.pad(pmf, ((0, 0), (margin, margin)))
    size = fft.next_fast_len(padded.shape[1])
    omega = 2 * np.pi * fft.rfftfreq(size)
    spectrum = fft.rfft(padded, size, axis=1)
    spectrum *= np.exp(-1j * omega * mean[:, None] - 0.5 * (sigma[:, None] * omega) ** 2)
    spectrum *= np.cos(omega * kick)
    spread = fft.irfft(spectrum, size, axis=1)[:, :padded.shape[1]]

    # Bins below the transform's rounding floor are cleared, so the BER far inside an eye
    # reads zero rather than rounding noise.
    floor = 1e-15 * spread.max(axis=1, keepdims=True)
    return np.where(spread > floor, spread, 0.0), margin


def _probability(distribution, side, limit):
    """P(v < limit) or P(v > limit) for each phase, limit one value a phase."""
    voltages = distribution["voltages"]
    step = voltages[1] - voltages[0]
    position = (np.asarray(limit) - voltages[0]) / step
    index = np.clip(np.floor(position).astype(int), -1, len(voltages) - 1)
    part = np.clip(position - index, 0, 1)
    rows = np.arange(len(index))
    pmf = distribution["pmf"]  # padded by an empty bin at each end, as are the sums
    if side == "below":
        return distribution["below"][rows, index + 1] + part * pmf[rows, index + 2]
    return distribution["above"][rows, index + 1] + (1 - part) * pmf[rows, index + 1]


def _quantile(distribution, side, probability):
    """The voltage each phase's distribution passes probability from below or above."""
    voltages = distribution["voltages"]
    if side == "below":
        index = np.argmax(distribution["below"][:, 1:] >= probability, axis=1)
        return voltages[index]
    index = len(voltages) - 1 - np.argmax(distribution["above"][:, -2::-1] >= probability, axis=1)
    return voltages[index]


def _jitter_kernel(rj_rms, dj_pp, step):
    """Dual-Dirac DJ at ±dj_pp/2, each spread by Gaussian RJ, on a grid of step."""
    reach = int(math.ceil((0.5 * dj_pp + 12 * rj_rms) / step)) + 1
    offsets = step * np.arange(-reach, reach + 1)
    kernel = np.zeros(len(offsets))
    for centre in (-0.5 * dj_pp, 0.5 * dj_pp):
        if rj_rms > 0:
            kernel += np.exp(-0.5 * ((offsets - centre) / rj_rms) ** 2)
        else:
            kernel += np.interp(offsets, [centre - step, centre, centre + step], [0, 1, 0])
    return kernel / kernel.sum()


def _opening(phases, ber, at):
    """Edges at BER_TARGET of the open span nearest to phase at, interpolated in log BER.
    A closed eye gives its best phase as both edges."""
    open_ = np.flatnonzero(ber < BER_TARGET)
    if len(open_) == 0:
        best = phases[int(np.argmin(ber))]
        return float(best), float(best)
    start = stop = open_[np.argmin(np.abs(phases[open_] - at))]
    while start > 0 and ber[start - 1] < BER_TARGET:
        start -= 1
    while stop < len(ber) - 1 and ber[stop + 1] < BER_TARGET:
        stop += 1
    return _crossing(phases, ber, start - 1, start), _crossing(phases, ber, stop + 1, stop)


def _widest_at_one_level(upper, lower, step_v=0.5e-3, tolerance_v=0.0):
    """Longest run of samples with upper > level > lower at the best level, where a level's
    run is the shortest of those of the levels within tolerance_v of it."""
    upper = np.asarray(upper, dtype=float)
    lower = np.asarray(lower, dtype=float)
    if upper.shape != lower.shape or upper.ndim != 1:
        raise ValueError("the contours must be traces of the same length")
    if not np.any(upper > lower):
        return 0
    levels = np.arange(lower[upper > lower].min() - tolerance_v, upper.max() + tolerance_v + step_v, step_v)
    inside = (upper[None, :] > levels[:, None]) & (lower[None, :] < levels[:, None])
    runs = np.zeros(len(levels), dtype=int)
    for index, row in enumerate(inside):
        edges = np.diff(np.concatenate(([0], row.astype(int), [0])))
        starts = np.flatnonzero(edges == 1)
        stops = np.flatnonzero(edges == -1)
        if len(starts):
            runs[index] = int((stops - starts).max())
    reach = int(round(tolerance_v / step_v))
    if reach:
        runs = np.min([np.roll(runs, shift) for shift in range(-reach, reach + 1)], axis=0)
    return int(runs.max())


def _crossing(phases, ber, closed, opened):
    if closed < 0 or closed >= len(ber):
        return float(phases[opened])
    logs = np.log10(np.clip([ber[closed], ber[opened]], 1e-300, None))
    target = math.log10(BER_TARGET)
    part = (logs[0] - target) / (logs[0] - logs[1])
    return float(phases[closed] + part * (phases[opened] - phases[closed]))


def _levels_of(symbols, levels):
    symbols = np.asarray(symbols, dtype=int)
    if not np.all(np.isin(symbols, SYMBOLS)):
        raise ValueError("symbols must be -3, -1, +1 or +3")
    return levels[(symbols + 3) // 2]


def _level_table(levels):
    """Pad level by symbol + 3, with 0 V for an idle line."""
    return np.array([levels[0], 0, levels[1], 0, levels[2], 0, levels[3]])


def _superpose(levels, times, step, pulse, ui, dt):
    """Sum of levels[k] * pulse(t - k ui), with levels[0] held before and levels[-1] after."""
    grid = dt * np.arange(len(step))
    count = len(levels)
    wave = levels[0] * (step[-1] - np.interp(times, grid, step, left=0, right=step[-1]))
    wave += levels[-1] * np.interp(times - count * ui, grid, step, left=0, right=step[-1])
    newest = np.floor(times / ui).astype(int)
    for back in range(int(math.ceil(len(step) * dt / ui)) + 1):
        k = newest - back
        valid = (k >= 0) & (k < count)
        wave[valid] += levels[k[valid]] * np.interp(times[valid] - k[valid] * ui, grid, pulse,
                                                    left=0, right=0)
    return wave


# PLOTS

def plot_bathtub(path, tub, title=None):
    """Bathtub PNG of the six slicers, with each sampling phase and the BER target marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    phases = 1e12 * tub["phases_s"]
    for (name, eye), colour in zip(tub["eyes"].items(), plt.cm.tab10.colors):
        axes.semilogy(phases, np.clip(eye["ber"], 1e-30, None), color=colour, lw=1,
                      label=f"{name.replace('_', ' ')} {eye['margin_ui']:.3f} UI")
        axes.axvline(1e12 * eye["sample_s"], color=colour, lw=0.6, ls=":")
    axes.axhline(BER_TARGET, color="black", lw=0.6, ls="--")
    axes.set_ylim(1e-30, 1)
    axes.set_xlabel("sampling time after the symbol's launch (ps)")
    axes.set_ylabel("BER")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, loc="lower right", title="margin", title_fontsize=6)
    axes.set_title(title or tub["assumptions"], fontsize=7, wrap=True)
    figure.tight_layout()

    save_png(figure, path)


# COMMAND LINE

def report(model, codes):
    """The model's figures at one set of codes, as name = value lines."""
    tub = model.bathtub(codes)
    eyes = model.stat_eye(codes)["eyes"]
    figures = {"margin_ui": tub["margin_ui"]}
    for name, eye in eyes.items():
        figures[f"eye_{name}_height_mv"] = 1e3 * eye["height_v"]
        figures[f"eye_{name}_width_ui"] = tub["eyes"][name]["width_ui"]
    figures["eye_height_mv"] = min(figures[f"eye_{name}_height_mv"] for name in eyes)
    figures["eye_width_ui"] = min(figures[f"eye_{name}_width_ui"] for name in eyes)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="statistical eye and timing margin of one lane")
    parser.add_argument("characterisation")
    parser.add_argument("--channel", default="long")
    parser.add_argument("--slew", type=int, default=0)
    parser.add_argument("--boost", type=int, help="default: the boost with the tallest eye")
    parser.add_argument("--trim", type=int, help="rx_term trim (default: the characterised one)")
    parser.add_argument("--delay", type=int, default=0)
    parser.add_argument("--thresholds", type=int, nargs=6, default=Codes().thresholds)
    parser.add_argument("--plot", help="write the bathtubs to this PNG")
    args = parser.parse_args(argv)

    model = LinkModel(args.characterisation, args.channel)
    trim = model.trim if args.trim is None else args.trim
    boost = model.best_boost(args.slew, trim) if args.boost is None else args.boost
    codes = Codes(args.slew, boost, trim, args.delay, tuple(args.thresholds))
    figures = report(model, codes)
    if args.plot:
        plot_bathtub(args.plot, model.bathtub(codes),
                     f"Bathtubs, {args.channel} channel, model estimate: {model.assumptions(codes)}")
    usage = resource.getrusage(resource.RUSAGE_SELF)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    # Margin and widths are estimates from the model at BER_TARGET.
    print(f"model, {args.channel} channel, {codes}: {model.assumptions(codes)}, "
          f"BER {BER_TARGET:g} estimated", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CharacterisationError as error:
        print(f"link: {error}", file=sys.stderr)
        sys.exit(1)
