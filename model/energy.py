import numpy as np


def supply_energy(data, current, voltage, t_start, t_stop):
    """Energy (J) delivered by a voltage source from t_start to t_stop.

    current names the source's current vector, for example "i(vdd_tx)", and
    voltage is a vector name or a fixed value in volts. ngspice counts source
    current positive into the + terminal, so a supply delivering power shows a
    negative current and the power is -v * i.
    """
    time = np.asarray(data["time"], dtype=float)
    if not time[0] <= t_start < t_stop <= time[-1]:
        raise ValueError(f"window {t_start:g}..{t_stop:g} s is outside the run "
                         f"{time[0]:g}..{time[-1]:g} s")

    if isinstance(voltage, str):
        voltage = np.asarray(data[voltage], dtype=float)
    power = -np.broadcast_to(voltage, time.shape) * np.asarray(data[current], dtype=float)

    inside = (time > t_start) & (time < t_stop)
    window_time = np.concatenate(([t_start], time[inside], [t_stop]))
    window_power = np.interp(window_time, time, power)
    return float(np.sum(0.5 * (window_power[1:] + window_power[:-1]) * np.diff(window_time)))


def energy_per_bit(energy, t_start, t_stop, ui):
    """pJ/bit for energy (J) spent over a window of PAM4 symbols, two bits a symbol."""
    symbols = (t_stop - t_start) / ui
    return 1e12 * energy / (2 * symbols)
