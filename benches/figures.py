#!/usr/bin/env python3
"""Figures of the abide-hold testbenches, read from ngspice wrdata files."""

import math
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


class FigureError(Exception):
    pass


# command benches

OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
IP = Path(__file__).resolve().parents[1] / "cells" / "abide_hold.spice"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FigureError(f"{name} is not set")
    return value


def command_folder(folder, settings=()):
    """ngspice's start-up file with the kit's OSDI, signoff's header and netlist, and the IP's level.

    signoff's netlist holds the leaves ota and sampler, so the IP keeps only its own lines.
    """
    kit = Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", *settings]
    for name in OSDI:
        if not (kit / name).is_file():
            raise FigureError(f"{kit / name}: no such file")
        lines.append(f"osdi {kit / name}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    for name, variable in (("header.spice", "SIGNOFF_HEADER"), ("cells.spice", "SIGNOFF_NETLIST")):
        given = Path(environment(variable)).resolve()
        if not given.is_file():
            raise FigureError(f"{variable}: {given} is not a file")
        if given != (folder / name).resolve():
            shutil.copy(given, folder / name)

    source = IP.read_text().splitlines()
    (folder / "ip.spice").write_text(
        "\n".join(line for line in source if not line.lower().startswith(".include")) + "\n")


# wrdata files

class Waves:
    """One wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector fills two columns under the same name (real, then
    imaginary), so a name repeated in the next column marks a complex vector.
    """

    def __init__(self, path, scale=None):
        self.path = Path(path)
        if not self.path.is_file():
            raise FigureError(f"{self.path}: no such file")
        lines = self.path.read_text(errors="replace").splitlines()
        while lines and not lines[-1].strip():
            lines.pop()
        if not lines:
            raise FigureError(f"{self.path}: empty file")

        names = lines[0].split()
        if not names or _is_number(names[0]):
            raise FigureError(f"{self.path}: header line is missing")
        self.scale_name = names[0]
        if scale is not None and self.scale_name != scale:
            raise FigureError(
                f"{self.path}: scale is {self.scale_name}, expected {scale}")

        # column layout
        columns = {}
        index = 1
        while index < len(names):
            name = names[index]
            if name in columns or name == self.scale_name:
                raise FigureError(f"{self.path}: vector {name} appears twice")
            if index + 1 < len(names) and names[index + 1] == name:
                columns[name] = (index, index + 1)
                index += 2
            else:
                columns[name] = (index,)
                index += 1

        # rows
        rows = []
        for number, line in enumerate(lines[1:], start=2):
            fields = line.split()
            if len(fields) != len(names):
                raise FigureError(
                    f"{self.path}: line {number} has {len(fields)} fields, "
                    f"expected {len(names)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise FigureError(
                    f"{self.path}: line {number} does not parse") from None
            if not all(math.isfinite(value) for value in values):
                raise FigureError(
                    f"{self.path}: line {number} holds a NaN or infinity")
            rows.append(values)
        if not rows:
            raise FigureError(f"{self.path}: no data rows")

        data = np.array(rows)
        self.scale = data[:, 0]
        self.vectors = {}
        for name, place in columns.items():
            if len(place) == 2:
                self.vectors[name] = data[:, place[0]] + 1j * data[:, place[1]]
            else:
                self.vectors[name] = data[:, place[0]]

    def real(self, name):
        vector = self._get(name)
        if np.iscomplexobj(vector):
            raise FigureError(f"{self.path}: vector {name} is complex, expected real")
        return vector

    def complex(self, name):
        vector = self._get(name)
        if not np.iscomplexobj(vector):
            raise FigureError(f"{self.path}: vector {name} is real, expected complex")
        return vector

    def _get(self, name):
        if name not in self.vectors:
            raise FigureError(f"{self.path}: no vector {name}")
        return self.vectors[name]

    def time(self):
        if self.scale.size < 2 or np.any(np.diff(self.scale) < 0):
            raise FigureError(f"{self.path}: time is not increasing")
        return self.scale


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def worse(first, second):
    """The larger of two signed values by magnitude, with its sign; the first on a tie."""
    return second if abs(second) > abs(first) else first


def printed(text, name):
    """The value of the one line 'name = value' that a run printed."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise FigureError(f"{name} is printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise FigureError(f"{name} = {found[0]} does not parse") from None
    if not math.isfinite(value):
        raise FigureError(f"{name} = {found[0]} is not finite")
    return value


# waveform helpers

def value_at(t, y, when, what):
    if not t[0] <= when <= t[-1]:
        raise FigureError(
            f"{what} is needed at {when * 1e6:.6g} us, outside the run "
            f"({t[0] * 1e6:.6g} to {t[-1] * 1e6:.6g} us)")
    return float(np.interp(when, t, y))


def window(t, y, start, stop, what):
    """Samples of y on [start, stop], with interpolated end points."""
    if not t[0] <= start < stop <= t[-1]:
        raise FigureError(
            f"{what} window {start * 1e6:.6g} to {stop * 1e6:.6g} us is "
            f"empty or outside the run")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(
        ([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return times, values


def mean(t, y, start, stop, what):
    times, values = window(t, y, start, stop, what)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (stop - start))


def logic_level(w, name):
    signal = w.real(name)
    high = float(signal.max())
    if high <= 0:
        raise FigureError(f"{name} never goes high")
    return signal, high / 2


def crossings(t, y, level, rising):
    if rising:
        hits = np.nonzero((y[:-1] < level) & (y[1:] >= level))[0]
    else:
        hits = np.nonzero((y[:-1] >= level) & (y[1:] < level))[0]
    return [t[i] + (level - y[i]) / (y[i + 1] - y[i]) * (t[i + 1] - t[i])
            for i in hits]


def edge(w, name, rising, after=None):
    """First rising or falling edge of a logic vector at half its high level."""
    t = w.time()
    signal, level = logic_level(w, name)
    times = [when for when in crossings(t, signal, level, rising)
             if after is None or when >= after]
    if not times:
        kind = "rising" if rising else "falling"
        since = "" if after is None else f" after {after * 1e6:.6g} us"
        raise FigureError(f"{name} has no {kind} edge{since}")
    return float(times[0])


def high_intervals(w, name):
    t = w.time()
    signal, level = logic_level(w, name)
    starts = crossings(t, signal, level, rising=True)
    stops = crossings(t, signal, level, rising=False)
    if signal[0] >= level:
        starts.insert(0, t[0])
    if signal[-1] >= level:
        stops.append(t[-1])
    return [(float(a), float(b)) for a, b in zip(starts, stops) if b > a]


def wake(w):
    """Start of the first interval with en high."""
    intervals = high_intervals(w, "v(en)")
    if not intervals:
        raise FigureError("v(en) is never high")
    return intervals[0][0]


def settle_time(t, y, start, band=2e-3, final_after=200e-6):
    """Last time that y is more than band from its value final_after start."""
    final_time = start + final_after
    final = value_at(t, y, final_time, "settled value")
    times, values = window(t, y, start, final_time, "settling")
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if outside.size == 0:
        return start

    # The last excursion ends where the segment after it re-enters the band
    # on its own side. The window ends on the final value itself, so that
    # segment always exists.
    i = int(outside[-1])
    bound = final + math.copysign(band, values[i] - final)
    return float(times[i] + (bound - values[i]) / (values[i + 1] - values[i])
                 * (times[i + 1] - times[i]))


def wake_up(path, after=None):
    """en rising to vout within 2 mV of its value 200 us later, in us.

    The first rising edge of en is timed, or the first at or after the time after (in s).
    """
    w = Waves(path, scale="time")
    t_en = edge(w, "v(en)", rising=True, after=after)
    return (settle_time(w.time(), w.real("v(vout)"), t_en) - t_en) * 1e6


def largest(t, curves, start, stop, what):
    return max(float(window(t, y, start, stop, what)[1].max()) for y in curves)


def run_kelvin():
    """The run's temperature, which signoff gives in SIGNOFF_TEMP in degrees C."""
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise FigureError("SIGNOFF_TEMP is not set")
    try:
        kelvin = float(text) + 273.15
    except ValueError:
        raise FigureError(f"SIGNOFF_TEMP={text!r} is not a number") from None
    if not math.isfinite(kelvin) or kelvin <= 0:
        raise FigureError(f"SIGNOFF_TEMP={text!r} is not a temperature")
    return kelvin


def unity_crossing(f, magnitude, what):
    """First fall of |H| through 1, interpolated in log frequency and dB.

    Returns the frequency and the fractional position between the two
    bracketing samples, so other quantities can be read at the same point.
    """
    if np.any(magnitude <= 0):
        raise FigureError(f"|{what}| is zero somewhere in the sweep")
    gain_db = 20 * np.log10(magnitude)
    falls = np.nonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))[0]
    if falls.size == 0:
        raise FigureError(f"|{what}| never falls through 1 in the sweep")
    i = int(falls[0])
    fraction = gain_db[i] / (gain_db[i] - gain_db[i + 1])
    log_f = np.log10(f[i]) + fraction * (np.log10(f[i + 1]) - np.log10(f[i]))
    return float(10 ** log_f), i, fraction


