#!/usr/bin/env python3
"""Datasheet of abide-hold, written from the sign-off, mismatch and model runs in build/."""

import argparse
import csv
import hashlib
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

import figures  # noqa: E402
import mc  # noqa: E402
import record as model_record  # noqa: E402

SCRIPT = "doc/datasheet.py"
CONFIG = "signoff/abide_hold.toml"
TYPICAL = "tt"
CLOCK_HZ = 100e3
SEQUENCER = "rtl/abide_hold_sequencer.sv"
LAYOUT_PICTURE = "ota_layout.png"
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "configured", "layout")
DPI = 90
SIZE = (6, 3.5)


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
                "about": spec.get("about", name),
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


def bench_source(signoff, bench, netlist):
    """extracted core, schematic or kit model, from the cells each run of the bench held."""
    if bench in OWN_SOURCES:
        return OWN_SOURCES[bench]
    folder = Path(signoff) / "spec" / bench
    if not folder.is_dir():
        raise DatasheetError(f"{relative(folder)}: no such folder")
    found = set()
    for run in sorted(folder.iterdir()):
        path = need_file(run / "cells.spice", f"cells of bench {bench}")
        cells = tuple((name, bool(extracted)) for name, extracted, subckt
                      in CELL_LINE.findall(path.read_text(errors="replace")) if name == subckt)
        found.add(cells)
    if len(found) != 1:
        raise DatasheetError(f"the runs of bench {bench} hold different cells")
    cells = found.pop()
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

SUMMARY_LINE = re.compile(
    r"\| (\w+) \| ([0-9.]+) \| (\d+) \| (-?[0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \|")


def read_mc_summary(path):
    path = need_file(path, "make mc summary")
    rows = []
    lines = path.read_text().splitlines()
    table = [line for line in lines if line.startswith("|")]
    if len(table) < 3:
        raise DatasheetError(f"{relative(path)}: no table")
    for line in table[2:]:
        match = SUMMARY_LINE.fullmatch(line.strip())
        if not match:
            raise DatasheetError(f"{relative(path)}: line {line!r} does not parse")
        corner, vin, count, mean, sigma, bound = match.groups()
        rows.append({"corner": corner, "vin": float(vin), "count": int(count),
                     "mean": float(mean), "sigma": float(sigma), "bound": float(bound)})
    return rows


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


# model

