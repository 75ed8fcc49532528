#!/usr/bin/env python3
"""Figures of the conversion bench from the summary and records that its deck writes."""

import os
import pathlib
import sys

import settle

FULL_CODE = 11026
BITS = 16
BIAS_MINIMUM = 0.2e-6     # a bias that never started reads near zero
HEADER = ("conversions", "vin_fs", "vref", "fs", "vdd", "period", "t_release")
PER_CODE = ("t_valid", "i_int1", "i_ana", "i_dig", "i_int1_four", "v1_residue")


class SummaryError(ValueError):
    pass


def read_summary(text):
    header, codes = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] in HEADER and len(fields) == 2:
                header[fields[0]] = float(fields[1])
            elif len(fields) == 3:
                codes.setdefault(int(fields[1]), {})[fields[0]] = float(fields[2])
            else:
                raise ValueError
        except ValueError:
            raise SummaryError(f"line {number} not understood: {line!r}") from None
    missing = [key for key in HEADER if key not in header]
    if missing:
        raise SummaryError(f"missing {', '.join(missing)}")
    if header["t_release"] <= 0:
        raise SummaryError("power-down released at time zero")
    count = int(header["conversions"])
    if count < 1 or sorted(codes) != list(range(1, count + 1)):
        raise SummaryError(f"expected conversions 1 to {count}, found {sorted(codes)}")
    for index, values in codes.items():
        needed = list(PER_CODE) + [f"bit{bit}" for bit in range(BITS)]
        missing = [key for key in needed if key not in values]
        if missing:
            raise SummaryError(f"conversion {index} lacks {', '.join(missing)}")
    return header, [codes[index] for index in range(1, count + 1)]


def code_from_levels(levels, vdd):
    """Two's-complement code from the bit voltages, bit 15 first."""
    if len(levels) != BITS:
        raise SummaryError(f"need {BITS} bits, got {len(levels)}")
    word = 0
    for level in levels:
        if 0.2 * vdd < level < 0.8 * vdd:
            raise SummaryError(f"bit level {level} V is neither 0 nor 1")
        word = (word << 1) | (level > vdd / 2)
    return word - (1 << BITS) if word >= 1 << (BITS - 1) else word


def ideal_code(vin_fs, vref, fs):
    return round(FULL_CODE * vin_fs * fs / vref)


def error_pct(code, vin_fs, vref, fs):
    """Code error against the ideal code, in percent of full scale."""
    return abs(code - ideal_code(vin_fs, vref, fs)) * vref / FULL_CODE / fs * 100


def power_uw(currents, vdd):
    """Average supply power from the supply sources' branch currents (negative when delivering)."""
    total = -sum(currents)
    if total <= 0:
        raise SummaryError(f"supplies deliver no power ({total} A)")
    return total * vdd * 1e6


def slicing_ratio(average, four_slices):
    """First-integrator average current over its four-slice current."""
    if four_slices >= 0 or average > 0:
        raise SummaryError("first-integrator supply delivers no current")
    return average / four_slices


def read_latch(text):
    """Rows of time, latched bit, strobe and reset from the deck's wrdata (each vector after its own time column)."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != 6:
                raise ValueError
            values = [float(field) for field in fields]
        except ValueError:
            raise SummaryError(f"latch record line {number} not understood: {line!r}") from None
        rows.append((values[0], values[1], values[3], values[5]))
    if len(rows) < 2:
        raise SummaryError("latch record holds no waveform")
    return rows


def crossings(times, values, level, rising=None):
    """Times where the waveform crosses level, interpolated; rising True or False keeps one direction."""
    found = []
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if (v0 < level) != (v1 < level):
            if rising is None or rising == (v1 > v0):
                found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def latch_flips(rows, vdd, t_from=None, t_to=None):
    """Changes of the latched bit outside the comparator's evaluation windows.

    A window opens where the strobe (clkc) rises and closes where the reset
    (strobe_b) next rises. Only changes from t_from to t_to count (default:
    from the first strobe to the end of the record).
    """
    times = [row[0] for row in rows]
    level = vdd / 2
    strobes = crossings(times, [row[2] for row in rows], level, rising=True)
    resets = crossings(times, [row[3] for row in rows], level, rising=True)
    if not strobes:
        raise SummaryError("latch record holds no strobe")
    windows = []
    for start in strobes:
        ends = [t for t in resets if t > start]
        windows.append((start, ends[0] if ends else float("inf")))
    t_from = strobes[0] if t_from is None else t_from
    t_to = times[-1] if t_to is None else t_to
    changes = [t for t in crossings(times, [row[1] for row in rows], level) if t_from < t <= t_to]
    return sum(not any(start <= t <= end for start, end in windows) for t in changes)


def period_means(time, value, start, period):
    """Mean of value over each clock period from start, placed at the period's end."""
    ends, means = [start], [value[min(range(len(time)), key=lambda k: abs(time[k] - start))]]
    edge = start
    index = 0
    while edge + period <= time[-1]:
        low, high = edge, edge + period
        area = 0.0
        while index + 1 < len(time) and time[index + 1] <= low:
            index += 1
        k = index
        while k + 1 < len(time) and time[k] < high:
            t0, t1 = max(time[k], low), min(time[k + 1], high)
            if t1 > t0:
                x0 = value[k] + (value[k + 1] - value[k]) * (t0 - time[k]) / (time[k + 1] - time[k])
                x1 = value[k] + (value[k + 1] - value[k]) * (t1 - time[k]) / (time[k + 1] - time[k])
                area += 0.5 * (x0 + x1) * (t1 - t0)
            k += 1
        ends.append(high)
        means.append(area / period)
        edge = high
    return ends, means