def sweep_index(f, target):
    hits = np.nonzero(np.isclose(f, target, rtol=1e-6, atol=0))[0]
    if hits.size == 0:
        raise FigureError(f"the sweep has no point at {target:g} Hz")
    return int(hits[0])


# benches

def loop_gain(w):
    """Tian loop gain of the follower and its unwrapped phase in degrees.

    M. Tian et al., "Striving for small-signal stability", IEEE Circuits and
    Devices Magazine, 2001.
    """
    f = w.scale
    # The probe is a DC 0 voltage source with its + terminal on node x, and
    # an AC current source that pushes current from ground into x. For the
    # follower we use "Vprobe vout inn DC 0" and "Iprobe 0 vout", so x is
    # vout. ix is i(Vprobe), positive into + and through the source. Run v
    # sets Vprobe to AC 1 and Iprobe to AC 0, run i the reverse. A probe
    # wired the wrong way round shows up as a loop gain that is not positive
    # at low frequency, and we refuse it.
    vx_v = w.complex("vx_v")
    ix_v = w.complex("ix_v")
    vx_i = w.complex("vx_i")
    ix_i = w.complex("ix_i")
    d = 2 * (ix_v * vx_i - vx_v * ix_i) + vx_v + ix_i
    if np.any(d == 1):
        raise FigureError("loop gain is infinite somewhere in the sweep")
    loop = d / (1 - d)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) >= 90:
        raise FigureError(
            f"loop gain at {f[0]:g} Hz has phase {phase[0]:.4g} deg, "
            f"so the loop is not negative there (probe wiring?)")
    return loop, phase


