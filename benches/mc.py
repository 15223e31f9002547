#!/usr/bin/env python3
"""Held-error statistics of the mismatch runs that make mc leaves in its run folder, untrimmed and trimmed."""

import argparse
import re
import statistics
import sys
from pathlib import Path

import figures

FIGURE = "error_mv"
SAMPLE_FOLDER = re.compile(r"(?P<corner>\w+?)_vin_(?P<vin>[0-9.]+)_sample_(?P<sample>\d+)")

# trim bench: held error at the code found, at 0.30 and 0.38 V and the worse of the two
TRIM_FIGURES = (("error_low_mv", "0.30 V"), ("error_high_mv", "0.38 V"), ("error_mv", "worse of the two"))
TRIM_SAMPLE_FOLDER = re.compile(r"(?P<corner>\w+?)_sample_(?P<sample>\d+)")
CODE = "code_abs"
LARGEST_CODE = 31


class SampleError(Exception):
    pass


def plan(text):
    """corner:samples as given on the command line."""
    corner, _, count = text.partition(":")
    if not re.fullmatch(r"\w+", corner) or not count.isdigit() or int(count) < 2:
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER:SAMPLES with 2 or more samples")
    return corner, int(count)


def inputs(text):
    try:
        values = [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of voltages") from None
    if not values or len(set(values)) != len(values):
        raise argparse.ArgumentTypeError(f"{text!r} is empty or repeats a voltage")
    return values


def read_figures(log, names):
    if not log.is_file():
        raise SampleError(f"{log}: no such file")
    text = log.read_text(errors="replace")
    try:
        return {name: figures.printed(text, name) for name in names}
    except figures.FigureError as error:
        raise SampleError(f"{log}: {error}") from None


def read_sample(folder):
    return read_figures(folder / "post.log", [FIGURE])[FIGURE]


def read_corner(runs, corner, count, voltages):
    """{vin: [error_mv of samples 1 to count]} of one corner's run."""
    bench = runs / corner / "spec" / "hold"
    if not bench.is_dir():
        raise SampleError(f"{bench}: no such folder")

    # Every sample folder must belong to the plan, so a stale or extra draw is never averaged in.
    seen = {}
    for folder in bench.iterdir():
        match = SAMPLE_FOLDER.fullmatch(folder.name)
        if not match:
            continue
        if match["corner"] != corner:
            raise SampleError(f"{folder}: sample of corner {match['corner']} in the run of {corner}")
        vin, sample = float(match["vin"]), int(match["sample"])
        if vin not in voltages or not 1 <= sample <= count:
            raise SampleError(f"{folder}: not one of {count} samples at vin {voltages}")
        seen[vin, sample] = folder

    errors = {}
    for vin in voltages:
        missing = [sample for sample in range(1, count + 1) if (vin, sample) not in seen]
        if missing:
            raise SampleError(
                f"{bench}: {len(missing)} of {count} samples at vin {vin:g} V are missing "
                f"(first: sample {missing[0]})")
        errors[vin] = [read_sample(seen[vin, sample]) for sample in range(1, count + 1)]
    return errors


def read_trim_corner(runs, corner, count):
    """{figure: [value of samples 1 to count]} of one corner's trim run, the code's magnitude among them."""
    bench = runs / corner / "spec" / "trim"
    if not bench.is_dir():
        raise SampleError(f"{bench}: no such folder")

    seen = {}
    for folder in bench.iterdir():
        match = TRIM_SAMPLE_FOLDER.fullmatch(folder.name)
        if not match:
            continue
        if match["corner"] != corner:
            raise SampleError(f"{folder}: sample of corner {match['corner']} in the run of {corner}")
        if not 1 <= int(match["sample"]) <= count:
            raise SampleError(f"{folder}: not one of {count} samples")
        seen[int(match["sample"])] = folder
    missing = [sample for sample in range(1, count + 1) if sample not in seen]
    if missing:
        raise SampleError(f"{bench}: {len(missing)} of {count} samples are missing (first: sample {missing[0]})")

    names = [name for name, _ in TRIM_FIGURES] + [CODE]
    values = {name: [] for name in names}
    for sample in range(1, count + 1):
        log = seen[sample] / "command.log"
        found = read_figures(log, names)
        code = found[CODE]
        if code != int(code) or not 0 <= code <= LARGEST_CODE:
            raise SampleError(f"{log}: {CODE} = {code:g} is no code magnitude")
        for name in names:
            values[name].append(found[name])
    return values


def summarise(values):
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return {"count": len(values), "mean": mean, "sigma": sigma, "bound": abs(mean) + 3 * sigma}


def table(rows):
    lines = ["| Corner | vin (V) | Samples | Mean (mV) | Sigma (mV) | abs(mean) + 3 sigma (mV) |",
             "|---|---|---|---|---|---|"]
    for corner, vin, found in rows:
        lines.append(f"| {corner} | {vin:.2f} | {found['count']} | {found['mean']:.3f} | "
                     f"{found['sigma']:.3f} | {found['bound']:.3f} |")
    return "\n".join(lines) + "\n"


def trim_tables(rows, codes):
    lines = ["| Corner | vin | Samples | Mean (mV) | Sigma (mV) | abs(mean) + 3 sigma (mV) |",
             "|---|---|---|---|---|---|"]
    for corner, label, found in rows:
        lines.append(f"| {corner} | {label} | {found['count']} | {found['mean']:.3f} | "
                     f"{found['sigma']:.3f} | {found['bound']:.3f} |")
    lines += ["", "| Corner | Samples | Largest abs(code) |", "|---|---|---|"]
    for corner, count, largest in codes:
        lines.append(f"| {corner} | {count} | {largest:.0f} |")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="folder that holds one signoff sim run a corner")
    parser.add_argument("summary", type=Path, help="markdown table to write")
    parser.add_argument("plans", nargs="+", type=plan, metavar="CORNER:SAMPLES")
    parser.add_argument("--vin", type=inputs, required=True, help="input voltages, with commas between them")
    parser.add_argument("--trim", type=Path, help="folder that holds one trim bench run a corner")
    args = parser.parse_args(argv[1:])

    corners = [corner for corner, _ in args.plans]
    if len(set(corners)) != len(corners):
        print("mc.py: a corner is given twice", file=sys.stderr)
        return 2

    rows, trimmed, codes = [], [], []
    try:
        for corner, count in args.plans:
            for vin, values in read_corner(args.runs, corner, count, args.vin).items():
                rows.append((corner, vin, summarise(values)))
        if args.trim:
            for corner, count in args.plans:
                values = read_trim_corner(args.trim, corner, count)
                trimmed += [(corner, label, summarise(values[name])) for name, label in TRIM_FIGURES]
                codes.append((corner, count, max(values[CODE])))
    except SampleError as error:
        print(f"mc.py: {error}", file=sys.stderr)
        return 1

    text = table(rows)
    if args.trim:
        text += (f"\nHeld error at the code of the trim search ({', '.join(name for name, _ in TRIM_FIGURES)} "
                 f"of the trim bench) and the largest code, from the runs in {args.trim}.\n\n"
                 + trim_tables(trimmed, codes))
    args.summary.parent.mkdir(parents=True, exist_ok=True)
    args.summary.write_text(f"Held error ({FIGURE} of the hold bench) over mismatch samples, "
                            f"from the runs in {args.runs}.\n\n" + text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
