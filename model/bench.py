#!/usr/bin/env python3
"""Model bench: characterise the blocks, run the model with what was measured, compare."""

import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import figures  # noqa: E402
from figures import FigureError, Waves, edge, value_at, window, worse  # noqa: E402

DECKS = ROOT / "model" / "decks"
SOURCES = [ROOT / "model" / "tb_model.sv", ROOT / "model" / "abide_hold_model.sv",
           ROOT / "rtl" / "abide_hold_sequencer.sv"]

R_SOURCE = 1e6          # source resistance of every bench
CHARGE_STEP = 10e-3     # input step of ip_hold.sp at 10 us
SMALL_STEP = -5e-3      # input step of ota_follower.sp at 260 us
VIN_WAKE = 0.34
VIN_LOW = 0.30
VIN_HIGH = 0.38
WAKE_RUN_US = 250
SLEEPS_US = (10, 100)   # sleep between the two wake-ups of ip_sleep.sp
# en rises at the third clock edge after start (45 us), ready 100 us later, and the droop is read
# 1 ms after ready
CONVERSION_RUN_US = 1160
# bias lines of the OTA, drained to their rails by the sleep clamps
BIAS_LINES = ("vbn", "vbp", "vg1", "vg2")
DRAINED = 0.1           # share of its swing that a bias line keeps when it counts as drained
TRIM_PROBES = (-16, 0, 16)  # signed codes at which the follower's offset is read
TRIM_LARGEST = 31


# measures of the block runs

def step_time(t, y, size):
    """First time that y has moved half of a known step from its start."""
    times = figures.crossings(t, y, y[0] + size / 2, rising=size > 0)
    if not times:
        raise FigureError(f"no step of {size * 1e3:+.3g} mV")
    return float(times[0])


def descent(t, y, start, vdd, final):
    """Delay and slew of the output's last fall from vdd to its final value.

    The fall is timed between 10 % and 50 % of the swing. The delay is when a
    ramp at that slew would have left vdd, counted from start.
    """
    swing = vdd - final
    if swing <= 0:
        raise FigureError(f"the output ends at {final:.4f} V, not below vdd ({vdd:.4f} V)")
    upper = vdd - 0.1 * swing
    lower = vdd - 0.5 * swing
    falls = [when for when in figures.crossings(t, y, upper, rising=False) if when >= start]
    if not falls:
        raise FigureError("the output never falls from vdd")
    t_upper = falls[-1]
    after = [when for when in figures.crossings(t, y, lower, rising=False) if when > t_upper]
    if not after:
        raise FigureError("the output does not fall through half its swing")
    slew = 0.4 * swing / (after[0] - t_upper)
    delay = t_upper - 0.1 * swing / slew - start
    return delay, slew


def tail_tau(t, y, start, stop):
    """Time constant of the settling tail after a small step, from 50 % to 10 % of it."""
    before = value_at(t, y, start, "output before the step")
    after = value_at(t, y, stop, "output after the step")
    size = abs(before - after)
    if size == 0:
        raise FigureError("the output does not move after the step")
    times, values = window(t, y, start, stop, "step")
    error = np.abs(values - after)

    def last_above(share):
        above = np.nonzero(error > share * size)[0]
        if above.size == 0 or above[-1] + 1 >= len(times):
            raise FigureError(f"the step never settles within {share:.0%}")
        i = int(above[-1])
        level = share * size
        return times[i] + (error[i] - level) / (error[i] - error[i + 1]) \
            * (times[i + 1] - times[i])

    return (last_above(0.1) - last_above(0.5)) / math.log(5)


def bias_decay(t, lines, start, stop):
    """Time constant of the bias draining after en falls, from the slowest of its lines.

    Each line is timed from start until it is last more than DRAINED of its swing away from its
    value at stop, the swing being taken from 1 us before start. The slowest time is that of an
    exponential which keeps the same share at the same moment.
    """
    if not lines:
        raise FigureError("no bias line to read")
    slowest = 0.0
    for name, y in lines.items():
        awake = value_at(t, y, start - 1e-6, f"{name} awake")
        asleep = value_at(t, y, stop, f"{name} asleep")
        swing = abs(awake - asleep)
        if swing < 10e-3:
            raise FigureError(f"{name} moves {swing * 1e3:.3g} mV when en falls")
        level = DRAINED * swing
        times, values = window(t, y, start, stop, name)
        distance = np.abs(values - asleep)
        away = np.nonzero(distance > level)[0]
        if away.size == 0:
            raise FigureError(f"{name} is drained as en falls")

        # the window ends on the value at stop, so a sample after the last one away exists
        i = int(away[-1])
        drained = times[i] + (distance[i] - level) / (distance[i] - distance[i + 1]) \
            * (times[i + 1] - times[i])
        if drained - start > 0.5 * (stop - start):
            raise FigureError(f"{name} is still draining {(stop - start) * 1e6:.3g} us after en falls")
        slowest = max(slowest, drained - start)
    return slowest / math.log(1 / DRAINED)


