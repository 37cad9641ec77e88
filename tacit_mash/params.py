"""Parameters of the real-number model from block simulations at one corner, for signoff's model_params bench."""

import fcntl
import hashlib
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

PERIOD_A = 25e-9
PERIOD_B = 50e-9
REFERENCE = 4           # the settled reference runs at this multiple of the period
CURVE_POINTS = 9
CURVE_SPAN = 0.4        # volts of u either side of zero that every curve must reach
STAGES = {1: {"fingers": 30, "summing": 0.355}, 2: {"fingers": 20, "summing": 0.35}}
MODES = {"a": {"mode_b": 0, "period": PERIOD_A}, "b": {"mode_b": 1, "period": PERIOD_B}}
MODE_NAMES = tuple(MODES)
NOISE_PREFIXES = ("xota.", "xbias.")

SCALARS = ["temp_k", "vdd", "cu_f", "cu_sigma", "cs1_units", "ci1_units", "dac1_units", "cs2_units", "ci2_units",
           "dac2_units", "cp1_f", "cp2_f", "ota1_a_gain_db", "ota1_b_gain_db", "ota2_a_gain_db", "ota2_b_gain_db",
           "settle1_a", "settle1_b", "settle2_a", "settle2_b", "noise1_a_v2", "noise1_b_v2", "noise2_a_v2",
           "noise2_b_v2"]
LISTS = {"thr1": 7, "thr2": 3}
CURVES = ["ota1_a_curve", "ota1_b_curve", "ota2_a_curve", "ota2_b_curve"]


class ParameterError(ValueError):
    pass


# spice numbers

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise ParameterError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2] or "", 1.0)


# netlists

class Subcircuit:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.elements = []