def openloop(path):
    w = Waves(path, scale="frequency")
    f = w.scale
    if f.size < 2 or f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise FigureError("frequency is not positive and increasing")

    # open-loop gain
    gain = np.abs(w.complex("ol"))
    if np.any(gain <= 0):
        raise FigureError("|ol| is zero somewhere in the sweep")
    gain_db = 20 * np.log10(gain)
    low = sweep_index(f, 0.01)
    decade = sweep_index(f, 0.1)
    gbw, _, _ = unity_crossing(f, gain, "ol")

    loop, phase = loop_gain(w)
    ugf, i, fraction = unity_crossing(f, np.abs(loop), "T")
    phase_at_ugf = phase[i] + fraction * (phase[i + 1] - phase[i])

    # Gain margin: -|T| in dB where the phase first falls through -180 deg,
    # interpolated in log frequency like the unity crossing. A loop whose
    # phase stays above -180 deg over the whole sweep has at least the
    # margin of the sweep's last point, and that bound is given.
    loop_db = 20 * np.log10(np.abs(loop))
    below = np.nonzero((phase[:-1] > -180) & (phase[1:] <= -180))[0]
    if below.size == 0:
        gain_margin = -loop_db[-1]
    else:
        k = int(below[0])
        part = (phase[k] + 180) / (phase[k] - phase[k + 1])
        gain_margin = -(loop_db[k] + part * (loop_db[k + 1] - loop_db[k]))

    return {
        "dc_gain_db": gain_db[low],
        "lf_flat_db": abs(gain_db[low] - gain_db[decade]),
        "gbw_khz": gbw / 1e3,
        "phase_margin_deg": 180 + phase_at_ugf,
        "loop_ugf_khz": ugf / 1e3,
        "gain_margin_db": gain_margin,
    }


# nodes of the OTA whose sleep voltage the supply bench writes, and its sleep clamps
SLEEP_NODES = ("ibias", "vbn", "vbp", "s12", "vg1", "vg2", "nd", "ns", "n1", "n2", "n7", "s8", "s10",
               "dac_m1", "dac_m2", "dac_m3", "dac_m4", "dac_b0", "dac_b1", "dac_b2", "dac_b3",
               "dac_b4", "dac_x0", "dac_x1", "dac_x2", "dac_x3", "dac_x4", "dac_tsum", "dac_ts",
               "dac_dmp", "dac_t5b")
SLEEP_CLAMPS = ("vbn", "ibias", "vbp", "s12", "sp", "vg1", "vg2", "ns", "nd", "n1", "n2", "n7",
                "s8", "s10", "park", "dac_tsum", "dac_dmp")
