import numpy as np

EYES = (("bottom", -3, -1), ("middle", -1, 1), ("top", 1, 3))


def find_latency(time, v_diff, symbols, ui, t_first, n_skip=16, latency_range=None,
                 steps_per_ui=64):
    """Channel latency (s): symbol k is centred at t_first + latency + (k + 0.5) * ui.

    The signal is sampled at each delay of a grid and correlated with the
    sent symbols, and the peak is refined by a parabola through its neighbours.
    """
    time = np.asarray(time, dtype=float)
    v_diff = np.asarray(v_diff, dtype=float)
    symbols = np.asarray(symbols, dtype=float)
    low, high = latency_range if latency_range is not None else (0.0, 32 * ui)
    step = ui / steps_per_ui
    delays = low + step * np.arange(int(np.floor((high - low) / step)) + 1)

    centres = t_first + delays + 0.5 * ui
    index = _usable(time, symbols, ui, centres[0], centres[-1], n_skip)
    samples = np.interp(centres[:, None] + index * ui, time, v_diff)
    samples -= samples.mean(axis=1, keepdims=True)
    correlation = samples @ (symbols[index] - symbols[index].mean())

    best = int(np.argmax(correlation))
    if 0 < best < len(delays) - 1:
        before, peak, after = correlation[best - 1:best + 2]
        curvature = before - 2 * peak + after
        if curvature < 0:
            return float(delays[best] + 0.5 * step * (before - after) / curvature)
    return float(delays[best])


def pam4_eyes(time, v_diff, symbols, ui, t_first, n_skip=16, latency=None, latency_range=None,
              steps_per_ui=64, thresholds=None):
    """Heights and widths of the three PAM4 eyes of v_diff, using the sent symbols.

    Symbol k is sampled at t_first + latency + (k + 0.5 + phase) * ui. Phases
    cover one UI either side of the symbol centre, so an eye that sits near the
    edge of a UI is still measured whole. Heights are in mV, phases and widths
    in UI. A closed eye has a negative height and zero width.

    The height is the vertical opening at the phase where it is largest. The
    width is read as a slicer sees it, at one fixed threshold: thresholds gives
    the bottom, middle and top slicers' levels in volts, and without it each eye
    is cut at its vertical centre at the phase of its height.
    """
    if thresholds is not None and len(thresholds) != len(EYES):
        raise ValueError(f"thresholds must give {len(EYES)} levels, got {len(thresholds)}")
    time = np.asarray(time, dtype=float)
    v_diff = np.asarray(v_diff, dtype=float)
    symbols = np.asarray(symbols, dtype=int)
    if latency is None:
        latency = find_latency(time, v_diff, symbols, ui, t_first, n_skip, latency_range,
                               steps_per_ui)

    phases = np.arange(-steps_per_ui, steps_per_ui + 1) / steps_per_ui
    centre = t_first + latency + 0.5 * ui
    index = _usable(time, symbols, ui, centre - ui, centre + ui, n_skip)
    samples = np.interp(centre + (index[:, None] + phases) * ui, time, v_diff)
    sent = symbols[index]

    eyes = {}
    for number, (name, below, above) in enumerate(EYES):
        if not np.any(sent >= above) or not np.any(sent <= below):
            raise ValueError(f"no {below}/{above} symbols in the window for the {name} eye")
        top = samples[sent >= above].min(axis=0)
        bottom = samples[sent <= below].max(axis=0)
        opening = top - bottom
        best = int(np.argmax(opening))

        # width at one threshold
        if thresholds is None:
            threshold = 0.5 * (top[best] + bottom[best])
        else:
            threshold = float(thresholds[number])
        clearance = np.minimum(top - threshold, threshold - bottom)
        centre = int(np.argmax(clearance))
        left, right = _open_span(clearance, centre)

        eyes[name] = {
            "height_mv": float(1e3 * opening[best]),
            "width_ui": float((right - left) / steps_per_ui),
            "phase_ui": float(phases[best]),
            "threshold_v": float(threshold),
            "left_ui": float(phases[0] + left / steps_per_ui),
            "right_ui": float(phases[0] + right / steps_per_ui),
            "top_v": float(top[best]),
            "bottom_v": float(bottom[best]),
            "opening_mv": 1e3 * opening,
        }

    worst_height = min(eyes, key=lambda name: eyes[name]["height_mv"])
    worst_width = min(eyes, key=lambda name: eyes[name]["width_ui"])
    return {
        "latency": float(latency),
        "symbols": len(index),
        "symbol_range": (int(index[0]), int(index[-1]) + 1),
        "phases_ui": phases,
        "eyes": eyes,
        "height_mv": eyes[worst_height]["height_mv"],
        "width_ui": eyes[worst_width]["width_ui"],
        "worst_height_eye": worst_height,
        "worst_width_eye": worst_width,
    }


