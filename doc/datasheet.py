#!/usr/bin/env python3
"""Datasheet of abide-hold, written from the sign-off, mismatch, model and corner runs in build/."""

import argparse
import csv
import hashlib
import inspect
import io
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.append(str(ROOT / "layout"))

import bench as model_bench  # noqa: E402
import couplings  # noqa: E402
import figures  # noqa: E402
import mc  # noqa: E402
import record as model_record  # noqa: E402
import trim as trim_bench  # noqa: E402

SCRIPT = "doc/datasheet.py"
CONFIG = "signoff/abide_hold.toml"
TYPICAL = "tt"
CLOCK_HZ = 100e3
SEQUENCER = "rtl/abide_hold_sequencer.sv"
CORNER_BENCHES = ("psrr", "supply_step", "asleep")
PLOT_VIN = 0.34
LAYOUT_PICTURE = "ota_layout.png"
MACRO_PICTURE = "macro_layout.png"
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "configured", "layout")
DPI = 90
SIZE = (6, 3.5)
# Lowest ibias at which the gbw row holds at slow (doc/design_review.rst, U3)
IBIAS_LOW_NA = 9.1
# What a row's text in the limits leaves to its bench: the cycle bench's final value for wake_time
FINAL_AFTER_US = inspect.signature(figures.settle_time).parameters["final_after"].default * 1e6
ABOUT_MORE = {"cycle.settle_us": f"; the final value is vout {FINAL_AFTER_US:g} us after en rises"}


class DatasheetError(Exception):
    pass


def relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def need_file(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{relative(path)}: no such file ({what})")
    return path


def number(value):
    if value == 0:
        return "0"
    if 1e-3 <= abs(value) < 1e5:
        return f"{value:.4g}"
    return f"{value:.3e}"


# configuration and limits

def read_config(path, root=ROOT):
    """Corners and spec rows of a sign-off configuration with its included limits file."""
    path = need_file(path, "sign-off configuration")
    try:
        own = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{relative(path)}: {error}") from None
    include = own.get("include")
    if not include:
        raise DatasheetError(f"{relative(path)}: no included limits file")
    limits_path = need_file(Path(root) / include, "limits file")
    try:
        limits = tomllib.loads(limits_path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{relative(limits_path)}: {error}") from None

    corners = {}
    for corner in limits.get("corner", []):
        try:
            corners[corner["name"]] = {
                "process": corner["process"], "vdd": float(corner["vdd"]),
                "temp": float(corner["temp"]), "vdd_dig": float(corner["params"]["vdd_dig"]),
                "passives": "/".join(dict.fromkeys(corner.get(name, "typ")
                                                   for name in ("res", "cap", "hbt")))}
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{relative(limits_path)}: corner {corner} is incomplete") from None
    if TYPICAL not in corners:
        raise DatasheetError(f"{relative(limits_path)}: no corner named {TYPICAL}")

    # benches that no analog corner bears on, such as the logic bench and the flow
    no_corners = {bench["name"] for bench in own.get("bench", []) if bench.get("no_corners")}

    rows = {}
    for source, kind in ((limits, "binding"), (own, "project")):
        for spec in source.get("spec", []):
            name = spec.get("name")
            figure = spec.get("figure", "")
            if not name or "." not in figure:
                raise DatasheetError(f"spec row {spec} has no name or no BENCH.FIGURE")
            if name in rows:
                raise DatasheetError(f"spec row {name} is given twice")
            if "min" not in spec and "max" not in spec:
                raise DatasheetError(f"spec row {name} has no limit")
            rows[name] = {
                "name": name,
                "bench": figure.split(".")[0],
                "figure": figure,
                "min": spec.get("min"),
                "max": spec.get("max"),
                "unit": spec.get("unit", ""),
                "about": spec.get("about", name) + ABOUT_MORE.get(figure, ""),
                "class": "stretch" if spec.get("stretch") else kind,
                "corners": figure.split(".")[0] not in no_corners,
            }
    return corners, rows


def limit_text(row):
    low, high = row["min"], row["max"]
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"at least {number(low)}"
    return f"at most {number(high)}"


def within(row, value):
    return ((row["min"] is None or value >= row["min"])
            and (row["max"] is None or value <= row["max"]))


def worst(row, values):
    """The value nearest to failing the row's limit."""
    low, high = row["min"], row["max"]
    if low is not None and high is not None:
        middle = 0.5 * (low + high)
        return max(values, key=lambda value: abs(value - middle))
    if low is not None:
        return min(values)
    return max(values)


# values.csv

WHERE = re.compile(
    r"(?P<corner>\w+)(?P<inputs>(?: [A-Za-z_]\w*=[-+0-9.eE]+)*)"
    r"(?: sample (?P<sample>\d+))?(?:, (?P<statistic>\S+) of (?P<count>\d+) samples)?")


def parse_where(text, corners):
    match = WHERE.fullmatch(text)
    if not match:
        raise DatasheetError(f"where {text!r} does not parse")
    if match["corner"] not in corners:
        raise DatasheetError(f"where {text!r} names no corner of the configuration")
    inputs = {}
    for item in match["inputs"].split():
        name, _, value = item.partition("=")
        try:
            inputs[name] = float(value)
        except ValueError:
            raise DatasheetError(f"where {text!r}: {item} does not parse") from None
    return {
        "corner": match["corner"],
        "inputs": inputs,
        "sample": int(match["sample"]) if match["sample"] else None,
        "statistic": (match["statistic"], int(match["count"])) if match["statistic"] else None,
    }


def read_values(path, corners):
    """{row: [entries]} of a values.csv, every field checked."""
    path = need_file(path, "sign-off values")
    values = {}
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != VALUE_COLUMNS:
            raise DatasheetError(f"{relative(path)}: header is {header}, expected {VALUE_COLUMNS}")
        for number_, fields in enumerate(reader, start=2):
            place = f"{relative(path)}:{number_}"
            if len(fields) != len(VALUE_COLUMNS):
                raise DatasheetError(f"{place}: {len(fields)} fields, expected {len(VALUE_COLUMNS)}")
            row, where, text, unit, netlist = fields
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{place}: value {text!r} does not parse") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{place}: value {text!r} is not finite")
            if netlist not in NETLISTS:
                raise DatasheetError(f"{place}: netlist {netlist!r} is not one of {NETLISTS}")
            if not row:
                raise DatasheetError(f"{place}: no row name")
            try:
                point = parse_where(where, corners)
            except DatasheetError as error:
                raise DatasheetError(f"{place}: {error}") from None
            values.setdefault(row, []).append(
                {"where": where, "value": value, "unit": unit, "netlist": netlist, **point})
    if not values:
        raise DatasheetError(f"{relative(path)}: no values")
    return values


def condition(entries, corners):
    """Words for the corners, inputs and samples that a row's values span."""
    names = [name for name in corners if any(entry["corner"] == name for entry in entries)]
    words = [", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else names[0]]

    inputs = {}
    for entry in entries:
        for name, value in entry["inputs"].items():
            inputs.setdefault(name, set()).add(value)
    for name, found in inputs.items():
        listed = sorted(found)
        if name == "vin":
            text = ", ".join(f"{value:.2f}" for value in listed)
            words.append(f"vin {text} V")
        elif name == "temp":
            words.append(", ".join(f"{value:g}" for value in listed) + " C")
        elif name == "vdd":
            words.append("vdd " + ", ".join(f"{value:g}" for value in listed) + " V")
        else:
            words.append(f"{name} " + ", ".join(f"{value:g}" for value in listed))

    samples = {entry["sample"] for entry in entries if entry["sample"] is not None}
    statistics = {entry["statistic"] for entry in entries if entry["statistic"]}
    if samples:
        words.append(f"every sample of {max(samples)}")
    for name, count in sorted(statistics):
        if name == "3sigma":
            words.append(f"mean ± 3 sigma of {count} samples")
        else:
            words.append(f"{name} of {count} samples")
    return ", ".join(words)


def reduce_row(row, entries, corners):
    """Min and max over every corner, input and sample; typ is the worst value at tt."""
    if not entries:
        raise DatasheetError(f"row {row['name']} has no values")
    numbers = [entry["value"] for entry in entries]
    typical = [entry["value"] for entry in entries if entry["corner"] == TYPICAL]
    units = {entry["unit"] for entry in entries}
    if units != {row["unit"]}:
        raise DatasheetError(f"row {row['name']}: unit {sorted(units)} in the values, "
                             f"{row['unit']!r} in the configuration")
    return {
        "min": min(numbers),
        "typ": worst(row, typical) if typical else None,
        "max": max(numbers),
        "condition": condition(entries, corners) if row.get("corners", True)
        else "no analog corner",
        "met": all(within(row, value) for value in numbers),
    }


# run provenance

def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def stale_inputs(report, root):
    """Source files of the report's inputs whose content differs from the tree's."""
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise DatasheetError("the report lists no inputs, so its tree can't be checked")
    changed = []
    for name, digest in inputs.items():
        path = os.path.normpath(name)
        if path == "build" or path.startswith("build" + os.sep) or os.path.isabs(path):
            continue
        here = Path(root) / path
        if not here.is_file():
            changed.append(f"{path} (missing)")
        elif sha256(here) != digest:
            changed.append(path)
    return sorted(set(changed))


def read_report(folder, root=ROOT):
    path = need_file(Path(folder) / "report.json", "sign-off report")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{relative(path)}: {error}") from None
    for key in ("name", "verdict", "figures", "checks", "inputs"):
        if key not in report:
            raise DatasheetError(f"{relative(path)}: no {key}")
    changed = stale_inputs(report, root)
    if changed:
        raise DatasheetError(
            f"{relative(path)} is of another tree: these inputs have changed since the run: "
            + ", ".join(changed) + f". Rerun signoff run signoff/{report['name']}.toml.")
    report["path"] = path
    return report


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True,
                            timeout=60)
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout


def tree_state():
    commit = git("rev-parse", "--short", "HEAD").strip()

    # The datasheet's own outputs are left out, or writing them would mark the tree as changed.
    changes = git("status", "--porcelain", "--untracked-files=all", "--", ".",
                  ":!doc/datasheet.rst", ":!doc/datasheet_*.png").splitlines()
    return commit, [line[3:] for line in changes if line.strip()]


def same_circuit(signoff, other, what, part=False):
    """The other run's netlists must be the sign-off run's, or some of them where part is set."""
    ours = Path(signoff) / "netlists"
    theirs = Path(other) / "netlists"
    if not ours.is_dir() or not theirs.is_dir():
        raise DatasheetError(f"{relative(ours)} or {relative(theirs)}: no such folder")
    names = sorted(path.name for path in theirs.iterdir())
    own = sorted(path.name for path in ours.iterdir())
    if not names or (not set(names) <= set(own) if part else names != own):
        raise DatasheetError(f"{what} simulated other cells than the sign-off run "
                             f"({relative(theirs)} against {relative(ours)})")
    for name in names:
        if (ours / name).read_bytes() != (theirs / name).read_bytes():
            raise DatasheetError(f"{what} is of another circuit: {relative(theirs / name)} "
                                 f"differs from {relative(ours / name)}")


CELL_NAMES = {"ota": "OTA"}
CELL_LINE = re.compile(r"^\* (\w+)(, extracted by \w+)?\n\.subckt (\w+)", re.MULTILINE)


# benches that simulate no circuit of the IP
OWN_SOURCES = {
    "model": "model",
    "logic": "sequencer RTL and model",
    "flow": "routed sequencer",
}


def run_cells(runs, what):
    """(cell, extracted) of every cell that the runs held, the same in each run."""
    found = set()
    for run in runs:
        path = need_file(Path(run) / "cells.spice", f"cells of {what}")
        found.add(tuple((name, bool(extracted)) for name, extracted, subckt
                        in CELL_LINE.findall(path.read_text(errors="replace")) if name == subckt))
    if not found:
        raise DatasheetError(f"no runs of {what}")
    if len(found) != 1:
        raise DatasheetError(f"the runs of {what} hold different cells")
    return found.pop()


def runs_logic(runs, what):
    """Whether the runs' decks co-simulate the sequencer's RTL, the same in each run."""
    found = set()
    for run in runs:
        deck = need_file(Path(run) / "run.sp", f"deck of {what}")
        found.add("d_cosim" in deck.read_text(errors="replace"))
    if len(found) != 1:
        raise DatasheetError(f"some runs of {what} simulate the sequencer and some do not")
    return found.pop()


def listed(words):
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else words[0]


def netlist_words(runs, what, logic=None):
    """The netlists of runs in words, for a caption; logic None reads it from their decks."""
    runs = list(runs)
    words = []
    for name, extracted in run_cells(runs, what):
        name = CELL_NAMES.get(name, name)
        words.append(f"the {name} extracted from its layout" if extracted
                     else f"the {name}'s schematic")
    if runs_logic(runs, what) if logic is None else logic:
        words.append("the sequencer's RTL")
    return listed(words) if words else "the kit's device models alone"


def bench_runs(signoff, bench):
    folder = Path(signoff) / "spec" / bench
    if not folder.is_dir():
        raise DatasheetError(f"{relative(folder)}: no such folder")
    return sorted(path for path in folder.iterdir() if path.is_dir())


def bench_source(signoff, bench, netlist):
    """extracted core, schematic or kit model, from the cells each run of the bench held."""
    if bench in OWN_SOURCES:
        return OWN_SOURCES[bench]
    cells = run_cells(bench_runs(signoff, bench), f"bench {bench}")
    drawn = [name for name, extracted in cells if extracted]
    schematic = [name for name, extracted in cells if not extracted]
    if bool(schematic) != (netlist == "schematic"):
        raise DatasheetError(f"bench {bench}: values.csv says {netlist}, its cells are "
                             f"{', '.join(name for name, _ in cells) or 'none'}")
    if not cells:
        return "kit model"
    words = []
    if drawn:
        words.append("extracted " + ", ".join(CELL_NAMES.get(name, name) for name in drawn))
    if schematic:
        words.append("schematic " + ", ".join(CELL_NAMES.get(name, name) for name in schematic))
    return ", ".join(words)


def not_measured(report):
    """Rows that the run judged without a value, with the run's words."""
    spec = report["checks"].get("spec")
    if not spec or "items" not in spec:
        raise DatasheetError(f"{relative(report['path'])}: no spec check")
    return {item["name"]: item["text"] for item in spec["items"]
            if item.get("status") != "pass" and "pending" in item}


# electrical characteristics

def characteristics(config_rows, values, corners, signoff):
    unknown = sorted(set(values) - set(config_rows))
    if unknown:
        raise DatasheetError(f"values.csv has rows that the configuration lacks: {', '.join(unknown)}")
    tables = {"binding": [], "stretch": [], "project": []}
    for name, row in config_rows.items():
        if name not in values:
            continue
        entries = values[name]
        netlists = {entry["netlist"] for entry in entries}
        if len(netlists) != 1:
            raise DatasheetError(f"row {name} has values on several netlists")
        reduced = reduce_row(row, entries, corners)
        reduced["source"] = bench_source(signoff, row["bench"], netlists.pop())
        tables[row["class"]].append((row, reduced))
    return tables


# mismatch

NUMBER = r"-?\d+(?:\.\d+)?"
UNTRIMMED_HEADER = "| Corner | vin (V) | Samples | Mean (mV) | Sigma (mV) | abs(mean) + 3 sigma (mV) |"
TRIMMED_HEADER = "| Corner | vin | Samples | Mean (mV) | Sigma (mV) | abs(mean) + 3 sigma (mV) |"
CODE_HEADER = "| Corner | Samples | Largest abs(code) |"
SUMMARY_LINE = re.compile(
    rf"\| (\w+) \| ({NUMBER}) \| (\d+) \| ({NUMBER}) \| ({NUMBER}) \| ({NUMBER}) \|")
TRIMMED_LINE = re.compile(
    rf"\| (\w+) \| ({'|'.join(re.escape(label) for _, label in mc.TRIM_FIGURES)}) \| (\d+) \| "
    rf"({NUMBER}) \| ({NUMBER}) \| ({NUMBER}) \|")
CODE_LINE = re.compile(r"\| (\w+) \| (\d+) \| (\d+) \|")


def summary_tables(path):
    """{header: body lines} of every table in summary.md, each header known and given once."""
    path = need_file(path, "make mc summary")
    tables, current = {}, None
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line.startswith("|"):
            current = None
            continue
        if current is None:
            if line not in (UNTRIMMED_HEADER, TRIMMED_HEADER, CODE_HEADER):
                raise DatasheetError(f"{relative(path)}: a table headed {line!r} is not read here")
            if line in tables:
                raise DatasheetError(f"{relative(path)}: a second table headed {line!r}")
            current = tables[line] = []
        else:
            current.append(line)
    for header, body in tables.items():
        if not body or not re.fullmatch(r"\|(?:---\|)+", body[0]) \
                or body[0].count("|") != header.count("|"):
            raise DatasheetError(f"{relative(path)}: the table headed {header!r} has no separator "
                                 "line")
        if len(body) < 2:
            raise DatasheetError(f"{relative(path)}: the table headed {header!r} is empty")
        tables[header] = body[1:]
    return path, tables


def table_lines(path, tables, header, pattern, what):
    if header not in tables:
        raise DatasheetError(f"{relative(path)}: no table of {what}")
    found = []
    for line in tables[header]:
        match = pattern.fullmatch(line)
        if not match:
            raise DatasheetError(f"{relative(path)}: line {line!r} does not parse")
        found.append(match.groups())
    return found


def read_mc_summary(path):
    """Rows of the untrimmed table of make mc's summary.md."""
    path, tables = summary_tables(path)
    rows = []
    for corner, vin, count, mean, sigma, bound in table_lines(
            path, tables, UNTRIMMED_HEADER, SUMMARY_LINE, "the untrimmed held error"):
        rows.append({"corner": corner, "vin": float(vin), "count": int(count),
                     "mean": float(mean), "sigma": float(sigma), "bound": float(bound)})
    return rows


def read_mc_trim(path):
    """Rows of the trimmed table of summary.md, and {corner: (samples, largest abs(code))}."""
    path, tables = summary_tables(path)
    names_by_label = {label: name for name, label in mc.TRIM_FIGURES}
    rows = []
    for corner, label, count, mean, sigma, bound in table_lines(
            path, tables, TRIMMED_HEADER, TRIMMED_LINE, "the trimmed held error"):
        rows.append({"corner": corner, "figure": names_by_label[label], "label": label,
                     "count": int(count), "mean": float(mean), "sigma": float(sigma),
                     "bound": float(bound)})
    codes = {}
    for corner, count, largest in table_lines(path, tables, CODE_HEADER, CODE_LINE,
                                              "the trim codes"):
        if corner in codes:
            raise DatasheetError(f"{relative(path)}: {corner} has two lines of trim codes")
        codes[corner] = (int(count), int(largest))

    # every figure once at each corner, over the samples of that corner's codes
    for corner in dict.fromkeys(row["corner"] for row in rows):
        found = [row for row in rows if row["corner"] == corner]
        names = sorted(row["figure"] for row in found)
        if names != sorted(name for name, _ in mc.TRIM_FIGURES):
            raise DatasheetError(f"{relative(path)}: trimmed figures at {corner} are "
                                 f"{', '.join(names)}")
        counts = {row["count"] for row in found}
        if corner not in codes or counts != {codes[corner][0]}:
            raise DatasheetError(f"{relative(path)}: {corner} has trimmed samples "
                                 f"{sorted(counts)} and codes of {codes.get(corner, ('none',))[0]}")
    unknown = sorted(set(codes) - {row["corner"] for row in rows})
    if unknown:
        raise DatasheetError(f"{relative(path)}: trim codes at {', '.join(unknown)} without "
                             "their held error")
    return rows, codes


def mismatch(runs, signoff):
    """Held error of every sample, from its hold.dat, checked against the run's own records."""
    runs = Path(runs)
    summary = read_mc_summary(runs / "summary.md")
    plans = {}
    for row in summary:
        plans.setdefault(row["corner"], {})[row["vin"]] = row["count"]

    samples = {}
    for corner, counts in plans.items():
        if len(set(counts.values())) != 1:
            raise DatasheetError(f"{relative(runs / 'summary.md')}: {corner} has unequal sample counts")
        count = next(iter(counts.values()))
        same_circuit(signoff, runs / corner, f"make mc at {corner}")
        try:
            logged = mc.read_corner(runs, corner, count, list(counts))
        except mc.SampleError as error:
            raise DatasheetError(str(error)) from None

        for vin in counts:
            point = f"{corner}_vin_{vin:g}"
            ours = Path(signoff) / "spec" / "hold" / point / "run.sp"
            theirs = runs / corner / "spec" / "hold" / point / "run.sp"
            if need_file(theirs, "make mc deck").read_bytes() != \
                    need_file(ours, "sign-off deck").read_bytes():
                raise DatasheetError(f"{relative(theirs)} differs from {relative(ours)}: "
                                     f"make mc ran another hold bench")
            errors = []
            for sample, printed in enumerate(logged[vin], start=1):
                path = runs / corner / "spec" / "hold" / f"{point}_sample_{sample}" / "hold.dat"
                try:
                    value = figures.hold(need_file(path, "mismatch sample"))["error_mv"]
                except figures.FigureError as error:
                    raise DatasheetError(str(error)) from None
                if not math.isclose(value, printed, rel_tol=1e-5, abs_tol=1e-5):
                    raise DatasheetError(f"{relative(path)}: error_mv reads {value:.6g}, "
                                         f"its post.log printed {printed:.6g}")
                errors.append(value)
            samples[corner, vin] = errors

    table = []
    for row in summary:
        statistics = mc.summarise(samples[row["corner"], row["vin"]])
        for key in ("mean", "sigma", "bound"):
            if abs(statistics[key] - row[key]) > 6e-4:
                raise DatasheetError(
                    f"{relative(runs / 'summary.md')}: {key} at {row['corner']} vin {row['vin']:g} V "
                    f"is {row[key]}, the runs give {statistics[key]:.4f}")
        table.append({**row, **statistics})
    return table, samples


# offset trim

CORE_CONFIG = "signoff/ota.toml"
SEED = re.compile(r"^\.option\b.*\bseed=(\d+)\b", re.MULTILINE | re.IGNORECASE)
TRIM_PRINTED = ["code", "code_abs", "sign"] + [name for name, _ in mc.TRIM_FIGURES]

# input that each trimmed figure reads, None for the worse of the two
TRIM_READS = {"error_low_mv": 0.30, "error_high_mv": 0.38, "error_mv": None}


def run_seed(path):
    """The mismatch seed of a run, from the one .option line of its deck or header that sets it."""
    found = SEED.findall(need_file(path, "deck or header of a mismatch sample").read_text(
        errors="replace"))
    if len(found) != 1:
        raise DatasheetError(f"{relative(path)}: {len(found)} seeds, expected one")
    return int(found[0])


def trim_sweeps(core, corners, config=ROOT / CORE_CONFIG, root=ROOT):
    """Each corner's trim_sweep figures of the OTA's sign-off, read again from the run's data.

    Also gives, for each figure that a row of the OTA's configuration judges, that row and the
    corners at which the run judged it.
    """
    folder = Path(core["path"]).parent
    own_corners, rows = read_config(config, root=root)
    if list(own_corners) != list(corners):
        raise DatasheetError(f"{relative(config)} has the corners {list(own_corners)}, the datasheet "
                             f"{list(corners)}")
    values = read_values(folder / "spec" / "values.csv", own_corners)

    sweeps = {}
    for corner in corners:
        run = folder / "spec" / "trim_sweep" / corner
        data = need_file(run / "trim_sweep.dat", f"trim_sweep run at {corner}")
        try:
            computed = figures.trim_sweep(data)
        except figures.FigureError as error:
            raise DatasheetError(str(error)) from None
        printed = read_printed(run / "post.log", computed, f"figures of the trim_sweep run at {corner}")
        for name, value in computed.items():
            if not math.isclose(value, printed[name], rel_tol=1e-5, abs_tol=1e-6):
                raise DatasheetError(f"{relative(run / 'post.log')}: {name} = {printed[name]:.6g}, "
                                     f"its data gives {value:.6g}")
        sweeps[corner] = printed

    judged = {}
    for name, row in rows.items():
        if row["bench"] != "trim_sweep":
            continue
        figure = row["figure"].split(".", 1)[1]
        entries = nominal(values.get(name, []))
        if not entries:
            raise DatasheetError(f"{relative(folder)}: no values of row {name}")
        for entry in entries:
            if not math.isclose(entry["value"], sweeps[entry["corner"]][figure], rel_tol=1e-5):
                raise DatasheetError(f"{relative(folder)}: {name} at {entry['corner']} is "
                                     f"{entry['value']:.6g}, its run printed {figure} = "
                                     f"{sweeps[entry['corner']][figure]:.6g}")
        judged[figure] = (row, [corner for corner in corners
                                if any(entry["corner"] == corner for entry in entries)])
    return {"folder": folder, "sweeps": sweeps, "judged": judged,
            "runs": [folder / "spec" / "trim_sweep" / corner for corner in corners]}


def signoff_trim(config_rows, values, corners):
    """The sign-off's trim rows: held error statistics, largest code and the DAC's power."""
    held, codes, power = [], None, None
    for name, row in config_rows.items():
        entries = values.get(name, [])
        if row["figure"] == "trim.error_mv":
            for corner in corners:
                found = [entry for entry in entries if entry["corner"] == corner]
                if not found:
                    continue
                statistics = {entry["statistic"] for entry in found}
                statistic = statistics.pop() if len(statistics) == 1 else None
                if len(found) != 2 or not statistic or statistic[0] != "3sigma":
                    raise DatasheetError(f"row {name} at {corner}: expected mean - 3 sigma and "
                                         f"mean + 3 sigma, values.csv has "
                                         f"{', '.join(entry['where'] for entry in found)}")
                low, high = sorted(entry["value"] for entry in found)
                held.append({"row": row, "corner": corner, "count": statistic[1],
                             "mean": (low + high) / 2, "sigma": (high - low) / 6,
                             "bound": max(abs(low), abs(high))})
        elif row["figure"] == "trim.code_abs":
            largest = {}
            for corner in corners:
                found = [entry["value"] for entry in entries
                         if entry["corner"] == corner and entry["sample"] is not None]
                if found:
                    largest[corner] = (len(found), max(found))
            codes = {"row": row, "corners": largest}
        elif row["figure"] == "supply.trim_nw":
            power = {"row": row, "corners": {entry["corner"]: entry["value"]
                                             for entry in nominal(entries)}}
    if not held:
        raise DatasheetError("values.csv has no trimmed held error (trim.error_mv)")
    if not codes or not codes["corners"]:
        raise DatasheetError("values.csv has no trim code of a sample (trim.code_abs)")
    if not power or TYPICAL not in power["corners"]:
        raise DatasheetError(f"values.csv has no power of the trim DAC (supply.trim_nw) at "
                             f"{TYPICAL}")
    return {"held": held, "codes": codes, "power": power}


def trim_corner(runs, corner, count, setting):
    """Figures of every trim sample at one corner, its held errors read again from its data."""
    try:
        mc.read_trim_corner(runs, corner, count)
    except mc.SampleError as error:
        raise DatasheetError(str(error)) from None

    found = {name: [] for name in TRIM_PRINTED + ["seed"]}
    for sample in range(1, count + 1):
        folder = runs / corner / "spec" / "trim" / f"{corner}_sample_{sample}"
        printed = read_printed(folder / "command.log", TRIM_PRINTED, "trim bench output")
        sign, magnitude = printed["sign"], printed["code_abs"]
        if sign not in (0, 1) or printed["code"] != (-magnitude if sign else magnitude):
            raise DatasheetError(f"{relative(folder / 'command.log')}: code {printed['code']:g} is "
                                 f"not sign {sign:g} and magnitude {magnitude:g}")
        errors = {}
        for label, vin in trim_bench.READ_INPUTS:
            data = need_file(folder / f"read_{label}.dat", "trimmed read")
            log = need_file(folder / f"read_{label}.log", "log of a trimmed read")
            try:
                value = trim_bench.read_conversion(data, log.read_text(errors="replace"), setting(
                    int(sign), int(magnitude), vin))
            except figures.FigureError as error:
                raise DatasheetError(str(error)) from None
            name = f"error_{label}_mv"
            if not math.isclose(value, printed[name], rel_tol=1e-5, abs_tol=1e-5):
                raise DatasheetError(f"{relative(data)}: the held error reads {value:.6g} mV, "
                                     f"command.log printed {name} = {printed[name]:.6g}")
            errors[name] = value
        errors["error_mv"] = trim_bench.worse(errors["error_low_mv"], errors["error_high_mv"])
        if not math.isclose(errors["error_mv"], printed["error_mv"], rel_tol=1e-5, abs_tol=1e-5):
            raise DatasheetError(f"{relative(folder / 'command.log')}: error_mv = "
                                 f"{printed['error_mv']:.6g}, the worse of its reads is "
                                 f"{errors['error_mv']:.6g}")
        for name in TRIM_PRINTED:
            found[name].append(errors.get(name, printed[name]))
        found["seed"].append(run_seed(folder / "header.spice"))
    return found


def trim_reads(untrimmed, trimmed, corner=TYPICAL):
    """Held errors at one corner, both inputs of every sample: (untrimmed, trimmed)."""
    before = [values for (name, _), values in sorted(untrimmed.items()) if name == corner]
    if corner not in trimmed or len(before) != len(trim_bench.READ_INPUTS):
        raise DatasheetError(f"make mc has no untrimmed and trimmed samples of both inputs at "
                             f"{corner}")
    after = [trimmed[corner][f"error_{label}_mv"] for label, _ in trim_bench.READ_INPUTS]
    return np.concatenate(before), np.concatenate(after)


def same_trim_bench(runs, signoff, corner):
    """Sample 1 of make mc's trim run must have the same decks as the sign-off's sample 1."""
    ours = Path(signoff) / "spec" / "trim" / f"{corner}_sample_1"
    theirs = Path(runs) / corner / "spec" / "trim" / f"{corner}_sample_1"
    names = sorted(path.name for path in theirs.glob("*.sp")) if theirs.is_dir() else []
    if not names or names != sorted(path.name for path in ours.glob("*.sp")):
        raise DatasheetError(f"{relative(theirs)} and {relative(ours)} hold different decks")
    for name in names + ["header.spice"]:
        if need_file(theirs / name, "make mc trim deck").read_bytes() != \
                need_file(ours / name, "sign-off trim deck").read_bytes():
            raise DatasheetError(f"{relative(theirs / name)} differs from {relative(ours / name)}: "
                                 "make mc ran another trim bench or another sample")


def trim_mismatch(runs, signoff, corners, untrimmed):
    """Trimmed held error of every make mc sample beside the untrimmed error of the same die.

    untrimmed is {(corner, vin): [error_mv]} of the hold runs. Sample k of the hold runs and of
    the trim runs must carry the same seed, so that the worse of the two inputs can be taken on
    each die before and after the trim.
    """
    runs = Path(runs)
    summary = runs / "summary.md"
    rows, codes = read_mc_trim(summary)
    trim_runs = runs / "trim"

    table, samples = [], {}
    for corner, (count, largest) in codes.items():
        if corner not in corners:
            raise DatasheetError(f"{relative(summary)}: trim codes at {corner}, which is no "
                                 "corner of the configuration")
        inputs = {}
        for label, vin in trim_bench.READ_INPUTS:
            keys = [key for key in untrimmed if key[0] == corner and math.isclose(key[1], vin)]
            if len(keys) != 1 or len(untrimmed[keys[0]]) != count:
                raise DatasheetError(f"{relative(summary)}: {count} trimmed samples at {corner}, "
                                     f"and the hold runs at vin {vin:.2f} V have "
                                     f"{len(untrimmed[keys[0]]) if keys else 'none'}")
            inputs[label] = keys[0]

        same_circuit(signoff, trim_runs / corner, f"the trim runs of make mc at {corner}")
        same_trim_bench(trim_runs, signoff, corner)
        level = corners[corner]

        def setting(sign, magnitude, vin):
            return trim_bench.Setting(sign, magnitude, vin, trim_bench.DROP, level["vdd"],
                                      level["vdd_dig"], level["temp"])

        found = trim_corner(trim_runs, corner, count, setting)
        for label, (_, vin) in inputs.items():
            for sample, seed in enumerate(found["seed"], start=1):
                hold = runs / corner / "spec" / "hold" / f"{corner}_vin_{vin:g}_sample_{sample}"
                if run_seed(hold / "run.sp") != seed:
                    raise DatasheetError(f"{relative(hold / 'run.sp')}: its seed is not that of "
                                         f"trim sample {sample} ({seed})")
        if max(found["code_abs"]) != largest:
            raise DatasheetError(f"{relative(summary)}: largest abs(code) at {corner} is "
                                 f"{largest}, the runs give {max(found['code_abs']):g}")

        before = {"error_low_mv": untrimmed[inputs["low"]],
                  "error_high_mv": untrimmed[inputs["high"]]}
        before["error_mv"] = [trim_bench.worse(low, high) for low, high
                              in zip(before["error_low_mv"], before["error_high_mv"])]
        for name, vin in TRIM_READS.items():
            row = next(row for row in rows if row["corner"] == corner and row["figure"] == name)
            after = mc.summarise(found[name])
            for key in ("mean", "sigma", "bound"):
                if abs(after[key] - row[key]) > 6e-4:
                    raise DatasheetError(f"{relative(summary)}: trimmed {key} of {name} at "
                                         f"{corner} is {row[key]}, the runs give {after[key]:.4f}")
            table.append({"corner": corner, "figure": name, "vin": vin, "label": row["label"],
                          "count": count, "untrimmed": mc.summarise(before[name]),
                          "trimmed": after})
        samples[corner] = found
    if TYPICAL not in samples:
        raise DatasheetError(f"{relative(summary)}: no trimmed samples at {TYPICAL}")
    return table, codes, samples


# model

PARAMETER = re.compile(r"\.(\w+)\(([^)]*)\)")
PARAMETERS = {
    "VDD_V": ("supply", 1, "V"),
    "WAKE_DELAY_S": ("wake delay from a drained bias", 1e6, "us"),
    "BIAS_DECAY_S": ("time constant of the bias draining while en is low", 1e9, "ns"),
    "SLEW_V_PER_S": ("output slew", 1e-3, "mV/us"),
    "TAU_FOLLOWER_S": ("settling time constant of the follower", 1e6, "us"),
    "OFFSET_LOW_V": ("follower offset at the low input", 1e3, "mV"),
    "OFFSET_HIGH_V": ("follower offset at the high input", 1e3, "mV"),
    "TRIM_STEP_V": ("offset step of one trim code", 1e3, "mV"),
    "R_SOURCE_OHM": ("source resistance", 1e-3, "kOhm"),
    "R_SWITCH_OHM": ("sampling switch resistance", 1e-3, "kOhm"),
    "C_HOLD_F": ("hold capacitance", 1e12, "pF"),
    "VIN_LOW_V": ("low input of the hold runs", 1, "V"),
    "VIN_HIGH_V": ("high input of the hold runs", 1, "V"),
    "PEDESTAL_LOW_V": ("pedestal at the low input", 1e3, "mV"),
    "PEDESTAL_HIGH_V": ("pedestal at the high input", 1e3, "mV"),
    "DROOP_LOW_V_PER_S": ("droop at the low input", 1, "mV/ms"),
    "DROOP_HIGH_V_PER_S": ("droop at the high input", 1, "mV/ms"),
    "HOLD_START_V": ("hold node at power-up", 1, "V"),
}


def read_parameters(path):
    path = need_file(path, "model parameters")
    lines = [line for line in path.read_text().splitlines() if line.startswith("`define MODEL_PARAMS")]
    if len(lines) != 1:
        raise DatasheetError(f"{relative(path)}: {len(lines)} MODEL_PARAMS lines, expected one")
    values = {}
    for name, text in PARAMETER.findall(lines[0]):
        try:
            values[name] = float(text)
        except ValueError:
            raise DatasheetError(f"{relative(path)}: {name}({text}) does not parse") from None
    unknown = sorted(set(values) - set(PARAMETERS))
    missing = sorted(set(PARAMETERS) - set(values))
    if unknown or missing:
        raise DatasheetError(f"{relative(path)}: parameters not described here: {unknown}, "
                             f"missing: {missing}")
    return values


def read_printed(path, names, what):
    """The figures that a run printed, one line 'name = value' each."""
    path = need_file(path, what)
    text = path.read_text(errors="replace")
    found = {}
    for name in names:
        try:
            found[name] = figures.printed(text, name)
        except figures.FigureError as error:
            raise DatasheetError(f"{relative(path)}: {error}") from None
    return found


def sleep_wakes(folder, printed):
    """Wake-up after each sleep of the model bench, transistors and model, read from the data."""
    folder = Path(folder)
    wakes = {}
    for sleep in model_bench.SLEEPS_US:
        try:
            circuit = model_bench.second_wake(need_file(folder / f"ip_sleep_{sleep}us.dat",
                                                        f"circuit wake-up after {sleep} us asleep"))
            model = model_bench.second_wake(need_file(
                folder / f"model_sleep_{sleep}us_{model_bench.VIN_WAKE}.dat",
                f"model wake-up after {sleep} us asleep"))
        except figures.FigureError as error:
            raise DatasheetError(str(error)) from None
        error_pct = (model - circuit) / circuit * 100
        for name, value in ((f"circuit_wake_after_{sleep}us_us", circuit),
                            (f"model_wake_after_{sleep}us_us", model),
                            (f"wake_after_{sleep}us_error_pct", error_pct)):
            if not math.isclose(value, printed[name], rel_tol=1e-3, abs_tol=1e-2):
                raise DatasheetError(f"{relative(folder)}: {name} reads {value:.4g}, "
                                     f"the bench printed {printed[name]:.4g}")
        wakes[sleep] = {"circuit_us": circuit, "model_us": model, "error_pct": error_pct}
    return wakes


def sleep_names():
    return [f"{kind}_after_{sleep}us_{unit}" for sleep in model_bench.SLEEPS_US
            for kind, unit in (("wake", "error_pct"), ("circuit_wake", "us"), ("model_wake", "us"))]


def model_run(folder, signoff):
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{relative(folder)}: no model bench run there (give --model)")
    same_circuit(signoff, folder.parents[2], "the model bench run")
    parameters = read_parameters(folder / "model_params.svh")
    printed = read_printed(folder / "command.log",
                           ["wake_error_pct", "circuit_wake_us", "model_wake_us", "bias_decay_ns"]
                           + sleep_names(), "model bench output")
    if not math.isclose(printed["bias_decay_ns"], parameters["BIAS_DECAY_S"] * 1e9, rel_tol=1e-3):
        raise DatasheetError(f"{relative(folder)}: bias_decay_ns = {printed['bias_decay_ns']:.4g} "
                             f"printed, BIAS_DECAY_S is {parameters['BIAS_DECAY_S']:.4g} s")
    try:
        circuit = figures.wake_up(need_file(folder / "ip_wake.dat", "circuit wake-up"))
        model = figures.wake_up(need_file(folder / "model_wake_0.34.dat", "model wake-up"))
    except figures.FigureError as error:
        raise DatasheetError(str(error)) from None
    for name, value in (("circuit_wake_us", circuit), ("model_wake_us", model)):
        if not math.isclose(value, printed[name], rel_tol=1e-3):
            raise DatasheetError(f"{relative(folder)}: {name} reads {value:.4g}, "
                                 f"the bench printed {printed[name]:.4g}")
    return {"folder": folder, "parameters": parameters, "circuit_wake_us": circuit,
            "model_wake_us": model, "wake_error_pct": (model - circuit) / circuit * 100,
            "sleeps": sleep_wakes(folder, printed), "trim": model_trim(folder, parameters)}


TRIM_SIDES = (("low", model_bench.VIN_LOW), ("high", model_bench.VIN_HIGH))


def model_trim(folder, parameters):
    """The model bench's trimmed runs of model and transistors, read again from their data."""
    folder = Path(folder)
    names = ["trim_step_mv", "model_trim_code", "trimmed_error_difference_mv"] + [
        f"{kind}_trimmed_error_{side}_mv" for side, _ in TRIM_SIDES for kind in ("model", "circuit")]
    printed = read_printed(folder / "command.log", names, "model bench output")
    step = parameters["TRIM_STEP_V"] * 1e3
    if not math.isclose(printed["trim_step_mv"], step, rel_tol=1e-3):
        raise DatasheetError(f"{relative(folder)}: trim_step_mv = {printed['trim_step_mv']:.4g} "
                             f"printed, TRIM_STEP_V is {step:.4g} mV")
    code = printed["model_trim_code"]
    if code != int(code) or abs(code) > model_bench.TRIM_LARGEST:
        raise DatasheetError(f"{relative(folder)}: model_trim_code = {code:g} is no trim code")
    code = int(code)

    sides = {}
    for side, vin in TRIM_SIDES:
        tag = f"conversion_trim{code:+d}" if code else "conversion"
        paths = {"model": folder / f"model_{tag}_{vin}.dat",
                 "circuit": folder / f"ip_hold_{side}_trim_{model_bench.code_name(code)}.dat"}
        found = {}
        for kind, path in paths.items():
            try:
                found[kind] = model_bench.held_error(need_file(path, f"trimmed {kind} run"))
            except figures.FigureError as error:
                raise DatasheetError(str(error)) from None
            name = f"{kind}_trimmed_error_{side}_mv"
            if not math.isclose(found[kind], printed[name], rel_tol=1e-3, abs_tol=1e-3):
                raise DatasheetError(f"{relative(path)}: the held error reads {found[kind]:.4g} mV, "
                                     f"the bench printed {name} = {printed[name]:.4g}")
        sides[side] = {"vin": vin, **found, "difference": found["model"] - found["circuit"]}
    difference = figures.worse(sides["low"]["difference"], sides["high"]["difference"])
    if not math.isclose(difference, printed["trimmed_error_difference_mv"], rel_tol=1e-3,
                        abs_tol=2e-3):
        raise DatasheetError(f"{relative(folder)}: trimmed_error_difference_mv = "
                             f"{printed['trimmed_error_difference_mv']:.4g} printed, the runs give "
                             f"{difference:.4g}")
    return {"step_mv": step, "code": code, "sides": sides, "difference": difference}


def model_summary(folder, parameters_path):
    folder = Path(folder)
    path = need_file(folder / "summary.txt", "make model record")
    lines = path.read_text().splitlines()
    match = re.fullmatch(r"Model record from the parameters in (\S+)", lines[0] if lines else "")
    if not match:
        raise DatasheetError(f"{relative(path)}: first line does not name the parameters")
    used = Path(match[1])
    used = used if used.is_absolute() else ROOT / used
    if need_file(used, "parameters of the record").read_bytes() != Path(parameters_path).read_bytes():
        raise DatasheetError(f"{relative(path)} was recorded with {relative(used)}, which differs "
                             f"from {relative(parameters_path)}: rerun make model")

    figures_ = {}
    header = None
    for line in lines[1:]:
        fields = line.split()
        if fields == ["figure", "transfer", "random"]:
            header = fields
            continue
        if header and fields:
            if len(fields) != 3:
                raise DatasheetError(f"{relative(path)}: line {line!r} does not parse")
            try:
                figures_[fields[0]] = (float(fields[1]), float(fields[2]))
            except ValueError:
                raise DatasheetError(f"{relative(path)}: line {line!r} does not parse") from None
    needed = ["conversions", "error_min_mv", "error_max_mv", "error_mean_mv", "error_sigma_mv",
              "gain", "offset_mv", "nonlinearity_mv", "ready_max_us"]
    missing = [name for name in needed if name not in figures_]
    if missing:
        raise DatasheetError(f"{relative(path)}: no {', '.join(missing)}")

    count = int(figures_["conversions"][0])
    try:
        transfer = model_record.read_table(folder / "transfer.txt", count)
    except model_record.RecordError as error:
        raise DatasheetError(str(error)) from None
    return {"path": path, "figures": figures_, "transfer": transfer}


# waveforms

def loop_gain(path):
    """Loop gain in dB and phase of the follower, with the phase margin the row was judged on."""
    w = figures.Waves(path, scale="frequency")
    loop, phase = figures.loop_gain(w)
    margin = float(figures.openloop(path)["phase_margin_deg"])
    return w.scale, 20 * np.log10(np.abs(loop)), phase, margin


def nominal(entries, corner=None):
    return [entry for entry in entries if entry["sample"] is None and entry["statistic"] is None
            and (corner is None or entry["corner"] == corner)]


def point_folder(entry):
    words = [entry["corner"]] + [f"{name}_{value:g}" for name, value in entry["inputs"].items()]
    return "_".join(words)


def figure_entries(config_rows, values, figure):
    found = {}
    for name, row in config_rows.items():
        if row["figure"] == figure:
            for entry in nominal(values.get(name, [])):
                found[entry["where"]] = entry
    return list(found.values())


def held_points(config_rows, values, signoff, corners):
    """Held error of the nominal hold runs, read again and checked against values.csv."""
    points = []
    for entry in figure_entries(config_rows, values, "hold.error_mv"):
        if set(entry["inputs"]) != {"vin"}:
            continue
        path = Path(signoff) / "spec" / "hold" / point_folder(entry) / "hold.dat"
        try:
            value = figures.hold(need_file(path, "hold run"))["error_mv"]
        except figures.FigureError as error:
            raise DatasheetError(str(error)) from None
        if not math.isclose(value, entry["value"], rel_tol=1e-5, abs_tol=1e-5):
            raise DatasheetError(f"{relative(path)}: error_mv reads {value:.6g}, "
                                 f"values.csv has {entry['value']:.6g}")
        points.append((entry["corner"], entry["inputs"]["vin"], value))
    if not points:
        raise DatasheetError("values.csv has no nominal hold.error_mv values")
    return sorted(points, key=lambda point: (list(corners).index(point[0]), point[1]))


def sequencer_cycles(path):
    text = need_file(path, "sequencer RTL").read_text()
    cycles = {}
    for name in ("TRACK_CYCLES", "GAP_CYCLES", "SETTLE_CYCLES"):
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if not match:
            raise DatasheetError(f"{relative(path)}: no parameter {name}")
        cycles[name] = int(match[1])
    return cycles


def conversion_edges(path, cycles):
    """Edges of one conversion, checked against the sequencer's cycle counts."""
    try:
        w = figures.Waves(need_file(path, "cycle run"), scale="time")
        start = figures.edge(w, "v(en)", rising=True)
        edges = {
            "track falls": figures.edge(w, "v(track)", rising=False, after=start) - start,
            "hold rises": figures.edge(w, "v(hold)", rising=True, after=start) - start,
            "ready rises": figures.edge(w, "v(ready)", rising=True, after=start) - start,
        }
    except figures.FigureError as error:
        raise DatasheetError(str(error)) from None
    period = 1 / CLOCK_HZ
    expected = {
        "track falls": cycles["TRACK_CYCLES"] * period,
        "hold rises": (cycles["TRACK_CYCLES"] + cycles["GAP_CYCLES"]) * period,
        "ready rises": (cycles["TRACK_CYCLES"] + cycles["GAP_CYCLES"]
                        + cycles["SETTLE_CYCLES"]) * period,
    }
    for name, value in edges.items():
        if abs(value - expected[name]) > 0.1e-6:
            raise DatasheetError(f"{relative(path)}: {name} {value * 1e6:.2f} us after en, "
                                 f"the sequencer gives {expected[name] * 1e6:.2f} us")
    return w, start, edges


# sequencer interface

SEQUENCER_PINS = {
    "clk": ("input", "PMU clock, {clock}"),
    "rst_n": ("input", "reset, active low, asserted asynchronously and released through a "
                       "two-flop synchroniser"),
    "start": ("input", "high starts a conversion and keeps its sample on vout, low ends it. It "
                       "passes a two-flop synchroniser, so it may come from another clock domain"),
    "en": ("output, to the IP", "high wakes the buffer"),
    "track": ("output, to the IP", "high closes the sampling switch"),
    "hold": ("output, to the IP", "high ties the switch's middle node to vout"),
    "ready": ("output", "high while vout holds a settled sample, until start falls"),
}
PORT = re.compile(r"\b(input|output)\s+logic\s+(\w+)")

# Lines of the logic bench's log: each latency as least to most over a count of events
LATENCIES = {
    "start rising to en rising": re.compile(
        r"start rising to en rising: (\S+) to (\S+) us over ([1-9][0-9]*) conversions"),
    "start falling to en falling": re.compile(
        r"start falling to en falling: (\S+) to (\S+) us over ([1-9][0-9]*) conversions"),
    "rst_n rising to en rising": re.compile(
        r"rst_n rising to en rising, start high: (\S+) to (\S+) us over ([1-9][0-9]*) releases"),
    "least low time": re.compile(
        r"start low for (\S+) us or more took en low: ([1-9][0-9]*) drops"),
}


def sequencer_ports(path):
    """Ports of the sequencer's RTL, checked against the pins that the datasheet describes."""
    path = need_file(path, "sequencer RTL")
    ports = {name: direction for direction, name in PORT.findall(path.read_text())}
    described = {name: direction.split(",")[0] for name, (direction, _) in SEQUENCER_PINS.items()}
    if ports != described:
        raise DatasheetError(f"{relative(path)}: ports {ports}, "
                             f"the datasheet describes {described}")
    return ports


def logic_latencies(path):
    """Latencies that the logic bench measured, in us: {name: (least, most, count)}."""
    path = need_file(path, "logic bench log")
    lines = path.read_text(errors="replace").splitlines()
    found = {}
    for name, pattern in LATENCIES.items():
        matches = [pattern.fullmatch(line.strip()) for line in lines]
        matches = [match for match in matches if match]
        if len(matches) != 1:
            raise DatasheetError(f"{relative(path)}: {len(matches)} lines of {name}, expected one")
        fields = matches[0].groups()
        try:
            values = [float(field) for field in fields[:-1]]
        except ValueError:
            raise DatasheetError(f"{relative(path)}: {name} is not a number: {fields}") from None
        if not all(math.isfinite(value) and value >= 0 for value in values):
            raise DatasheetError(f"{relative(path)}: {name} reads {fields}")
        if len(values) == 2 and values[0] > values[1]:
            raise DatasheetError(f"{relative(path)}: {name} runs from {values[0]} to {values[1]}")
        least, most = (values[0], values[-1])
        found[name] = (least, most, int(fields[-1]))
    return found


def interface_timing(latencies, edges):
    """Timing of the sequencer's pins in us, least and most, with the run that gives each."""
    to_ready = edges["ready rises"] * 1e6
    rise, fall, release = (latencies[name] for name in (
        "start rising to en rising", "start falling to en falling", "rst_n rising to en rising"))
    least_low = latencies["least low time"][0]
    bench = "logic bench"
    cycle = f"cycle bench at {TYPICAL}, vin 0.34 V"
    return [
        ("en rising to track falling", (edges["track falls"] * 1e6,) * 2, cycle),
        ("en rising to hold rising", (edges["hold rises"] * 1e6,) * 2, cycle),
        ("en rising to ready rising", (to_ready,) * 2, cycle),
        ("start rising to en and track rising", rise[:2], f"{bench}, {rise[2]} conversions"),
        ("start rising to ready rising", (rise[0] + to_ready, rise[1] + to_ready),
         f"{bench} and {cycle}"),
        ("start falling to every output low", fall[:2], f"{bench}, {fall[2]} conversions"),
        ("least time that start is low", (least_low, least_low),
         f"{bench}, {latencies['least low time'][2]} lows that took en low"),
        ("rst_n falling to every output low", None, "reset test"),
        ("rst_n rising to en rising, start high", release[:2], f"{bench}, {release[2]} releases"),
    ]


# corner runs

def statements(text):
    """SPICE statements: comments and blank lines dropped, continuations joined, spaces single."""
    found = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and found:
            found[-1] += " " + line[1:]
        else:
            found.append(line)
    return [" ".join(statement.split()) for statement in found]


def check_deck(deck, run):
    """Every statement of the bench's deck, its title and includes aside, in the run's in order."""
    deck = need_file(deck, "bench deck")
    run = need_file(run, "deck of the run")
    ours = [statement for statement in statements(deck.read_text().partition("\n")[2])
            if not statement.lower().startswith(".include")]
    theirs = iter(statements(run.read_text(errors="replace")))
    for statement in ours:
        if not any(other == statement for other in theirs):
            raise DatasheetError(f"{relative(run)} was not run from {relative(deck)} as it is now: "
                                 f"no {statement!r} in its order")


def subcircuits(text):
    """{name: statements} of every .subckt in a deck, with d_cosim's link names made equal."""
    found = {}
    name = None
    for statement in statements(text):
        words = statement.split()
        if words[0].lower() == ".subckt":
            name, body = words[1], []
        if name is not None:
            body.append(re.sub(r"\./cosim\d+", "./cosim", statement))
            if words[0].lower() == ".ends":
                found[name] = body
                name = None
    return found


def check_subcircuits(run, reference):
    """The subcircuits that a run and a sign-off run both define must be the same."""
    ours = subcircuits(need_file(reference, "sign-off deck").read_text(errors="replace"))
    theirs = subcircuits(need_file(run, "deck of the run").read_text(errors="replace"))
    if "abide_hold" not in theirs or "abide_hold" not in ours:
        raise DatasheetError(f"{relative(run)} or {relative(reference)} defines no abide_hold")
    for name in sorted(set(ours) & set(theirs)):
        if ours[name] != theirs[name]:
            raise DatasheetError(f"{relative(run)} is of another circuit: its {name} differs "
                                 f"from that of {relative(reference)}")


def held_inputs(run, names):
    """{name: vin} of the inputs that a supply bench's deck holds, from its .param lines."""
    values = {}
    for statement in statements(need_file(run, "deck of the run").read_text(errors="replace")):
        if statement.lower().startswith(".param"):
            for key, value in re.findall(r"\bv(\w+)\s*=\s*([-+0-9.eE]+)", statement):
                if key in names:
                    values[key] = float(value)
    missing = [name for name in names if name not in values]
    if missing:
        raise DatasheetError(f"{relative(run)}: no .param for "
                             + ", ".join("v" + name for name in missing))
    return {name: values[name] for name in names}


BENCH_INPUTS = {"psrr": figures.HELD_INPUTS, "supply_step": figures.HELD_INPUTS,
                "asleep": figures.SLEEP_INPUTS}


def corner_run(runs, corner, bench, signoff, benches=ROOT / "benches"):
    """The figures that one run of a corner bench printed, checked against its deck and data."""
    folder = Path(runs) / corner / "spec" / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"{relative(folder)}: no such folder (no {bench} run at {corner})")
    deck = folder / "run.sp"
    check_deck(Path(benches) / f"{bench}.sp", deck)
    check_subcircuits(deck, Path(signoff) / "spec" / "cycle" / f"{corner}_vin_0.34" / "run.sp")

    data = need_file(folder / f"{bench}.dat", f"data of the {bench} run")
    try:
        with np.errstate(all="raise"):
            computed = figures.BENCHES[bench](data)
    except (figures.FigureError, FloatingPointError) as error:
        raise DatasheetError(f"{relative(data)}: {error}") from None
    post = folder / "post.log"
    printed = read_printed(post, computed, f"figures of the {bench} run")
    for name, value in computed.items():
        if not math.isclose(value, printed[name], rel_tol=1e-5, abs_tol=1e-9):
            raise DatasheetError(f"{relative(post)}: {name} = {printed[name]:.6g}, "
                                 f"its data gives {value:.6g}")
    return {"folder": folder, "data": data, "figures": printed,
            "inputs": held_inputs(deck, BENCH_INPUTS[bench])}