# clamps that sit on the first stage, whose awake leakage acts on the offset
INPUT_CLAMPS = ("sp", "vg1", "vg2", "ns", "nd", "n1")
SETTLED = 0.02  # largest drift of the sleep current across its window, relative


def supply(path):
    w = Waves(path, scale="time")
    t = w.time()
    vdd = w.real("v(vdd)")
    current = w.real("idd") + w.real("iib")
    hn = w.real("hn")
    mid = w.real("mid")
    sources = w.real("sp")
    vout = w.real("v(vout)")
    vg2 = w.real("node_vg2")

    on = edge(w, "v(en)", rising=True)
    off = edge(w, "v(en)", rising=False, after=on)
    if off - 40e-6 < on:
        raise FigureError("awake window of 40 us before en falls starts before en rises")
    awake = mean(t, vdd * current, off - 40e-6, off, "awake")

    # Settled sleep state: the run starts from the sleep operating point, so every node, the
    # floating wells too, is at its final value until en rises. The current must not move there.
    # The window stops 1 us short of en, whose edge charges the gates on it.
    sleep_start, sleep_stop = t[0] + 1e-6, on - 1e-6
    if sleep_stop - sleep_start < 10e-6:
        raise FigureError(
            f"sleep window is {(sleep_stop - sleep_start) * 1e6:.6g} us before en rises, "
            f"needs at least 10 us")
    middle = (sleep_start + sleep_stop) / 2
    sleep = mean(t, current, sleep_start, sleep_stop, "sleep")
    halves = [mean(t, current, sleep_start, middle, "sleep"),
              mean(t, current, middle, sleep_stop, "sleep")]
    if abs(halves[1] - halves[0]) > SETTLED * abs(sleep) + 1e-12:
        raise FigureError(
            f"sleep current moves from {halves[0] * 1e9:.6g} to {halves[1] * 1e9:.6g} nA "
            f"before en rises, so the run did not start settled")

    # after en falls, for comparison with the settled state
    after_start = off + 50e-6
    if t[-1] - after_start < 10e-6:
        raise FigureError(
            f"window after sleep is {(t[-1] - after_start) * 1e6:.6g} us, needs at least 10 us")
    after = mean(t, current, after_start, t[-1], "after sleep")

    # source-to-well bias of the input devices: MR2 (sources on sp, drain on vg2, well on hn)
    # and M2A/B (wells on vout); and of the sampler's well mid, under vout
    forward = largest(t, [sources - hn, vg2 - hn, sources - vout], sleep_start, sleep_stop, "sleep")
    mid_forward = largest(t, [vout - mid, hn - mid], sleep_start, sleep_stop, "sleep")

    def asleep(name):
        return mean(t, w.real(name), sleep_start, sleep_stop, name)

    figures = {
        "awake_nw": awake * 1e9,
        "sleep_na": sleep * 1e9,
        "sleep_after_na": after * 1e9,
        "sleep_forward_mv": forward * 1e3,
        "sleep_mid_forward_mv": mid_forward * 1e3,
        "sleep_hn_mv": asleep("hn") * 1e3,
        "sleep_mid_mv": asleep("mid") * 1e3,
        "sleep_sp_mv": asleep("sp") * 1e3,
        "sleep_vout_mv": asleep("v(vout)") * 1e3,
        "sleep_hn_junction_pa": asleep("hn_junction") * 1e12,
    }
    for node in SLEEP_NODES:
        figures[f"sleep_{node}_mv"] = asleep(f"node_{node}") * 1e3
    for clamp in SLEEP_CLAMPS:
        figures[f"clamp_{clamp}_pa"] = abs(asleep(f"clamp_{clamp}")) * 1e12
    for clamp in INPUT_CLAMPS:
        figures[f"awake_clamp_{clamp}_pa"] = abs(
            mean(t, w.real(f"clamp_{clamp}"), off - 40e-6, off, "awake")) * 1e12

    # branch currents of the block-built copy, in the same awake window
    branches = {name: mean(t, w.real(f"i_{name}"), off - 40e-6, off, name)
                for name in ("bias", "input", "second", "output", "m7_m8", "sampler", "trim")}
    branches["m9_m10"] = branches["output"] - branches["m7_m8"]
    del branches["output"]
    for name, value in branches.items():
        figures[f"{name}_na"] = value * 1e9
    figures["trim_nw"] = mean(t, vdd * w.real("i_trim"), off - 40e-6, off, "trim") * 1e9
    return figures