PARAMETER = re.compile(r"\.(\w+)\(([^)]*)\)")
PARAMETERS = {
    "VDD_V": ("supply", 1, "V"),
    "WAKE_DELAY_S": ("wake delay", 1e6, "us"),
    "SLEW_V_PER_S": ("output slew", 1e-3, "mV/us"),
    "TAU_FOLLOWER_S": ("settling time constant of the follower", 1e6, "us"),
    "OFFSET_LOW_V": ("follower offset at the low input", 1e3, "mV"),
    "OFFSET_HIGH_V": ("follower offset at the high input", 1e3, "mV"),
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


def read_printed(path, names):
    path = need_file(path, "model bench output")
    text = path.read_text(errors="replace")
    found = {}
    for name in names:
        matches = re.findall(rf"^{name} = (\S+)$", text, flags=re.MULTILINE)
        if len(matches) != 1:
            raise DatasheetError(f"{relative(path)}: {name} is printed {len(matches)} times")
        try:
            found[name] = float(matches[0])
        except ValueError:
            raise DatasheetError(f"{relative(path)}: {name} = {matches[0]} does not parse") from None
    return found


def model_run(folder, signoff):
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{relative(folder)}: no model bench run there (give --model)")
    same_circuit(signoff, folder.parents[2], "the model bench run")
    parameters = read_parameters(folder / "model_params.svh")
    printed = read_printed(folder / "command.log",
                           ["wake_error_pct", "circuit_wake_us", "model_wake_us"])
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
            "model_wake_us": model, "wake_error_pct": (model - circuit) / circuit * 100}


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
    ("ibias", "input", "10 nA reference current from the PMU, sourced into the pin"),
    ("vin", "input", "divided open-circuit voltage of the harvesting cell, 0.30 to 0.38 V"),
    ("en", "input", "1.2 V logic, high wakes the buffer"),
    ("track", "input", "1.2 V logic, high closes the sampling switch"),
    ("hold", "input", "1.2 V logic, high ties the switch's middle node to vout while holding"),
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
              "class-AB output, connected as a unity-gain follower. A sequencer on the PMU's "
              "100 kHz clock runs each conversion.", ""]

    # pins and conditions
    lines += heading("Pins", "-")
    lines += table(["Pin", "Direction", "Function"], [list(pin) for pin in PINS])
    lines += heading("Operating conditions", "-")
    corner_rows = []
    for name, corner in data["corners"].items():
        corner_rows.append([name, corner["process"], corner["passives"], f"{corner['vdd']:g} V",
                            f"{corner['temp']:g} C", f"{corner['vdd_dig']:g} V"])
    lines += table(["Corner", "MOS", "R, C and HBT", "vdd", "Temperature", "vdd_dig (logic)"],
                   corner_rows)
    lines += ["The input is 0.30 to 0.38 V from a source of up to 1 MOhm, the load on vout is "
              "10 pF and ibias is 10 nA. The testbenches use a 1 MOhm source at every corner "
              "and take ibias from a kit pMOS mirror leg that en turns off.", ""]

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
              f"   Loop gain of the follower at each corner (openloop bench, extracted OTA, "
              f"``{signoff_run}``).", ""]

    # conversion
    cycles, edges = data["cycles"], data["edges"]
    period_us = 1e6 / CLOCK_HZ
    lines += heading("Conversion", "-")
    lines += ["The sequencer runs one conversion on the 100 kHz PMU clock. The first clock edge "
              "that sees start high raises en and track together, so the buffer wakes while the "
              "hold capacitor tracks the input. Track falls to take the sample, both switches "
              "rest open for a cycle, and hold then ties the middle node of the T-switch to "
              "vout. Ready rises one cycle later and stays high until start falls, which "
              "returns every output low at the next edge.", ""]

    def length(count):
        return f"{count} cycle{'s' * (count != 1)} ({count * period_us:g} us)"

    states = [
        ["IDLE", "until a clock edge sees start high", "0", "0", "0", "0"],
        ["TRACK", length(cycles["TRACK_CYCLES"]), "1", "1", "0", "0"],
        ["GAP", length(cycles["GAP_CYCLES"]), "1", "0", "0", "0"],
        ["SETTLE", length(cycles["SETTLE_CYCLES"]), "1", "0", "1", "0"],
        ["READY", "until start falls", "1", "0", "1", "1"],
    ]
    lines += table(["State", "Length", "en", "track", "hold", "ready"], states)
    lines += [f"In the cycle bench at {TYPICAL} with vin 0.34 V, track falls "
              f"{edges['track falls'] * 1e6:.1f} us, hold rises {edges['hold rises'] * 1e6:.1f} us "
              f"and ready rises {edges['ready rises'] * 1e6:.1f} us after en. The wake-up "
              "itself is set by the bias, which charges from the 10 nA of ibias.", ""]
    lines += [f".. figure:: {data['images']['conversion']}", "",
              f"   One conversion at {TYPICAL}, vin 0.34 V (cycle bench, ``{signoff_run}``).", ""]

    # power-down
    lines += heading("Power-down", "-")
    sleep = data["sleep"]
    lines += ["With en low the bias opens the path from ibias, so every stage of the OTA is "
              "off, and with track and hold low the sampling switch is open. vout rests near "
              "vdd and the hold node keeps no value, so every conversion starts from a fresh "
              "sample. " + sleep, ""]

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
              f"   Held error over mismatch at {TYPICAL} (hold bench, ``make mc``).", ""]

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
              f"   Wake-up of the model and the transistors at {TYPICAL} (model bench, "
              f"{data['model_run']}).", ""]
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
              "   Held error against the input, the model's transfer as a line and the "
              f"transistors' hold runs as points (``make model`` and ``{signoff_run}``).", ""]

    # layout
    lines += heading("Layout", "-")
    area = core["figures"].get("ota.area_um2")
    if area is None:
        raise DatasheetError(f"{relative(core['path'])}: no figure ota.area_um2")
    lines += [f"The OTA is drawn as one flat cell of {area:.0f} um2 by ``layout/ota.py``. "
              f"``signoff run signoff/ota.toml`` ends in {core['verdict']}: "
              + ", ".join(data["core_checks"]) + ". The sampler and the hold capacitor are "
              "not drawn yet.", ""]
    lines += [f".. figure:: {data['layout']}", "",
              "   OTA layout, written by ``layout/ota.py``.", ""]

    # runs
    lines += heading("Runs", "-")
    lines += [f"- ``{signoff_run}``: verdict {report['verdict']}, report "
              f"``{relative(report['path'])}``",
              f"- ``signoff run signoff/ota.toml``: verdict {core['verdict']}, report "
              f"``{relative(core['path'])}``",
              f"- ``make mc``: ``{relative(data['mc_path'])}``",
              f"- model bench: {data['model_run']}, ``{relative(model['folder'])}``",
              f"- ``make model``: ``{relative(summary['path'])}``", ""]
    return "\n".join(lines)