def corner_runs(runs, signoff, corners, cycles):
    """Every corner bench at every corner, each of the sign-off's circuit and the RTL's timing."""
    found = {bench: {} for bench in CORNER_BENCHES}
    for corner in corners:
        if not (Path(runs) / corner).is_dir():
            raise DatasheetError(f"{relative(Path(runs) / corner)}: no such folder (no corner run "
                                 f"at {corner})")
        same_circuit(signoff, Path(runs) / corner, f"the corner run at {corner}")
        for bench in CORNER_BENCHES:
            run = corner_run(runs, corner, bench, signoff)
            if runs_logic([run["folder"]], f"bench {bench}"):
                conversion_edges(run["data"], cycles)
            found[bench][corner] = run
    return found


def corners_run_name(folder):
    if Path(folder).resolve() == (ROOT / "build" / "corners").resolve():
        return "``make corners``"
    return f"``signoff sim {CONFIG} {' '.join(CORNER_BENCHES)}`` at each corner"


def rejection_curve(path, name):
    """Supply rejection in dB of one held input over the sweep, as the psrr figures read it."""
    try:
        w = figures.Waves(path, scale="frequency")
        ratio = np.abs(w.complex(f"v(vout{name})") / w.complex("v(vdd)"))
    except figures.FigureError as error:
        raise DatasheetError(str(error)) from None
    if np.any(ratio <= 0) or not np.all(np.isfinite(ratio)):
        raise DatasheetError(f"{relative(path)}: v(vout{name}) / v(vdd) is zero or not finite")
    return w.scale, -20 * np.log10(ratio)