def cycle(path):
    w = Waves(path, scale="time")
    t = w.time()
    vout = w.real("v(vout)")
    hn = w.real("hn")
    vs = w.real("v(vs)")

    t_en = edge(w, "v(en)", rising=True)
    settle = settle_time(t, vout, t_en)

    t_ready = edge(w, "v(ready)", rising=True, after=t_en)
    t_sample = edge(w, "v(track)", rising=False, after=t_en)
    residue = value_at(t, hn, t_sample, "hn") - value_at(t, vs, t_sample, "v(vs)")

    settle_us = (settle - t_en) * 1e6
    ready_us = (t_ready - t_en) * 1e6
    return {
        "settle_us": settle_us,
        "ready_us": ready_us,
        "ready_margin_us": ready_us - settle_us,
        "residue_mv": residue * 1e3,
    }


def held_error(w):
    """Held output minus the sampled input 200 us after hold rises, in mV."""
    t = w.time()
    start = wake(w)
    t_sample = edge(w, "v(track)", rising=False, after=start)
    t_hold = edge(w, "v(hold)", rising=True, after=start)
    sampled = value_at(t, w.real("v(vs)"), t_sample, "v(vs)")
    held = value_at(t, w.real("v(vout)"), t_hold + 200e-6, "v(vout)")
    return (held - sampled) * 1e3


def hold(path):
    w = Waves(path, scale="time")
    t = w.time()
    sources = w.real("sp")
    vout = w.real("v(vout)")
    hn = w.real("hn")
    error = held_error(w)

    # Steady forward bias in hold, from the pMOS source rail sp to the wells on hn (MR2) and on
    # vout (M2A/B); the wake-up transient is left out.
    forward = max(largest(t, [sources - hn, sources - vout], a, b, "hold high")
                  for a, b in high_intervals(w, "v(hold)"))

    return {
        "error_mv": error,
        "forward_mv": forward * 1e3,
    }


def macro_hold(path):
    """The hold figures, once mid is shown to be the sampler's own node.

    A deck reaches the well of a flat extracted macro by a node name, and a name that the macro
    lacks makes a new node with the capacitor alone on it. The sampler's mid follows hn while
    tracking, and such a node would not.
    """
    w = Waves(path, scale="time")
    t = w.time()
    before = edge(w, "v(track)", rising=False, after=wake(w)) - 1e-6
    gap = value_at(t, w.real("mid"), before, "mid") - value_at(t, w.real("hn"), before, "hn")
    if abs(gap) > 0.02:
        raise FigureError(f"mid is {gap * 1e3:.1f} mV from hn while tracking, so it is not the sampler's mid")
    return hold(path)


def droop(path):
    w = Waves(path, scale="time")
    t = w.time()
    vout = w.real("v(vout)")

    t_ready = edge(w, "v(ready)", rising=True, after=wake(w))
    later = value_at(t, vout, t_ready + 1e-3, "v(vout)")
    return {"droop_mv": abs(later - value_at(t, vout, t_ready, "v(vout)")) * 1e3}


def bulk(folder):
    folder = Path(folder)
    slopes = {}
    middles = {}
    for sweep in ("vb", "vg"):
        w = Waves(folder / f"bulk_{sweep}.dat")
        x = w.scale
        current = w.real("id")
        if x.size < 3 or x.size % 2 == 0:
            raise FigureError(
                f"{w.path}: sweep has {x.size} points, needs an odd count of 3 or more")
        m = x.size // 2
        if x[m + 1] == x[m - 1]:
            raise FigureError(f"{w.path}: sweep does not move around the middle")
        slopes[sweep] = abs((current[m + 1] - current[m - 1]) / (x[m + 1] - x[m - 1]))
        middles[sweep] = abs(float(current[m]))

    # Both sweeps are centred on the same operating point, so a mismatch
    # means the decks disagree and the figures would mix two bias points.
    if abs(middles["vb"] - middles["vg"]) > 0.01 * max(middles.values()):
        raise FigureError(
            f"middle id differs between sweeps ({middles['vb']:.6g} A "
            f"and {middles['vg']:.6g} A)")
    if slopes["vg"] == 0:
        raise FigureError("gm is zero at the operating point")

    thermal = BOLTZMANN * run_kelvin() / CHARGE

    gm = slopes["vg"]
    gmb = slopes["vb"]
    current = middles["vg"]
    return {
        "gmb_ua_v": gmb * 1e6,
        "gm_ua_v": gm * 1e6,
        "eta": gmb / gm,
        "id_na": current * 1e9,
        "np": current / (gm * thermal),
    }


