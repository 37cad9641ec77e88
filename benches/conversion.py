"""Whole modulator in transistors at one DC input, combiner co-simulated, for signoff's conversion bench.

--window N measures N cycles after the 16 settling cycles instead of 256, and --corner-window N does so at every
corner but tt. A DC error is printed for windows of 64 cycles or more; the loop_check bench uses 32, enough to judge
the loop residual, the decisions and the unit selections. Where a DC error is printed, the real-number model runs at
the same input with mode A's parameters from this corner's block decks, beside the transient, and model_gap_pct is
the distance between the two averages of the same window. The block decks are shared with the other runs of the
same signoff job at this corner (tacit_mash.params.run_deck): whichever run reaches a deck first runs it.
Each run first finds its operating point from the committed tt point in benches/conversion.nodeset and writes it to
nodeset.inc in its folder, and the transient starts from there. `make nodeset` makes the committed point anew from a
tt run.
"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tacit_mash import measure  # noqa: E402
from tacit_mash.model import ModelError, dc_words  # noqa: E402
from tacit_mash.params import ParameterError, block_parameters  # noqa: E402

PERIOD = 25e-9          # mode A, fs = 40 MHz
SETTLING = 16
RELEASE = 1.25 * PERIOD  # rst_n rises in p1 of the second cycle
SHORTEST_AVERAGE = 64   # cycles of the shortest window whose sinc2 average is printed
MARGIN = 0.02           # volts of u beyond a threshold before a decision counts as wrong
SUMMING_ONE = 0.355     # vcmi + 0.3 x (9 - 8) / 17
SUMMING_TWO = 0.35      # vcmi + 0.3 x (9 - 4 x 2) / 25, four of stage two's units parked at refp in p1
VCM = 0.6               # the bench's common-mode level

DECK = """\
* tacit-mash {purpose} at vin_dc = {vin}
.include "{header}"
.include "{netlist}"
.include "{root}/cells/int2.spice"
.include "{root}/cells/tacit_mash.spice"

xdut vinp vinn refp refn vcm ibias clk mode_b rst_n t1 t2 t3 t4 t5 t6 t7 s1 s2 s3 dclk vdd 0 tacit_mash

* bench sources through their impedances
vdd vdd 0 {vdd}
vrefp refp_s 0 0.9
rrefp refp_s refp 10
vrefn refn_s 0 0.3
rrefn refn_s refn 10
vvcm vcm_s 0 0.6
rvcm vcm_s vcm 100
vinp vinp_s 0 {vinp}
rinp vinp_s vinp 50
vinn vinn_s 0 {vinn}
rinn vinn_s vinn 50
iibias 0 ibias 10u
vclk clk_s 0 pulse(0 {vdd} 0 100p 100p {high} {period})
rclk clk_s clk 50
vmode mode_s 0 0
rmode mode_s mode_b 50
vrst rst_s 0 pwl(0 0 {release} 0 {release_end} {vdd})
rrst rst_s rst_n 50

* combiner in Verilator, one input and one output vector
abin [rst_n dclk s3 s2 s1 t7 t6 t5 t4 t3 t2 t1] [d_rst d_clk d_s3 d_s2 d_s1 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1] tobits
.model tobits adc_bridge(in_low={half} in_high={half} rise_delay=1p fall_delay=1p)
* the output word stays an event node, recorded as VCD: the analog copies of a dac_bridge stopped the run
* with a step too small at random instants
acomb [d_rst d_clk d_s3 d_s2 d_s1 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1] [d_y4 d_y3 d_y2 d_y1 d_y0] combiner
.model combiner d_cosim simulation="./combiner.so"

