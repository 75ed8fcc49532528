import math
import os
import re
import sys

CYCLES = 150
RESET_CYCLES = 2
FOUR_SLICE_CYCLES = 74
FULL_CODE = 11026  # code of 148 ones
PHASES = ("phi1", "phi2")
SLICES = {"four": 4, "one": 1}

# Flicker sources ahead of the output and load choppers in each slice. Chopping moves them
# to fs/2, so they are taken out of the estimate.
CHOPPED_FLICKER = re.compile(
    r"onoise_total_n\.xcore\.x\d\.xm_(tail|in\d|sink\d|sinkc\d|top\d|entail|ensink|entop)"
    r"\.nsg13_lv_[np]mos_flicker$"
)
FLICKER = re.compile(r"onoise_total_.*_flicker$")

# An extracted core numbers its devices afresh and names the inner nets of most slices by place,
# so there the chopped devices are found by how they connect.
CHOP_GATES = {"chop", "chop_b", "chsl", "chsl_b"}
LINE = re.compile(r"^(\S+)\s*=\s*(\S+)$")


def cycle_weights():
    """CoI weight of the decision of each integrating cycle, in cycle order."""
    return [CYCLES - cycle for cycle in range(RESET_CYCLES, CYCLES)]


def weight_sums():
    """Sums of squared weights while four slices and while one slice run."""
    weights = cycle_weights()
    four = sum(w * w for w in weights[:FOUR_SLICE_CYCLES])
    one = sum(w * w for w in weights[FOUR_SLICE_CYCLES:])
    return four, one


def input_noise_uvrms(four_variance, one_variance):
    """Input-referred rms noise of a code in uV, from per-cycle variances in V^2."""
    for value in (four_variance, one_variance):
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"per-cycle variance {value} is not a non-negative number")
    four_sum, one_sum = weight_sums()
    variance = (four_variance * four_sum + one_variance * one_sum) / FULL_CODE**2
    return 1e6 * math.sqrt(variance)


def read_totals(path):
    """Integrated noise values (V rms) of one ngspice 'print all' of a noise run."""
    values = {}
    with open(path) as handle:
        for line in handle:
            match = LINE.match(line.strip())
            if not match:
                continue
            value = float(match.group(2))
            if not math.isfinite(value) or value < 0:
                raise ValueError(f"{path}: {match.group(1)} = {match.group(2)}")
            name = match.group(1)
            # PSP lists two flicker sources under one name, so repeated names add up.
            values[name] = values.get(name, 0.0) + value * value
    if "onoise_total" not in values or values["onoise_total"] <= 0:
        raise ValueError(f"{path}: no onoise_total")
    return values


def core_devices(netlist):
    """(name, drain, gate, source, model) of every device of an int1_core subcircuit in a netlist."""
    devices = []
    inside = False
    for line in netlist.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == "int1_core"
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "Xx" and len(fields) > 5 and "mos" in fields[5]:
            devices.append((fields[0].lower(), fields[1], fields[2], fields[3], fields[5]))
    return devices


def extracted_chopped(netlist):
    """Flicker source names of the slice devices ahead of the choppers: input pair, tail, sinks,
    sink cascodes and load sources."""
    devices = core_devices(netlist)
    pmos = [d for d in devices if d[4].endswith("pmos")]
    nmos = [d for d in devices if d[4].endswith("nmos")]
    pair = [d for d in devices if d[2] in ("gp", "gn")]
    cascodes = [d for d in nmos if d[2] == "vbsc"]
    pair_nets = {net for d in pair for net in (d[1], d[3])}
    tails = [d for d in pmos if "vdd" in (d[1], d[3]) and {d[1], d[3]} & pair_nets and d not in pair]
    folds = {net for d in cascodes for net in (d[1], d[3])} & pair_nets
    sink_nets = {net for d in cascodes for net in (d[1], d[3])} - folds
    sinks = [d for d in nmos if "vss" in (d[1], d[3]) and {d[1], d[3]} & sink_nets]
    chopper_nets = {net for d in pmos if d[2] in CHOP_GATES for net in (d[1], d[3])}
    loads = [d for d in pmos if "vdd" in (d[1], d[3]) and {d[1], d[3]} & chopper_nets]
    return {f"onoise_total_n.xcore.{d[0]}.n{d[4]}_flicker" for d in pair + tails + cascodes + sinks + loads}


def split_variance(values, extracted=frozenset()):
    """Per-cycle variance without the chopped flicker, and the unchopped flicker, in V^2."""
    def is_chopped(name):
        return bool(CHOPPED_FLICKER.match(name)) or name in extracted

    chopped = sum(v for name, v in values.items() if is_chopped(name))
    unchopped = sum(v for name, v in values.items() if FLICKER.match(name) and not is_chopped(name))
    variance = values["onoise_total"] - chopped
    if variance <= 0:
        raise ValueError("chopped flicker exceeds the total")
    return variance, unchopped


def estimate(folder):
    """Figure (uV rms) and the unchopped flicker share of it (uV rms) from a run folder."""
    per_cycle = {}
    flicker = {}
    cells = os.path.join(folder, "cells.spice")
    extracted = extracted_chopped(open(cells).read()) if os.path.exists(cells) else set()
    for slices, count in SLICES.items():
        per_cycle[slices] = 0.0
        flicker[slices] = 0.0
        for phase in PHASES:
            values = read_totals(os.path.join(folder, f"noise_{phase}_{count}.txt"))
            variance, unchopped = split_variance(values, extracted)
            per_cycle[slices] += variance
            flicker[slices] += unchopped
    figure = input_noise_uvrms(per_cycle["four"], per_cycle["one"])
    unchopped = input_noise_uvrms(flicker["four"], flicker["one"])
    return figure, unchopped


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figure, unchopped = estimate(folder)
    except (OSError, ValueError) as error:
        print(f"noise estimate failed: {error}", file=sys.stderr)
        return 1
    print("note: thermal noise and unchopped flicker, slice flicker chopped to fs/2 left out")
    print(f"note: unchopped flicker (cascodes, bias) {unchopped:.3f} uV rms of the figure")
    print(f"input_uvrms = {figure:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