def noise(path):
    """Output noise of the follower in hold from a .noise sweep, with the kT/C of the hold node's capacitance.

    Every noise figure is an estimate from .noise (no periodic noise analysis in ngspice), and
    the names say so. The band is the sweep's own, from its first to its last frequency.
    """
    w = Waves(path, scale="frequency")
    f = w.scale
    if f.size < 2 or f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise FigureError("frequency is not positive and increasing")
    density = w.real("onoise_spectrum")
    if np.any(density < 0):
        raise FigureError("onoise_spectrum is negative somewhere in the sweep")
    capacitance = w.real("hold_cap")
    if np.any(capacitance <= 0) or np.ptp(capacitance) > 1e-9 * capacitance.max():
        raise FigureError("hold_cap is not one positive value")
    hold_cap = float(capacitance[0])

    kelvin = run_kelvin()

    # Trapezoids in log frequency, which suit a log sweep of power-law spectra.
    log_f = np.log(f)
    integrand = density ** 2 * f
    output = math.sqrt(float(np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(log_f))))
    sampled = math.sqrt(BOLTZMANN * kelvin / hold_cap)

    return {
        "band_low_hz": float(f[0]),
        "band_high_hz": float(f[-1]),
        "hold_cap_pf": hold_cap * 1e12,
        "out_noise_est_3sigma_mv": 3 * output * 1e3,
        "ktc_noise_3sigma_mv": 3 * sampled * 1e3,
        "total_noise_est_3sigma_mv": 3 * math.hypot(output, sampled) * 1e3,
    }


def one_value(w, name):
    values = w.real(name)
    if np.any(values <= 0) or np.ptp(values) > 1e-9 * values.max():
        raise FigureError(f"{name} is not one positive value")
    return float(values[0])


# inputs held by the supply benches' copies of the IP, as suffixes of their vectors
HELD_INPUTS = ("low", "mid", "high")
REJECTION_SPOTS = {"10hz": 10.0, "1khz": 1e3, "10khz": 1e4, "100khz": 1e5}
FIXTURE_SHARE = 0.01  # largest admittance of the DC fixture on hn, against C_H's


def psrr(path):
    """Supply rejection in hold, -20 log10 |vout / vdd| in dB, for each held input."""
    w = Waves(path, scale="frequency")
    f = w.scale
    if f.size < 2 or f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise FigureError("frequency is not positive and increasing")
    rail = w.complex("v(vdd)")
    if np.any(rail == 0):
        raise FigureError("v(vdd) is zero somewhere in the sweep")

    # The inductor that sets hn's DC point admits (f0 / f)^2 of what C_H does, so the sweep
    # must start where that is small.
    resonance = 1 / (2 * math.pi * math.sqrt(one_value(w, "fixture_inductance")
                                             * one_value(w, "hold_cap")))
    share = (resonance / f[0]) ** 2
    if share > FIXTURE_SHARE:
        raise FigureError(
            f"the fixture loads hn at {f[0]:g} Hz ({share * 100:.3g} % of C_H's admittance); "
            f"start the sweep at {10 * resonance:.3g} Hz or above")

    figures = {"band_low_hz": float(f[0]), "band_high_hz": float(f[-1]),
               "fixture_hz": resonance}
    worst = []
    for name in HELD_INPUTS:
        ratio = np.abs(w.complex(f"v(vout{name})") / rail)
        if np.any(ratio == 0):
            raise FigureError(f"v(vout{name}) is zero somewhere in the sweep")
        rejection = -20 * np.log10(ratio)
        for label, frequency in REJECTION_SPOTS.items():
            figures[f"rejection_{label}_{name}_db"] = float(rejection[sweep_index(f, frequency)])
        i = int(np.argmin(rejection))
        figures[f"worst_{name}_db"] = float(rejection[i])
        figures[f"worst_{name}_hz"] = float(f[i])
        worst.append((float(rejection[i]), float(f[i])))
    figures["worst_db"], figures["worst_hz"] = min(worst)
    return figures


STEP_BASELINE = 50e-6  # straight line fitted to the output before each step
STEP_GUARD = 1e-6  # between that fit and the step's midpoint
STEP_SPAN = 300e-6  # after the step's midpoint, to its lasting shift
STEP_BAND = 1e-3


def rail_steps(t, vdd):
    """The rail's step away from its first level and back: size in V and both midpoints."""
    start = float(vdd[0])
    step = float(vdd[np.argmax(np.abs(vdd - start))]) - start
    if abs(step) < 1e-3:
        raise FigureError("v(vdd) does not step")
    level = start + step / 2
    away = crossings(t, vdd, level, rising=step > 0)
    back = crossings(t, vdd, level, rising=step < 0)
    if len(away) != 1 or len(back) != 1 or back[0] < away[0]:
        raise FigureError("v(vdd) must step once away from its first level and once back")
    return step, float(away[0]), float(back[0])