def tracked_charge(t, source, node, start, stop):
    """Charge through the source resistance between start and stop."""
    times, current = window(t, (source - node) / R_SOURCE, start, stop, "charge")
    return float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(times)))


def hold_node(path):
    """Capacitance, pedestal, droop rate and follower offset from one ip_hold run."""
    w = Waves(path, scale="time")
    t = w.time()
    hn = w.real("hn")
    t_step = step_time(t, w.real("v(vs)"), CHARGE_STEP)
    t_sample = edge(w, "v(track)", rising=False)
    t_hold = edge(w, "v(hold)", rising=True)
    if not t_step < t_sample < t_hold:
        raise FigureError(f"{path}: input step, track and hold are out of order")

    charge = tracked_charge(t, w.real("v(vs)"), w.real("v(vin)"), t_step, t_sample - 5e-6)
    sampled = value_at(t, hn, t_sample - 0.5e-6, "hn before sampling")
    settled = value_at(t, hn, t_hold + 5e-6, "hn in hold")
    droop_start = t_hold + 20e-6
    droop_stop = float(t[-1])
    if droop_stop - droop_start < 100e-6:
        raise FigureError(f"{path}: less than 100 us of hold to read the droop from")
    held = value_at(t, hn, droop_stop, "hn")
    droop = (held - value_at(t, hn, droop_start, "hn")) / (droop_stop - droop_start)
    return {
        "c_hold_f": charge / CHARGE_STEP,
        "sampled_v": sampled,
        "pedestal_v": settled - sampled,
        "droop_v_per_s": droop,
        "offset_v": value_at(t, w.real("v(vout)"), droop_stop, "v(vout)") - held,
    }


def follower(path, vdd):
    """Wake delay, slew, tail time constant and bias decay of the OTA follower."""
    w = Waves(path, scale="time")
    t = w.time()
    out = w.real("v(out)")
    inp = w.real("v(inp)")
    t_en = edge(w, "v(en)", rising=True)
    t_off = edge(w, "v(en)", rising=False, after=t_en)
    t_step = step_time(t, inp, SMALL_STEP)
    settled = t_en + 200e-6
    if settled >= t_step:
        raise FigureError(f"{path}: the input steps before the follower has settled")
    if t_step >= t_off:
        raise FigureError(f"{path}: en falls before the input steps")

    final = value_at(t, out, settled, "v(out)")
    delay, slew = descent(t, out, t_en, vdd, final)
    lines = {name: w.real(name) for name in BIAS_LINES}
    return {
        "wake_delay_s": delay,
        "slew_v_per_s": slew,
        # the en edge kicks the output, so the tail ends 1 us before it
        "tau_follower_s": tail_tau(t, out, t_step, t_off - 1e-6),
        "bias_decay_s": bias_decay(t, lines, t_off, float(t[-1])),
    }


def second_wake(path):
    """en rising after the first sleep to vout within 2 mV of its value 200 us later, in us."""
    asleep = edge(Waves(path, scale="time"), "v(en)", rising=False)
    return figures.wake_up(path, after=asleep)


def worst(cycles):
    """Latest settling and smallest ready margin of several conversions."""
    return (max(cycle["settle_us"] for cycle in cycles),
            min(cycle["ready_margin_us"] for cycle in cycles))


# trim

def trim_pins(code):
    """Deck parameters trim5 to trim0 of a signed code, sign and magnitude."""
    if not isinstance(code, int) or abs(code) > TRIM_LARGEST:
        raise FigureError(f"trim code {code!r} is not a whole number from -{TRIM_LARGEST} to {TRIM_LARGEST}")
    pins = {"trim5": int(code < 0)}
    for bit in range(4, -1, -1):
        pins[f"trim{bit}"] = (abs(code) >> bit) & 1
    return pins


