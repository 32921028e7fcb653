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


CLOCKS = ("clk", "clkb")


def sampling_instants(edges, count, ui, t_first, latency, n_skip=16, span=None):
    """Each symbol's sampling instant at the slicer input, from the rising edges of clk and clkb.

    Symbol k is centred at t_first + latency + (k + 0.5) * ui, and the slicers of one clock
    take every other symbol. The parity whose centres sit nearer the clk edges is clk's, the
    other clkb's, and each symbol is sampled at its own clock's edge nearest its centre. span
    keeps the symbols whose centre lies at least one UI inside it. Returns
    {clock: (index, instants)}.
    """
    origin = t_first + latency + 0.5 * ui
    index = np.arange(n_skip, count)
    if span is not None:
        centres = origin + index * ui
        index = index[(centres - ui >= span[0]) & (centres + ui <= span[1])]
    if len(index) < 16:
        raise ValueError(f"only {len(index)} symbols fall inside the waveform")

    clock_edges = {}
    for clock in CLOCKS:
        if clock not in edges:
            raise ValueError(f"no {clock} edges given")
        times = np.asarray(edges[clock], dtype=float)
        if times.ndim != 1 or len(times) < 2:
            raise ValueError(f"{clock} has {times.size} rising edges, so it did not toggle")
        if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
            raise ValueError(f"the {clock} edges are not finite and increasing")
        clock_edges[clock] = times

    centres = origin + index * ui
    distance = np.abs(_nearest(clock_edges["clk"], centres) - centres)
    parity = int(distance[index % 2 == 1].mean() < distance[index % 2 == 0].mean())

    instants = {}
    for clock, own in zip(CLOCKS, (parity, 1 - parity)):
        mine = index[index % 2 == own]
        centres = origin + mine * ui
        at = _nearest(clock_edges[clock], centres)
        # Edges come every 2 UI, so a symbol more than a UI from its clock's nearest edge
        # means that clock stopped or missed a beat.
        far = np.abs(at - centres) > ui
        if np.any(far):
            raise ValueError(f"{clock} has no edge within a UI of symbol {int(mine[far][0])}")
        if np.mean(np.abs(at - centres)) > 0.5 * ui:
            raise ValueError(f"the {clock} edges sit nearer the other clock's symbols")
        instants[clock] = (mine, at)
    return instants


def sampled_heights(time, v_diff, symbols, ui, t_first, latency, instants):
    """Heights of the three PAM4 eyes as the slicers see them, at given sampling instants.

    instants is {clock: (index, instants)} as sampling_instants gives it. For each clock the
    height is the lowest sample of the symbols above the eye less the highest of those below,
    each symbol sampled at its own instant, and the lower of the clocks' readings stands.
    Heights are in mV and each clock's mean phase from the symbol centre is in UI.
    """
    time = np.asarray(time, dtype=float)
    v_diff = np.asarray(v_diff, dtype=float)
    symbols = np.asarray(symbols, dtype=int)
    origin = t_first + latency + 0.5 * ui

    readings = {}
    for clock, (index, at) in instants.items():
        index = np.asarray(index, dtype=int)
        at = np.asarray(at, dtype=float)
        if len(index) == 0 or len(index) != len(at):
            raise ValueError(f"the {clock} instants do not match its symbols")
        if at.min() < time[0] or at.max() > time[-1]:
            raise ValueError(f"the {clock} instants fall outside the waveform")
        samples = np.interp(at, time, v_diff)
        if not np.all(np.isfinite(samples)):
            raise ValueError(f"the waveform is not finite at the {clock} instants")
        readings[clock] = (symbols[index], samples, float(np.mean((at - origin) / ui - index)))

    eyes = {}
    for name, below, above in EYES:
        clocks = {}
        for clock, (sent, samples, phase) in readings.items():
            if not np.any(sent >= above) or not np.any(sent <= below):
                raise ValueError(f"no {below}/{above} symbols at the {clock} instants "
                                 f"for the {name} eye")
            top = float(samples[sent >= above].min())
            bottom = float(samples[sent <= below].max())
            clocks[clock] = {"height_mv": 1e3 * (top - bottom), "top_v": top, "bottom_v": bottom,
                             "phase_ui": phase}
        worst = min(clocks, key=lambda clock: clocks[clock]["height_mv"])
        eyes[name] = dict(clocks[worst], clock=worst, clocks=clocks)

    worst_height = min(eyes, key=lambda name: eyes[name]["height_mv"])
    return {
        "latency": float(latency),
        "phases_ui": {clock: reading[2] for clock, reading in readings.items()},
        "eyes": eyes,
        "height_mv": eyes[worst_height]["height_mv"],
        "worst_height_eye": worst_height,
    }


def sampled_eyes(time, v_diff, symbols, ui, t_first, latency, edges, n_skip=16):
    """sampled_heights at the clk and clkb edges, with the instants it used."""
    instants = sampling_instants(edges, len(symbols), ui, t_first, latency, n_skip,
                                 (time[0], time[-1]))
    result = sampled_heights(time, v_diff, symbols, ui, t_first, latency, instants)
    result["instants"] = instants
    return result


def plot_eyes(path, time, v_diff, ui, t_first, result, title=None, sampled=None):
    """Eye diagram PNG over two UI with each eye's height and width marked.

    With sampled (from sampled_heights) the clk and clkb phases are drawn and the heights
    are marked there, and without it at each eye's best phase."""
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

    # sampling phases
    bars = []
    if sampled is not None:
        for clock, phase in sampled["phases_ui"].items():
            axes.axvline(phase, color="tab:green", lw=0.8, ls="--")
            axes.annotate(clock, (phase, 1), xycoords=("data", "axes fraction"), fontsize=7,
                          xytext=(2, -10), textcoords="offset points", color="tab:green")
        for name, eye in sampled["eyes"].items():
            bars += [(name, reading) for reading in eye["clocks"].values()]
    else:
        bars = list(result["eyes"].items())

    # eye markers
    for name, reading in bars:
        if reading["height_mv"] > 0:
            span = [1e3 * reading["bottom_v"], 1e3 * reading["top_v"]]
            axes.plot([reading["phase_ui"]] * 2, span, color="tab:red", lw=1.5, marker="_", ms=8)
    for name, eye in result["eyes"].items():
        height = eye["height_mv"] if sampled is None else sampled["eyes"][name]["height_mv"]
        if eye["width_ui"] <= 0 and height <= 0:
            continue
        level = 1e3 * eye["threshold_v"]
        axes.plot([eye["left_ui"], eye["right_ui"]], [level, level], color="tab:red", lw=1.5)
        axes.annotate(f"{name} {height:.1f} mV {eye['width_ui']:.2f} UI",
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


def _nearest(edges, times):
    """The edge nearest each time; edges must be sorted."""
    after = np.searchsorted(edges, times).clip(1, len(edges) - 1)
    earlier, later = edges[after - 1], edges[after]
    return np.where(times - earlier <= later - times, earlier, later)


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
