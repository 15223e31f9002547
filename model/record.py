#!/usr/bin/env python3
"""Transfer and 1,000 conversions on the model, with the parameters of one model bench run."""

import argparse
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402

COLUMNS = ["index", "vin_v", "sampled_v", "held_v", "ready_us"]


class RecordError(Exception):
    pass


def read_table(path, count):
    lines = Path(path).read_text().splitlines() if Path(path).is_file() else []
    if not lines or lines[0].split() != COLUMNS:
        raise RecordError(f"{path}: missing or without its header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: does not parse") from None
        if len(values) != len(COLUMNS) or not all(math.isfinite(v) for v in values):
            raise RecordError(f"{path}:{number}: {len(fields)} fields or a NaN")
        rows.append(values)
    if len(rows) != count:
        raise RecordError(f"{path}: {len(rows)} conversions, expected {count}")
    return np.array(rows)


def summarise(table):
    """Held error and the straight line through held against sampled input."""
    sampled = table[:, 2]
    held = table[:, 3]
    error = held - sampled
    gain, offset = np.polyfit(sampled, held, 1)
    residual = held - (gain * sampled + offset)
    return {
        "conversions": len(table),
        "error_min_mv": float(error.min() * 1e3),
        "error_max_mv": float(error.max() * 1e3),
        "error_mean_mv": float(error.mean() * 1e3),
        "error_sigma_mv": float(error.std(ddof=1) * 1e3),
        "gain": float(gain),
        "offset_mv": float(offset * 1e3),
        "nonlinearity_mv": float(np.abs(residual).max() * 1e3),
        "ready_max_us": float(table[:, 4].max()),
    }


def run(image, folder, mode, count, seed):
    path = folder / f"{mode}.txt"
    subprocess.run(["vvp", "-n", str(image), f"+mode={mode}", f"+count={count}",
                    f"+seed={seed}", f"+out={path}"], check=True, timeout=3600,
                   stdout=subprocess.DEVNULL)
    return read_table(path, count)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="model bench run folder with model_params.svh")
    parser.add_argument("out", type=Path)
    parser.add_argument("--points", type=int, default=81)
    parser.add_argument("--conversions", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)

    if not (args.run / "model_params.svh").is_file():
        raise RecordError(f"{args.run}: no model_params.svh")
    args.out.mkdir(parents=True, exist_ok=True)
    image = bench.compile_model(args.run, args.out / "record.vvp")

    transfer = summarise(run(image, args.out, "transfer", args.points, args.seed))
    conversions = summarise(run(image, args.out, "random", args.conversions, args.seed))

    lines = [f"Model record from the parameters in {args.run}/model_params.svh",
             f"transfer: {args.points} inputs from 0.30 to 0.38 V; "
             f"random: {args.conversions} inputs, seed {args.seed}", ""]
    lines.append(f"{'figure':<18}{'transfer':>12}{'random':>12}")
    for name in transfer:
        lines.append(f"{name:<18}{transfer[name]:>12.4g}{conversions[name]:>12.4g}")
    text = "\n".join(lines) + "\n"
    (args.out / "summary.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RecordError, subprocess.CalledProcessError, subprocess.TimeoutExpired, OSError) as error:
        print(f"model record: {error}", file=sys.stderr)
        sys.exit(1)