def trim_step(offsets):
    """Offset change per step of signed code, between the outermost codes read.

    offsets maps signed codes to the follower's offset, and must hold code 0 and codes of both
    signs. The offset must rise with the code, as the DAC's sign says.
    """
    codes = sorted(offsets)
    if 0 not in offsets or codes[0] >= 0 or codes[-1] <= 0:
        raise FigureError(f"offsets at codes {codes}, expected 0 and codes of both signs")
    values = [offsets[code] for code in codes]
    if not all(math.isfinite(value) for value in values):
        raise FigureError(f"offsets {values} are not all finite")
    if any(after <= before for before, after in zip(values, values[1:])):
        readings = ", ".join(f"{code:+d}: {value * 1e3:.4g} mV" for code, value in offsets.items())
        raise FigureError(f"the offset does not rise with the trim code ({readings})")
    return (values[-1] - values[0]) / (codes[-1] - codes[0])


def cancelling_code(error, step):
    """Signed code nearest to cancelling a held error, with the offset's step per code."""
    if not (math.isfinite(error) and math.isfinite(step) and step > 0):
        raise FigureError(f"no trim code for an error of {error} V at a step of {step} V")
    steps = -error / step
    code = int(math.copysign(math.floor(abs(steps) + 0.5), steps))
    if abs(code) > TRIM_LARGEST:
        raise FigureError(f"{error * 1e3:.4g} mV needs {code} steps of {step * 1e3:.4g} mV, "
                          f"beyond the trim's {TRIM_LARGEST}")
    return code


# runs

def prepare(folder):
    """Start-up file, the circuit's two blocks wired as the IP, and the fixture."""
    figures.command_folder(folder)
    shutil.copy(ROOT / "benches" / "fixture.inc", folder / "fixture.inc")


def flat_ota(netlist):
    """Whether the netlist's ota is the extracted flat cell, without its schematic's Xin."""
    body = re.search(r"^\.subckt ota\b.*?^\.ends", netlist, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if body is None:
        raise FigureError("the netlist has no .subckt ota")
    return re.search(r"^xin\s", body.group(0), flags=re.MULTILINE | re.IGNORECASE) is None


def inner_names(text, flat):
    """The decks' inner nets of the OTA by the extracted cell's flat names (xota.xin_vg1), or by
    the schematic's (xota.xin.vg1)."""
    return text if flat else re.sub(r"\bxota\.xin_(\w+)", r"xota.xin.\1", text)


def deck_text(deck, name, values):
    """A deck with its .param lines set to values, writing name.dat."""
    text = (DECKS / f"{deck}.sp").read_text()
    for key, value in values.items():
        text, count = re.subn(rf"^\.param {key}=\S+$", f".param {key}={value}", text,
                              flags=re.MULTILINE)
        if count != 1:
            raise FigureError(f"{deck}.sp has no single .param {key} line")
    return text.replace(f"{deck}.dat", f"{name}.dat")


def spice(folder, deck, tag=None, **values):
    """Run one deck with its .param lines set to values, as tag.sp when a tag is given."""
    name = tag or deck
    flat = flat_ota((folder / "cells.spice").read_text())
    (folder / f"{name}.sp").write_text(inner_names(deck_text(deck, name, values), flat))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=600)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, flags=re.MULTILINE):
        raise FigureError(f"{name}.sp failed, see {folder / (name + '.log')}")
    if "Transient op started" in log:
        print(f"note: {name}.sp took its operating point from ngspice's transient fallback")
    return log


def code_name(code):
    """minus_16, 0 or plus_16, for file and figure names."""
    return f"{'minus_' if code < 0 else 'plus_' if code > 0 else ''}{abs(code)}"