def plot_input(run):
    names = [name for name, vin in run["inputs"].items() if math.isclose(vin, PLOT_VIN)]
    if len(names) != 1:
        raise DatasheetError(f"{relative(run['folder'])}: no single input at {PLOT_VIN} V")
    return names[0]


def least_rejection(runs):
    """(dB, Hz, corner, vin) of the least rejection over every corner and input."""
    return min((run["figures"][f"worst_{name}_db"], run["figures"][f"worst_{name}_hz"], corner, vin)
               for corner, run in runs.items() for name, vin in run["inputs"].items())


def step_rows(runs):
    """Each corner's response to the rail stepping up and down, the worst of the inputs."""
    rows = []
    for corner, run in runs.items():
        for direction in ("up", "down"):
            row = {"corner": corner, "direction": direction}
            for kind, unit in (("peak", "mv"), ("shift", "mv"), ("settle", "us"),
                               ("hn_shift", "mv")):
                values = [run["figures"][f"{direction}_{kind}_{name}_{unit}"]
                          for name in run["inputs"]]
                row[f"{kind}_{unit}"] = max(values) if kind == "settle" else max(values, key=abs)
            rows.append(row)
    return rows


def asleep_rows(runs, corners):
    """The held sample while en is low, for each corner and input, in mV."""
    rows = []
    for corner, run in runs.items():
        found = run["figures"]
        for name, vin in run["inputs"].items():
            row = {"corner": corner, "vin": vin, "vdd_mv": corners[corner]["vdd"] * 1e3,
                   "held_mv": found[f"hn_held_{name}_mv"]}
            for label in figures.SLEEP_TIMES:
                row[f"hn_{label}"] = found[f"hn_change_{label}_{name}_mv"]
                row[f"vout_{label}"] = found[f"vout_{label}_{name}_mv"]
            rows.append(row)
    return rows


# macro layout

MACRO = "abide_hold"
MACRO_CONFIG = "signoff/macro.toml"
SAMPLER_CONFIG = "signoff/sampler.toml"
UNMARKED_CONFIG = "signoff/ota_unmarked.toml"
HOLD_NODE = "hn"
EDGES = ("left", "right", "top", "bottom")
DENSITY_LAYERS = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
                  "TopMetal1", "TopMetal2")
LEF_GRID = 1e-3  # um


def lef_statement(words, place, count, keyword):
    """The numbers of a LEF statement such as 'RECT x1 y1 x2 y2 ;', count of them."""
    if len(words) != count + 2 or words[-1] != ";":
        raise DatasheetError(f"{place}: {keyword} statement {' '.join(words)!r} does not parse")
    try:
        values = [float(word) for word in words[1:-1]]
    except ValueError:
        raise DatasheetError(f"{place}: {keyword} statement {' '.join(words)!r} does not parse") \
            from None
    if not all(math.isfinite(value) for value in values):
        raise DatasheetError(f"{place}: {keyword} statement {' '.join(words)!r} is not finite")
    return values


def lef_word(words, place):
    if len(words) != 3 or words[2] != ";":
        raise DatasheetError(f"{place}: {' '.join(words)!r} does not parse")
    return words[1]


def read_lef(path, cell=MACRO):
    """SIZE and every PIN of one macro of a LEF file, each PIN with its PORT rectangles."""
    path = need_file(path, "LEF of the macro")
    macro = None
    count = 0
    state, other, pin, layer = "library", None, None, None
    for line_number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        place = f"{relative(path)}:{line_number}"
        words = line.replace(";", " ; ").split()
        if not words or words[0].startswith("#"):
            continue
        keyword = words[0]

        if state == "library":
            if keyword == "MACRO" and len(words) == 2:
                if words[1] == cell:
                    count += 1
                    macro = {"path": path, "size": None, "origin": (0.0, 0.0), "pins": []}
                    state = "macro"
                else:
                    state, other = "other", words[1]
        elif state == "other":
            if words == ["END", other]:
                state = "library"
        elif state == "macro":
            if keyword == "SIZE":
                if len(words) != 5 or words[2] != "BY":
                    raise DatasheetError(f"{place}: SIZE statement {line.strip()!r} does not parse")
                width, height = lef_statement(words[:2] + words[3:], place, 2, "SIZE")
                if width <= 0 or height <= 0:
                    raise DatasheetError(f"{place}: SIZE {width:g} BY {height:g} is empty")
                macro["size"] = (width, height)
            elif keyword == "ORIGIN":
                macro["origin"] = tuple(lef_statement(words, place, 2, "ORIGIN"))
            elif keyword == "PIN" and len(words) == 2:
                pin = {"name": words[1], "direction": None, "use": None, "rects": []}
                state = "pin"
            elif keyword == "OBS":
                state = "obs"
            elif words == ["END", cell]:
                state = "library"
            elif keyword == "END":
                raise DatasheetError(f"{place}: {line.strip()!r} ends no block of MACRO {cell}")
        elif state == "obs":
            if words == ["END"]:
                state = "macro"
        elif state == "pin":
            if keyword == "DIRECTION":
                pin["direction"] = lef_word(words, place).lower()
            elif keyword == "USE":
                pin["use"] = lef_word(words, place).lower()
            elif words == ["PORT"]:
                state, layer = "port", None
            elif keyword == "END":
                if words != ["END", pin["name"]]:
                    raise DatasheetError(f"{place}: {line.strip()!r} inside PIN {pin['name']}")
                macro["pins"].append(pin)
                state = "macro"
        elif state == "port":
            if keyword == "LAYER":
                layer = lef_word(words, place)
            elif keyword == "RECT":
                if layer is None:
                    raise DatasheetError(f"{place}: RECT of PIN {pin['name']} on no LAYER")
                x1, y1, x2, y2 = lef_statement(words, place, 4, "RECT")
                pin["rects"].append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
            elif words == ["END"]:
                state = "pin"
            else:
                raise DatasheetError(f"{place}: {keyword} in a PORT of PIN {pin['name']} is not "
                                     "read here, only LAYER and RECT")

    if count != 1:
        raise DatasheetError(f"{relative(path)}: {count} MACROs named {cell}, expected one")
    if state != "library":
        raise DatasheetError(f"{relative(path)}: the file ends inside MACRO {cell}")
    if macro["size"] is None:
        raise DatasheetError(f"{relative(path)}: MACRO {cell} has no SIZE")
    if any(abs(value) > LEF_GRID for value in macro["origin"]):
        raise DatasheetError(f"{relative(path)}: MACRO {cell} has its ORIGIN at "
                             f"{macro['origin']}, not at its lower left corner")
    if not macro["pins"]:
        raise DatasheetError(f"{relative(path)}: MACRO {cell} has no PIN")
    for pin in macro["pins"]:
        for key in ("direction", "use"):
            if pin[key] is None:
                raise DatasheetError(f"{relative(path)}: PIN {pin['name']} has no {key.upper()}")
        if not pin["rects"]:
            raise DatasheetError(f"{relative(path)}: PIN {pin['name']} has no PORT rectangle")
    return macro


