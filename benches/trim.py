#!/usr/bin/env python3
"""Trim bench: production's trim search on one sample, then the held error at the code found."""

import math
import re
import shutil
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

import figures
from figures import FigureError, worse

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
SEQUENCER = ROOT / "build" / "rtl" / "abide_hold_sequencer.vvp"

# production test conditions, on the corner's process
SEARCH_TEMP = 27.0
SEARCH_VDD = 0.5
SEARCH_VDD_DIG = 1.2
SEARCH_VIN = 0.34

READ_INPUTS = (("low", 0.30), ("high", 0.38))
DROP = 0.2              # input step after sampling, as in hold.sp
MAGNITUDE_BITS = 5
PIN_TOLERANCE = 1e-3    # V, trim pins against 0 or vdd_dig
LEVEL_TOLERANCE = 1e-6  # V, supplies and input against the setting
HANG_GUARD = 900        # s, one ngspice run; a run takes a few seconds

# any of these in a log voids the run, as in signoff's own deck runs
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|^Undefined parameter|Unable to open input file|"
                   r"Message: .*(failed to|cannot open|mismatched)|simulation has already run")

Setting = namedtuple("Setting", "sign magnitude vin drop vdd vdd_dig temp")


# search

def signed_code(sign, magnitude):
    return -magnitude if sign else magnitude


def pins(sign, magnitude):
    """{trim5: 0 or 1, ..., trim0: 0 or 1} of a code."""
    levels = {"trim5": int(sign)}
    for bit in reversed(range(MAGNITUDE_BITS)):
        levels[f"trim{bit}"] = magnitude >> bit & 1
    return levels


def search(convert):
    """Successive approximation of the trim code, as production test runs it.

    convert(sign, magnitude) runs one conversion and gives vout minus vin in mV, of which the
    comparator sees only whether it is above zero. The first conversion, at code 0, sets the sign
    bit to that answer, so that the trim pulls vout back towards vin. Each magnitude bit from
    trim[4] down is then tried and kept while the comparator still answers as at code 0. A sample
    above zero by less than one step thus ends at -0: trim[5] high and trim[4:0] low.

    Returns the sign bit, the magnitude and the error at code 0.
    """
    untrimmed = convert(0, 0)
    above = untrimmed > 0
    sign = int(above)
    magnitude = 0
    for bit in reversed(range(MAGNITUDE_BITS)):
        trial = magnitude | 1 << bit
        if (convert(sign, trial) > 0) == above:
            magnitude = trial
    return sign, magnitude, untrimmed


# reading a conversion

def run_temperature(log):
    """The one temperature in C that ngspice names for its analyses in a log."""
    found = set(re.findall(r"(?m)^Doing analysis at TEMP = (\S+) ", log))
    if len(found) != 1:
        raise FigureError(f"the log names {len(found)} analysis temperatures, expected one")
    word = found.pop()
    try:
        return float(word)
    except ValueError:
        raise FigureError(f"analysis temperature {word} does not parse") from None


def read_conversion(path, log, setting):
    """vout minus the sampled input 200 us after hold rises, in mV, as the hold bench reads it.

    The run's temperature, supplies, input and trim pins must be those of the setting, so a
    parameter that did not reach the circuit fails here rather than steering the search.
    """
    temp = run_temperature(log)
    if abs(temp - setting.temp) > 1e-6:
        raise FigureError(f"{path}: run at {temp:g} C, expected {setting.temp:g} C")

    w = figures.Waves(path, scale="time")
    t = w.time()
    for name, level in (("v(vdd)", setting.vdd), ("v(vdig)", setting.vdd_dig)):
        if np.max(np.abs(w.real(name) - level)) > LEVEL_TOLERANCE:
            raise FigureError(f"{path}: {name} is not held at {level:g} V")
    for name, bit in pins(setting.sign, setting.magnitude).items():
        level = bit * setting.vdd_dig
        if np.max(np.abs(w.real(name) - level)) > PIN_TOLERANCE:
            raise FigureError(f"{path}: {name} is not held at {level:g} V")

    # input before and after its step
    vs = w.real("v(vs)")
    for where, level in ((0, setting.vin), (-1, (1 - setting.drop) * setting.vin)):
        if abs(vs[where] - level) > LEVEL_TOLERANCE:
            raise FigureError(f"{path}: v(vs) is {vs[where]:.6g} V at {t[where] * 1e6:.6g} us, "
                              f"expected {level:.6g} V")

    return figures.held_error(w)


# decks

def replace_once(text, old, new, what):
    if text.count(old) != 1:
        raise FigureError(f"{what} holds {old!r} {text.count(old)} times, expected once")
    return text.replace(old, new)