def parameters(folder, vdd):
    """Every model parameter, measured at this corner."""
    spice(folder, "ota_follower")
    ota = follower(folder / "ota_follower.dat", vdd)
    switch = figures.printed(spice(folder, "switch", vin=VIN_WAKE), "switch_ohm")
    if switch <= 0:
        raise FigureError(f"switch resistance reads {switch} ohm")
    spice(folder, "ip_hold", "ip_hold_low", vin=VIN_LOW)
    spice(folder, "ip_hold", "ip_hold_high", vin=VIN_HIGH)
    low = hold_node(folder / "ip_hold_low.dat")
    high = hold_node(folder / "ip_hold_high.dat")
    offsets = {code: figures.printed(spice(folder, "ota_trim", f"ota_trim_{code_name(code)}",
                                           vin=VIN_WAKE, **trim_pins(code)), "offset_v")
               for code in TRIM_PROBES}
    values = {
        "VDD_V": vdd,
        "WAKE_DELAY_S": ota["wake_delay_s"],
        "BIAS_DECAY_S": ota["bias_decay_s"],
        "SLEW_V_PER_S": ota["slew_v_per_s"],
        "TAU_FOLLOWER_S": ota["tau_follower_s"],
        "R_SOURCE_OHM": R_SOURCE,
        "R_SWITCH_OHM": switch,
        "C_HOLD_F": 0.5 * (low["c_hold_f"] + high["c_hold_f"]),
        "VIN_LOW_V": low["sampled_v"],
        "VIN_HIGH_V": high["sampled_v"],
        "OFFSET_LOW_V": low["offset_v"],
        "OFFSET_HIGH_V": high["offset_v"],
        "TRIM_STEP_V": trim_step(offsets),
        "PEDESTAL_LOW_V": low["pedestal_v"],
        "PEDESTAL_HIGH_V": high["pedestal_v"],
        "DROOP_LOW_V_PER_S": low["droop_v_per_s"],
        "DROOP_HIGH_V_PER_S": high["droop_v_per_s"],
        "HOLD_START_V": 0.0,
    }
    return values, offsets


def write_parameters(folder, values):
    items = ", ".join(f".{name}({value:.9e})" for name, value in values.items())
    (folder / "model_params.svh").write_text(
        "// Written by model/bench.py from the block runs in this folder.\n"
        f"`define MODEL_PARAMS {items}\n")


def compile_model(folder, image=None):
    """The model testbench, built with the model_params.svh in folder."""
    image = image or folder / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(folder), "-s", "tb_model",
                    "-o", str(image)] + [str(path) for path in SOURCES],
                   check=True, timeout=120)
    return image


def run_model(image, mode, vin, run_us, sleep_us=None, trim_code=0):
    folder = image.parent
    extra = [] if sleep_us is None else [f"+sleep_us={sleep_us}"]
    tag = mode if sleep_us is None else f"{mode}_{sleep_us}us"
    if trim_code:
        tag += f"_trim{trim_code:+d}"
    path = folder / f"model_{tag}_{vin}.dat"
    subprocess.run(["vvp", "-n", str(image), f"+mode={mode}", f"+vin={vin}",
                    f"+run_us={run_us}", f"+out={path}", f"+trim_code={trim_code}"] + extra,
                   check=True, timeout=600, cwd=folder, stdout=subprocess.DEVNULL)
    return path