def logical_lines(path, seen=None):
    """Lines of a netlist and of every file it includes, continuations joined, comments dropped, lower case."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"netlist {path}: {error.strerror}") from None
    lines = []
    for raw in text.split("\n"):
        line = raw.split("$ ")[0].rstrip() if "$ " in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ParameterError(f"netlist {path}: continuation with no line before it")
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line.strip().lower())
    result = []
    for line in lines:
        included = re.fullmatch(r"\.include\s+\"?([^\"]+)\"?", line)
        if included:
            result += logical_lines(path.parent / included[1], seen)
        else:
            result.append(line)
    return result


def read_subcircuits(*paths):
    """{name: Subcircuit} of every .subckt in the files and what they include."""
    found = {}
    current = None
    for path in paths:
        for line in logical_lines(path):
            words = line.split()
            if words[0] == ".subckt":
                if current is not None:
                    raise ParameterError(f"netlist {path}: .subckt {words[1]} inside {current.name}")
                if len(words) < 2:
                    raise ParameterError(f"netlist {path}: .subckt with no name")
                current = Subcircuit(words[1], [word for word in words[2:] if "=" not in word])
            elif words[0] == ".ends":
                if current is None:
                    raise ParameterError(f"netlist {path}: .ends with no .subckt")
                found[current.name] = current
                current = None
            elif current is not None and not words[0].startswith("."):
                current.elements.append(words)
        if current is not None:
            raise ParameterError(f"netlist {path}: .subckt {current.name} has no .ends")
    return found


def split_element(words):
    """Nodes, model and {parameter: text} of an instance line."""
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, value = word.partition("=")
            params[key] = value
    plain = [word for word in words[1:] if "=" not in word]
    if words[0].startswith("x"):
        if len(plain) < 2:
            raise ParameterError(f"instance {words[0]}: no nodes or no subcircuit")
        return plain[:-1], plain[-1], params
    return plain[:2], None, params


def flatten(subcircuits, top):
    """Capacitors of one subcircuit, flattened: a list of (kind, plus, minus, value or (w, l), m, instance).

    kind is cmim for a cap_cmim and wire for a c element or a cparasitic. Nets inside instances are named
    instance.net; the top subcircuit's own nets keep their names.
    """
    if top not in subcircuits:
        raise ParameterError(f"no subcircuit {top} in the netlist")
    found = []

    def walk(name, nets, prefix, multiplier, depth):
        if depth > 20:
            raise ParameterError(f"subcircuit {name} nests too deep")
        cell = subcircuits[name]
        local = lambda node: nets.get(node, node if node in ("0", "gnd") else prefix + node)
        for words in cell.elements:
            head = words[0]
            if head.startswith("c"):
                nodes, _, _ = split_element(words)
                plain = [word for word in words[1:] if "=" not in word]
                if len(plain) < 3:
                    raise ParameterError(f"capacitor {prefix}{head} has no value")
                found.append(("wire", local(nodes[0]), local(nodes[1]), spice_number(plain[2]), multiplier, prefix + head))
                continue
            if not head.startswith("x"):
                continue
            nodes, model, params = split_element(words)
            count = multiplier * spice_number(params.get("m", "1"))
            if model == "cap_cmim":
                try:
                    size = (spice_number(params["w"]), spice_number(params["l"]))
                except KeyError:
                    raise ParameterError(f"cap_cmim {prefix}{head} lacks w or l") from None
                found.append(("cmim", local(nodes[0]), local(nodes[1]), size, count, prefix + head))
            elif model == "cparasitic":
                found.append(("wire", local(nodes[0]), local(nodes[1]), spice_number(params.get("c", "0")), count,
                              prefix + head))
            elif model in subcircuits:
                inner = subcircuits[model]
                if len(nodes) != len(inner.ports):
                    raise ParameterError(f"instance {prefix}{head}: {len(nodes)} nodes for {model}'s {len(inner.ports)} ports")
                walk(model, {port: local(node) for port, node in zip(inner.ports, nodes)}, f"{prefix}{head}.", count,
                     depth + 1)

    walk(top, {port: port for port in subcircuits[top].ports}, "", 1.0, 0)
    return found


def count_units(capacitors, ground=("vss", "0", "gnd")):
    """Sampling, integrating and DAC units per side, and each side's wiring on its summing node and top plate.

    On each side the sampling capacitor runs from the top plate tp/tn (plus) to the bottom plate bp/bn, the
    integrating one from the summing node xp/xn (plus) to the output outp/outn, and every DAC unit from the top
    plate (plus) to a plate of its own. A plate the other way round, any other unit on these nets, or a part
    that is missing or unequal between the sides raises ParameterError.
    """
    units = [item for item in capacitors if item[0] == "cmim" and not (item[1] in ground and item[2] in ground)]
    dac_sizes = set()
    sides = {}
    for side in ("p", "n"):
        top, bottom, summing, output = f"t{side}", f"b{side}", f"x{side}", f"out{side}"
        area = {"cs": 0.0, "ci": 0.0, "dac": 0.0}
        dac_plates = set()
        for _, plus, minus, (w, l), m, name in units:
            if (plus, minus) == (top, bottom):
                area["cs"] += w * l * m
            elif (plus, minus) == (summing, output):
                area["ci"] += w * l * m
            elif plus == top and minus not in (summing, output) and minus not in ground:
                area["dac"] += w * l * m
                dac_sizes.add((w, l))
                dac_plates.add(minus)
            elif minus in (top, summing):
                raise ParameterError(f"{name}: plate order swapped, its minus plate is on {minus} (from {plus})")
            elif plus in (top, summing):
                raise ParameterError(f"{name}: unexpected unit from {plus} to {minus}")
        missing = [part for part, total in area.items() if total == 0]
        if missing:
            raise ParameterError(f"side {side}: no {', '.join(missing)} units found")
        wiring = {"summing": 0.0, "plates": 0.0}
        array_nets = {top, bottom, summing, output, *dac_plates}
        for kind, plus, minus, value, m, _ in capacitors:
            if kind != "wire":
                continue
            # the top plate's coupling to its own summing node is shorted in p2
            if {plus, minus} <= {top, summing}:
                continue
            for near, far in ((plus, minus), (minus, plus)):
                if near in (top, summing):
                    wiring["plates" if far in array_nets else "summing"] += value * m
        sides[side] = (area, wiring)
    if len(dac_sizes) != 1:
        raise ParameterError(f"the DAC units are not all one size: {sorted(dac_sizes)}")
    (w, l), = dac_sizes
    counts = {part: sides["p"][0][part] / (w * l) for part in ("cs", "ci", "dac")}
    for part in counts:
        other = sides["n"][0][part] / (w * l)
        if abs(other - counts[part]) > 1e-6 * counts[part]:
            raise ParameterError(f"{part}: {counts[part]:g} units on the positive side, {other:g} on the negative")
    wiring = {key: (sides["p"][1][key] + sides["n"][1][key]) / 2 for key in ("summing", "plates")}
    return {"unit": (w, l), **counts, "wire_f": wiring["summing"], "plate_wire_f": wiring["plates"]}


# kit data

def unit_sigma(w, l, path=None):
    """Relative sigma of one cap_cmim, from the kit's mismatch model: a factor agauss(1, s) applied as
    1 + (factor - 1) / sqrt(area in um2)."""
    path = Path(path) if path else KIT_MODELS / "capacitors_mod_mismatch.lib"
    try:
        text = path.read_text().lower()
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror}") from None
    block = re.search(r"\.subckt\s+cap_cmim\b(.*?)\.ends", text, re.S)
    if not block:
        raise ParameterError(f"{path}: no cap_cmim subcircuit")
    spread = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.e+-]+)\s*,", block[1])
    if not spread or "sqrt(l*w*1e12)" not in block[1].replace(" ", ""):
        raise ParameterError(f"{path}: cap_cmim mismatch is not agauss(1, s) over sqrt(l*w*1e12)")
    return float(spread[1]) / np.sqrt(w * l * 1e12)


# decks

def prepare_deck(name, values, netlist_cells, header, netlist):
    """A bench deck with the kit libraries and the netlist's cells replaced by the run's header and netlist."""
    lines = (BENCHES / name).read_text().split("\n")
    out, placed, set_values = [], False, set()
    for line in lines:
        lower = line.strip().lower()
        included = re.fullmatch(r"\.include\s+\.\./cells/(\w+)\.spice", lower)
        if lower.startswith(".lib ") or (included and included[1] in netlist_cells):
            if not placed:
                out += [f'.include "{header}"', f'.include "{netlist}"']
                placed = True
            continue
        if included:
            out.append(f'.include "{ROOT / "cells" / (included[1] + ".spice")}"')
            continue
        param = re.fullmatch(r"\.param\s+(\w+)\s*=\s*\S+", lower)
        if param and param[1] in values:
            out.append(f".param {param[1]}={values[param[1]]:.10g}")
            set_values.add(param[1])
            continue
        out.append(line)
    unset = set(values) - set_values
    if unset or not placed:
        raise ParameterError(f"{name}: no .param line for {sorted(unset)}" if unset else f"{name}: no library lines")
    return "\n".join(out)


def deck_key(text):
    """A hash of all that a deck's result rests on: its text with each included file's content in place of its path,
    comment lines left out, and each single .param line that neither the deck nor any included file reads left
    out (such as the conversion run's input level in its header). ParameterError if an included file can't be
    read."""
    included = {}
    for path in re.findall(r'(?im)^\s*\.include\s+"([^"]+)"\s*$', text):
        try:
            included[path] = Path(path).read_text()
        except OSError as error:
            raise ParameterError(f"a deck's included file can't be read: {error}") from None
    everything = "\n".join(line for content in (text, *included.values()) for line in content.split("\n")
                           if not line.lstrip().startswith("*"))

    def kept(content):
        lines = []
        for line in content.split("\n"):
            if line.lstrip().startswith("*"):
                continue
            single = re.fullmatch(r"\s*\.param\s+(\w+)\s*=\s*\S+\s*", line, re.I)
            if single and len(re.findall(rf"(?i)(?<![\w.]){re.escape(single[1])}(?!\w)", everything)) < 2:
                continue
            lines.append(line)
        return "\n".join(lines)

    digest = hashlib.sha256()
    for line in text.split("\n"):
        path = re.fullmatch(r'(?i)\s*\.include\s+"([^"]+)"\s*', line)
        digest.update((kept(included[path[1]]) if path else line).encode() + b"\n")
    return digest.hexdigest()


def shared_decks():
    """The folder where the runs of one signoff job share the results of identical block decks, or None when this
    run is not in a job's spec folder (a deck run by hand). signoff empties the job's folder at every run, so a
    result there was made in the same run."""
    run = Path(os.environ.get("SIGNOFF_DIR", "")).resolve()
    if len(run.parents) < 3 or run.parents[1].name != "spec":
        return None
    return run.parents[2] / "shared_decks"


def run_deck(folder, name, text, shared=None):
    """ngspice's output of one deck, written and run in the folder; ParameterError on any failure. With a shared
    folder, a deck whose key (deck_key) another run of the job has already run takes that run's output and raw
    files instead of running again; one run at a time holds each key, so the others wait for its result."""
    if shared is None:
        return run_alone(folder, name, text)
    key = deck_key(text)
    shared.mkdir(parents=True, exist_ok=True)
    raws = re.findall(r"(?im)^\s*write\s+(\S+\.raw)\s*$", text)
    with open(shared / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = shared / key
        if not (done / "output.log").is_file():
            output = run_alone(folder, name, text)
            partial = shared / f"{key}.partial"
            shutil.rmtree(partial, ignore_errors=True)
            partial.mkdir()
            for raw in raws:
                shutil.copy(folder / raw, partial / raw)
            (partial / "output.log").write_text(output)
            shutil.rmtree(done, ignore_errors=True)
            partial.rename(done)
            return output
    (folder / name).write_text(text)
    output = (done / "output.log").read_text()
    (folder / name.replace(".sp", ".log")).write_text(f"* the output of an identical deck in {done}\n" + output)
    for raw in raws:
        shutil.copy(done / raw, folder / raw)
    return output


def run_alone(folder, name, text):
    """ngspice's output of one deck, written and run in the folder; ParameterError on any failure."""
    (folder / name).write_text(text)
    log = folder / name.replace(".sp", ".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    trouble = [line for line in output.split("\n") if line.lower().startswith(("error", "fatal"))
               or "timestep too small" in line.lower() or "aborted" in line.lower()]
    if done.returncode or trouble:
        raise ParameterError(f"{name}: ngspice exit {done.returncode}, {trouble[:2]}; see {log.name}")
    return output


def figures(output, name, deck):
    """Every value printed as 'name = number'; ParameterError when there is none."""
    values = [float(value) for value in re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", output)]
    if not values:
        raise ParameterError(f"{deck}: no {name} in its output")
    return values


def static_figures(output):
    thr1, thr2 = figures(output, "thr1", "params_static.sp"), figures(output, "thr2", "params_static.sp")
    cu = figures(output, "cu_f", "params_static.sp")
    if len(thr1) != 7 or len(thr2) != 3:
        raise ParameterError(f"params_static.sp: {len(thr1)} stage-one and {len(thr2)} stage-two thresholds")
    return sorted(thr1), sorted(thr2), cu[0]


def curve_figures(output, deck):
    points = [(float(u), float(e)) for u, e in re.findall(r"(?m)^curve (\S+) (\S+)\s*$", output)]
    check_curve(points, deck)
    return points, figures(output, "gain_db", deck)[0], figures(output, "cin_f", deck)[0]


def check_curve(points, name):
    if len(points) < CURVE_POINTS:
        raise ParameterError(f"{name}: {len(points)} curve points, fewer than {CURVE_POINTS}")
    u = [point[0] for point in points]
    if any(b <= a for a, b in zip(u, u[1:])):
        raise ParameterError(f"{name}: curve not in ascending u")
    if u[0] > -CURVE_SPAN or u[-1] < CURVE_SPAN:
        raise ParameterError(f"{name}: curve spans {u[0]:g} to {u[-1]:g} V, short of +-{CURVE_SPAN} V")


def read_ascii_raw(path):
    """(names, table) of an ascii ngspice raw file with one real plot; names may repeat and hold spaces."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise ParameterError(f"{path}: not an ngspice ascii raw file") from None
    names = [line.split("\t")[2] for line in lines[start:start + count] if line.count("\t") >= 3]
    if len(names) != count:
        raise ParameterError(f"{path}: {len(names)} names for {count} variables")
    numbers = " ".join(lines[values:]).split()
    if len(numbers) != points * (count + 1):
        raise ParameterError(f"{path}: {len(numbers)} numbers where {points} points of {count} were announced")
    table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    return names, table


def amplifier_noise(path, prefixes=NOISE_PREFIXES):
    """Output noise of the devices under the given instances, V2, integrated over the swept frequencies.

    Each device's own total is left out, since its parts are listed too, and the parts of every device
    must add up to ngspice's output spectrum.
    """
    names, table = read_ascii_raw(path)
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise ParameterError(f"{path}: no frequency or output spectrum")
    frequency = table[:, 0]
    whole = table[:, names.index("onoise_spectrum")] ** 2
    sources = [(index, name) for index, name in enumerate(names) if name.startswith(("onoise_n.", "onoise_r."))]
    unique = {name for _, name in sources}
    leaves = [(index, name) for index, name in sources if not any(other.startswith(name + "_") for other in unique)]
    every = sum(table[:, index] ** 2 for index, _ in leaves)
    if not np.allclose(every, whole, rtol=0.01, atol=0):
        raise ParameterError(f"{path}: the device parts do not add up to the output spectrum")
    chosen = [index for index, name in leaves if name.split(".", 1)[1].startswith(prefixes)]
    if not chosen:
        raise ParameterError(f"{path}: no noise source under {prefixes}")
    return float(np.trapezoid(sum(table[:, index] ** 2 for index in chosen), frequency))


# parameter file

def mode_of(name):
    """The mode letter of a per-mode entry (settle1_b, ota2_a_curve), or None."""
    match = re.search(r"[12]_([ab])(?:_|$)", name)
    return match[1] if match else None


def wanted(names, modes):
    return [name for name in names if mode_of(name) in (None, *modes)]


def write_parameters(path, values, comments, modes=MODE_NAMES):
    lines = [f"# model parameters at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}, from block simulations"]
    if tuple(modes) != MODE_NAMES:
        lines.append(f"# mode {', '.join(modes)} only")
    for name in wanted(SCALARS, modes):
        if name in comments:
            lines.append(f"# {comments[name]}")
        lines.append(f"{name} {values[name]:.8g}")
    for name in LISTS:
        lines += [f"{name} {value:.8g}" for value in values[name]]
    for name in wanted(CURVES, modes):
        lines += [f"{name} {u:.8g} {e:.8g}" for u, e in values[name]]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path, modes=MODE_NAMES):
    """The parameter file as {name: value, list name: [values], curve name: [(u, e)]}; the entries of modes
    outside modes may be left out."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror}") from None
    values = {}
    lists = {name: [] for name in LISTS}
    curves = {name: [] for name in CURVES}
    for number, line in enumerate(text.split("\n"), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        name, fields = words[0], words[1:]
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise ParameterError(f"{path}:{number}: not a number in {line!r}") from None
        if not all(np.isfinite(numbers)):
            raise ParameterError(f"{path}:{number}: not a finite number in {line!r}")
        width = 2 if name in curves else 1
        if len(numbers) != width:
            raise ParameterError(f"{path}:{number}: {name} takes {width} values, not {len(numbers)}")
        if name in SCALARS:
            if name in values:
                raise ParameterError(f"{path}:{number}: {name} given twice")
            values[name] = numbers[0]
        elif name in lists:
            lists[name].append(numbers[0])
        elif name in curves:
            curves[name].append(tuple(numbers))
        else:
            raise ParameterError(f"{path}:{number}: unknown name {name}")
    missing = [name for name in wanted(SCALARS, modes) if name not in values]
    if missing:
        raise ParameterError(f"{path}: missing {', '.join(missing)}")
    for name, size in LISTS.items():
        if len(lists[name]) != size or lists[name] != sorted(lists[name]):
            raise ParameterError(f"{path}: {name} needs {size} ascending values, has {lists[name]}")
    for name, points in list(curves.items()):
        if not points and name not in wanted(CURVES, modes):
            del curves[name]
            continue
        check_curve(points, f"{path}: {name}")
    return values | lists | curves


# the bench

def block_parameters(folder, modes=MODE_NAMES):
    """Run the block decks of these modes for this corner in the folder and write folder/params.txt; return its
    path."""
    folder = Path(folder)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    cells = read_subcircuits(netlist)
    shared = shared_decks()
    deck = lambda name, **values: prepare_deck(name, {"vdd": vdd, **values}, set(cells), header, netlist)
    values = {"temp_k": temp + 273.15, "vdd": vdd}
    comments = {}

    # unit counts from the simulated netlists
    stage_one = count_units(flatten(cells, "int1"))
    stage_two = count_units(flatten(cells | read_subcircuits(ROOT / "cells" / "int2.spice"), "int2"))
    if stage_one["unit"] != stage_two["unit"]:
        raise ParameterError(f"the stages' units differ: {stage_one['unit']} and {stage_two['unit']}")
    w, l = stage_one["unit"]
    for stage, counted in ((1, stage_one), (2, stage_two)):
        for part in ("cs", "ci", "dac"):
            values[f"{part}{stage}_units"] = counted[part]
    comments["cs1_units"] = "units per side: cap_cmim area on each part's plates over the DAC unit's area"

    # unit capacitance and thresholds
    output = run_deck(folder, "params_static.sp", deck("params_static.sp", unit_w=w, unit_l=l), shared)
    values["thr1"], values["thr2"], values["cu_f"] = static_figures(output)
    values["cu_sigma"] = unit_sigma(w, l)
    comments["cu_f"] = f"one {w * 1e6:g} x {l * 1e6:g} um cap_cmim, from the kit's model in ngspice at this corner"
    comments["cu_sigma"] = "the kit's MIM mismatch model: 1 % over the square root of the unit's area in um2"

    # amplifier curves
    input_capacitance = {}
    for stage, setting in STAGES.items():
        for mode in modes:
            timing = MODES[mode]
            name = f"params_ota_{stage}{mode}.sp"
            text = deck("params_ota.sp", fingers=setting["fingers"], summing=setting["summing"], mode_b=timing["mode_b"])
            points, gain, cin = curve_figures(run_deck(folder, name, text, shared), name)
            values[f"ota{stage}_{mode}_curve"] = points
            values[f"ota{stage}_{mode}_gain_db"] = gain
            input_capacitance.setdefault(stage, cin)
    for stage, counted in ((1, stage_one), (2, stage_two)):
        values[f"cp{stage}_f"] = input_capacitance[stage] + counted["wire_f"]
    comments["cp1_f"] = ("per side: the input device's gate capacitance at u = 0 in mode A and the wiring on the "
                         "summing node and top plate; switch junctions are not included")
    comments["ota1_a_gain_db"] = "dc gain at u = 0, through the bias block"

    # settling, each mode against a run at four times its period
    for stage in STAGES:
        for mode in modes:
            timing = MODES[mode]
            steps = []
            for multiple in (1, REFERENCE):
                name = f"params_settle_{stage}{mode}_{multiple}.sp"
                text = deck(f"params_settle{stage}.sp", period=timing["period"] * multiple, mode_b=timing["mode_b"])
                steps.append(figures(run_deck(folder, name, text, shared), "step_v", name)[0])
            if abs(steps[1]) < 0.3:
                raise ParameterError(f"int{stage} mode {mode}: a settled step of {steps[1]:g} V, not about 0.36 V")
            values[f"settle{stage}_{mode}"] = abs(steps[0] - steps[1]) / abs(steps[1])
    comments["settle1_a"] = (f"error at the end of integration as a fraction of a 0.36 V step from the edge of the "
                             f"swing, against the same run at {REFERENCE} times the period")

    # noise estimates
    for stage, counted in ((1, stage_one), (2, stage_two)):
        for mode in modes:
            timing = MODES[mode]
            name = f"params_noise_{stage}{mode}.sp"
            text = deck("params_noise.sp", fingers=STAGES[stage]["fingers"], summing=STAGES[stage]["summing"],
                        mode_b=timing["mode_b"], cs_units=counted["cs"], ci_units=counted["ci"],
                        dac_units=counted["dac"], unit_w=w, unit_l=l)
            run_deck(folder, name, text.replace("write params_noise.raw", f"write {name.replace('.sp', '.raw')}"), shared)
            values[f"noise{stage}_{mode}_v2"] = amplifier_noise(folder / name.replace(".sp", ".raw"))
    comments["noise1_a_v2"] = ("estimate from .noise: output noise of the amplifier and its bias in the integration "
                               "phase, 10 kHz to 100 GHz, switches and kT/C left out")

    path = folder / "params.txt"
    write_parameters(path, values, comments, modes)
    read_parameters(path, modes)
    for stage, counted in ((1, stage_one), (2, stage_two)):
        if counted["plate_wire_f"]:
            with open(path, "a") as handle:
                handle.write(f"# int{stage}: {counted['plate_wire_f']:.4g} F per side of wiring between the array's "
                             f"own plates, not in the unit counts\n")
    return path


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        path = block_parameters(folder)
        values = read_parameters(path)
    except (ParameterError, KeyError, OSError) as error:
        print(f"model_params failed: {type(error).__name__}: {error}")
        sys.exit(1)
    for name in SCALARS:
        print(f"{name} = {values[name]:.6g}")
    for name in LISTS:
        print(f"{name}_max = {max(values[name]):.6g}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before:.1f}")


if __name__ == "__main__":
    main()