* the switched-capacitor cmfb leaves cmc with no dc path, so the operating point holds these nodes at preset
* levels: bias lines from a separate operating point of the bias block, integrators at their common modes
.ic {presets}
* gmin stepping never converges here and costs minutes, so source stepping is tried at once; 1 Tohm from
* every node to ground lets it converge at ss_cold, and leaks 20 nV per cycle from a summing node
.option gminsteps=0 rshunt=1e12
* 2e-3 or 3e-3 would cut the time points but stop with a step too small at a comparator reset; the trapezoidal
* rule takes 30 % fewer Newton iterations than gear here and tracked it within 0.1 mV of u1 over nine cycles
.option reltol=1e-3 method=trap
* the bridges' inputs move more than XSPICE's per-iteration limit (25 % or 0.1 V) at every comparator edge, and
* the limit then flags non-convergence without naming a node until the step is too small (tt, 0.23 V, 477 ns)
.option convstep=1000 convabsstep=1000
* KLU would save about 8 % a cycle, but stopped the tt run at 0.23 V with a step too small at 227 ns on the
* bias block's static mode_a node, where the sparse solver went through
{nodeset}
* with steps of up to 0.2 ns the tt run at 0.23 V took one 0.13 ns step across the strobe's rising edge at 2.40 us
* and then stopped with a step too small (trouble named at the bias block's mode_a); 0.1 ns went through at the
* same CPU per cycle, since the shorter steps need fewer Newton iterations. Gear was slower, and a tighter xtrtol
* stopped the same run at 603 ns
{analysis}
.end
"""

RUN = """\
.save {saved}
.tran 50p {stop} 0 {step}
.control
set num_threads=1
set filetype=binary
* the bridges and the combiner are event-driven, so they need no tighter truncation error than the transistors
set xtrtol=7
run
write conversion.raw
eprvcd d_y4 d_y3 d_y2 d_y1 d_y0 d_clk > combiner.vcd
.endc"""

# the transient's own operating point, every node saved at its first instant
OPERATING_POINT = """\
.save all
.tran 1p 2p 0 1p
.control
set num_threads=1
set filetype=binary
run
write operating_point.raw
.endc"""

BIAS_DECK = """\
* bias lines for the presets
.include "{header}"
.include "{netlist}"
xbias ibias 0 vbp vbpc vbnc vbn vdd 0 bias
vdd vdd 0 {vdd}
iibias 0 ibias 10u
.control
op
print v(vbp) v(vbpc) v(vbnc) v(vbn)
.endc
.end
"""

LOGIC = ["t1", "t2", "t3", "t4", "t5", "t6", "t7", "s1", "s2", "s3",
         *[f"xdut.sa{i}" for i in range(9)], *[f"xdut.sb{i}" for i in range(9)], "xdut.strobe", "xdut.p1e", "xdut.p2e", "rst_n"]
ANALOG = ["xdut.u1p", "xdut.u1n", "xdut.u2p", "xdut.u2n", "xdut.xint1.xp", "xdut.xint1.xn", "xdut.xint2.xp", "xdut.xint2.xn"]
# power out of a voltage source is -v i(v); out of iibias it is v(ibias) x 10 uA
SUPPLIES = [("vdd", "vdd"), ("vrefp", "refp_s"), ("vrefn", "refn_s"), ("vvcm", "vcm_s"), ("vinp", "vinp_s"),
            ("vinn", "vinn_s"), ("vclk", "clk_s"), ("vmode", "mode_s"), ("vrst", "rst_s")]


def fail(message):
    print(f"conversion failed: {message}")
    sys.exit(1)


def build_combiner(folder):
    work = folder / "cosim"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir()
    shutil.copy(ROOT / "rtl" / "combiner.sv", work / "combiner.v")  # vlnggen names its library after a .v file
    done = subprocess.run(["ngspice", "vlnggen", "--", "-sv", "combiner.v"], cwd=work, capture_output=True, text=True)
    (folder / "vlnggen.log").write_text(done.stdout + done.stderr)
    if done.returncode or not (work / "combiner.so").exists():
        fail("Verilator did not build the combiner; see vlnggen.log")
    shutil.copy(work / "combiner.so", folder / "combiner.so")


def bias_lines(folder, vdd):
    """Bias voltages of the bias block alone at this corner, whose operating point is well defined."""
    (folder / "bias.sp").write_text(BIAS_DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], vdd=vdd))
    done = subprocess.run(["ngspice", "-b", "bias.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "bias.log").write_text(done.stdout + done.stderr)
    levels = dict(re.findall(r"(?m)^v\((\w+)\) = (\S+)", done.stdout))
    if done.returncode or set(levels) != {"vbp", "vbpc", "vbnc", "vbn"}:
        fail("the bias block's operating point gave no bias lines; see bias.log")
    return {name: float(value) for name, value in levels.items()}


def nodeset_lines(levels):
    items = [f"v({node})={level:.5g}" for node, level in sorted(levels.items())]
    return "\n".join(".nodeset " + " ".join(items[i:i + 8]) for i in range(0, len(items), 8))


def scaled_nodeset(vdd):
    """The committed tt operating point as .nodeset lines, with the nodes above 1 V moved with the supply."""
    seed = ROOT / "benches" / "conversion.nodeset"
    if not seed.exists():
        return "* no committed operating point"
    levels = dict(re.findall(r"v\(([^)]+)\)=(\S+)", seed.read_text()))
    return nodeset_lines({node: float(level) + (vdd - 1.2) * (float(level) > 1.0) for node, level in levels.items()})


def write_deck(folder, name, vin, vdd, bias, cycles, nodeset, analysis):
    presets = {f"xdut.{line}": value for line, value in bias.items()}
    presets |= {node: 0.6 for node in ("xdut.u1p", "xdut.u1n", "xdut.u2p", "xdut.u2n")}
    presets |= {f"xdut.xint1.{node}": SUMMING_ONE for node in ("xp", "xn", "tp", "tn")}
    presets |= {f"xdut.xint2.{node}": SUMMING_TWO for node in ("xp", "xn", "tp", "tn")}
    presets |= {f"xdut.xint{stage}.cmc": bias["vbn"] for stage in (1, 2)}
    presets |= {node: level for node, level in (("refp", 0.9), ("refn", 0.3), ("vcm", 0.6), ("vdd", vdd))}
    saved = " ".join([*(f"v({node})" for node in LOGIC + ANALOG), "v(ibias)",
                      *(f"v({node}) i({source})" for source, node in SUPPLIES)])
    text = DECK.format(purpose=name.removesuffix(".sp").replace("_", " "), vin=vin, header=os.environ["SIGNOFF_HEADER"],
                       netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, vdd=vdd, half=vdd / 2, vinp=0.6 + vin / 2,
                       vinn=0.6 - vin / 2, period=PERIOD, high=PERIOD / 2 - 100e-12, release=RELEASE,
                       release_end=RELEASE + 100e-12, nodeset=nodeset,
                       analysis=analysis.format(saved=saved, stop=cycles * PERIOD + PERIOD / 2, step=0.1e-9),
                       presets=" ".join(f"v({node})={level:.4f}" for node, level in presets.items()))
    (folder / name).write_text(text)


class SimulationError(Exception):
    pass


def simulate(folder, deck):
    """CPU seconds of one ngspice run, its own alone while the model runs beside it; SimulationError if it exits
    badly or its log reports trouble."""
    log_name = deck.replace(".sp", ".log")
    with open(folder / log_name, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime
    text = (folder / log_name).read_text(errors="replace")
    trouble = [line for line in text.split("\n")
               if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower() or "aborted" in line]
    if process.returncode or trouble:
        raise SimulationError(f"ngspice exit {process.returncode}: {trouble[:2]}; see {log_name}")
    if "Transient op finished" in text:
        print(f"note: {deck}: the operating point converged only by ngspice's transient fallback")
    return seconds


def operating_point(folder, vin, vdd, bias):
    """Every node at the first instant of the transient, written to nodeset.inc for the run proper.

    Up to three attempts, each only if the one before failed:
    1. from the committed tt point with ngspice's own sparse solver, from which the circuit as it is converges at
       every corner, where a cold start diverges at ff_hot and at some inputs at ss_cold and ss_hot;
    2. from the committed point with KLU: with the planted fault int2_samples_in_p2 (U1 to vcm in p2) at tt,
       attempt 1 and attempt 3 stop with a step too small, and this one converges in about 7 s of CPU;
    3. from a cold start, with gmin stepping before source stepping.
    """
    committed = scaled_nodeset(vdd)
    attempts = [
        ("operating_point.sp", "the committed point", committed),
        ("operating_point_klu.sp", "the committed point with KLU",
         committed + "\n* second attempt: the committed point with the KLU solver\n.option klu"),
        ("operating_point_cold.sp", "a cold start",
         "* cold start: no nodeset, and gmin stepping before source stepping\n.option gminsteps=10"),
    ]
    errors = []
    for deck, origin, nodeset in attempts:
        if errors:
            print(f"note: no operating point from {errors[-1]}; trying again from {origin}")
        (folder / "operating_point.raw").unlink(missing_ok=True)
        write_deck(folder, deck, vin, vdd, bias, 0, nodeset, OPERATING_POINT)
        try:
            simulate(folder, deck)
            break
        except SimulationError as error:
            errors.append(f"{origin} ({error})")
    else:
        fail("operating point, from " + ", from ".join(errors))
    try:
        start = measure.read_raw(folder / "operating_point.raw")
    except (measure.MeasureError, OSError) as error:
        fail(f"operating point: {error}")
    # the device models' internal nodes carry a '#' and take no nodeset
    levels = {name[2:-1]: float(wave[0]) for name, wave in start.items() if name.startswith("v(") and "#" not in name}
    (folder / "nodeset.inc").write_text(f"* operating point at vin_dc = {vin}, vdd = {vdd}\n" + nodeset_lines(levels) + "\n")


def figures(waves, events, vin, vdd, count):
    time = waves["time"]
    strobes = measure.crossings(time, waves["xdut.strobe"], vdd / 2)
    strobes = strobes[strobes < time[-1] - PERIOD]
    if strobes.size < count + 2:
        fail(f"{strobes.size} strobes, fewer than the {count + 2} needed")
    window = strobes[-count:]
    # the integrators are read 50 ps before each strobe leaves ground: the strobe moves U1 and U2 through the
    # comparators from its first tens of millivolts, and they are held from the end of integration until then
    starts = measure.edge_starts(time, waves["xdut.strobe"], vdd)
    held = starts[np.searchsorted(starts, window - PERIOD / 2)] - 50e-12
    decided = window + 0.75 * PERIOD

    u1 = measure.sample(time, waves["xdut.u1p"] - waves["xdut.u1n"], held)
    u2 = measure.sample(time, waves["xdut.u2p"] - waves["xdut.u2n"], held)
    level = lambda name, at: measure.bits(measure.sample(time, waves[name], at), vdd)
    t = lambda at: [level(f"t{i}", at) for i in range(1, 8)]
    s = lambda at: [level(f"s{j}", at) for j in range(1, 4)]
    tw, sw = np.array(t(decided)).T, np.array(s(decided)).T
    _, _, _, y, yls = measure.words(tw, sw)

    # combiner output after dclk, weighted as two's complement
    bits = [measure.event_values(events[f"d_y{b}"], window + 0.95 * PERIOD) for b in range(5)]
    word = -16 * bits[4] + 8 * bits[3] + 4 * bits[2] + 2 * bits[1] + bits[0]
    expected = measure.combined(y, yls)

    # selections from the last strobe before reset release on, so the pointer starts at 0
    first = np.flatnonzero(strobes < RELEASE)[-1]
    every = strobes[first:]
    mid = every + 0.75 * PERIOD
    _, _, _, y_all, _ = measure.words(np.array(t(mid)).T, np.array(s(mid)).T)
    sa = np.array([level(f"xdut.sa{i}", mid) for i in range(9)]).T
    sb = np.array([level(f"xdut.sb{i}", mid) for i in range(9)]).T

    # common modes where they are used: outputs at the strobe, OTA inputs at the end of integration (fall of p2e)
    ends = measure.crossings(time, waves["xdut.p2e"], vdd / 2, rising=False)
    before = np.searchsorted(ends, window) - 1
    if np.any(before < 0):
        fail("a strobe of the window has no end of integration before it")
    mean = lambda node, at: (measure.sample(time, waves[f"{node}p"], at) + measure.sample(time, waves[f"{node}n"], at)) / 2
    modes = {"u1_cm": mean("xdut.u1", held), "u2_cm": mean("xdut.u2", held),
             "sum1_cm": mean("xdut.xint1.x", ends[before]), "sum2_cm": mean("xdut.xint2.x", ends[before])}

    # output common modes against vcm where the comparators take U1 and U2 (held, before the strobe's own
    # coupling) and where stage two samples U1 (the fall of p1e)
    start, stop = window[0], window[-1] + PERIOD
    sampled = measure.crossings(time, waves["xdut.p1e"], vdd / 2, rising=False)
    sampled = sampled[(sampled > start) & (sampled < stop)]
    if sampled.size < count - 1:
        fail(f"{sampled.size} ends of p1 in a window of {count} cycles")
    side = lambda node, at: (measure.sample(time, waves[f"{node}p"], at), measure.sample(time, waves[f"{node}n"], at))
    cm_error = lambda at: 1e3 * max(measure.common_mode_error(*side(node, at), VCM) for node in ("xdut.u1", "xdut.u2"))
    outputs = [waves[node] for node in ("xdut.u1p", "xdut.u1n", "xdut.u2p", "xdut.u2n")]

    sources = [(waves[node], -waves[f"i({source})"]) for source, node in SUPPLIES]
    sources.append((waves["ibias"], np.full(time.size, 10e-6)))
    values = {}
    if count >= SHORTEST_AVERAGE:
        average = measure.sinc2_average(word, count)
        values = {"error_pct": measure.error_pct(average, vin), "average_word": average}
    # what the shortest window would have read in this run, to show what a corner run's window costs
    if count > SHORTEST_AVERAGE:
        values[f"error_{SHORTEST_AVERAGE}_pct"] = measure.error_pct(measure.sinc2_average(word, SHORTEST_AVERAGE), vin)
    return values | {
        "power_mw": measure.average_power(time, sources, start, stop) * 1e3,
        "loop_residual": measure.loop_residual(u1, u2, y, vin),
        "decision_errors": measure.decision_errors(u1, u2, tw, sw, MARGIN),
        "select_errors": measure.select_errors((y_all + 9) // 2, sa, sb),
        "word_mismatches": int(np.sum(word[2:] != expected)),
        "u1_peak_v": float(np.abs(u1).max()),
        "u2_peak_v": float(np.abs(u2).max()),
        "cm_strobe_mv": cm_error(held),
        "cm_p1_mv": cm_error(sampled),
        "excursion_mv": 1e3 * measure.excursion(time, outputs, start, stop, VCM),
    } | {f"{name}_{end}_v": float(pick(level)) for name, level in modes.items() for end, pick in (("min", np.min), ("max", np.max))}


def model_average(folder, vin, count):
    """The model's sinc2 average at the same DC input, with mode A's parameters from this corner's block decks, over
    a window as long as the transistors'. It needs nothing from the transient, so it runs beside it."""
    folder.mkdir(exist_ok=True)
    parameters = block_parameters(folder, modes=("a",))
    return measure.sinc2_average(dc_words(parameters, vin, SETTLING + count, folder), count)


def model_figures(pending, vin, average):
    """The model's figures against the transistors' average, once its run beside the transient has ended."""
    try:
        model = pending.result()
    except (ParameterError, ModelError, measure.MeasureError, KeyError, OSError) as error:
        fail(f"model: {type(error).__name__}: {error}")
    return {"model_gap_pct": measure.gap_pct(average, model), "model_average_word": model,
            "model_error_pct": measure.error_pct(model, vin)}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--window", type=int, default=measure.WINDOW, help="measured cycles after the settling ones")
    parser.add_argument("--corner-window", type=int, help="measured cycles at every corner but tt")
    arguments = parser.parse_args()
    window = arguments.window
    if arguments.corner_window and os.environ["SIGNOFF_CORNER"] != "tt":
        window = arguments.corner_window
    if not 8 <= window <= measure.WINDOW:
        fail(f"a window of {window} cycles is outside 8 to {measure.WINDOW}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vin, vdd = float(os.environ["SIGNOFF_VIN_DC"]), float(os.environ["SIGNOFF_VDD"])
    build_combiner(folder)
    bias = bias_lines(folder, vdd)
    operating_point(folder, vin, vdd, bias)
    write_deck(folder, "conversion.sp", vin, vdd, bias, SETTLING + window, '.include "nodeset.inc"', RUN)
    # the model's block decks and its run go beside the transient, on one more thread, so that a long run ends
    # no later for them; each ngspice run keeps one thread
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    beside = ThreadPoolExecutor(max_workers=1)
    pending = beside.submit(model_average, folder / "model", vin, window) if window >= SHORTEST_AVERAGE else None
    try:
        seconds = simulate(folder, "conversion.sp")
    except SimulationError as error:
        fail(str(error))
    try:
        waves = {re.sub(r"^v\((.*)\)$", r"\1", name): wave for name, wave in measure.read_raw(folder / "conversion.raw").items()}
        values = figures(waves, measure.read_vcd(folder / "combiner.vcd"), vin, vdd, window)
    except (measure.MeasureError, KeyError, OSError) as error:
        fail(f"{type(error).__name__}: {error}")
    values["cpu_s_per_cycle"] = seconds / (SETTLING + window)
    if pending is not None:
        values |= model_figures(pending, vin, values["average_word"])
        values["model_cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before - seconds
    beside.shutdown()
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