def plot_eyes(path, time, v_diff, ui, t_first, result, title=None):
    """Eye diagram PNG over two UI with each eye's height and width marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = np.asarray(time, dtype=float)
    v_diff = np.asarray(v_diff, dtype=float)
    centre = t_first + result["latency"] + 0.5 * ui
    first, stop = result["symbol_range"]

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)

    # traces, two UI around each symbol
    for index in range(first, stop):
        start, end = np.searchsorted(time, centre + np.array([index - 1, index + 1]) * ui)
        axes.plot((time[start:end] - centre) / ui - index, 1e3 * v_diff[start:end],
                  color="tab:blue", lw=0.4, alpha=0.3)

    # eye markers
    for name, eye in result["eyes"].items():
        if eye["height_mv"] <= 0:
            continue
        level = 1e3 * eye["threshold_v"]
        axes.plot([eye["phase_ui"]] * 2, [1e3 * eye["bottom_v"], 1e3 * eye["top_v"]],
                  color="tab:red", lw=1.5)
        axes.plot([eye["left_ui"], eye["right_ui"]], [level, level], color="tab:red", lw=1.5)
        axes.annotate(f"{name} {eye['height_mv']:.1f} mV {eye['width_ui']:.2f} UI",
                      (eye["right_ui"], level), fontsize=7, xytext=(3, 2),
                      textcoords="offset points")

    axes.set_xlim(-1, 1)
    axes.set_xlabel("phase from symbol centre (UI)")
    axes.set_ylabel("differential (mV)")
    axes.grid(alpha=0.3)
    if title:
        axes.set_title(title, fontsize=8)
    figure.tight_layout()

    save_png(figure, path)


# HELPERS

def save_png(figure, path):
    """Write a matplotlib figure as a 64-colour palette PNG, small enough to commit."""
    import io

    import matplotlib.pyplot as plt
    from PIL import Image

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(64).save(path, optimize=True)


def _usable(time, symbols, ui, earliest, latest, n_skip):
    """Symbol indices from n_skip whose samples from earliest + k*ui to latest + k*ui all lie in time."""
    index = np.arange(n_skip, len(symbols))
    index = index[(earliest + index * ui >= time[0]) & (latest + index * ui <= time[-1])]
    if len(index) < 16:
        raise ValueError(f"only {len(index)} symbols fall inside the waveform")
    return index


def _open_span(opening, best):
    """Grid positions (fractional) where the open region around best crosses zero."""
    if opening[best] <= 0:
        return float(best), float(best)

    left = best
    while left > 0 and opening[left - 1] > 0:
        left -= 1
    start = float(left)
    if left > 0:
        start -= opening[left] / (opening[left] - opening[left - 1])

    right = best
    while right < len(opening) - 1 and opening[right + 1] > 0:
        right += 1
    end = float(right)
    if right < len(opening) - 1:
        end += opening[right] / (opening[right] - opening[right + 1])
    return start, end