def conversion_deck(hold, name, setting):
    """hold.sp at one setting, with its control block replaced by one that writes name.dat."""
    lines = hold.splitlines()
    starts = [i for i, line in enumerate(lines) if line.strip().lower() == ".control"]
    stops = [i for i, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(stops) != 1 or stops[0] < starts[0]:
        raise FigureError("hold.sp has no single control block")
    body = [line for line in lines[1:starts[0]] + lines[stops[0] + 1:] if line.strip().lower() != ".end"]

    # the hold bench's input step, as a parameter
    step = f"{{{1 - DROP:g}*vin}}"
    text = replace_once("\n".join(body), step, "{(1-drop)*vin}", "hold.sp")

    # Later .param lines override the header's and the fixture's, as signoff's own runs do.
    levels = " ".join(f"{pin}={bit}" for pin, bit in pins(setting.sign, setting.magnitude).items())
    probes = [f'let {pin} = v("trim[{pin[-1]}]")' for pin in pins(0, 0)]
    return "\n".join([
        "abide-hold trim: one conversion of the trim search or its reads",
        ".include header.spice",
        ".include cells.spice",
        text,
        f".param vdd={setting.vdd:.10g} vdd_dig={setting.vdd_dig:.10g}",
        f".param vin={setting.vin:.10g} drop={setting.drop:.10g}",
        f".param {levels}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"option temp={setting.temp:.10g}",
        "run",
        *probes,
        f"wrdata {name}.dat v(vout) v(vs) v(en) v(track) v(hold) v(vdd) v(vdig) {' '.join(pins(0, 0))}",
        ".endc",
        ".end",
    ]) + "\n"


# runs

def number(name):
    text = figures.environment(name)
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"{name}={text!r} is not a number") from None
    if not math.isfinite(value):
        raise FigureError(f"{name}={text!r} is not finite")
    return value


def prepare(folder):
    """Start-up file, models, cells, the IP and the conversion fixture in folder; hold.sp's text."""
    figures.command_folder(folder, ["set norefvalue", "set numdgt=10"])
    conversion = (BENCHES / "conversion.inc").read_text()
    (folder / "conversion.inc").write_text(
        replace_once(conversion, ".include ../cells/abide_hold.spice", ".include ip.spice", "conversion.inc"))
    shutil.copy(BENCHES / "fixture.inc", folder / "fixture.inc")

    # ngspice lowers the case of sim_args, so the image is linked under a lower-case name
    if not SEQUENCER.is_file():
        raise FigureError(f"{SEQUENCER}: no such file (make rtl)")
    link = folder / "sequencer.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(SEQUENCER)
    sequencer = (BENCHES / "sequencer.inc").read_text()
    (folder / "sequencer.inc").write_text(
        replace_once(sequencer, "$ROOT/build/rtl/abide_hold_sequencer.vvp", "./sequencer.vvp", "sequencer.inc"))

    return (BENCHES / "hold.sp").read_text()


def faults(log):
    """The lines of an ngspice log that void its run."""
    return [line.strip() for line in log.splitlines() if ERROR.search(line)]


def simulate(folder, name, text):
    """Run one deck in batch; its log."""
    (folder / f"{name}.sp").write_text(text)
    (folder / f"{name}.dat").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=HANG_GUARD)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = faults(log)
    if result.returncode != 0 or failed:
        reason = failed[0] if failed else f"exit status {result.returncode}"
        raise FigureError(f"{name}.sp failed ({reason}), see {folder / (name + '.log')}")
    if "Transient op" in log:
        print(f"note: {name}.sp took its operating point from ngspice's transient fallback", file=sys.stderr)
    return log


def convert(folder, hold, name, setting):
    log = simulate(folder, name, conversion_deck(hold, name, setting))
    return read_conversion(folder / f"{name}.dat", log, setting)


def main():
    folder = Path(figures.environment("SIGNOFF_DIR")).resolve()
    vdd, vdd_dig, temp = number("SIGNOFF_VDD"), number("SIGNOFF_VDD_DIG"), number("SIGNOFF_TEMP")
    hold = prepare(folder)

    # The Icarus image can't be run twice in one ngspice process, so each conversion is its own
    # run. Every run reads the same header and netlist and so draws the same mismatch.
    count = 0

    def at_test(sign, magnitude):
        nonlocal count
        count += 1
        setting = Setting(sign, magnitude, SEARCH_VIN, 0.0, SEARCH_VDD, SEARCH_VDD_DIG, SEARCH_TEMP)
        return convert(folder, hold, f"search_{count}", setting)

    sign, magnitude, untrimmed = search(at_test)

    # held error at the code found, at the corner's own supplies and temperature
    errors = {label: convert(folder, hold, f"read_{label}",
                             Setting(sign, magnitude, vin, DROP, vdd, vdd_dig, temp))
              for label, vin in READ_INPUTS}

    print(f"code = {signed_code(sign, magnitude)}")
    print(f"code_abs = {magnitude}")
    print(f"sign = {sign}")
    for label, error in errors.items():
        print(f"error_{label}_mv = {error:.6g}")
    print(f"error_mv = {worse(errors['low'], errors['high']):.6g}")
    print(f"untrimmed_mv = {untrimmed:.6g}")


if __name__ == "__main__":
    try:
        with np.errstate(all="raise"):
            main()
    except (FigureError, subprocess.TimeoutExpired, OSError, FloatingPointError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        sys.exit(1)
