#!/usr/bin/env python3
import json
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import noise_estimate  # noqa: E402

PARAMETERS_FILE = "model_parameters.json"
CONVERSION_DECK = ROOT / "benches/conversion.spice"
INT2_CIRCUIT = ROOT / "circuits/int2.spice"

# Project benches run through this corner's header and netlist
BENCHES = {
    "ota1_loop": ROOT / "benches/ota1_loop.spice",
    "ota2_loop": ROOT / "benches/ota2_loop.spice",
    "noise": ROOT / "benches/noise.spice",
    "comparator_decide": ROOT / "benches/comparator_decide.spice",
}

# Cases of ota1_loop's vectors that are phi2 and differential, chop low and high
FOUR_SLICE_CASES = (0, 4)
ONE_SLICE_CASES = (2, 6)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")
SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                         r"no such vector|not available or has zero length|can't open|cannot open|"
                         r"unknown subckt|could not find", re.IGNORECASE)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}


class BlockError(RuntimeError):
    pass


# SPICE TEXT

def spice_number(text):
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpfa])?[a-z]*", text.strip(), re.IGNORECASE)
    if not match:
        raise BlockError(f"not a SPICE number: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def joined_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit_lines(text, name):
    body, inside = [], False
    for line in joined_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and fields[1].lower() == name.lower():
            inside = True
        elif keyword == ".ends" and inside:
            return body
        elif inside:
            body.append(line)
    raise BlockError(f"no subcircuit {name}")


def subcircuit_names(text):
    return {line.split()[1].lower() for line in joined_lines(text) if line.lower().startswith(".subckt")}


def capacitors(lines):
    """cap_cmim unit sizes and plain capacitance of a subcircuit, by net pair."""
    units, plain = {}, {}
    for line in lines:
        fields = line.split()
        kind = fields[0][0].lower()
        if kind == "x" and "cap_cmim" in (field.lower() for field in fields):
            nets = frozenset(fields[1:3])
            values = dict(field.lower().split("=", 1) for field in fields if "=" in field)
            size = (round(spice_number(values["w"]), 12), round(spice_number(values["l"]), 12))
            units.setdefault(nets, []).append(size)
        elif kind == "c":
            nets = frozenset(fields[1:3])
            plain[nets] = plain.get(nets, 0.0) + spice_number(fields[3])
    return units, plain


def capacitance(units, plain, unit_values, first, second):
    """Capacitance between two nets: units at this corner plus every capacitor in parallel."""
    nets = frozenset((first, second))
    if nets not in units:
        raise BlockError(f"no cap_cmim between {first} and {second}")
    return sum(unit_values[size] for size in units[nets]) + plain.get(nets, 0.0)


def subcircuit_text(library, name):
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", library,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BlockError(f"the kit has no standard cell {name}")
    return match.group(0) + "\n"


# DECK ASSEMBLY

def kit_root(header):
    match = re.search(r"^\.lib\s+(\S+)/libs\.tech/", header, re.MULTILINE)
    if not match:
        raise BlockError("the header names no kit model library")
    return pathlib.Path(match.group(1))


def assemble(bench, header_path, netlist_path):
    """A project bench with this corner's header and cells in place of its own copies."""
    netlist = pathlib.Path(netlist_path).read_text()
    defined = subcircuit_names(netlist)
    lines = bench.read_text().splitlines()
    body = []
    for line in lines[1:]:
        line = line.replace("$ROOT", str(ROOT))
        fields = line.split()
        if fields and fields[0].lower() == ".include":
            included = pathlib.Path(fields[1])
            own = subcircuit_names(included.read_text())
            # a block that the netlist holds comes from there, extracted where it is drawn
            if own and own <= defined:
                continue
            defined |= own
        body.append(line)

    text = "\n".join(body)
    used = {name.lower() for name in re.findall(r"\bsg13g2_\w+", text)}
    missing = sorted(used - defined)
    cells = ""
    if missing:
        library = (kit_root(pathlib.Path(header_path).read_text())
                   / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice").read_text()
        cells = "".join(subcircuit_text(library, name) for name in missing)
    return "\n".join([lines[0], f".include {header_path}", f".include {netlist_path}", cells, text, ""])


def run_deck(name, text, folder):
    """Run one deck in its own folder, pass its output through and return it."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    print(f"ngspice run {name} in {folder}")
    sys.stdout.write(output)
    sys.stdout.flush()
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {result.returncode}")
    errors = [line for line in output.splitlines() if SPICE_ERROR.search(line)]
    if errors:
        raise BlockError(f"{name}: {errors[0].strip()}")
    return output


# OUTPUT READING

def figures(output):
    values = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def vectors(output):
    """Vectors of ngspice 'print' tables, by name."""
    table, lines = {}, output.splitlines()
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 2 or fields[0] != "Index" or number + 1 >= len(lines):
            continue
        if not lines[number + 1].startswith("---"):
            continue
        names = fields[1:]
        for name in names:
            table[name] = []
        for row in lines[number + 2:]:
            cells = row.split()
            if not cells or not cells[0].isdigit() or len(cells) != len(names) + 1:
                break
            for name, cell in zip(names, cells[1:]):
                table[name].append(float(cell))
    return table


def need(values, name, source):
    if name not in values:
        raise BlockError(f"{source} printed no {name}")
    return values[name]


def design_period():
    match = re.search(rf"^\.param\s+period\s*=\s*(\S+)", CONVERSION_DECK.read_text(), re.MULTILINE)
    if not match:
        raise BlockError(f"{CONVERSION_DECK.name} sets no clock period")
    return spice_number(match.group(1))


# BLOCK RUNS

def unit_capacitors(sizes, header_path, folder):
    """Capacitance of one cap_cmim of each size at this corner, from an AC run at 1 MHz."""
    lines = ["* cap_cmim units at the corner", f".include {header_path}"]
    for index, (width, length) in enumerate(sizes):
        lines += [f"vs{index} n{index} 0 dc 0 ac 1",
                  f"xc{index} n{index} 0 cap_cmim w={width * 1e6:.4f}u l={length * 1e6:.4f}u"]
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    for index in range(len(sizes)):
        lines += [f"let c{index} = -imag(i(vs{index})) / (2 * pi * 1e6)",
                  f"echo unit_{index} = $&c{index}"]
    lines += [".endc", ".end", ""]
    values = figures(run_deck("capacitors", "\n".join(lines), folder))
    return {size: need(values, f"unit_{index}", "capacitors") for index, size in enumerate(sizes)}


def loop_capacitors(header_path, netlist_path, folder):
    """Cs and Ci of both integrators, each side, with the capacitors in parallel with them."""
    core = capacitors(subcircuit_lines(pathlib.Path(netlist_path).read_text(), "int1_core"))
    network = capacitors(subcircuit_lines(INT2_CIRCUIT.read_text(), "int2_network"))
    sizes = sorted({size for units, _ in (core, network) for group in units.values() for size in group})
    unit_values = unit_capacitors(sizes, header_path, folder)
    return {
        "cs1": [capacitance(*core, unit_values, "tp", "bp"), capacitance(*core, unit_values, "tn", "bn")],
        "ci1": [capacitance(*core, unit_values, "sp", "cip"), capacitance(*core, unit_values, "sn", "cin")],
        "cs2": [capacitance(*network, unit_values, "top_p", "bot_p"),
                capacitance(*network, unit_values, "top_n", "bot_n")],
        "ci2": [capacitance(*network, unit_values, "sum_p", "v2p"),
                capacitance(*network, unit_values, "sum_n", "v2n")],
    }


def summing_node(feedback, sampling, integrating):
    """Summing-node capacitance left over from a phi2 feedback factor Ci / (Ci + Cs + Cp)."""
    if not 0 < feedback < 1:
        raise BlockError(f"feedback factor {feedback} out of range")
    return integrating / feedback - integrating - sampling


def first_ota(output, cs1, ci1):
    table, scalars = vectors(output), figures(output)
    for name in ("ugf", "gain", "beta"):
        if len(table.get(name, ())) != 16:
            raise BlockError(f"ota1_loop printed no 16-case {name} vector")
    slices = {}
    for label, cases, gain_name in (("four", FOUR_SLICE_CASES, "gain_four_db"),
                                    ("one", ONE_SLICE_CASES, "gain_one_db")):
        # the slower and less fed back of the two chop states
        crossover = min(table["ugf"][case] for case in cases)
        feedback = min(table["beta"][case] for case in cases)
        if crossover <= 0:
            raise BlockError(f"ota1_loop found no loop crossover with {label} slices")
        slices[label] = {
            "gain_db": need(scalars, gain_name, "ota1_loop"),
            "crossover_hz": crossover,
            "feedback": feedback,
            "parasitic": summing_node(feedback, cs1, ci1),
        }
    return slices


def second_ota(output, cs2, ci2):
    values = figures(output)
    feedback = need(values, "beta_phi2", "ota2_loop")
    crossover = need(values, "ugf_phi2_mhz", "ota2_loop") * 1e6
    if crossover <= 0:
        raise BlockError("ota2_loop found no loop crossover in phi2")
    return {
        "gain_db": need(values, "gain_db", "ota2_loop"),
        "crossover_hz": crossover,
        "feedback": feedback,
        "parasitic": summing_node(feedback, cs2, ci2),
    }


def noise_variances(folder, netlist_path):
    """Per-cycle variance across Cs1 in each phase, four and one slice, in V^2."""
    chopped = noise_estimate.extracted_chopped(pathlib.Path(netlist_path).read_text())
    variances = {}
    for label, count in noise_estimate.SLICES.items():
        variances[label] = {}
        for phase in noise_estimate.PHASES:
            totals = noise_estimate.read_totals(folder / f"noise_{phase}_{count}.txt")
            variances[label][phase], _ = noise_estimate.split_variance(totals, chopped)
    return variances


def comparator(output):
    values = figures(output)
    summer_gain = need(values, "summer_gain", "comparator_decide")
    offset_mv = need(values, "offset_mv", "comparator_decide")
    if summer_gain <= 0:
        raise BlockError(f"summer gain {summer_gain} is not positive")
    return {
        "summer_gain": summer_gain,
        "offset_mv": offset_mv,
        # trip point on u, which the loop compares against the summer's weighted sum
        "trip_v": offset_mv * 1e-3 / summer_gain,
        "decide_ns": need(values, "decide_ns", "comparator_decide"),
    }


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError(f"not run by signoff: {', '.join(missing)} unset")
    return [os.environ[name] for name in names]


def block_parameters(header_path=None, netlist_path=None, directory=None):
    """Make the model's block runs at this corner and return its parameters."""
    if header_path is None:
        header_path, netlist_path, directory = environment()
    work = pathlib.Path(directory) / "model_blocks"
    outputs = {}
    for name, bench in BENCHES.items():
        outputs[name] = run_deck(name, assemble(bench, header_path, netlist_path), work / name)

    capacitance_values = loop_capacitors(header_path, netlist_path, work / "capacitors")
    cs1, ci1, cs2, ci2 = (sum(capacitance_values[name]) / 2 for name in ("cs1", "ci1", "cs2", "ci2"))
    variances = noise_variances(work / "noise", netlist_path)
    four, one = (sum(variances[label].values()) for label in ("four", "one"))
    parameters = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "temperature": float(os.environ.get("SIGNOFF_TEMP", "nan")),
        "vdd": float(os.environ.get("SIGNOFF_VDD", "nan")),
        "vref": float(os.environ.get("SIGNOFF_VREF", "nan")),
        "period_s": design_period(),
        "capacitors_f": capacitance_values,
        "a1": cs1 / ci1,
        "a2": cs2 / ci2,
        "first": first_ota(outputs["ota1_loop"], cs1, ci1),
        "second": second_ota(outputs["ota2_loop"], cs2, ci2),
        "comparator": comparator(outputs["comparator_decide"]),
        "noise_v2": variances,
        "input_noise_uvrms": noise_estimate.input_noise_uvrms(four, one),
        "slew_v_per_s": None,
    }
    if not math.isfinite(parameters["vref"]):
        raise BlockError("SIGNOFF_VREF unset")
    (pathlib.Path(directory) / PARAMETERS_FILE).write_text(json.dumps(parameters, indent=2) + "\n")
    return parameters


def main():
    try:
        parameters = block_parameters()
    except (BlockError, OSError, ValueError) as error:
        print(f"model block runs failed: {error}", file=sys.stderr)
        return 1
    print(json.dumps(parameters, indent=2))
    return 0


if __name__ == "__main__":
    sys.exit(main())
