import subprocess
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
CONDUCTORS = ("ap", "an", "vp", "vn", "sp", "sn")
PAIRS = {"aggressor": ("ap", "an"), "victim": ("vp", "vn"), "strobe": ("sp", "sn")}
SIDES = ("tx", "rx")
PORT_RESISTANCE = 50.0  # each conductor, so 100 ohm differential


class SimulationError(RuntimeError):
    pass


def outputs():
    return [f"{pair}_{side}" for pair in PAIRS for side in SIDES]


def fixture(name, drive, waveform=None, directory=HERE):
    # 50 ohm on every conductor, 1 V differential on the tx end of the driven pair
    ports = " ".join([f"{c}_tx" for c in CONDUCTORS] + [f"{c}_rx" for c in CONDUCTORS])
    lines = [
        f"channel_{name} fixture, {drive} pair driven",
        f".include {Path(directory) / (name + '.spice')}",
        f"Xchannel {ports} 0 channel_{name}",
        "",
        "* PORTS",
    ]
    driven = PAIRS[drive]
    for conductor in CONDUCTORS:
        lines.append(f"Rport_{conductor}_rx {conductor}_rx 0 {PORT_RESISTANCE:g}")
        far = f"source_{conductor}" if conductor in driven else "0"
        lines.append(f"Rport_{conductor}_tx {conductor}_tx {far} {PORT_RESISTANCE:g}")

    lines += ["", "* SOURCE"]
    for conductor, sign in zip(driven, (1, -1)):
        phase = 0 if sign > 0 else 180
        text = f"Vsource_{conductor} source_{conductor} 0 AC 0.5 {phase}"
        if waveform is not None:
            text += " PWL(\n" + pwl(waveform[0], sign * 0.5 * np.asarray(waveform[1])) + " )"
        lines.append(text)
    return lines


def pwl(time, voltage):
    pairs = [f"{t:.6e} {v:.6e}" for t, v in zip(time, voltage)]
    rows = [" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return "\n".join("+ " + row for row in rows)


def differential_vectors():
    vectors = []
    for pair, (positive, negative) in PAIRS.items():
        for side in SIDES:
            vectors.append(f"let {pair}_{side} = v({positive}_{side}) - v({negative}_{side})")
    return vectors


def run(deck, workdir, files):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for file in files:
        (workdir / file).unlink(missing_ok=True)
    path = workdir / "deck.cir"
    path.write_text("\n".join(deck) + "\n")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True,
                                text=True, timeout=600)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on the PATH") from error
    (workdir / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"ngspice returned {result.returncode}, see {workdir / 'ngspice.log'}")
    texts = {}
    for file in files:
        if not (workdir / file).exists():
            raise SimulationError(f"ngspice wrote no {file}, see {workdir / 'ngspice.log'}")
        texts[file] = (workdir / file).read_text()
    return texts, result.stdout


def read_table(text, names, complex_values):
    rows = text.strip().splitlines()
    if len(rows) < 2:
        raise SimulationError("wrdata file is empty")
    header = rows[0].split()
    width = 1 + len(names) * (2 if complex_values else 1)
    expected = [header[0]] + [name for name in names for _ in range(2 if complex_values else 1)]
    if header != expected:
        raise SimulationError(f"unexpected wrdata header {header}")
    try:
        data = np.array([[float(field) for field in row.split()] for row in rows[1:]])
    except ValueError as error:
        raise SimulationError("garbled wrdata row") from error
    if data.ndim != 2 or data.shape[1] != width or not np.all(np.isfinite(data)):
        raise SimulationError("garbled wrdata table")
    columns = {}
    for index, name in enumerate(names):
        if complex_values:
            columns[name] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
        else:
            columns[name] = data[:, 1 + index]
    return data[:, 0], columns


def control(analyses, solver="sparse"):
    names = outputs()
    lines = ["", f".options {solver}", ".control", "set num_threads=1", "set wr_singlescale",
             "set wr_vecnames"]
    files = []
    for index, analysis in enumerate(analyses):
        file = f"out{index}.txt"
        lines.append(analysis)
        lines += differential_vectors()
        lines.append(f"wrdata {file} " + " ".join(names))
        files.append(file)
    lines += ["rusage all", ".endc", ".end"]
    return lines, files


def ac(name, drive, sweeps, workdir, directory=HERE):
    # Each sweep is linear, (points, start, stop) in Hz
    lines, files = control([f"ac lin {points} {start:g} {stop:g}" for points, start, stop in sweeps])
    texts, _ = run(fixture(name, drive, directory=directory) + lines, workdir, files)
    frequency = []
    columns = {key: [] for key in outputs()}
    for file, (points, _, _) in zip(files, sweeps):
        part, values = read_table(texts[file], outputs(), complex_values=True)
        if len(part) != points:
            raise SimulationError(f"{file} has {len(part)} points, {points} expected")
        frequency.append(part)
        for key in columns:
            columns[key].append(values[key])
    return np.concatenate(frequency), {key: np.concatenate(value) for key, value in columns.items()}


def transient(name, drive, waveform, stop, step, workdir, directory=HERE):
    # KLU is four times faster here. It is kept out of AC, where it reuses
    # its low-frequency pivots and the long channel's sweep goes wrong above 12 GHz.
    lines, files = control([f"tran {step:g} {stop:g} 0 {step:g}"], solver="klu")
    texts, log = run(fixture(name, drive, waveform, directory) + lines, workdir, files)
    time, values = read_table(texts[files[0]], outputs(), complex_values=False)
    if time[-1] < 0.999 * stop:
        raise SimulationError("transient stopped early")
    return time, values, cpu_time(log, "Transient analysis time")


def cpu_time(log, label):
    for row in log.splitlines():
        if row.strip().startswith(label):
            return float(row.split("=")[1])
    raise SimulationError(f"no '{label}' in the ngspice log")


def sdd21(name, frequencies, workdir, drive="victim", output="victim_rx", directory=HERE):
    frequency, values = ac(name, drive, frequencies, workdir, directory)
    return frequency, 2 * values[output]


def db(values):
    return 20 * np.log10(np.abs(values))


def trapezoid(amplitude, width, edge, delay, time):
    # Width and delay are taken at half amplitude
    rise = np.clip((time - delay) / edge + 0.5, 0, 1)
    fall = np.clip((time - delay - width) / edge + 0.5, 0, 1)
    return amplitude * (rise - fall)


def trapezoid_spectrum(amplitude, width, edge, delay, frequency):
    centre = delay + width / 2
    shape = np.sinc(frequency * width) * np.sinc(frequency * edge)
    return amplitude * width * shape * np.exp(-2j * np.pi * frequency * centre)


def pulse_from_ac(transfer, frequency, spectrum, time, oversample=8):
    # The first point stands for DC, the rest are a uniform grid from one spacing up
    spacing = frequency[2] - frequency[1]
    uniform = np.allclose(np.diff(frequency[1:]), spacing, rtol=1e-6)
    uniform = uniform and np.isclose(frequency[1], spacing, rtol=1e-6)
    if not uniform or frequency[0] > 1e-3 * spacing:
        raise ValueError("transfer must be on a uniform grid from DC")
    product = transfer * spectrum
    count = 2 * (len(frequency) - 1) * oversample
    response = np.fft.irfft(product, count) * count * spacing
    grid = np.arange(count) / (count * spacing)
    return np.interp(time, grid, response)