def step_response(t, y, when, what):
    """Peak, lasting shift and settling time within 1 mV of y after a step at when.

    Each is read against the straight line fitted to y over the 50 us before the
    step, so a droop that was already running is not counted.
    """
    times, values = window(t, y, when - STEP_BASELINE, when - STEP_GUARD, what)
    slope, offset = np.polyfit(times - when, values, 1)
    times, values = window(t, y, when, when + STEP_SPAN, what)
    residue = values - (offset + slope * (times - when))
    shift = float(residue[-1])
    peak = float(residue[np.argmax(np.abs(residue))])

    outside = np.nonzero(np.abs(residue - shift) > STEP_BAND)[0]
    if outside.size == 0:
        return peak, shift, 0.0
    i = int(outside[-1])
    bound = shift + math.copysign(STEP_BAND, residue[i] - shift)
    settled = times[i] + (bound - residue[i]) / (residue[i + 1] - residue[i]) * (
        times[i + 1] - times[i])
    return peak, shift, float(settled - when)


def supply_step(path):
    w = Waves(path, scale="time")
    t = w.time()
    step, away, back = rail_steps(t, w.real("v(vdd)"))
    t_ready = edge(w, "v(ready)", rising=True, after=wake(w))

    # Both steps, each with its fit before and its span after, lie in one hold after ready.
    first, last = away - STEP_BASELINE, back + STEP_SPAN
    if first < t_ready:
        raise FigureError(
            f"the rail steps {(away - t_ready) * 1e6:.6g} us after ready rises, "
            f"needs at least {STEP_BASELINE * 1e6:.6g} us")
    if away + STEP_SPAN > back - STEP_BASELINE:
        raise FigureError(
            f"the rail steps back {(back - away) * 1e6:.6g} us after it steps away, "
            f"needs at least {(STEP_SPAN + STEP_BASELINE) * 1e6:.6g} us")
    if last > t[-1]:
        raise FigureError(
            f"the run ends {(t[-1] - back) * 1e6:.6g} us after the rail steps back, "
            f"needs {STEP_SPAN * 1e6:.6g} us")
    if not any(a <= first and b >= last for a, b in high_intervals(w, "v(hold)")):
        raise FigureError("v(hold) is not high from the fit before the first step to the end")

    steps = {"up": away, "down": back} if step > 0 else {"down": away, "up": back}
    figures = {"first_step_mv": step * 1e3, "step_after_ready_us": (away - t_ready) * 1e6}
    responses = []
    for name in HELD_INPUTS:
        vout = w.real(f"v(vout{name})")
        hn = w.real(f"hn{name}")
        for direction, when in steps.items():
            peak, shift, settle = step_response(t, vout, when, f"v(vout{name})")
            figures[f"{direction}_peak_{name}_mv"] = peak * 1e3
            figures[f"{direction}_shift_{name}_mv"] = shift * 1e3
            figures[f"{direction}_settle_{name}_us"] = settle * 1e6
            figures[f"{direction}_hn_shift_{name}_mv"] = step_response(t, hn, when, f"hn{name}")[1] * 1e3
            responses.append((peak, shift, settle))

    figures["peak_mv"] = max((peak for peak, _, _ in responses), key=abs) * 1e3
    figures["shift_mv"] = max((shift for _, shift, _ in responses), key=abs) * 1e3
    figures["settle_us"] = max(settle for _, _, settle in responses) * 1e6
    return figures


SLEEP_INPUTS = ("low", "high")
SLEEP_TIMES = {"10us": 10e-6, "100us": 100e-6, "1ms": 1e-3}
HELD_BEFORE = 1e-6  # the held value is read this long before en falls


