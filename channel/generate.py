from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

CONDUCTORS = ("ap", "an", "vp", "vn", "sp", "sn")
PAIRED = {("ap", "an"), ("vp", "vn"), ("sp", "sn")}

# LINE, PER MM
DELAY = 6.7e-12  # odd mode, s/mm
Z_ODD = 50.0
C_PAIR = 12e-15  # within a pair
C_LANE = 2.5e-15  # an-vp and vn-sp
K_PAIR = 0.098  # matches C_PAIR / (C_GROUND + C_PAIR), so no far-end crosstalk inside a pair
K_LANE = 0.035
TAN_DELTA = 0.025
DESIGN_FREQUENCY = 2e9

# SECTIONS
SECTION_DELAY = 5e-12

# The skin and dielectric networks of four sections are lumped into the middle
# one, and so is the coupling between pairs. This cuts the transient cost by
# half, and SDD21 moves by less than 0.05 dB up to 5 GHz.
LOSS_EVERY = 4

# FITS
SKIN_CORNERS = (0.3e9, 2.5e9, 18e9)
DEBYE_CORNERS = (0.4e9, 4e9, 40e9)
FIT_BAND = (0.05e9, 15e9)

# PADS AND CONNECTOR
C_PAD = 200e-15
L_CONNECTOR = 0.4e-9
C_CONNECTOR = 0.15e-12  # each side of the series inductor
K_CONNECTOR_PAIR = 0.2
K_CONNECTOR_LANE = 0.05

# Skin resistance is trimmed to the loss at 1 GHz. The short route is a
# narrower trace, so it has more loss a millimetre than the long one.
CHANNELS = {
    "short": {"length": 60.0, "connector": None, "stub": 0.0, "r_dc": 0.06, "r_skin": 0.477},
    "long": {"length": 150.0, "connector": 90.0, "stub": 12.0, "r_dc": 0.06, "r_skin": 0.381},
}


# SKIN EFFECT
def fit_skin(r_skin):
    frequency = np.geomspace(*FIT_BAND, 200)
    omega = 2 * np.pi * frequency
    corners = 2 * np.pi * np.array(SKIN_CORNERS)
    target = r_skin * (1 + 1j) * np.sqrt(frequency / 1e9)
    basis = np.array([(1j * omega / corner) / (1 + 1j * omega / corner) for corner in corners]).T
    weight = 1 / np.abs(target)
    system = np.vstack([basis.real * weight[:, None], basis.imag * weight[:, None]])
    goal = np.concatenate([target.real * weight, target.imag * weight])
    resistance = np.linalg.lstsq(system, goal, rcond=None)[0]
    if np.any(resistance <= 0):
        raise ValueError("skin fit gave a negative block")
    return resistance, resistance / corners


def skin_impedance(resistance, inductance, frequency):
    omega = 2 * np.pi * frequency
    return sum(r * 1j * omega * l / (r + 1j * omega * l) for r, l in zip(resistance, inductance))


# DIELECTRIC LOSS
def fit_debye(capacitance):
    omega = 2 * np.pi * np.geomspace(*FIT_BAND, 200)
    tau = 1 / (2 * np.pi * np.array(DEBYE_CORNERS))
    basis = np.array([omega**2 * t / (1 + (omega * t) ** 2) for t in tau]).T
    target = omega * capacitance * TAN_DELTA
    branches = np.linalg.lstsq(basis / target[:, None], np.ones_like(target), rcond=None)[0]
    if np.any(branches <= 0):
        raise ValueError("dielectric fit gave a negative branch")
    return branches, tau


# LINE CONSTANTS
def ground_capacitance(conductor):
    inner = conductor in ("an", "vp", "vn", "sp")
    return DELAY / Z_ODD - 2 * C_PAIR - (C_LANE if inner else 0.0)


def line_constants(r_skin):
    skin_r, skin_l = fit_skin(r_skin)

    # The skin blocks carry internal inductance, so the coupled inductor is
    # reduced by it to keep Z and delay right at DESIGN_FREQUENCY.
    omega = 2 * np.pi * DESIGN_FREQUENCY
    internal = skin_impedance(skin_r, skin_l, DESIGN_FREQUENCY).imag / omega
    l_self = (Z_ODD * DELAY - internal) / (1 - K_PAIR)

    debye_c, tau = fit_debye(DELAY / Z_ODD)
    return {"l_self": l_self, "skin_r": skin_r, "skin_l": skin_l, "debye_c": debye_c, "tau": tau}


def neighbours():
    for left, right in zip(CONDUCTORS, CONDUCTORS[1:]):
        yield left, right, (left, right) in PAIRED


def value(number):
    return f"{number:.6g}"


