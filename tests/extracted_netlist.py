import re

from benches.gm2_share import logical_lines as _joined

# The inner nets that the tx_driver layout labels
LABELS = ("cm", "cmg", "cmd", "cmx", "ct", "cref", "crx", "ap", "an", "sb0", "sb1", "sb2",
          "tm0", "tm1", "tl", "bm0", "bm1", "bl")
NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "b": 2, "v": 2, "i": 2, "e": 4, "g": 4}


def emulated_extraction(text, cell="tx_driver", labels=LABELS, wiring=()):
    """A flat netlist of cell as Magic and signoff would write it. Devices are renamed X<n> and R<n>
    in one count, m is expanded into single devices, every other single-finger transistor has its
    drain and source (with their areas and perimeters) exchanged, unlabelled inner nets are renamed
    a_<n>#, and a Cw<n> capacitor is added for each (net, net, farads) in wiring, whose nets are named
    as in the schematic. Returns the text and {new name: old name}."""
    lines = _joined(text)
    start = next(index for index, line in enumerate(lines)
                 if re.match(rf"(?i)\.subckt\s+{cell}\s", line))
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    ports = [word for word in lines[start].split()[2:] if "=" not in word]
    kept = {net.lower() for net in (*ports, *labels)} | {"0"}
    nets = {}

    def net(name):
        if name.lower() in kept:
            return name
        return nets.setdefault(name, f"a_{len(nets) + 1}#")

    body, renamed = [], {}
    for line in lines[start + 1:end]:
        words = re.sub(r"\s*=\s*", "=", line).split()
        letter = words[0][0].lower()
        positional = [word for word in words[1:] if "=" not in word]
        values = [word for word in words[1:] if "=" in word]
        if letter == "x":
            nodes, model = positional[:-1], positional[-1]
            copies = 1
            for word in values:
                if word.lower().startswith("m="):
                    copies = int(word[2:])
            values = [word for word in values if not word.lower().startswith("m=")]
            fingers = any(word.lower().startswith("nf=") and word[3:] != "1" for word in values)
            for _ in range(copies):
                name = f"X{len(renamed)}"
                order, sizes = list(nodes), list(values)
                if re.search("[np]fet", model) and len(renamed) % 2 and not fingers:
                    order[0], order[2] = order[2], order[0]
                    sizes = [_other_end(word) for word in values]
                renamed[name] = words[0]
                body.append(" ".join([name, *map(net, order), model, *sizes]))
        elif letter == "r" and len(positional) == 3 and re.fullmatch(r"[a-z_]\w*", positional[2], re.I):
            name = f"R{len(renamed)}"
            renamed[name] = words[0]
            body.append(" ".join([name, *map(net, positional[:2]), positional[2], *values]))
        else:
            count = NODE_COUNTS.get(letter, 2)
            rest = line.split(None, count + 1)[count + 1:]
            body.append(" ".join([words[0], *map(net, words[1:count + 1]), *rest]))
    body += [f"Cw{n} {net(a)} {net(b)} {farads:.6g}" for n, (a, b, farads) in enumerate(wiring)]
    netlist = "\n".join([f"* {cell}, extracted by Magic", f".subckt {cell} {' '.join(ports)}", *body,
                         f".ends {cell}", ""])
    return netlist, renamed


def _other_end(word):
    """A drain's area or perimeter for the source's, and the other way round."""
    key, value = word.split("=", 1)
    swapped = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(key.lower(), key)
    return f"{swapped}={value}"

