"""Magic's extraction of a drawn cell with its parallel fingers merged into one instance each.

Magic writes every finger of a transistor and every unit of a capacitor array as an instance of its own, so the
extracted int1 holds 644 PSP instances where its schematic holds 47 lines. Fingers that share every node and size
are one device with m = their count; the kit scales a merged device's mismatch by the square root of m, as it does
for the schematic's. Junction areas and perimeters are averaged over the fingers, so their sums are kept. Wiring
capacitors and every other line pass unchanged.
"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$", re.I)
SUMMED = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18, None: 1.0}


class NetlistError(ValueError):
    pass


def number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match[1]) * SCALE[match[2] and match[2].lower()]


def joined(text):
    lines = []
    for line in text.split("\n"):
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def instance(line):
    """(name, nodes, model, {parameter: text}) of an X line."""
    words = line.split()
    values = [word for word in words[1:] if "=" in word]
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 3 or words[1:] != plain + values:
        raise NetlistError(f"not an instance line: {line!r}")
    parameters = OrderedDict()
    for word in values:
        key, _, value = word.partition("=")
        if not key or not value:
            raise NetlistError(f"a parameter without a value: {line!r}")
        parameters[key.lower()] = value
    return words[0], plain[:-1], plain[-1], parameters


def key_of(nodes, model, parameters):
    """The group a device falls in, and whether its drain and source are swapped against the group's order."""
    if MOS.match(model):
        fixed = tuple(sorted((name, value) for name, value in parameters.items() if name not in SUMMED + ("m",)))
        if len(nodes) != 4:
            raise NetlistError(f"a {model} with {len(nodes)} nodes")
        drain, gate, source, body = nodes
        swapped = drain > source
        ends = (source, drain) if swapped else (drain, source)
        return (model.lower(), ends, gate, body, fixed), swapped
    fixed = tuple(sorted((name, value) for name, value in parameters.items() if name != "m"))
    return (model.lower(), tuple(nodes), fixed), False


def merge(text):
    """The netlist text with parallel instances merged; the count of instances before and after."""
    out, groups, before = [], OrderedDict(), 0
    for line in joined(text):
        if not line.lower().startswith("x"):
            out.append(line)
            continue
        name, nodes, model, parameters = instance(line)
        before += 1
        key, swapped = key_of(nodes, model, parameters)
        if key not in groups:
            groups[key] = {"name": name, "nodes": nodes if not swapped else [nodes[2], nodes[1], nodes[0], nodes[3]],
                           "model": model, "parameters": parameters, "m": 0.0, "sums": dict.fromkeys(SUMMED, 0.0)}
            out.append(key)
        group = groups[key]
        count = number(parameters.get("m", "1"))
        group["m"] += count
        for name_ in SUMMED if MOS.match(model) else ():
            if name_ in parameters:
                other = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[name_] if swapped else name_
                group["sums"][other] += number(parameters[name_]) * count
    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        group = groups[item]
        parameters = OrderedDict(group["parameters"])
        for name_ in SUMMED if MOS.match(group["model"]) else ():
            if name_ in parameters:
                parameters[name_] = f"{group['sums'][name_] / group['m']:.6g}"
        if group["m"] != 1:
            parameters["m"] = f"{group['m']:g}"
        words = [group["name"], *group["nodes"], group["model"], *(f"{k}={v}" for k, v in parameters.items())]
        lines.append(" ".join(words))
    return "\n".join(lines), before, len(groups)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_devices.py EXTRACTED.spice OUT.spice")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.is_file():
        sys.exit(f"no such netlist: {source}")
    text = source.read_text()
    if not re.search(r"(?im)^\.subckt\s", text) or not re.search(r"(?im)^\.ends", text):
        sys.exit(f"{source} holds no whole subcircuit")
    try:
        merged, before, after = merge(text)
    except NetlistError as error:
        sys.exit(f"{source}: {error}")
    target.parent.mkdir(parents=True, exist_ok=True)
    header = (f"* generated by layout/merge_devices.py from {source}: {before} instances merged into {after}, "
              f"wiring unchanged")
    target.write_text(header + "\n" + merged + "\n")
    print(f"{target}: {before} instances merged into {after}")


if __name__ == "__main__":
    main()