def pin_rows(lef):
    """One row for each PORT rectangle, with the macro's edges that it touches and its centre."""
    width, height = lef["size"]
    rows = []
    for pin in lef["pins"]:
        edged = False
        for layer, x1, y1, x2, y2 in pin["rects"]:
            if x1 < -LEF_GRID or y1 < -LEF_GRID or x2 > width + LEF_GRID or y2 > height + LEF_GRID:
                raise DatasheetError(f"{relative(lef['path'])}: PIN {pin['name']} has a rectangle "
                                     f"({x1:g} {y1:g} {x2:g} {y2:g}) outside SIZE "
                                     f"{width:g} BY {height:g}")
            touches = {"left": x1 <= LEF_GRID, "right": x2 >= width - LEF_GRID,
                       "top": y2 >= height - LEF_GRID, "bottom": y1 <= LEF_GRID}
            edges = [edge for edge in EDGES if touches[edge]]
            edged |= bool(edges)
            rows.append({"name": pin["name"], "direction": pin["direction"], "use": pin["use"],
                         "layer": layer, "edges": edges,
                         "x": (x1 + x2) / 2, "y": (y1 + y2) / 2})
        if not edged:
            raise DatasheetError(f"{relative(lef['path'])}: PIN {pin['name']} has no PORT "
                                 "rectangle on the macro's edge")
    return rows


CELL_SIZE = re.compile(r"cell (\w+) (\S+) x (\S+) um, (\S+) um2")
DENSITY_LINE = re.compile(r"density (\w+) +drawn +(\S+) %, no-fill +(\S+) %, "
                          r"global (?:(\S+) to (\S+)|at least (\S+)) %")


def log_numbers(texts, place, line):
    try:
        values = [float(text) for text in texts]
    except ValueError:
        raise DatasheetError(f"{place}: {line!r} does not parse") from None
    if not all(math.isfinite(value) for value in values):
        raise DatasheetError(f"{place}: {line!r} is not finite")
    return values


def read_macro_log(path, cell=MACRO):
    """Size and layer densities of the macro, as its build printed them."""
    path = need_file(path, "build log of the macro")
    sizes, densities = [], {}
    for line_number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        place = f"{relative(path)}:{line_number}"
        line = line.strip()
        if line.split()[-1:] == ["FAILED"]:
            raise DatasheetError(f"{place}: the build failed a rule: {line!r}")
        if line.startswith("cell "):
            match = CELL_SIZE.fullmatch(line)
            if not match:
                raise DatasheetError(f"{place}: {line!r} does not parse")
            sizes.append((match[1], *log_numbers(match.groups()[1:], place, line)))
        elif line.startswith("density"):
            match = DENSITY_LINE.fullmatch(line)
            if not match:
                raise DatasheetError(f"{place}: {line!r} does not parse")
            name = match[1]
            if name in densities:
                raise DatasheetError(f"{place}: a second density line of {name}")
            drawn, marked, *bounds = log_numbers(
                [text for text in match.groups()[1:] if text is not None], place, line)
            if not all(0 <= value <= 100 for value in [drawn, marked, *bounds]):
                raise DatasheetError(f"{place}: {line!r} has a share outside 0 to 100 %")
            least, most = bounds if len(bounds) == 2 else (bounds[0], None)
            densities[name] = {"layer": name, "drawn": drawn, "marked": marked,
                               "least": least, "most": most}

    if len(sizes) != 1:
        raise DatasheetError(f"{relative(path)}: {len(sizes)} cell lines, expected one")
    name, width, height, area = sizes[0]
    if name != cell:
        raise DatasheetError(f"{relative(path)}: the log is of cell {name}, not {cell}")
    missing = [layer for layer in DENSITY_LAYERS if layer not in densities]
    unknown = [layer for layer in densities if layer not in DENSITY_LAYERS]
    if missing or unknown:
        raise DatasheetError(f"{relative(path)}: no density line of {', '.join(missing) or 'none'}"
                             f", lines of unknown layers {', '.join(unknown) or 'none'}")
    return {"path": path, "size": (width, height), "area": area,
            "densities": [densities[layer] for layer in DENSITY_LAYERS]}


def report_figure(report, name):
    value = report["figures"].get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{relative(report['path'])}: no figure {name}")
    return float(value)


def macro_size(lef, report, log):
    """Width, height and area of the macro from its LEF, checked against the run and the log."""
    width, height = lef["size"]
    area = width * height
    recorded = report_figure(report, f"{MACRO}.area_um2")

    # SIZE is given to 1 nm, so the area may differ by up to 0.3 um2.
    if abs(recorded - area) > 0.5:
        raise DatasheetError(f"{relative(lef['path'])}: SIZE {width:g} BY {height:g} is "
                             f"{area:.2f} um2, {relative(report['path'])} records "
                             f"{recorded:.2f} um2")

    # The log gives the sides to 10 nm and the area to 1 um2.
    logged_width, logged_height = log["size"]
    if abs(logged_width - width) > 0.006 or abs(logged_height - height) > 0.006 \
            or abs(log["area"] - area) > 1:
        raise DatasheetError(f"{relative(log['path'])} is of another build: its cell is "
                             f"{logged_width:g} x {logged_height:g} um, {log['area']:g} um2, and "
                             f"the LEF's SIZE is {width:g} BY {height:g}")
    return width, height, area


def checked_file(report, path, what):
    """The file must be the one that the run read, by the digest in the report's inputs."""
    digests = [digest for name, digest in report["inputs"].items()
               if Path(name).name == Path(path).name]
    if not digests:
        raise DatasheetError(f"{relative(report['path'])} lists no {Path(path).name} among its "
                             "inputs")
    if sha256(path) not in digests:
        raise DatasheetError(f"{relative(path)} is not the {what} that {relative(report['path'])} "
                             f"checked: rerun signoff run signoff/{report['name']}.toml")


def net_couplings(path, net=HOLD_NODE):
    """[(other net, F)] of a net's wiring capacitance in an extracted netlist, largest first."""
    path = need_file(path, "extracted netlist of the macro")
    try:
        found = couplings.couplings(path, net)
    except couplings.NetlistError as error:
        raise DatasheetError(str(error)) from None
    if not found:
        raise DatasheetError(f"{relative(path)}: {net} has no capacitance to another net")
    return sorted(found.items(), key=lambda item: (-item[1], item[0]))


def corner_worst(row, entries, corners):
    """{corner: value} of a row, the worst of its inputs at each corner."""
    found = {}
    for entry in nominal(entries):
        if entry["unit"] != row["unit"]:
            raise DatasheetError(f"row {row['name']}: unit {entry['unit']!r} in the values, "
                                 f"{row['unit']!r} in the configuration")
        found.setdefault(entry["corner"], []).append(entry["value"])
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise DatasheetError(f"row {row['name']} has no value at {', '.join(missing)}")
    return {corner: worst(row, found[corner]) for corner in corners}


def named_report(folder, name, root=ROOT):
    report = read_report(folder, root)
    if report["name"] != name:
        raise DatasheetError(f"{relative(report['path'])} is the report of {report['name']}, "
                             f"expected {name}")
    return report


def layout_checks(report, names=("drc", "lvs", "pex")):
    """(check, status, text) of every item of the report's layout checks."""
    rows = []
    for check in names:
        entry = report["checks"].get(check)
        if not entry or not entry.get("items"):
            raise DatasheetError(f"{relative(report['path'])}: no {check} check")
        for item in entry["items"]:
            if "status" not in item or "text" not in item:
                raise DatasheetError(f"{relative(report['path'])}: a {check} item without "
                                     "status or text")
            rows.append((check.upper(), item["status"], item["text"]))
    return rows


def spec_rows(config, report, corners, root=ROOT):
    """(row, {corner: worst}, condition) of every row of a layout configuration's run."""
    own_corners, rows = read_config(Path(root) / config, root=root)
    if list(own_corners) != list(corners):
        raise DatasheetError(f"{config} has the corners {list(own_corners)}, the datasheet "
                             f"{list(corners)}")
    values = read_values(Path(report["path"]).parent / "spec" / "values.csv", own_corners)
    unknown = sorted(set(values) - set(rows))
    if unknown:
        raise DatasheetError(f"{relative(report['path'])}: values of rows that {config} lacks: "
                             + ", ".join(unknown))
    if not rows:
        raise DatasheetError(f"{config} has no spec rows")
    found = []
    for name, row in rows.items():
        if name not in values:
            raise DatasheetError(f"{relative(report['path'])}: no values of row {name}")
        found.append((row, corner_worst(row, values[name], corners),
                      condition(values[name], corners)))
    return found


def macro_layout(args, core, signoff, corners):
    """Everything that the layout section gives, each file checked against its run."""
    macro = named_report(args.macro, "macro")
    sampler = named_report(args.sampler, "sampler")
    unmarked = named_report(args.unmarked, "ota_unmarked")
    same_circuit(signoff, args.sampler, "the sampler sign-off", part=True)

    lef = read_lef(args.lef)
    checked_file(macro, lef["path"], "LEF")
    log = read_macro_log(args.macro_log)
    width, height, area = macro_size(lef, macro, log)
    pins = pin_rows(lef)
    names = list(dict.fromkeys(row["name"] for row in pins))
    if sorted(names) != sorted(name for name, *_ in PINS):
        raise DatasheetError(f"{relative(lef['path'])}: PINs {', '.join(names)}, the datasheet "
                             f"describes {', '.join(name for name, *_ in PINS)}")

    pictures = {}
    for name, picture in (("macro", MACRO_PICTURE), ("ota", LAYOUT_PICTURE)):
        path = need_file(ROOT / "doc" / picture, f"{name} layout picture")
        pictures[name] = os.path.relpath(path, Path(args.out).resolve())

    netlist = Path(args.macro) / "netlists" / f"{MACRO}.spice"
    return {
        "macro": macro, "sampler": sampler, "unmarked": unmarked, "core": core,
        "lef": lef["path"], "log": log["path"], "netlist": netlist,
        "width": width, "height": height, "area": area, "pins": pins,
        "couplings": net_couplings(netlist),
        "densities": log["densities"],
        "leaf_areas": {"ota": report_figure(core, "ota.area_um2"),
                       "sampler": report_figure(sampler, "sampler.area_um2")},
        "checks": {"macro": layout_checks(macro, ("drc", "lvs", "pex", "lef")),
                   "core": layout_checks(core), "sampler": layout_checks(sampler)},
        "rows": spec_rows(SAMPLER_CONFIG, sampler, corners)
        + spec_rows(MACRO_CONFIG, macro, corners),
        "wiring": {"marked": report_figure(core, "ota.wiring_fF"),
                   "unmarked": report_figure(unmarked, "ota.wiring_fF")},
        "phase_margin": {"marked": report_figure(core, "spec.phase_margin"),
                         "unmarked": report_figure(unmarked, "spec.phase_margin")},
        "pictures": pictures, "corners": list(corners),
    }


# plots

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def finish(figure, run):
    figure.text(0.995, 0.005, f"{SCRIPT}, {run}", ha="right", va="bottom", fontsize=6,
                color="0.45")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI,
                   metadata={"Software": SCRIPT, "Source": run})
    plt.close(figure)
    return buffer.getvalue()


CORNER_COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:red"}


def plot_loop_gain(curves, run):
    figure, (gain_axis, phase_axis) = new_figure(2)
    for corner, (frequency, gain, phase, margin) in curves.items():
        colour = CORNER_COLOURS.get(corner)
        gain_axis.semilogx(frequency, gain, color=colour, label=f"{corner}, {margin:.1f} deg")
        phase_axis.semilogx(frequency, phase, color=colour)
    gain_axis.axhline(0, color="0.6", linewidth=0.8)
    phase_axis.axhline(-180, color="0.6", linewidth=0.8)
    gain_axis.set_ylabel("|T| (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.legend(fontsize=7, title="phase margin", title_fontsize=7)
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="major", linewidth=0.4)
    gain_axis.set_title("Follower loop gain, 10 pF load", fontsize=9)
    return finish(figure, run)


