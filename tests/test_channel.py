import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from channel import generate, sparams  # noqa: E402

LOSS_DB = {"short": (3.0, 0.3), "long": (7.0, 0.3)}
CHANNELS = list(LOSS_DB)

# PULSE
AMPLITUDE = 1.0
WIDTH = 500e-12
EDGE = 30e-12
DELAY = 100e-12
SPACING = 100e6  # so the IFFT window is 10 ns
POINTS = 250
PEAK_TOLERANCE = 0.03  # of the peak
RMS_TOLERANCE = 0.02  # of the peak


@pytest.mark.parametrize("name", CHANNELS)
def test_committed_netlist_is_current(name):
    committed = (ROOT / "channel" / f"{name}.spice").read_text()
    assert committed == generate.netlist(name), "run channel/generate.py"


@pytest.mark.parametrize("name", CHANNELS)
def test_loss_at_1ghz(name, tmp_path):
    _, transfer = sparams.sdd21(name, [(1, 1e9, 1e9)], tmp_path)
    target, tolerance = LOSS_DB[name]
    loss = -sparams.db(transfer)[0]
    assert abs(loss - target) <= tolerance, f"{name} loses {loss:.2f} dB at 1 GHz"


def test_differential_impedance(tmp_path):
    # TDR of the short channel, read where the series loss ramp is extrapolated back to the edge
    edge = 35e-12
    time = np.array([0.0, DELAY, DELAY + edge, 2e-9])
    step = np.array([0.0, 0.0, AMPLITUDE, AMPLITUDE])
    sample, values, _ = sparams.transient("short", "victim", (time, step), 1.2e-9, 1e-12, tmp_path)
    near = values["victim_tx"]
    impedance = 2 * sparams.PORT_RESISTANCE * near / (AMPLITUDE - near)

    middle = DELAY + edge / 2
    window = (sample > middle + 100e-12) & (sample < middle + 500e-12)
    slope, intercept = np.polyfit(sample[window] - middle, impedance[window], 1)
    assert slope > 0
    assert 90.0 <= intercept <= 110.0, f"Zdiff {intercept:.1f} ohm"


@pytest.mark.parametrize("name", CHANNELS)
def test_pulse_matches_ac(name, tmp_path):
    frequency, values = sparams.ac(name, "victim", [(1, 1e3, 1e3), (POINTS, SPACING, SPACING * POINTS)],
                                   tmp_path / "ac")
    stop = 5e-9
    corners = np.array([0.0, DELAY - EDGE / 2, DELAY + EDGE / 2, DELAY + WIDTH - EDGE / 2,
                        DELAY + WIDTH + EDGE / 2, stop])
    source = (corners, sparams.trapezoid(AMPLITUDE, WIDTH, EDGE, DELAY, corners))
    time, response, _ = sparams.transient(name, "victim", source, stop, 2e-12, tmp_path / "tran")

    spectrum = sparams.trapezoid_spectrum(AMPLITUDE, WIDTH, EDGE, DELAY, frequency)
    expected = sparams.pulse_from_ac(values["victim_rx"], frequency, spectrum, time)
    simulated = response["victim_rx"]
    peak = expected.max()
    assert abs(simulated.max() - peak) <= PEAK_TOLERANCE * peak
    assert np.sqrt(np.mean((simulated - expected) ** 2)) <= RMS_TOLERANCE * peak


def test_long_channel_notch(tmp_path):
    frequency, transfer = sparams.sdd21("long", [(301, 1.5e9, 4.5e9)], tmp_path)
    loss = sparams.db(transfer)
    inside = (frequency > 2e9) & (frequency < 4e9)
    notch = np.argmin(np.where(inside, loss, np.inf))
    assert 2.5e9 <= frequency[notch] <= 3.5e9, f"notch at {frequency[notch] / 1e9:.2f} GHz"

    # Deeper than the straight line between 0.5 GHz either side
    sides = np.interp(frequency[notch] + np.array([-0.5e9, 0.5e9]), frequency, loss)
    assert loss[notch] < sides.mean() - 6.0


@pytest.mark.parametrize("name", CHANNELS)
def test_strobe_crosstalk(name, tmp_path):
    _, values = sparams.ac(name, "strobe", [(1, 1e9, 1e9)], tmp_path)
    for end in ("victim_rx", "victim_tx"):
        crosstalk = sparams.db(2 * values[end])[0]
        assert -50.0 <= crosstalk <= -20.0, f"{name} {end} {crosstalk:.1f} dB"