def asleep(path):
    """The held sample after en falls: hn's change from its held value and vout, in mV."""
    w = Waves(path, scale="time")
    t = w.time()
    t_ready = edge(w, "v(ready)", rising=True, after=wake(w))
    t_sleep = edge(w, "v(en)", rising=False, after=t_ready)

    last = t_sleep + max(SLEEP_TIMES.values())
    if any(t_sleep < a < last for a, _ in high_intervals(w, "v(en)")):
        raise FigureError("v(en) rises again within 1 ms of sleep")
    if any(a > t_ready for a, _ in high_intervals(w, "v(track)")):
        raise FigureError("v(track) rises again after ready")
    if not any(a <= t_ready and b >= t_sleep - HELD_BEFORE
               for a, b in high_intervals(w, "v(hold)")):
        raise FigureError("v(hold) is not high from ready until en falls")

    figures = {"sleep_after_ready_us": (t_sleep - t_ready) * 1e6}
    for name in SLEEP_INPUTS:
        hn = w.real(f"hn{name}")
        vout = w.real(f"v(vout{name})")
        held = value_at(t, hn, t_sleep - HELD_BEFORE, f"hn{name}")
        figures[f"hn_held_{name}_mv"] = held * 1e3
        figures[f"vout_held_{name}_mv"] = value_at(
            t, vout, t_sleep - HELD_BEFORE, f"v(vout{name})") * 1e3
        for label, delay in SLEEP_TIMES.items():
            figures[f"hn_change_{label}_{name}_mv"] = (
                value_at(t, hn, t_sleep + delay, f"hn{name}") - held) * 1e3
            figures[f"vout_{label}_{name}_mv"] = value_at(
                t, vout, t_sleep + delay, f"v(vout{name})") * 1e3
    return figures


TRIM_CODES = 32          # magnitudes of each sign, trim[4:0]
TRIM_COLUMNS = ["sign", "magnitude", "offset"]


def trim_sweep(path):
    """Step and range of the follower's offset over the trim codes.

    The deck appends one operating point a code, each under its own header. Codes run from -31
    through -0 and +0 to +31; a positive code must raise the output, so a step that is not
    positive breaks monotonicity. The step between -0 and +0 changes no magnitude and is
    reported on its own. Both ranges are distances from +0, down to -31 and up to +31.
    """
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) != 4 * TRIM_CODES:
        raise FigureError(f"{path}: {len(lines)} lines, expected a header and a row for each of "
                          f"{2 * TRIM_CODES} codes")
    offsets = {}
    for header, row in zip(lines[::2], lines[1::2]):
        if header[1:] != TRIM_COLUMNS or len(row) != len(header):
            raise FigureError(f"{path}: header {' '.join(header)} or its row is not "
                              f"scale, {', '.join(TRIM_COLUMNS)}")
        try:
            sign, magnitude, offset = (float(word) for word in row[1:])
        except ValueError:
            raise FigureError(f"{path}: row {' '.join(row)} does not parse") from None
        if sign not in (0, 1) or magnitude != int(magnitude) or not 0 <= magnitude < TRIM_CODES:
            raise FigureError(f"{path}: sign {sign:g} and magnitude {magnitude:g} are no code")
        if (sign, magnitude) in offsets:
            raise FigureError(f"{path}: code of sign {sign:g} and magnitude {magnitude:g} twice")
        if not math.isfinite(offset):
            raise FigureError(f"{path}: offset {offset} is not finite")
        offsets[sign, magnitude] = offset

    # -31 .. -1, -0, then +0 .. +31
    negative = [offsets[1, m] for m in range(TRIM_CODES - 1, -1, -1)]
    positive = [offsets[0, m] for m in range(TRIM_CODES)]
    steps = np.diff(negative).tolist() + np.diff(positive).tolist()
    top = TRIM_CODES - 1
    return {
        "step_min_mv": min(steps) * 1e3,
        "step_max_mv": max(steps) * 1e3,
        "step_mean_mv": (positive[-1] - negative[0]) / (2 * top) * 1e3,
        "range_down_mv": (positive[0] - negative[0]) * 1e3,
        "range_up_mv": (positive[-1] - positive[0]) * 1e3,
        "zero_sign_step_mv": (positive[0] - negative[-1]) * 1e3,
        "code0_offset_mv": positive[0] * 1e3,
    }


BENCHES = {
    "trim_sweep": trim_sweep,
    "openloop": openloop,
    "supply": supply,
    "cycle": cycle,
    "hold": hold,
    "macro_hold": macro_hold,
    "droop": droop,
    "bulk": bulk,
    "noise": noise,
    "psrr": psrr,
    "supply_step": supply_step,
    "asleep": asleep,
}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: figures.py {{{','.join(BENCHES)}}} [path]", file=sys.stderr)
        return 2
    bench = argv[1]
    if len(argv) == 3:
        source = Path(argv[2])
    elif bench == "bulk":
        source = Path.cwd()
    else:
        source = Path.cwd() / f"{bench}.dat"

    try:
        with np.errstate(all="raise"):
            figures = BENCHES[bench](source)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise FigureError(f"{name} is not finite")
    except FigureError as error:
        print(f"figures.py {bench}: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"figures.py {bench}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