def plot_rejection(curves, vin, run):
    figure, (axis,) = new_figure()
    for corner, (frequency, rejection) in curves.items():
        axis.semilogx(frequency, rejection, color=CORNER_COLOURS.get(corner), label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("rejection (dB)")
    axis.set_title(f"Supply rejection in hold, vin {vin:.2f} V", fontsize=9)
    axis.grid(True, which="major", linewidth=0.4)
    axis.legend(fontsize=7)
    return finish(figure, run)


def plot_conversion(w, start, run):
    figure, (analog, logic) = new_figure(2)
    t = (w.time() - start) * 1e6
    for name, label in (("v(vout)", "vout"), ("hn", "hn"), ("v(vs)", "vs")):
        analog.plot(t, w.real(name), label=label, linewidth=1)
    analog.set_ylabel("V")
    analog.legend(fontsize=7, ncol=3)
    analog.set_title("Wake-up and conversion at tt, vin 0.34 V", fontsize=9)
    names = ["en", "track", "hold", "ready"]
    for level, name in enumerate(names):
        signal, half = figures.logic_level(w, f"v({name})")
        logic.plot(t, signal / (2 * half) * 0.8 + (len(names) - 1 - level), linewidth=1)
    logic.set_yticks(range(len(names)))
    logic.set_yticklabels(reversed(names))
    logic.set_xlabel("time after en rises (us)")
    for axis in (analog, logic):
        axis.grid(True, linewidth=0.4)
    return finish(figure, run)


def plot_held_error(transfer, points, run):
    figure, (axis,) = new_figure()
    axis.plot(transfer[:, 2], (transfer[:, 3] - transfer[:, 2]) * 1e3, color="0.3",
              label=f"model at {TYPICAL}, transfer")
    for corner in CORNER_COLOURS:
        chosen = [(vin, error) for name, vin, error in points if name == corner]
        if chosen:
            vin, error = zip(*chosen)
            axis.plot(vin, error, "o", color=CORNER_COLOURS[corner],
                      label=f"transistors, {corner}")
    axis.set_xlabel("vin (V)")
    axis.set_ylabel("held error (mV)")
    axis.set_title("Held error after 200 us of hold, input stepped down 20 %", fontsize=9)
    axis.grid(True, linewidth=0.4)
    axis.legend(fontsize=7)
    return finish(figure, run)


def plot_mismatch(samples, run):
    figure, (axis,) = new_figure()
    chosen = {vin: values for (corner, vin), values in samples.items() if corner == TYPICAL}
    every = np.concatenate([np.array(values) for values in chosen.values()])
    bins = np.linspace(every.min(), every.max(), 25)
    for vin, values in sorted(chosen.items()):
        axis.hist(values, bins=bins, histtype="step", linewidth=1.2,
                  label=f"vin {vin:.2f} V, {len(values)} samples")
    axis.set_xlabel("held error (mV)")
    axis.set_ylabel("samples")
    axis.set_title("Held error over mismatch at tt", fontsize=9)
    axis.grid(True, linewidth=0.4)
    axis.legend(fontsize=7)
    return finish(figure, run)


def plot_trim(untrimmed, trimmed, run):
    """Histograms of the held error at tt before and after the trim, on common 0.5 mV bins."""
    figure, (axis,) = new_figure()
    every = np.concatenate([untrimmed, trimmed])
    bins = np.arange(math.floor(every.min() * 2) / 2, math.ceil(every.max() * 2) / 2 + 0.5, 0.5)
    for values, label in ((untrimmed, "untrimmed, hold bench"),
                          (trimmed, "trimmed, trim bench")):
        axis.hist(values, bins=bins, histtype="step", linewidth=1.2,
                  label=f"{label}, {len(values) // len(trim_bench.READ_INPUTS)} samples")
    axis.set_xlabel("held error (mV)")
    axis.set_ylabel("reads, both inputs")
    axis.set_title(f"Held error over mismatch at {TYPICAL}, vin 0.30 and 0.38 V", fontsize=9)
    axis.grid(True, linewidth=0.4)
    axis.legend(fontsize=7)
    return finish(figure, run)


def plot_model_wake(folder, result, run):
    figure, (axis,) = new_figure()
    for name, label, settle in (("ip_wake.dat", "transistors", result["circuit_wake_us"]),
                                ("model_wake_0.34.dat", "model", result["model_wake_us"])):
        w = figures.Waves(folder / name, scale="time")
        start = figures.edge(w, "v(en)", rising=True)
        line, = axis.plot((w.time() - start) * 1e6, w.real("v(vout)"), linewidth=1,
                          label=f"{label}, settled {settle:.1f} us")
        axis.axvline(settle, color=line.get_color(), linestyle="--", linewidth=0.8)
    axis.set_xlim(-5, 200)
    axis.set_xlabel("time after en rises (us)")
    axis.set_ylabel("vout (V)")
    axis.set_title("Wake-up at tt, vin 0.34 V, track held high", fontsize=9)
    axis.grid(True, linewidth=0.4)
    axis.legend(fontsize=7)
    return finish(figure, run)


# document

def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append("   * - " + str(row[0]))
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


PINS = [
    ("vdd", "supply", "0.5 V always-on rail"),
    ("vss", "ground", "ground"),
    ("ibias", "input", "10 nA reference current from the PMU, sourced into the pin. Asleep the "
     "pin is clamped to vss, so the PMU must switch the reference off while en is low"),
    ("vin", "input", "divided open-circuit voltage of the harvesting cell, 0.30 to 0.38 V"),
    ("en", "input", "1.2 V logic, high wakes the buffer"),
    ("track", "input", "1.2 V logic, high closes the sampling switch"),
    ("hold", "input", "1.2 V logic, high ties the switch's middle node to vout while holding"),
    ("trim[5]", "input", "1.2 V logic, static, sign of the offset trim, high lowers vout"),
    ("trim[4]", "input", "1.2 V logic, static, offset trim, 16 steps"),
    ("trim[3]", "input", "1.2 V logic, static, offset trim, 8 steps"),
    ("trim[2]", "input", "1.2 V logic, static, offset trim, 4 steps"),
    ("trim[1]", "input", "1.2 V logic, static, offset trim, 2 steps"),
    ("trim[0]", "input", "1.2 V logic, static, offset trim, 1 step"),
    ("vout", "output", "held voltage into the comparator, 10 pF"),
]


def unit_text(unit):
    # A cell of punctuation alone, such as %, reads as a section line in reST.
    if not unit:
        return "none"
    return "\\" + unit if not any(character.isalnum() for character in unit) else unit


def characteristic_rows(entries):
    rows = []
    for row, reduced in entries:
        typ = number(reduced["typ"]) if reduced["typ"] is not None else f"not run at {TYPICAL}"
        rows.append([f"``{row['name']}``", row["about"], reduced["condition"],
                     number(reduced["min"]), typ, number(reduced["max"]), limit_text(row),
                     unit_text(row["unit"]), reduced["source"]])
    return rows


def length(count):
    return f"{count} cycle{'s' * (count != 1)} ({count * 1e6 / CLOCK_HZ:g} us)"


def frequency_text(hz):
    if hz >= 1e6:
        return f"{hz / 1e6:g} MHz"
    if hz >= 1e3:
        return f"{hz / 1e3:g} kHz"
    return f"{hz:g} Hz"


def span(counts, scale=1, unit=""):
    low, high = (count * scale for count in counts)
    text = f"{low:g}" if low == high else f"{low:g} to {high:g}"
    return f"{text} {unit}" if unit else text


def interface_section(data):
    signoff_run = f"signoff run {CONFIG}"
    lines = heading("Digital interface", "-")
    lines += [f"The sequencer (``{SEQUENCER}``) drives en, track and hold of the IP from the PMU's "
              "clock, reset and start. Its pins are 1.2 V logic on vdd_dig, like en, track and "
              "hold of the IP.", ""]
    pins = [[name, direction, function.format(clock=frequency_text(CLOCK_HZ))]
            for name, (direction, function) in SEQUENCER_PINS.items()]
    lines += table(["Pin", "Direction", "Function"], pins)

    period_us = 1e6 / CLOCK_HZ
    rows = []
    for name, times, source in data["timing"]:
        if times is None:
            rows.append([name, "none", "at once, without the clock", source])
            continue
        rows.append([name, span([time / period_us for time in times]),
                     span(times, unit="us"), source])
    lines += table(["Timing", "Clock cycles", "Time", "From"], rows)

    least = data["latencies"]["least low time"][0]
    lines += [f"start must stay low for at least {least:g} us ({least / period_us:g} cycles) for "
              "en to fall before start rises again. A shorter low is either missed, and ready "
              "stays high on the old sample, or it starts a whole new conversion. rst_n clears "
              "every output at once without the clock, and the sequencer is released two clock "
              "edges after rst_n rises.", ""]
    lines += ["The cycle counts are the RTL's parameters (" + ", ".join(
        f"{name} = {count}" for name, count in data["cycles"].items()) + "). The times from "
              "start and rst_n are the least and most that the logic bench "
              f"(row ``logic_bench``, ``{signoff_run}``, ``{relative(data['logic_log'])}``) "
              "measured on the sequencer's RTL while it drove start at every phase of the clock, "
              "tried lows of start shorter than the least low time in every state and asserted "
              "reset in every state. The reset test in Icarus checks that every output is low "
              "1 ns after rst_n falls.", ""]
    return lines


def power_down_section(data):
    runs, corners = data["corner_runs"]["asleep"], data["corners"]
    rows = asleep_rows(runs, corners)
    lines = heading("Power-down", "-")
    lines += ["With en low the bias opens the path from ibias, so every stage of the OTA is "
              "off, and with track and hold low the sampling switch is open. " + data["sleep"], ""]

    parked = max(abs(row["vout_100us"] - row["vdd_mv"]) for row in rows)
    steps = [row["hn_10us"] for row in rows]
    moved = []
    for corner in runs:
        changes = [row["hn_1ms"] for row in rows if row["corner"] == corner]
        moved.append(f"{min(changes):+.3g} to {max(changes):+.3g} mV at {corner} "
                     f"({corners[corner]['temp']:g} C)")
    lines += ["When start falls, the sequencer drops en and hold together. vout parks at vdd and "
              f"is within {parked:.2g} mV of it 100 us later at every corner. The hold node "
              f"floats. It steps by {min(steps):+.3g} to {max(steps):+.3g} mV as en and hold "
              f"fall, and 1 ms later it has moved by {listed(moved)} from its held value. The "
              "sample is therefore not kept, and every conversion starts with track.", ""]

    cells = []
    for row in rows:
        cells.append([row["corner"], f"{row['vin']:.2f}", f"{row['held_mv']:.1f}"]
                     + [f"{row[f'hn_{label}']:+.2f}" for label in figures.SLEEP_TIMES]
                     + [f"{row[f'vout_{label}']:.1f}" for label in figures.SLEEP_TIMES])
    times = [label.replace("us", " us").replace("ms", " ms") for label in figures.SLEEP_TIMES]
    lines += table(["Corner", "vin (V)", "hn held (mV)"]
                   + [f"hn change, {time} (mV)" for time in times]
                   + [f"vout, {time} (mV)" for time in times], cells)
    lines += [f"The held value is read {figures.HELD_BEFORE * 1e6:g} us before en falls, and each "
              "time is counted from en falling. These figures are those printed by the asleep "
              f"bench on {data['sources']['asleep']} ({data['corners_run']}, "
              f"``{relative(data['corners_path'])}``).", ""]
    return lines


def rejection_section(data):
    psrr, steps = data["corner_runs"]["psrr"], data["corner_runs"]["supply_step"]
    where = f"{data['corners_run']}, ``{relative(data['corners_path'])}``"
    lines = heading("Supply rejection", "-")

    first = next(iter(psrr.values()))["figures"]
    at_1khz = [run["figures"][f"rejection_1khz_{name}_db"]
               for run in psrr.values() for name in run["inputs"]]
    least, least_hz, least_corner, least_vin = least_rejection(psrr)
    lines += ["The supply rejection is the rail's small-signal swing over that of vout, in dB, "
              f"swept from {frequency_text(first['band_low_hz'])} to "
              f"{frequency_text(first['band_high_hz'])} in hold with en and hold high. Each "
              "input is held through the 1 MOhm source with 10 pF on vout. hn floats in hold, "
              "so the bench sets its DC point through an "
              f"inductor that resonates with C_H near {first['fixture_hz']:.2g} Hz and loads hn "
              f"by less than {figures.FIXTURE_SHARE * 100:g} % of C_H over the band. At 1 kHz the "
              f"rejection is {min(at_1khz):.1f} to {max(at_1khz):.1f} dB over the corners and "
              f"inputs, and its least is {least:.1f} dB at {least_hz / 1e3:.0f} kHz "
              f"({least_corner}, vin {least_vin:.2f} V).", ""]
    lines += [f".. figure:: {data['images']['rejection']}", "",
              f"   Supply rejection in hold at vin {data['plot_vin']:.2f} V at each corner, psrr "
              f"bench on {data['sources']['psrr']} ({where}).", ""]
    spots = list(figures.REJECTION_SPOTS.items())
    rows = []
    for corner, run in psrr.items():
        found = run["figures"]
        for name, vin in run["inputs"].items():
            rows.append([corner, f"{vin:.2f}"]
                        + [f"{found[f'rejection_{label}_{name}_db']:.1f}" for label, _ in spots]
                        + [f"{found[f'worst_{name}_db']:.1f}",
                           f"{found[f'worst_{name}_hz'] / 1e3:.1f}"])
    lines += table(["Corner", "vin (V)"]
                   + [f"{frequency_text(frequency)} (dB)" for _, frequency in spots]
                   + ["Least (dB)", "At (kHz)"], rows)
    lines += [f"These figures are those printed by the psrr bench ({where}).", ""]

    sizes = {abs(run["figures"]["first_step_mv"]) for run in steps.values()}
    if len(sizes) != 1:
        raise DatasheetError(f"the rail steps differ between corners: {sorted(sizes)} mV")
    after = [run["figures"]["step_after_ready_us"] for run in steps.values()]
    first_up = [corner for corner, run in steps.items() if run["figures"]["first_step_mv"] > 0]
    first_down = [corner for corner in steps if corner not in first_up]
    order = []
    if first_up:
        order.append(f"up at {listed(first_up)}")
    if first_down:
        order.append(f"down at {listed(first_down)}")
    lines += [f"In the rail step bench the rail steps by {sizes.pop():g} mV in hold, "
              f"{min(after):.0f} us after ready, and back again later. The first step goes "
              f"{' and '.join(order)}. The peak is the largest excursion of vout from the "
              f"straight line fitted to it over the {figures.STEP_BASELINE * 1e6:g} us before "
              f"the step, the lasting shift is its distance from that line "
              f"{figures.STEP_SPAN * 1e6:g} us after the step, and the settling time is the last "
              f"time that vout is more than {figures.STEP_BAND * 1e3:g} mV from that shift. The "
              "hn shift is the lasting shift of the hold node. Each is the worst of the three "
              "held inputs.", ""]
    rows = [[row["corner"], row["direction"], f"{row['peak_mv']:+.1f}", f"{row['shift_mv']:+.2f}",
             f"{row['settle_us']:.1f}", f"{row['hn_shift_mv']:+.2f}"] for row in step_rows(steps)]
    lines += table(["Corner", "Step", "Peak (mV)", "Lasting shift (mV)", "Settling (us)",
                    "hn shift (mV)"], rows)
    lines += [f"These figures are those printed by the supply_step bench on "
              f"{data['sources']['supply_step']} ({where}).", ""]
    return lines


def size_text(value):
    return f"{round(value, 3):g}"


def layout_section(layout):
    lines = heading("Layout", "-")
    leaves = layout["leaf_areas"]
    lines += [f"The IP is delivered as the hard macro {MACRO} of {size_text(layout['width'])} x "
              f"{size_text(layout['height'])} um ({layout['area']:.0f} um2). "
              f"``layout/{MACRO}.py`` places and wires its two drawn leaves, the OTA "
              f"(``layout/ota.py``, {leaves['ota']:.0f} um2) and the sampler with the hold "
              f"capacitor (``layout/sampler.py``, {leaves['sampler']:.0f} um2). The size is the "
              f"SIZE of the macro's LEF (``{relative(layout['lef'])}``, written by Magic), and it "
              "agrees with the area that the macro's LVS recorded and with the cell line of the "
              f"build log (``{relative(layout['log'])}``).", ""]

    # sign-off of the macro and its leaves
    runs = [("macro", "macro", MACRO_CONFIG), ("OTA", "core", "signoff/ota.toml"),
            ("sampler", "sampler", SAMPLER_CONFIG)]
    lines += ["The macro and each leaf have their own sign-off with DRC, LVS and extraction, and "
              "the macro's also checks its LEF. ``signoff run`` ends in " + listed(
                  [f"{layout[key]['verdict']} on ``{config}``" for _, key, config in runs])
              + ".", ""]
    cells = [[cell, check, status, text] for cell, key, _ in runs
             for check, status, text in layout["checks"][key]]
    lines += table(["Cell", "Check", "Status", "Result"], cells)

    names = layout["corners"]
    lines += ["The sampler's and the macro's sign-off runs also judge these rows, each in its "
              "own ``spec/values.csv``. Each corner gives the worst of the row's inputs.", ""]
    rows = [[f"``{row['name']}``", row["about"], reduced, limit_text(row)]
            + [number(found[corner]) for corner in names] + [unit_text(row["unit"])]
            for row, found, reduced in layout["rows"]]
    lines += table(["Row", "Parameter", "Condition", "Limit", *names, "Unit"], rows)

    # pins
    lines += ["The pins are those of the LEF. Each rectangle of a pin has its own line, with the "
              "edges of the macro that it touches and its centre, measured from the macro's "
              "lower left corner.", ""]
    pins = [[row["name"], row["direction"], row["use"], row["layer"],
             ", ".join(row["edges"]) or "inside", f"{row['x']:.2f}", f"{row['y']:.2f}"]
            for row in layout["pins"]]
    lines += table(["Pin", "Direction", "Use", "Layer", "Edge", "x (um)", "y (um)"], pins)

    # wiring on the hold node
    found = layout["couplings"]
    total = sum(farads for _, farads in found)
    lines += [f"The hold node {HOLD_NODE} has {total * 1e15:.1f} fF of wiring in the macro's "
              f"extraction (``{relative(layout['netlist'])}``). This is its capacitance to each "
              "other net, largest first. The netlist is flat, so an inner net carries the path "
              "of its instance (``xota_xin_vg2`` is vg2 in the OTA's input stage).", ""]
    lines += table(["Net", "Capacitance (fF)"],
                   [[f"``{net}``", f"{farads * 1e15:.3f}"] for net, farads in found]
                   + [["total", f"{total * 1e15:.3f}"]])
    lines += [f"This is wiring alone. C_H (2 pF) and the devices on {HOLD_NODE} come on top of "
              "it. Magic extracts no well capacitance, so the benches add the junctions of the "
              "signal wells inp, inn and mid to the substrate (``cells/abide_hold.spice``, "
              "``benches/macro_hold.sp``).", ""]

    # density and fill
    densities = layout["densities"]
    below = [row["layer"] for row in densities if row["drawn"] < row["least"]]
    lines += ["The macro carries the kit's no-fill marking (Activ and GatPoly on datatype 23, the "
              "metals on NoMetFiller 160/0) over the matched devices, hn and the capacitors, so "
              "the kit's fill keeps off them. The densities are shares of the macro's box, as its "
              "build printed them. The global ranges hold for the whole chip, and the chip's "
              "fill supplies the density.", ""]
    lines += table(["Layer", "Drawn (%)", "Marked no-fill (%)", "Global range (%)"],
                   [[row["layer"], f"{row['drawn']:.1f}", f"{row['marked']:.1f}",
                     f"{row['least']:g} to {row['most']:g}" if row["most"] is not None
                     else f"at least {row['least']:g}"] for row in densities])
    if below:
        lines += ["The macro's own drawing is below the least global density on "
                  + ("every layer" if len(below) == len(densities) else listed(below)) + ".", ""]

    wiring, margin = layout["wiring"], layout["phase_margin"]
    lines += ["Magic reads Activ's no-fill marking as an obstruction and extracts no capacitance "
              "to the substrate under it (pending row ``no_fill_extraction``). The OTA without "
              f"that marking extracts {wiring['unmarked']:.1f} fF of wiring against "
              f"{wiring['marked']:.1f} fF with it, and ``signoff run {UNMARKED_CONFIG}`` judges "
              "the locked phase margin again on that extraction. It ends in "
              f"{layout['unmarked']['verdict']}, with {margin['unmarked']:.1f} deg at worst "
              f"against {margin['marked']:.1f} deg on the marked OTA. Every figure of the extracted OTA "
              f"or macro, the wiring of {HOLD_NODE} above among them, leaves out the capacitance "
              "to the substrate under that marking.", ""]

    pictures = layout["pictures"]
    lines += [f".. figure:: {pictures['macro']}", "",
              f"   Macro layout, written by ``layout/{MACRO}.py`` "
              f"(``make build/layout/{MACRO}.gds``).", ""]
    lines += [f".. figure:: {pictures['ota']}", "",
              "   OTA layout, written by ``layout/ota.py``.", ""]
    return lines


TRIM_COLUMNS = {
    "step_mean_mv": ("Mean step (mV)", "the mean step"),
    "step_min_mv": ("Smallest step (mV)", "the smallest step"),
    "step_max_mv": ("Largest step (mV)", "the largest step"),
    "range_down_mv": ("Range down (mV)", "the range down"),
    "range_up_mv": ("Range up (mV)", "the range up"),
    "code0_offset_mv": ("Offset at code +0 (mV)", "the offset at code +0"),
}
TRIM_PINS = [
    ("trim[5]", "sign", "low steers the DAC's current into nd, which raises vout, and high "
                        "steers it into n1, which lowers vout"),
    ("trim[4]", "16 steps", "most significant bit of the magnitude"),
    ("trim[3]", "8 steps", "magnitude"),
    ("trim[2]", "4 steps", "magnitude"),
    ("trim[1]", "2 steps", "magnitude"),
    ("trim[0]", "1 step", "least significant bit of the magnitude"),
]


def bound_limit(row):
    if row["min"] is not None and row["max"] is not None and row["min"] == -row["max"]:
        return f"within {number(row['max'])}"
    return limit_text(row)


def trim_section(data):
    sweep, signoff, corners = data["trim_sweep"], data["signoff_trim"], list(data["corners"])
    sweeps = sweep["sweeps"]
    signoff_run = f"signoff run {CONFIG}"
    lines = heading("Offset trim", "-")
    lines += ["The OTA contains a trim DAC that cancels the follower's offset once for each part. "
              "An M-2M ladder on the bias line vbp makes five binary-weighted currents, and the "
              "sign bit steers their sum into one side of the input stage's mirror, nd or n1. "
              "The code is sign and magnitude on six pins of static 1.2 V logic, driven from the "
              "PMU's one-time-programmable register.", ""]
    lines += table(["Pin", "Weight", "Function"], [list(pin) for pin in TRIM_PINS])
    zero = sweeps[TYPICAL]["zero_sign_step_mv"]
    lines += ["We write a code as a signed number of steps, positive where it raises vout, so "
              "+5 is trim[5:0] = 000101 and -5 is 100101. With every pin low the whole ladder "
              "current goes to the DAC's dump and the IP is untrimmed. Every row of the "
              "specification in this datasheet is judged in that state. Code -0 (trim[5] high, "
              "trim[4:0] low) is a valid code as well, and at "
              f"{TYPICAL} it puts vout {abs(zero):.3f} mV {'below' if zero >= 0 else 'above'} "
              "code +0.", ""]

    # step and range
    core_run = f"``signoff run {CORE_CONFIG}``, ``{relative(sweep['folder'] / 'spec' / 'trim_sweep')}``"
    lines += [f"The trim_sweep bench reads the follower's offset at every code from -31 to +31 on "
              f"{data['sources']['trim_sweep']}, at each corner ({core_run}). The mean step is the "
              "span from -31 to +31 over its 62 steps, the smallest and largest steps are taken "
              "between adjacent magnitudes of either sign, and both ranges are measured from "
              "code +0.", ""]
    rows = [[corner] + [f"{sweeps[corner][name]:.3f}" for name in TRIM_COLUMNS]
            for corner in corners]
    lines += table(["Corner"] + [title for title, _ in TRIM_COLUMNS.values()], rows)
    clauses = []
    for name, (row, judged) in sweep["judged"].items():
        where = "" if judged == corners else f" at {listed(judged)}"
        label = TRIM_COLUMNS[name][1] if name in TRIM_COLUMNS else name
        clauses.append(f"``{row['name']}`` holds {label} to {limit_text(row)} "
                       f"{row['unit']}{where}")
    lines += [f"In the OTA's sign-off {listed(clauses)}.", ""]
    if all(found["range_up_mv"] > found["range_down_mv"] for found in sweeps.values()):
        lines += ["The range up is the longer one at every corner, because the trim current also "
                  "moves the current of the input pair, whose transconductance sets the offset of "
                  "each step (``cells/trim_dac.spice``).", ""]

    power = signoff["power"]
    awake = power["corners"]
    lines += ["The ladder takes its current from vdd through the bias line, and it is off with "
              f"the rest of the OTA while en is low. Awake at code +0 the DAC draws "
              f"{awake[TYPICAL]:.2f} nW at {TYPICAL}"
              + (f" ({min(awake.values()):.2f} to {max(awake.values()):.2f} nW over the corners)"
                 if len(awake) > 1 else "")
              + f", which ``{power['row']['name']}`` holds to {limit_text(power['row'])} nW "
              f"(supply bench, ``{signoff_run}``).", ""]

    # production search
    lines += ["Production test searches the code once for each part at 27 C, vdd 0.5 V and "
              "vdd_dig 1.2 V, with vin held at 0.34 V. Each trial is one whole conversion, after "
              "which the converter's comparator answers whether vout is above vin. The first "
              "conversion, at code +0, sets trim[5] to that answer, so that the trim pulls vout "
              "back toward vin. Five more conversions try trim[4] down to trim[0] in turn, and a "
              "bit is kept while the comparator still answers as it did at code +0. A part "
              "whose vout is above vin by less than one step thus ends at -0. The code found is "
              "written to the PMU's one-time-programmable register, which drives the pins from "
              "then on.", ""]

    # trimmed held error in the sign-off
    codes = signoff["codes"]
    lines += ["The trim bench runs that search on each mismatch sample on the corner's process, "
              "and then reads the held error at the code found at the corner's own supplies and "
              "temperature, at vin 0.30 and 0.38 V with the input stepped down 20 % after "
              "sampling, as the hold bench does. At slow and fast the code found at 27 C and "
              "0.5 V no longer matches the offset exactly, so those corners have a wider limit. "
              f"These are the sign-off's rows, each over the worse of the two inputs (trim bench "
              f"on {data['sources']['trim']}, ``{signoff_run}``).", ""]
    rows = [[f"``{entry['row']['name']}``", entry["corner"], str(entry["count"]),
             f"{entry['mean']:.2f}", f"{entry['sigma']:.2f}", f"{entry['bound']:.2f}",
             bound_limit(entry["row"])] for entry in signoff["held"]]
    lines += table(["Row", "Corner", "Samples", "Mean (mV)", "Sigma (mV)",
                    "abs(mean) + 3 sigma (mV)", "Limit (mV)"], rows)
    largest = [f"{found[1]:.0f} at {corner}" for corner, found in codes["corners"].items()]
    lines += [f"``{codes['row']['name']}`` holds the magnitude of every sample's code to "
              f"{limit_text(codes['row'])}, so that none is within two steps of either end of the "
              f"range. The largest in the sign-off is {listed(largest)}.", ""]

    # make mc
    counts = {corner: found[0] for corner, found in data["trim_codes"].items()}
    lines += [f"``make mc`` runs the trim bench on the same samples as its hold runs "
              f"({listed([f'{count} at {corner}' for corner, count in counts.items()])}, "
              f"``{relative(data['mc_path'] / 'trim')}``). Sample k of both runs has the same "
              "seed and so the same mismatch, and the worse of the two inputs is taken on each "
              "sample, before and after the trim. Every held error is read again from its run's "
              f"data, and the table is checked against "
              f"``{relative(data['mc_path'] / 'summary.md')}``.", ""]
    rows = []
    for entry in data["trim_table"]:
        cells = [entry["corner"], entry["label"], str(entry["count"])]
        for kind in ("untrimmed", "trimmed"):
            found = entry[kind]
            cells += [f"{found['mean']:.2f}", f"{found['sigma']:.2f}", f"{found['bound']:.2f}"]
        rows.append(cells)
    lines += table(["Corner", "vin", "Samples", "Untrimmed mean (mV)", "Untrimmed sigma (mV)",
                    "Untrimmed abs(mean) + 3 sigma (mV)", "Trimmed mean (mV)",
                    "Trimmed sigma (mV)", "Trimmed abs(mean) + 3 sigma (mV)"], rows)
    largest = [f"{found[1]} at {corner}" for corner, found in data["trim_codes"].items()]
    lines += [f"The largest code magnitude in ``make mc`` is {listed(largest)}.", ""]
    count = data["trim_codes"][TYPICAL][0]
    lines += [f".. figure:: {data['images']['trim']}", "",
              f"   Held error at {TYPICAL} over {count} mismatch samples, each read at vin 0.30 "
              "and 0.38 V, untrimmed (hold bench) and at the code of the trim search (trim "
              f"bench), on {data['sources']['trim_mc']} (``make mc``).", ""]
    return lines


def model_trim_lines(data):
    trim, model = data["model"]["trim"], data["model"]
    probes = [f"{code:+d}" for code in model_bench.TRIM_PROBES]
    mean = data["trim_sweep"]["sweeps"][TYPICAL]["step_mean_mv"]
    lines = ["The model moves its offset by ``TRIM_STEP_V`` for each step of the signed code. The "
             "model bench reads that step from the follower's offset on the transistors at codes "
             f"{listed(probes)} ({trim['step_mv']:.3f} mV at {TYPICAL}, against a mean step of "
             f"{mean:.3f} mV over the whole range in the trim_sweep bench). It then takes the "
             "code nearest to cancelling the model's own held error at 0.34 V, "
             f"{trim['code']:+d} at {TYPICAL}, and runs the model and the transistors at that "
             f"code ({data['model_run']}, ``{relative(model['folder'] / 'command.log')}``).", ""]
    rows = [[f"{side['vin']:.2f}", f"{side['model']:+.3f}", f"{side['circuit']:+.3f}",
             f"{side['difference']:+.3f}"] for side in trim["sides"].values()]
    lines += table(["vin (V)", "Model (mV)", "Transistors (mV)",
                    "Model against transistors (mV)"], rows)
    row = data["model_trim_row"]
    lines += [f"``{row['name']}`` holds the larger difference, {trim['difference']:+.3f} mV, "
              f"{bound_limit(row)} {row['unit']}.", ""]
    return lines


def document(data):
    report, core = data["report"], data["core"]
    commit, changes = data["tree"]
    state = f"commit {commit}" + (f", with uncommitted changes in {len(changes)} files"
                                  if changes else "")
    signoff_run = f"signoff run {CONFIG}"
    lines = [f".. Generated by {SCRIPT}. Edit the script or the runs, not this file.", ""]
    lines += heading("abide-hold datasheet", "=")
    lines += [f"This datasheet was generated by ``{SCRIPT}`` at {state}, from the runs listed "
              "at its end.", ""]

    lines += ["abide-hold is a 0.5 V sample-and-hold buffer on IHP SG13G2 for the "
              "maximum-power-point tracker of an energy-harvesting PMU. On each enable it wakes "
              "from power-down, samples the divided open-circuit voltage of the harvesting cell "
              "(0.30 to 0.38 V) onto a 2 pF cap_cmim through a pMOS T-switch, and holds it for "
              "the converter's comparator while the cell is loaded. The buffer is a three-stage "
              "reversed nested Miller OTA with a non-tailed bulk-driven pMOS input pair and a "
              "class-AB output, connected as a unity-gain follower. A six-bit trim, searched once "
              "in production, cancels the follower's offset. A sequencer on the PMU's 100 kHz "
              "clock runs each conversion.", ""]

    # pins and conditions
    lines += heading("Pins", "-")
    lines += table(["Pin", "Direction", "Function"], [list(pin) for pin in PINS])
    lines += ["trim[5:0] hold the code of the offset trim. They are static, driven from the PMU's "
              "one-time-programmable register, and all low leaves the IP untrimmed (see Offset "
              "trim).", ""]
    lines += heading("Operating conditions", "-")
    corner_rows = []
    for name, corner in data["corners"].items():
        corner_rows.append([name, corner["process"], corner["passives"], f"{corner['vdd']:g} V",
                            f"{corner['temp']:g} C", f"{corner['vdd_dig']:g} V"])
    lines += table(["Corner", "MOS", "R, C and HBT", "vdd", "Temperature", "vdd_dig (logic)"],
                   corner_rows)
    lines += ["The input is 0.30 to 0.38 V from a source of up to 1 MOhm, the load on vout is "
              f"10 pF and ibias is 10 nA, within {IBIAS_LOW_NA:g} to 10 nA: below {IBIAS_LOW_NA:g} nA "
              "the gbw row misses its limit at slow (U3 in doc/design_review.rst), and no run takes ibias "
              "above 10 nA. The testbenches use a 1 MOhm source at every corner and take ibias "
              "from a kit pMOS mirror leg that en turns off.", ""]

    # electrical characteristics
    lines += heading("Electrical characteristics", "-")
    lines += [f"Every value comes from ``{signoff_run}`` (report "
              f"``{relative(report['path'])}``, verdict {report['verdict']}). Min and max are "
              f"taken over every corner, input and sample of a row. Typ is the {TYPICAL} value, "
              f"and where a row has several at {TYPICAL} (inputs or samples), the one nearest "
              "its limit. The source says what was simulated: the OTA extracted from its "
              "layout, the sampler's schematic, the kit's device models alone, the "
              "real-number model, or the sequencer's RTL or routed netlist.", ""]
    header = ["Row", "Parameter", "Condition", "Min", "Typ", "Max", "Limit", "Unit", "Source"]
    titles = {"binding": "Specification", "stretch": "Stretch goals",
              "project": "Project rows"}
    for kind, entries in data["tables"].items():
        if entries:
            lines += heading(titles[kind], "~")
            lines += table(header, characteristic_rows(entries))
    missed = [f"``{row['name']}``" + (" (stretch)" if row["class"] == "stretch" else "")
              for entries in data["tables"].values() for row, reduced in entries
              if not reduced["met"]]
    if missed:
        lines += ["These rows are outside their limit in the run: " + ", ".join(missed) + ".", ""]
    if data["unmeasured"]:
        lines += ["These rows have no value in the run:", ""]
        lines += [f"- ``{name}``: {text}" for name, text in data["unmeasured"].items()]
        lines += [""]
    lines += [f".. figure:: {data['images']['loop_gain']}", "",
              f"   Loop gain of the follower at each corner, openloop bench on "
              f"{data['sources']['openloop']} (``{signoff_run}``).", ""]

    # conversion
    cycles, edges = data["cycles"], data["edges"]
    rise = data["latencies"]["start rising to en rising"]
    lines += heading("Conversion", "-")
    lines += [f"The sequencer runs one conversion on the {CLOCK_HZ / 1e3:g} kHz PMU clock. start "
              f"passes a two-flop synchroniser, so en and track rise together {span(rise[:2])} us "
              "after start rises, and the buffer wakes while the hold capacitor tracks the input. "
              "Track falls to take the sample, both switches rest "
              f"open for {length(cycles['GAP_CYCLES'])}, and hold then ties the middle node of "
              f"the T-switch to vout. Ready rises {length(cycles['SETTLE_CYCLES'])} later and "
              "stays high until start falls, and every output is low "
              f"{span(data['latencies']['start falling to en falling'][:2])} us after that.", ""]
    states = [
        ["IDLE", "until the synchronised start is high", "0", "0", "0", "0"],
        ["TRACK", length(cycles["TRACK_CYCLES"]), "1", "1", "0", "0"],
        ["GAP", length(cycles["GAP_CYCLES"]), "1", "0", "0", "0"],
        ["SETTLE", length(cycles["SETTLE_CYCLES"]), "1", "0", "1", "0"],
        ["READY", "until the synchronised start is low", "1", "0", "1", "1"],
    ]
    lines += table(["State", "Length", "en", "track", "hold", "ready"], states)
    lines += [f"In the cycle bench at {TYPICAL} with vin 0.34 V, track falls "
              f"{edges['track falls'] * 1e6:.1f} us, hold rises {edges['hold rises'] * 1e6:.1f} us "
              f"and ready rises {edges['ready rises'] * 1e6:.1f} us after en. The wake-up "
              "itself is set by the bias, which charges from the 10 nA of ibias.", ""]
    lines += [f".. figure:: {data['images']['conversion']}", "",
              f"   One conversion at {TYPICAL}, vin 0.34 V, cycle bench on "
              f"{data['sources']['cycle']} (``{signoff_run}``).", ""]

    lines += interface_section(data)
    lines += power_down_section(data)
    lines += rejection_section(data)

    # mismatch
    lines += heading("Mismatch", "-")
    lines += ["The held error of each mismatch sample is read from its own hold run with "
              "``benches/figures.py``, and the table is checked against "
              f"``{relative(data['mc_path'] / 'summary.md')}`` (``make mc``).", ""]
    mismatch_rows = [[row["corner"], f"{row['vin']:.2f}", str(row["count"]),
                      f"{row['mean']:.2f}", f"{row['sigma']:.2f}", f"{row['bound']:.2f}"]
                     for row in data["mismatch"]]
    lines += table(["Corner", "vin (V)", "Samples", "Mean (mV)", "Sigma (mV)",
                    "abs(mean) + 3 sigma (mV)"], mismatch_rows)
    largest = max(data["mismatch"], key=lambda row: row["bound"])
    lines += [f"The largest abs(mean) + 3 sigma is {largest['bound']:.2f} mV, at "
              f"{largest['corner']} with vin {largest['vin']:.2f} V, against the "
              f"{number(data['held_limit'])} mV that ``held_error`` allows.", ""]
    lines += [f".. figure:: {data['images']['mismatch']}", "",
              f"   Held error over mismatch at {TYPICAL}, hold bench on "
              f"{data['sources']['mismatch']} (``make mc``).", ""]

    lines += trim_section(data)

    # model
    model, summary = data["model"], data["record"]
    lines += heading("Model", "-")
    lines += ["The real-number SystemVerilog model takes its parameters from block runs of "
              f"the transistor circuit at the same corner. These are its parameters at "
              f"{TYPICAL}, from ``{relative(model['folder'] / 'model_params.svh')}`` "
              f"({data['model_run']}).", ""]
    parameter_rows = []
    for name, (label, scale, unit) in PARAMETERS.items():
        parameter_rows.append([f"``{name}``", label, number(model["parameters"][name] * scale),
                               unit])
    lines += table(["Parameter", "Meaning", "Value", "Unit"], parameter_rows)
    lines += [f"Wake-up is timed from en to vout within 2 mV of its value 200 us later, with "
              f"track held high, on both. At {TYPICAL} with vin 0.34 V the transistors take "
              f"{model['circuit_wake_us']:.1f} us and the model {model['model_wake_us']:.1f} us, "
              f"an error of {model['wake_error_pct']:+.1f} %.", ""]
    lines += [f".. figure:: {data['images']['model_wake']}", "",
              f"   Wake-up at {TYPICAL} of the real-number model and of the transistors on "
              f"{data['sources']['model']}, model bench ({data['model_run']}).", ""]
    decay = model["parameters"]["BIAS_DECAY_S"]
    lines += ["While en is low the sleep clamps pull every bias line to its rail, so after a "
              "sleep of a few microseconds the bias starts cold again. The model drains its bias "
              f"charge with the time constant BIAS_DECAY_S ({decay * 1e9:.3g} ns at {TYPICAL}) "
              f"and keeps under 1 % of it {decay * math.log(100) * 1e6:.2g} us after en falls. "
              "The model bench compares its wake-up with that of the transistors after en and "
              "track fall together and rise again, with the same measure:", ""]
    wakes = [["first, from a drained bias", f"{model['circuit_wake_us']:.1f}",
              f"{model['model_wake_us']:.1f}", f"{model['wake_error_pct']:+.1f}"]]
    for sleep, wake in model["sleeps"].items():
        wakes.append([f"after {sleep} us asleep", f"{wake['circuit_us']:.1f}",
                      f"{wake['model_us']:.1f}", f"{wake['error_pct']:+.1f}"])
    lines += table(["Wake-up", "Transistors (us)", "Model (us)", "Model against transistors (%)"],
                   wakes)
    record = summary["figures"]
    lines += [f"``make model`` runs the model through a transfer of "
              f"{int(record['conversions'][0])} inputs from 0.30 to 0.38 V and "
              f"{int(record['conversions'][1])} conversions at random inputs "
              f"(``{relative(summary['path'])}``).", ""]
    labels = {"error_min_mv": ("least held error", "mV"),
              "error_max_mv": ("largest held error", "mV"),
              "error_mean_mv": ("mean held error", "mV"),
              "error_sigma_mv": ("sigma of the held error", "mV"),
              "gain": ("gain, held against sampled", "none"),
              "offset_mv": ("offset of that line", "mV"),
              "nonlinearity_mv": ("largest distance from that line", "mV"),
              "ready_max_us": ("latest ready after en", "us")}
    lines += table(["Figure", "Transfer", "Random", "Unit"],
                   [[label, number(record[name][0]), number(record[name][1]), unit]
                    for name, (label, unit) in labels.items()])
    lines += [f".. figure:: {data['images']['held_error']}", "",
              "   Held error against the input, the real-number model's transfer as a line "
              f"(``make model``) and the hold runs on {data['sources']['hold']} as points "
              f"(``{signoff_run}``).", ""]
    lines += model_trim_lines(data)

    lines += layout_section(data["layout"])

    # runs
    lines += heading("Runs", "-")
    lines += [f"- ``{signoff_run}``: verdict {report['verdict']}, report "
              f"``{relative(report['path'])}``",
              f"- ``signoff run signoff/ota.toml``: verdict {core['verdict']}, report "
              f"``{relative(core['path'])}``"]
    layout = data["layout"]
    for config, name in ((SAMPLER_CONFIG, "sampler"), (MACRO_CONFIG, "macro"),
                         (UNMARKED_CONFIG, "unmarked")):
        lines += [f"- ``signoff run {config}``: verdict {layout[name]['verdict']}, report "
                  f"``{relative(layout[name]['path'])}``"]
    lines += [f"- ``make build/layout/{MACRO}.lef``: ``{relative(layout['lef'])}``",
              f"- ``make build/layout/{MACRO}.gds``: ``{relative(layout['log'])}``",
              f"- ``make mc``: ``{relative(data['mc_path'])}``, its trim runs in "
              f"``{relative(data['mc_path'] / 'trim')}``",
              f"- model bench: {data['model_run']}, ``{relative(model['folder'])}``",
              f"- ``make model``: ``{relative(summary['path'])}``",
              f"- {data['corners_run']}: ``{relative(data['corners_path'])}``, the "
              f"{listed(list(CORNER_BENCHES))} benches at {listed(list(data['corners']))}", ""]
    return "\n".join(lines)


def model_run_name(folder, signoff):
    root = Path(folder).resolve().parents[2]
    if root == Path(signoff).resolve():
        return f"``signoff run {CONFIG}``"
    if root == (ROOT / "build" / "model" / "sim").resolve():
        return "``make model``"
    return f"``signoff sim {CONFIG} model`` in ``{relative(root)}``"


def sleep_text(values, config_rows, corners):
    found = []
    for name, row in config_rows.items():
        if row["figure"] in ("supply.sleep_na", "supply.sleep_forward_mv") and name in values:
            for entry in nominal(values[name], TYPICAL):
                found.append((row, entry))
    currents = [entry["value"] for row, entry in found if row["figure"] == "supply.sleep_na"]
    forwards = [entry["value"] for row, entry in found
                if row["figure"] == "supply.sleep_forward_mv"]
    if not currents or not forwards:
        raise DatasheetError("values.csv has no sleep current or sleep forward bias at tt")
    return (f"At {TYPICAL} and {corners[TYPICAL]['temp']:g} C the power-down current into vdd and ibias is "
            f"{number(max(currents))} nA, and the largest source-to-well forward bias of the "
            f"input devices is {number(max(forwards))} mV, both read in the settled sleep state. "
            f"The specification sets the power-down current at {TYPICAL} alone.")


def gather(args):
    signoff = Path(args.signoff)
    corners, config_rows = read_config(ROOT / CONFIG)
    report = read_report(signoff)
    if report["name"] != Path(CONFIG).stem:
        raise DatasheetError(f"{relative(report['path'])} is the report of {report['name']}, "
                             f"expected {Path(CONFIG).stem}")
    core = read_report(args.core)
    same_circuit(signoff, args.core, "the core sign-off", part=True)
    values = read_values(signoff / "spec" / "values.csv", corners)

    data = {"report": report, "core": core, "corners": corners, "tree": tree_state()}
    data["tables"] = characteristics(config_rows, values, corners, signoff)
    data["unmeasured"] = {name: text for name, text in not_measured(report).items()
                          if name not in values}
    unexplained = [name for name in config_rows if name not in values
                   and name not in data["unmeasured"]]
    if unexplained:
        raise DatasheetError(f"values.csv has no value for {', '.join(unexplained)}, and the "
                             "report does not say why")
    data["sleep"] = sleep_text(values, config_rows, corners)
    held = config_rows.get("held_error")
    if not held or held["max"] is None:
        raise DatasheetError("the configuration has no held_error row with a limit")
    data["held_limit"] = held["max"]
    data["layout"] = macro_layout(args, core, signoff, corners)

    curves = {}
    for entry in figure_entries(config_rows, values, "openloop.phase_margin_deg"):
        if not entry["inputs"]:
            path = need_file(signoff / "spec" / "openloop" / entry["corner"] / "openloop.dat",
                             "openloop run")
            try:
                curves[entry["corner"]] = loop_gain(path)
            except figures.FigureError as error:
                raise DatasheetError(str(error)) from None
            if not math.isclose(curves[entry["corner"]][3], entry["value"], rel_tol=1e-5):
                raise DatasheetError(f"{relative(path)}: phase margin differs from values.csv")
    if set(curves) != set(corners):
        raise DatasheetError(f"openloop runs found at {sorted(curves)}, expected {list(corners)}")
    data["curves"] = {name: curves[name] for name in corners}

    data["cycles"] = sequencer_cycles(ROOT / SEQUENCER)
    data["waves"], data["start"], data["edges"] = conversion_edges(
        signoff / "spec" / "cycle" / f"{TYPICAL}_vin_0.34" / "cycle.dat", data["cycles"])
    sequencer_ports(ROOT / SEQUENCER)
    data["logic_log"] = signoff / "spec" / "logic" / TYPICAL / "logic" / "tb_sequencer.log"
    data["latencies"] = logic_latencies(data["logic_log"])
    data["timing"] = interface_timing(data["latencies"], data["edges"])
    data["points"] = held_points(config_rows, values, signoff, corners)

    data["mc_path"] = Path(args.mc)
    data["mismatch"], data["samples"] = mismatch(args.mc, signoff)
    if not any(corner == TYPICAL for corner, _ in data["samples"]):
        raise DatasheetError(f"make mc has no samples at {TYPICAL}")
    data["trim_table"], data["trim_codes"], data["trim_samples"] = trim_mismatch(
        args.mc, signoff, corners, data["samples"])
    data["trim_sweep"] = trim_sweeps(core, corners)
    data["signoff_trim"] = signoff_trim(config_rows, values, corners)
    data["model_trim_row"] = next(
        (row for row in config_rows.values() if row["figure"] == "model.trimmed_error_difference_mv"),
        None)
    if data["model_trim_row"] is None:
        raise DatasheetError("the configuration has no row on model.trimmed_error_difference_mv")

    model_folder = Path(args.model) if args.model else signoff / "spec" / "model" / TYPICAL
    data["model"] = model_run(model_folder, signoff)
    data["model_run"] = model_run_name(model_folder, signoff)
    data["record"] = model_summary(args.record, model_folder / "model_params.svh")

    data["corners_path"] = Path(args.corners)
    data["corners_run"] = corners_run_name(args.corners)
    data["corner_runs"] = corner_runs(args.corners, signoff, corners, data["cycles"])
    psrr = data["corner_runs"]["psrr"]
    names = {plot_input(run) for run in psrr.values()}
    if len(names) != 1:
        raise DatasheetError(f"the psrr runs hold {PLOT_VIN} V on different inputs")
    name = names.pop()
    data["plot_vin"] = next(iter(psrr.values()))["inputs"][name]
    data["rejection"] = {corner: rejection_curve(run["data"], name) for corner, run in psrr.items()}

    data["sources"] = {
        bench: netlist_words(bench_runs(signoff, bench), f"bench {bench}")
        for bench in ("openloop", "cycle", "hold")}
    data["sources"]["mismatch"] = netlist_words(
        bench_runs(Path(args.mc) / TYPICAL, "hold"), f"make mc at {TYPICAL}")
    data["sources"]["model"] = netlist_words([model_folder], "the model bench", logic=False)
    data["sources"]["trim_sweep"] = netlist_words(data["trim_sweep"]["runs"], "bench trim_sweep")

    # The trim bench writes its own decks, and every one of them runs the sequencer's RTL.
    data["sources"]["trim"] = netlist_words(bench_runs(signoff, "trim"), "bench trim", logic=True)
    data["sources"]["trim_mc"] = netlist_words(
        bench_runs(Path(args.mc) / "trim" / TYPICAL, "trim"), f"make mc's trim runs at {TYPICAL}",
        logic=True)
    for bench, runs in data["corner_runs"].items():
        data["sources"][bench] = netlist_words([run["folder"] for run in runs.values()],
                                               f"bench {bench}")
    return data


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default=str(ROOT / "build/signoff/abide_hold"),
                        help="signoff run of signoff/abide_hold.toml (default %(default)s)")
    parser.add_argument("--core", default=str(ROOT / "build/signoff/ota"),
                        help="signoff run of signoff/ota.toml (default %(default)s)")
    parser.add_argument("--macro", default=str(ROOT / "build/signoff/macro"),
                        help="signoff run of signoff/macro.toml (default %(default)s)")
    parser.add_argument("--sampler", default=str(ROOT / "build/signoff/sampler"),
                        help="signoff run of signoff/sampler.toml (default %(default)s)")
    parser.add_argument("--unmarked", default=str(ROOT / "build/signoff/ota_unmarked"),
                        help="signoff run of signoff/ota_unmarked.toml (default %(default)s)")
    parser.add_argument("--lef", default=str(ROOT / "build/layout/abide_hold.lef"),
                        help="LEF of the macro (default %(default)s)")
    parser.add_argument("--macro-log", default=str(ROOT / "build/layout/abide_hold.log"),
                        help="build log of the macro's GDS (default %(default)s)")
    parser.add_argument("--mc", default=str(ROOT / "build/mc"),
                        help="make mc runs (default %(default)s)")
    parser.add_argument("--model", help="model bench run folder, the one with model_params.svh "
                                        "(default SIGNOFF/spec/model/tt)")
    parser.add_argument("--record", default=str(ROOT / "build/model/record"),
                        help="make model record (default %(default)s)")
    parser.add_argument("--corners", default=str(ROOT / "build/corners"),
                        help="make corners runs, one folder for each corner "
                             "(default %(default)s)")
    parser.add_argument("--out", default=str(ROOT / "doc"),
                        help="folder for datasheet.rst and its plots (default %(default)s)")
    args = parser.parse_args(argv[1:])

    begun = time.monotonic()
    try:
        data = gather(args)
        signoff_run = f"signoff run {CONFIG}"
        images = {
            "loop_gain": plot_loop_gain(data["curves"], signoff_run),
            "rejection": plot_rejection(data["rejection"], data["plot_vin"],
                                        data["corners_run"].replace("``", "")),
            "conversion": plot_conversion(data["waves"], data["start"], signoff_run),
            "mismatch": plot_mismatch(data["samples"], "make mc"),
            "trim": plot_trim(*trim_reads(data["samples"], data["trim_samples"]), "make mc"),
            "model_wake": plot_model_wake(data["model"]["folder"], data["model"],
                                          data["model_run"].replace("``", "")),
            "held_error": plot_held_error(data["record"]["transfer"], data["points"],
                                          f"make model and {signoff_run}"),
        }
        data["images"] = {name: f"datasheet_{name}.png" for name in images}
        text = document(data)
    except (DatasheetError, figures.FigureError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, png in images.items():
        (out / data["images"][name]).write_bytes(png)
    (out / "datasheet.rst").write_text(text)
    written = [out / "datasheet.rst"] + [out / name for name in data["images"].values()]
    for path in written:
        print(f"wrote {relative(path)} ({path.stat().st_size / 1024:.0f} kB)")
    commit, changes = data["tree"]
    print(f"datasheet.py: commit {commit}, {len(changes)} uncommitted files, "
          f"{time.monotonic() - begun:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