class Netlist:
    def __init__(self, constants, r_dc):
        self.constants = constants
        self.r_dc = r_dc
        self.lines = []

    def add(self, *fields):
        self.lines.append(" ".join(str(field) for field in fields))

    def comment(self, text):
        self.lines += ["", f"* {text}"]

    def shunt(self, name, node, length, lossy):
        constants = self.constants
        omega = 2 * np.pi * 1e9
        for conductor in CONDUCTORS:
            scale = ground_capacitance(conductor) / (DELAY / Z_ODD)
            debye = constants["debye_c"] * scale
            settled = (debye / (1 + (omega * constants["tau"]) ** 2)).sum()
            capacitance = (ground_capacitance(conductor) - settled) * length
            self.add(f"C{name}_{conductor}", node(conductor), "vss", value(capacitance))
            branches = zip(debye * lossy, constants["tau"]) if lossy else ()
            for index, (branch, tau) in enumerate(branches):
                middle = f"{node(conductor)}_d{index}"
                self.add(f"R{name}_{conductor}_d{index}", node(conductor), middle, value(tau / branch))
                self.add(f"C{name}_{conductor}_d{index}", middle, "vss", value(branch))

        for left, right, paired in neighbours():
            coupling = C_PAIR * length if paired else C_LANE * lossy
            if coupling:
                self.add(f"C{name}_{left}_{right}", node(left), node(right), value(coupling))

    def series(self, name, start, end, length, lossy):
        constants = self.constants
        for conductor in CONDUCTORS:
            if not lossy:
                self.add(f"L{name}_{conductor}", start(conductor), end(conductor),
                         value(constants["l_self"] * length))
                continue
            chain = [start(conductor)] + [f"{end(conductor)}_{tag}" for tag in ("r", "l", "s0", "s1")]
            chain.append(end(conductor))
            self.add(f"R{name}_{conductor}", chain[0], chain[1], value(self.r_dc * lossy))
            self.add(f"L{name}_{conductor}", chain[1], chain[2], value(constants["l_self"] * length))
            blocks = zip(constants["skin_r"], constants["skin_l"])
            for index, (resistance, inductance) in enumerate(blocks):
                self.add(f"R{name}_{conductor}_s{index}", chain[2 + index], chain[3 + index],
                         value(resistance * lossy))
                self.add(f"L{name}_{conductor}_s{index}", chain[2 + index], chain[3 + index],
                         value(inductance * lossy))

        for left, right, paired in neighbours():
            coupling = K_PAIR if paired else K_LANE * lossy / length
            if coupling:
                self.add(f"K{name}_{left}_{right}", f"L{name}_{left}", f"L{name}_{right}", value(coupling))

    def ladder(self, prefix, start, end, length):
        count = int(np.ceil(length * DELAY / SECTION_DELAY))
        step = length / count

        # Lumped loss, keyed by section
        groups = int(np.ceil(count / LOSS_EVERY))
        lossy = {}
        for group in range(groups):
            first, last = group * count // groups, (group + 1) * count // groups
            lossy[(first + last) // 2] = (last - first) * step

        def node(index):
            if index == 0:
                return start
            if index == count and end is not None:
                return end
            return lambda conductor: f"{prefix}{index}_{conductor}"

        for index in range(count + 1):
            ends = index in (0, count)
            self.shunt(f"{prefix}{index}", node(index), step * (0.5 if ends else 1.0),
                       lossy.get(index, 0.0) if index < count else 0.0)
            if index < count:
                self.series(f"{prefix}{index}", node(index), node(index + 1), step, lossy.get(index, 0.0))

    def connector(self, start, end):
        for conductor in CONDUCTORS:
            self.add(f"Ccon_{conductor}_tx", start(conductor), "vss", value(C_CONNECTOR))
            self.add(f"Lcon_{conductor}", start(conductor), end(conductor), value(L_CONNECTOR))
            self.add(f"Ccon_{conductor}_rx", end(conductor), "vss", value(C_CONNECTOR))
        for left, right, paired in neighbours():
            coupling = K_CONNECTOR_PAIR if paired else K_CONNECTOR_LANE
            self.add(f"Kcon_{left}_{right}", f"Lcon_{left}", f"Lcon_{right}", value(coupling))


def nodes(pattern):
    return lambda conductor: pattern.format(conductor)


def netlist(name):
    channel = CHANNELS[name]
    netlist = Netlist(line_constants(channel["r_skin"]), channel["r_dc"])
    ports = [f"{c}_tx" for c in CONDUCTORS] + [f"{c}_rx" for c in CONDUCTORS] + ["vss"]
    netlist.lines += ["* generated by channel/generate.py, do not edit by hand",
                      f".subckt channel_{name} {' '.join(ports)}"]

    netlist.comment("PADS")
    for conductor in CONDUCTORS:
        for side in ("tx", "rx"):
            netlist.add(f"Cpad_{conductor}_{side}", f"{conductor}_{side}", "vss", value(C_PAD))

    if channel["connector"] is None:
        netlist.comment(f"LINE, {channel['length']:g} MM")
        netlist.ladder("a", nodes("{}_tx"), nodes("{}_rx"), channel["length"])
    else:
        before, after = channel["connector"], channel["length"] - channel["connector"]
        netlist.comment(f"LINE TO THE CONNECTOR, {before:g} MM")
        netlist.ladder("a", nodes("{}_tx"), nodes("a_{}"), before)
        netlist.comment("CONNECTOR")
        netlist.connector(nodes("a_{}"), nodes("con_{}"))
        netlist.comment(f"OPEN STUB, {channel['stub']:g} MM")
        netlist.ladder("st", nodes("con_{}"), None, channel["stub"])
        netlist.comment(f"LINE FROM THE CONNECTOR, {after:g} MM")
        netlist.ladder("b", nodes("con_{}"), nodes("{}_rx"), after)

    netlist.lines += ["", f".ends channel_{name}"]
    return "\n".join(netlist.lines) + "\n"


def main():
    for name in CHANNELS:
        (HERE / f"{name}.spice").write_text(netlist(name))


if __name__ == "__main__":
    main()
