#!/usr/bin/env python3
import argparse
import math
import os
import sys

UNITS = {"s": 1.0, "ms": 1e3, "us": 1e6, "ns": 1e9}


class SettleError(Exception):
    pass


def load(path, column):
    """Time and one signal column of a wrdata file written with wr_singlescale."""
    if not os.path.isfile(path):
        raise SettleError(f"{path}: no such file")
    time, value = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise SettleError(f"{path}:{number}: not a numeric row") from None
            if column >= len(row):
                raise SettleError(f"{path}:{number}: no column {column}")
            time.append(row[0])
            value.append(row[column])
    if len(time) < 3:
        raise SettleError(f"{path}: {len(time)} rows, too few to judge settling")
    if not all(math.isfinite(x) for x in time + value):
        raise SettleError(f"{path}: non-finite samples")
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise SettleError(f"{path}: time is not monotonic")
    return time, value


def settle_time(time, value, start, band=0.01, tail=0.1, minimum=None):
    """Time after start from which value stays within band of its final value.

    The final value is the mean over the last tail share of the run after start.
    """
    if not 0 < band < 1:
        raise SettleError(f"band {band} must be a fraction between 0 and 1")
    if not time[0] <= start < time[-1]:
        raise SettleError(f"start {start:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    samples = [(t, x) for t, x in zip(time, value) if t >= start]

    tail_start = samples[-1][0] - tail * (samples[-1][0] - start)
    final_samples = [x for t, x in samples if t >= tail_start]
    if len(final_samples) < 2:
        raise SettleError("too few samples in the final window")
    final = sum(final_samples) / len(final_samples)

    # A reference that never started sits near zero, which a relative band would accept.
    if minimum is not None and final < minimum:
        raise SettleError(f"final value {final:g} is below the expected minimum {minimum:g}")
    limit = band * abs(final)
    if limit == 0:
        raise SettleError("final value is zero, so a relative band has no meaning")
    if any(abs(x - final) > limit for x in final_samples):
        raise SettleError(f"signal still moves by more than {band:g} of {final:g} at the end of the run")

    outside = [index for index, (t, x) in enumerate(samples) if abs(x - final) > limit]
    if not outside:
        return 0.0
    last = outside[-1]
    (t0, x0), (t1, x1) = samples[last], samples[last + 1]
    e0, e1 = abs(x0 - final), abs(x1 - final)
    return t0 + (t1 - t0) * (e0 - limit) / (e0 - e1) - start


def worst_settle(cases, band=0.01, tail=0.1, minimum=None):
    """Longest settling time over (time, value, start) cases, with each case's own time."""
    if not cases:
        raise SettleError("no case to judge")
    times = [settle_time(time, value, start, band, tail, minimum) for time, value, start in cases]
    return max(times), times


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Settling time of one column of ngspice wrdata files; with several files, the longest."
    )
    parser.add_argument("files", nargs="+", metavar="file",
                        help="wrdata file; a relative name is taken from $SIGNOFF_DIR when it is set")
    parser.add_argument("--column", type=int, default=1, help="signal column, time is column 0 (default 1)")
    parser.add_argument("--start", type=float, nargs="+", default=[0.0],
                        help="time of the step in each file, s, or one time for all (default 0)")
    parser.add_argument("--band", type=float, default=0.01, help="settling band as a fraction (default 0.01)")
    parser.add_argument("--tail", type=float, default=0.1, help="share of the run that gives the final value")
    parser.add_argument("--min", type=float, default=None, dest="minimum", help="least acceptable final value")
    parser.add_argument("--unit", choices=sorted(UNITS), default="us", help="unit of the figure (default us)")
    parser.add_argument("--name", default="settle_us", help="figure name (default settle_us)")
    args = parser.parse_args(argv)

    if args.column < 1:
        print("settle: column 0 is time", file=sys.stderr)
        return 1
    starts = args.start
    if len(starts) == 1:
        starts = starts * len(args.files)
    if len(starts) != len(args.files):
        print(f"settle: {len(args.files)} files but {len(starts)} start times", file=sys.stderr)
        return 1

    run_dir = os.environ.get("SIGNOFF_DIR")
    paths = [os.path.join(run_dir, path) if run_dir and not os.path.isabs(path) else path for path in args.files]
    try:
        cases = [load(path, args.column) + (start,) for path, start in zip(paths, starts)]
        worst, times = worst_settle(cases, args.band, args.tail, args.minimum)
    except SettleError as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1

    # Each case goes to stderr, so only the worst is printed as the figure.
    if len(times) > 1:
        for path, seconds in zip(args.files, times):
            print(f"settle: {path} {seconds * UNITS[args.unit]:.4g} {args.unit}", file=sys.stderr)
    print(f"{args.name} = {worst * UNITS[args.unit]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