def model_run_name(folder, signoff):
    root = Path(folder).resolve().parents[2]
    if root == Path(signoff).resolve():
        return f"``signoff run {CONFIG}``"
    if root == (ROOT / "build" / "model" / "sim").resolve():
        return "``make model``"
    return f"``signoff sim {CONFIG} model`` in ``{relative(root)}``"


def core_checks(core):
    words = []
    for check in ("drc", "lvs", "pex"):
        entry = core["checks"].get(check)
        if not entry or not entry.get("items"):
            raise DatasheetError(f"{relative(core['path'])}: no {check} check")
        for item in entry["items"]:
            words.append(f"{check.upper()} {item['status']} ({item['text']})")
    return words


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
    data["core_checks"] = core_checks(core)
    picture = need_file(ROOT / "doc" / LAYOUT_PICTURE, "layout picture")
    data["layout"] = os.path.relpath(picture, Path(args.out).resolve())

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
    data["points"] = held_points(config_rows, values, signoff, corners)

    data["mc_path"] = Path(args.mc)
    data["mismatch"], data["samples"] = mismatch(args.mc, signoff)
    if not any(corner == TYPICAL for corner, _ in data["samples"]):
        raise DatasheetError(f"make mc has no samples at {TYPICAL}")

    model_folder = Path(args.model) if args.model else signoff / "spec" / "model" / TYPICAL
    data["model"] = model_run(model_folder, signoff)
    data["model_run"] = model_run_name(model_folder, signoff)
    data["record"] = model_summary(args.record, model_folder / "model_params.svh")
    return data


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default=str(ROOT / "build/signoff/abide_hold"),
                        help="signoff run of signoff/abide_hold.toml (default %(default)s)")
    parser.add_argument("--core", default=str(ROOT / "build/signoff/ota"),
                        help="signoff run of signoff/ota.toml (default %(default)s)")
    parser.add_argument("--mc", default=str(ROOT / "build/mc"),
                        help="make mc runs (default %(default)s)")
    parser.add_argument("--model", help="model bench run folder, the one with model_params.svh "
                                        "(default SIGNOFF/spec/model/tt)")
    parser.add_argument("--record", default=str(ROOT / "build/model/record"),
                        help="make model record (default %(default)s)")
    parser.add_argument("--out", default=str(ROOT / "doc"),
                        help="folder for datasheet.rst and its plots (default %(default)s)")
    args = parser.parse_args(argv[1:])

    begun = time.monotonic()
    try:
        data = gather(args)
        signoff_run = f"signoff run {CONFIG}"
        images = {
            "loop_gain": plot_loop_gain(data["curves"], signoff_run),
            "conversion": plot_conversion(data["waves"], data["start"], signoff_run),
            "mismatch": plot_mismatch(data["samples"], "make mc"),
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
