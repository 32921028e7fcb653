import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.rawfile import RawFileError, read_operating_point  # noqa: E402

CELL = "tx_driver"
INSTANCE = "x1.xdriver"  # the fixture copy
CODES = range(8)
SWITCH_GATES = ("s0", "s1", "s2")
TAIL_GATE = "vbn"
GROUND = "vss"
CMFB_TAIL = "ct"


class Gm2ShareError(RuntimeError):
    pass


# NETLIST

def logical_lines(text):
    """The netlist's lines with continuations joined and comments taken out."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s(\$(\s|$)|;).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise Gm2ShareError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, name=CELL):
    """Element lines of the first definition of name, which is the one that ngspice keeps."""
    lines = logical_lines(text)
    for start, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            break
    else:
        raise Gm2ShareError(f"no subcircuit {name} in the netlist")
    elements = []
    for line in lines[start + 1:]:
        first = line.split()[0].lower()
        if first.startswith(".ends"):
            return elements
        if first.startswith(".subckt"):
            raise Gm2ShareError(f"a subcircuit is defined inside {name}")
        if not first.startswith("."):
            elements.append(line)
    raise Gm2ShareError(f"subcircuit {name} has no .ends")


def nfets(elements):
    """{instance: (drain, gate, source)} of every n-channel transistor, in lower case."""
    found = {}
    for line in elements:
        words = re.sub(r"\s*=\s*", "=", line).lower().split()
        if words[0][0] not in "xm":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) != 5 or "nfet" not in positional[-1]:
            continue
        if words[0] in found:
            raise Gm2ShareError(f"two devices named {words[0]}")
        found[words[0]] = tuple(positional[:3])
    return found


def classify(devices):
    """The Gm2 switches and the bottom tails, found by their connections. Drain and source are taken
    as either end, because Magic may write them the other way round."""
    switches, tails = [], []
    for name, (drain, gate, source) in devices.items():
        ends = {drain, source}
        if gate in SWITCH_GATES and GROUND not in ends:
            switches.append(name)
        if gate == TAIL_GATE and GROUND in ends and CMFB_TAIL not in ends:
            tails.append(name)
    if not switches:
        raise Gm2ShareError(f"no nfet gated by {', '.join(SWITCH_GATES)} away from {GROUND}")
    if not tails:
        raise Gm2ShareError(f"no nfet gated by {TAIL_GATE} with an end on {GROUND}")
    return sorted(switches), sorted(tails)


# CURRENTS

def drain_currents(data, names, instance=INSTANCE):
    """{device: id} from an operating point that savecurrents wrote. A kit transistor is a subcircuit,
    so its current is that of the one model device inside it."""
    bare = {re.sub(r"^i\((.*)\)$", r"\1", key): key for key in data}
    currents = {}
    for name in names:
        pattern = re.compile(rf"@m\.{re.escape(instance)}\.{re.escape(name)}(\.[^.\[\]]+)?\[id\]")
        found = [key for vector, key in bare.items() if pattern.fullmatch(vector)]
        if len(found) != 1:
            raise Gm2ShareError(f"{len(found)} drain currents for {instance}.{name} in {data.source}")
        currents[name] = data[found[0]]
    return currents


def share(currents, switches, tails):
    """Gm2's part of the bottom tail current. Each current is taken by its magnitude, because the sign
    of id follows the terminal order in some models and not in BSIM4, and Magic may write drain and
    source either way round."""
    gm2 = sum(abs(currents[name]) for name in switches)
    tail = sum(abs(currents[name]) for name in tails)
    if not tail > 0:
        raise Gm2ShareError(f"the bottom tails carry {tail:.4g} A")
    value = gm2 / tail
    if value > 1:
        raise Gm2ShareError(f"the Gm2 switches carry {value:.4g} times the bottom tail current")
    return value


def measure(folder, netlist):
    switches, tails = classify(nfets(subcircuit(Path(netlist).read_text(errors="replace"))))
    shares = {}
    for code in CODES:
        data = read_operating_point(Path(folder) / f"gm2_code{code}.raw")
        shares[code] = share(drain_currents(data, switches + tails), switches, tails)
    return shares


def report(shares):
    lines = []
    for code, value in shares.items():
        lines += [f"code {code}", f"gm2_share = {value:.6g}"]
    lines.append(f"gm2_share_top = {shares[max(CODES)]:.6g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gm2 share of the bottom tails at each slew code, driver bench")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="the run's folder (default $SIGNOFF_DIR)")
    parser.add_argument("--netlist", help="the netlist that the run used (default $SIGNOFF_NETLIST)")
    args = parser.parse_args(argv)
    if not args.folder:
        print("gm2_share: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST") or Path(args.folder) / "cells.spice"
    try:
        lines = report(measure(args.folder, netlist))
    except (Gm2ShareError, RawFileError, OSError) as error:
        print(f"gm2_share: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