def held_error(path):
    return figures.held_error(figures.Waves(path, scale="time"))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trim-code", type=int, default=None,
                        help="signed trim code of the trimmed runs; by default the code nearest to "
                             "cancelling the model's untrimmed held error at 0.34 V")
    args = parser.parse_args(argv)
    if args.trim_code is not None:
        trim_pins(args.trim_code)

    folder = Path(figures.environment("SIGNOFF_DIR")).resolve()
    vdd = float(figures.environment("SIGNOFF_VDD"))
    prepare(folder)

    values, offsets = parameters(folder, vdd)
    write_parameters(folder, values)
    image = compile_model(folder)

    # wake-up with track held high, one measure for both
    spice(folder, "ip_wake", vin=VIN_WAKE)
    circuit_wake = figures.wake_up(folder / "ip_wake.dat")
    model_wake = figures.wake_up(run_model(image, "wake", VIN_WAKE, WAKE_RUN_US))

    # wake-up again after a sleep, en and track falling and rising together
    rewakes = {}
    for sleep in SLEEPS_US:
        tag = f"ip_sleep_{sleep}us"
        spice(folder, "ip_sleep", tag, vin=VIN_WAKE, sleep=f"{sleep}u")
        model = run_model(image, "sleep", VIN_WAKE, 2 * WAKE_RUN_US + 10 + sleep, sleep)
        rewakes[sleep] = (second_wake(folder / f"{tag}.dat"), second_wake(model))

    # the model's own conversions, read as the cycle, hold and droop benches read the circuit
    low = run_model(image, "conversion", VIN_LOW, CONVERSION_RUN_US)
    high = run_model(image, "conversion", VIN_HIGH, CONVERSION_RUN_US)
    settle, margin = worst([figures.cycle(path) for path in (low, high)])

    # trimmed, the model against the circuit at the same code
    untrimmed_mid = held_error(run_model(image, "conversion", VIN_WAKE, CONVERSION_RUN_US))
    if args.trim_code is None:
        code = cancelling_code(untrimmed_mid * 1e-3, values["TRIM_STEP_V"])
        print(f"note: trim code {code:+d} is the nearest to cancelling the model's held error of "
              f"{untrimmed_mid:.4g} mV at {VIN_WAKE} V")
    else:
        code = args.trim_code
        print(f"note: trim code {code:+d} is given by --trim-code")
    trimmed = {}
    for side, vin in (("low", VIN_LOW), ("high", VIN_HIGH)):
        tag = f"ip_hold_{side}_trim_{code_name(code)}"
        spice(folder, "ip_hold", tag, vin=vin, **trim_pins(code))
        model = run_model(image, "conversion", vin, CONVERSION_RUN_US, trim_code=code)
        trimmed[side] = (held_error(model), held_error(folder / f"{tag}.dat"))

    print(f"wake_error_pct = {(model_wake - circuit_wake) / circuit_wake * 100:.4g}")
    print(f"circuit_wake_us = {circuit_wake:.4g}")
    print(f"model_wake_us = {model_wake:.4g}")
    for sleep, (circuit, model) in rewakes.items():
        print(f"wake_after_{sleep}us_error_pct = {(model - circuit) / circuit * 100:.4g}")
        print(f"circuit_wake_after_{sleep}us_us = {circuit:.4g}")
        print(f"model_wake_after_{sleep}us_us = {model:.4g}")
    print(f"model_settle_us = {settle:.4g}")
    print(f"model_ready_margin_us = {margin:.4g}")
    print(f"model_error_low_mv = {figures.held_error(figures.Waves(low, scale='time')):.4g}")
    print(f"model_error_high_mv = {figures.held_error(figures.Waves(high, scale='time')):.4g}")
    droops = [figures.droop(path)["droop_mv"] for path in (low, high)]
    print(f"model_droop_mv = {max(droops):.4g}")
    print(f"model_droop_low_mv = {droops[0]:.4g}")
    print(f"model_droop_high_mv = {droops[1]:.4g}")
    print(f"circuit_error_low_mv = {held_error(folder / 'ip_hold_low.dat'):.4g}")
    print(f"circuit_error_high_mv = {held_error(folder / 'ip_hold_high.dat'):.4g}")

    # trim
    print(f"trim_step_mv = {values['TRIM_STEP_V'] * 1e3:.4g}")
    for probe, offset in offsets.items():
        print(f"trim_offset_{code_name(probe)}_mv = {offset * 1e3:.4g}")
    print(f"model_error_mid_mv = {untrimmed_mid:.4g}")
    print(f"model_trim_code = {code}")
    for side, (model, circuit) in trimmed.items():
        print(f"model_trimmed_error_{side}_mv = {model:.4g}")
        print(f"circuit_trimmed_error_{side}_mv = {circuit:.4g}")
        print(f"trimmed_error_difference_{side}_mv = {model - circuit:.4g}")
    differences = [model - circuit for model, circuit in trimmed.values()]
    print(f"trimmed_error_difference_mv = {worse(*differences):.4g}")

    # parameters, for the record
    print(f"wake_delay_us = {values['WAKE_DELAY_S'] * 1e6:.4g}")
    print(f"bias_decay_ns = {values['BIAS_DECAY_S'] * 1e9:.4g}")
    print(f"slew_mv_per_us = {values['SLEW_V_PER_S'] * 1e-3:.4g}")
    print(f"tau_follower_us = {values['TAU_FOLLOWER_S'] * 1e6:.4g}")
    print(f"offset_low_mv = {values['OFFSET_LOW_V'] * 1e3:.4g}")
    print(f"offset_high_mv = {values['OFFSET_HIGH_V'] * 1e3:.4g}")
    print(f"switch_kohm = {values['R_SWITCH_OHM'] * 1e-3:.4g}")
    print(f"hold_pf = {values['C_HOLD_F'] * 1e12:.4g}")
    print(f"pedestal_low_mv = {values['PEDESTAL_LOW_V'] * 1e3:.4g}")
    print(f"pedestal_high_mv = {values['PEDESTAL_HIGH_V'] * 1e3:.4g}")
    print(f"droop_low_mv_per_ms = {values['DROOP_LOW_V_PER_S']:.4g}")
    print(f"droop_high_mv_per_ms = {values['DROOP_HIGH_V_PER_S']:.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (FigureError, subprocess.CalledProcessError, subprocess.TimeoutExpired, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