def bias_settle_us(summary, bias_path):
    """Time from the power-down release until the test current stays within 1% of its final value."""
    header, _ = read_summary(summary)
    time, current = settle.load(bias_path, 1)
    # Each clock edge kicks the test output for a few ns. The bias is its
    # level, so settling is judged on the mean of each clock period.
    ends, means = period_means(time, current, header["t_release"], header["period"])
    return settle.settle_time(ends, means, header["t_release"], minimum=BIAS_MINIMUM) * 1e6


def conversion_latch_flips(summary, latch):
    """Latch flips from the start of the first conversion (150 cycles before its valid) to the last valid,
    so that the supply ramp and the wait before it do not count."""
    header, codes = read_summary(summary)
    t_from = codes[0]["t_valid"] - 150 * header["period"]
    return latch_flips(read_latch(latch), header["vdd"], t_from, codes[-1]["t_valid"])


def figures(text):
    header, codes = read_summary(text)
    vin_fs, vref, fs, vdd = header["vin_fs"], header["vref"], header["fs"], header["vdd"]
    # the channel-switch deck converts +|vin_fs| before vin_fs
    inputs = [abs(vin_fs)] * (len(codes) - 1) + [vin_fs]
    results = {"error_pct": 0.0}
    for index, (values, level) in enumerate(zip(codes, inputs), 1):
        code = code_from_levels([values[f"bit{bit}"] for bit in range(BITS - 1, -1, -1)], vdd)
        error = error_pct(code, level, vref, fs)
        results[f"code_{index}"] = code
        results[f"ideal_code_{index}"] = ideal_code(level, vref, fs)
        results[f"error_pct_{index}"] = error
        results[f"v1_residue_mv_{index}"] = values["v1_residue"] * 1e3
        results["error_pct"] = max(results["error_pct"], error)
    last = codes[-1]
    results["power_uw"] = power_uw([last["i_int1"], last["i_ana"], last["i_dig"]], vdd)
    results["int1_ua"] = -last["i_int1"] * 1e6
    results["int1_four_ua"] = -last["i_int1_four"] * 1e6
    results["slicing_ratio"] = slicing_ratio(last["i_int1"], last["i_int1_four"])
    first_code = codes[0]["t_valid"] - header["t_release"]
    if first_code <= 0:
        raise SummaryError("first code valid before the power-down release")
    results["first_code_us"] = first_code * 1e6
    return results


def print_figures(results):
    for name, value in results.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    path = pathlib.Path(argv[0]) if argv else folder / "conversion_summary.txt"
    latch = pathlib.Path(argv[1]) if len(argv) > 1 else folder / "latch.txt"
    bias = pathlib.Path(argv[2]) if len(argv) > 2 else folder / "bias_current.txt"
    try:
        summary = path.read_text()
        results = figures(summary)
        results["bias_settle_us"] = bias_settle_us(summary, str(bias))
        results["latch_flips"] = conversion_latch_flips(summary, latch.read_text())
    except (OSError, SummaryError, settle.SettleError) as error:
        print(f"conversion figures: {error}", file=sys.stderr)
        return 1
    print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
