import argparse
import re
import sys
from collections import OrderedDict

# Magic writes every finger of a transistor as its own instance. Fingers on the same four nets with
# the same model, width and length are one device with m, whose junction areas and perimeters are
# the mean of the fingers'. A capacitor on a net that no device or port touches is dropped, because
# Magic gives the metal link's body a net of its own and that net would have no dc path.
MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
JUNCTIONS = ("ad", "as", "pd", "ps")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise ValueError("continuation before any line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_device(line):
    words = line.split()
    nets = [word for word in words[1:] if "=" not in word]
    params = OrderedDict()
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
    return words[0], nets[:-1], nets[-1], params


def schematic_ports(text):
    for line in logical_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            return words[1], words[2:]
    raise ValueError("the schematic has no .subckt")


def merge(text, name=None, ports=None):
    lines = [line.replace("#", "") for line in logical_lines(text)]
    starts = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ValueError("expected exactly one .subckt and its .ends")
    head, body, tail = lines[:starts[0] + 1], lines[starts[0] + 1:ends[0]], lines[ends[0]:]
    if name is not None:
        nets = set()
        for line in body:
            if line.strip() and not line.startswith("*"):
                nets.update(word for word in line.split("$")[0].split()[1:] if "=" not in word)
        missing = [port for port in ports if port not in nets]
        if missing:
            raise ValueError(f"ports not in the layout: {' '.join(missing)}")
        head[-1] = f".subckt {name} {' '.join(ports)}"
        tail = [f".ends {name}"]

    groups = OrderedDict()
    others = []
    for line in body:
        if not line.strip() or line.startswith("*"):
            others.append(line)
            continue
        name, nets, model, params = parse_device(line)
        if model not in MOS:
            others.append(line)
            continue
        if len(nets) != 4:
            raise ValueError(f"{name}: {len(nets)} nets on a transistor")
        for key in ("w", "l") + JUNCTIONS:
            if key not in params:
                raise ValueError(f"{name}: no {key}")
            float(params[key])
        if "m" in params or "nf" in params:
            raise ValueError(f"{name}: already has m or nf")
        drain, gate, source, body_net = nets
        junctions = {key: float(params[key]) for key in JUNCTIONS}
        if source < drain:
            drain, source = source, drain
            junctions = {"ad": junctions["as"], "as": junctions["ad"],
                         "pd": junctions["ps"], "ps": junctions["pd"]}
        key = (model, params["w"], params["l"], drain, gate, source, body_net)
        group = groups.setdefault(key, {"name": name, "count": 0, **{k: 0.0 for k in JUNCTIONS}})
        group["count"] += 1
        for junction in JUNCTIONS:
            group[junction] += junctions[junction]

    wired = set(ports or [])
    for key in groups:
        wired.update(key[3:])
    for line in others:
        words = line.split("$")[0].split()
        if words and words[0][0].upper() not in "C*":
            wired.update(word for word in words[1:-1] if "=" not in word)
    kept = []
    floating = 0
    for line in others:
        words = line.split("$")[0].split()
        if words and words[0][0].upper() == "C" and not set(words[1:3]) <= wired:
            floating += 1
            continue
        kept.append(line)
    others = kept

    merged = []
    for (model, w, l, drain, gate, source, body_net), group in groups.items():
        count = group["count"]
        sizes = " ".join(f"{key}={group[key] / count:.9g}" for key in JUNCTIONS)
        merged.append(f"{group['name']} {drain} {gate} {source} {body_net} {model} {sizes} w={w} l={l} m={count}")
    fingers = sum(group["count"] for group in groups.values())
    return "\n".join(head + merged + others + tail) + "\n", fingers, len(groups), floating


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted")
    parser.add_argument("schematic")
    parser.add_argument("merged")
    args = parser.parse_args(argv)
    with open(args.extracted) as handle:
        text = handle.read()
    with open(args.schematic) as handle:
        schematic = handle.read()
    try:
        name, ports = schematic_ports(schematic)
        merged, fingers, devices, floating = merge(text, name, ports)
    except ValueError as error:
        sys.exit(f"{args.extracted}: {error}")
    with open(args.merged, "w") as handle:
        handle.write(merged)
    print(f"{args.merged}: {fingers} fingers merged into {devices} transistors; "
          f"{floating} capacitors on floating nets dropped")


if __name__ == "__main__":
    main()
