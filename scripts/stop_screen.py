#!/usr/bin/env python3
"""Table of which converter runs of a stop screen completed and where the others stopped."""

import argparse
import pathlib
import re
import sys

STOP = re.compile(r"timestep too small[^\n]*?time\s*=\s*([-+0-9.eE]+)", re.IGNORECASE)
REACHED = re.compile(r"^transient ran to\s+(\S+)\s+of\s+(\S+)\s*s\s*$", re.MULTILINE)
HALT = re.compile(r"condition met: stop\s+when v\(valid_late\)", re.IGNORECASE)
ERROR = re.compile(r"^Error: (.*?)\s*$", re.MULTILINE)
CUT = re.compile(r"^\.param\s+t_cut\s*=\s*(\S+)\s*$", re.MULTILINE)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import conversion_figures  # noqa: E402


class ScreenError(ValueError):
    pass


def spice_number(text):
    """A SPICE number such as 40u or 4e-05."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text.strip())
    if not match:
        raise ScreenError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def last_time(record):
    """Time of the last row of a wrdata file, or None if it holds no row."""
    last = None
    for line in record.splitlines():
        fields = line.split()
        if fields:
            try:
                last = float(fields[0])
            except ValueError:
                raise ScreenError(f"record line not understood: {line!r}") from None
    return last


def judge(log, deck="", record=None, post_ok=False):
    """Result of one run: ('completed', time), ('stopped', time) or ('failed', message).

    A run stopped if ngspice reports a step too small, and failed if it reports
    any other error (the co-simulation's time reversal, say). Otherwise it completed
    if the deck's own line says that the transient ran to its end, or to where
    ngspice halted it on the delayed valid of its last code. Runs of decks that
    lack that line are judged by their waveform record, which must reach t_cut,
    or for whole conversions by the post script's codes.
    """
    stop = STOP.search(log)
    if stop:
        return "stopped", float(stop.group(1))
    error = ERROR.search(log)
    if error:
        return "failed", error.group(1)
    if re.search(r"simulation\(s\) aborted", log):
        raise ScreenError("transient aborted without a step-size stop")
    reached = REACHED.search(log)
    if reached:
        end, target = float(reached.group(1)), float(reached.group(2))
        if end < target * (1 - 1e-6) and not HALT.search(log):
            raise ScreenError(f"transient ended at {end} s of {target} s without a stop")
        return "completed", end
    if record is None:
        raise ScreenError("no end line and no waveform record")
    end = last_time(record)
    if end is None:
        raise ScreenError("waveform record holds no row")
    cut = CUT.findall(deck)
    if cut and spice_number(cut[-1]) > 0:
        if end < spice_number(cut[-1]) * (1 - 1e-6):
            raise ScreenError(f"record ends at {end} s, before t_cut")
        return "completed", end
    if post_ok:
        return "completed", end
    raise ScreenError("whole run without codes from its post script")


def runs(folder):
    """(bench, run name, run folder) of every run under a signoff output folder."""
    found = []
    for log in sorted(pathlib.Path(folder).glob("**/spec/*/*/run.log")):
        found.append((log.parent.parent.name, log.parent.name, log.parent))
    return found


def read_run(path):
    log = (path / "run.log").read_text(errors="replace")
    deck = (path / "run.sp").read_text(errors="replace") if (path / "run.sp").exists() else ""
    record = path / "bias_current.txt"
    record = record.read_text() if record.exists() else None
    post = path / "post.log"
    post_ok = post.exists() and re.search(r"^error_pct\s*=", post.read_text(), re.MULTILINE)
    return judge(log, deck, record, bool(post_ok))


def run_flips(path):
    """Latch flips outside the evaluation windows over the whole latch record, cut decks included."""
    summary = (path / "conversion_summary.txt").read_text()
    vdd = re.search(r"^vdd\s+(\S+)\s*$", summary, re.MULTILINE)
    if not vdd:
        raise ScreenError("conversion summary holds no vdd")
    rows = conversion_figures.read_latch((path / "latch.txt").read_text())
    return conversion_figures.latch_flips(rows, float(vdd.group(1)))


def section(commit, label, results, flips=None):
    flips = flips or {}
    title = f"{label}, commit {commit}"
    stopped = sum(1 for _, _, (result, _) in results if result == "stopped")
    failed = sum(1 for _, _, (result, _) in results if result == "failed")
    lines = [
        title,
        "-" * len(title),
        "",
        f"{len(results) - stopped - failed} of {len(results)} runs completed, {stopped} stopped"
        + (f", {failed} failed with another error." if failed else "."),
    ]
    if flips:
        flipped = sum(1 for count in flips.values() if count)
        lines += ["", f"Latch flips outside the evaluation windows, from the first strobe to the end of each"
                  f" completed run's record: {flipped} of {len(flips)} runs flipped."]
    lines += [
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Bench",
        "     - Run",
        "     - Result",
    ]
    for bench, name, (result, time) in results:
        if result == "stopped":
            text = f"stopped at {time * 1e6:.3f} us"
        elif result == "failed":
            text = f"failed: ngspice reported '{time}'"
        else:
            text = f"completed ({time * 1e6:.1f} us)"
            if name in flips:
                text += f", {flips[name]} latch flips"
        lines += [f"   * - {bench}", f"     - {name}", f"     - {text}"]
    return "\n".join(lines) + "\n"


def merge(document, commit, new_section):
    """The document with the section of this commit replaced or added at the end."""
    parts = re.split(r"(?m)^(?=[^\n]*, commit [0-9a-f]+\n-+\n)", document)
    kept = [part for part in parts if not re.match(rf"[^\n]*, commit {re.escape(commit)}\n", part)]
    text = "".join(kept).rstrip("\n") + "\n\n" + new_section
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="output folder of the screen's signoff sim runs")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--label", required=True)
    parser.add_argument("--doc", required=True, help="document that collects the screens")
    args = parser.parse_args(argv)

    found = runs(args.folder)
    if not found:
        print(f"stop screen: no runs under {args.folder}", file=sys.stderr)
        return 1
    results = []
    flips = {}
    for bench, name, path in found:
        try:
            results.append((bench, name, read_run(path)))
            if results[-1][2][0] == "completed":
                flips[name] = run_flips(path)
        except (OSError, ScreenError, conversion_figures.SummaryError) as error:
            print(f"stop screen: {path}: {error}", file=sys.stderr)
            return 1

    doc = pathlib.Path(args.doc)
    document = doc.read_text() if doc.exists() else ""
    doc.write_text(merge(document, args.commit, section(args.commit, args.label, results, flips)))
    stopped = sum(1 for _, _, (result, _) in results if result == "stopped")
    failed = sum(1 for _, _, (result, _) in results if result == "failed")
    print(f"stop screen: {len(results) - stopped - failed} of {len(results)} runs completed, {stopped} stopped, {failed} failed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
