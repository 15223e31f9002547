"""Sequencer co-simulated in ngspice through d_cosim and Icarus."""

import bisect
import math
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "sequencer.sp"
INCLUDE = ROOT / "benches" / "sequencer.inc"
DESIGN = Path("build/rtl/abide_hold_sequencer.vvp")

INCLUDE_MARK = "@sequencer_inc@"
SUPPLY_LINE = ".param vdd_dig=1.2"
OUTPUTS = ("en", "track", "hold", "ready")
COLUMNS = ("time", "v(clk)", "v(rst_n)", "v(start)") + tuple(f"v({name})" for name in OUTPUTS)

US = 1e-6
NS = 1e-9
PERIOD = 10 * US
CLOCK_TO_OUTPUT = 20 * NS
TIMING_TOLERANCE = 0.1 * US
SIMULATION_TIMEOUT = 30

# Stimulus of the case deck
POWER_UP_RESET = 0.1 * US
FULL_START = 10 * US
FULL_STOP = 182 * US
EARLY_START = 222 * US
EARLY_STOP = 282 * US
RESET_START = 322 * US
RESET_ASSERT = 462 * US
RESET_RELEASE = 482 * US
END = 500 * US

# Clock edges from start rising to en rising. The first start waits for the synchronised
# release of reset at 15 us.
START_EDGES = [4, 3, 3]


# Waveform helpers

def load_vectors(path):
    """Read a wrdata table written with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty")

    names = lines[0].split()
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise ValueError(f"{path}: missing columns {missing}")

    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        for name, field in zip(names, fields):
            value = float(field)
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: {field} in {name}")
            columns[name].append(value)

    time = columns["time"]
    if len(time) < 2 or any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise ValueError(f"{path}: time is not increasing")
    return columns


def crossings(time, values, level, rising):
    """Times where values pass level in one direction, linearly interpolated."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            fraction = (level - before) / (after - before)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def value_at(time, values, instant):
    index = bisect.bisect_left(time, instant)
    if index == 0 or index >= len(time):
        raise ValueError(f"{instant} s lies outside the simulated time")
    fraction = (instant - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def transition_times(time, values, swing, rising):
    """10-90 % time of every edge in one direction."""
    first, last = (0.1 * swing, 0.9 * swing) if rising else (0.9 * swing, 0.1 * swing)
    starts = crossings(time, values, first, rising)
    ends = crossings(time, values, last, rising)
    durations = []
    for middle in crossings(time, values, 0.5 * swing, rising):
        start = max((instant for instant in starts if instant <= middle), default=None)
        end = min((instant for instant in ends if instant >= middle), default=None)
        if start is None or end is None:
            raise ValueError(f"edge at {middle} s does not cross 10 % and 90 %")
        durations.append(end - start)
    return durations


def between(instants, low, high):
    return [instant for instant in instants if low <= instant <= high]


# Simulation

def require(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH")


@pytest.fixture(scope="module")
def design():
    for tool in ("make", "iverilog", "ngspice"):
        require(tool)
    build = subprocess.run(["make", "rtl"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr
    image = ROOT / DESIGN
    assert image.is_file(), f"make rtl did not produce {DESIGN}"
    return image


@pytest.fixture(scope="module", params=[1.2, 1.08, 1.32], ids=lambda vdd: f"vdd_dig={vdd}")
def run(request, design, tmp_path_factory):
    vdd_dig = request.param
    folder = tmp_path_factory.mktemp("sequencer")

    # ngspice lowers the case of sim_args, so the image is linked into the run folder and
    # named by a relative path that does not depend on where the tree is checked out.
    link = folder / DESIGN
    link.parent.mkdir(parents=True)
    link.symlink_to(design)

    include_text = INCLUDE.read_text()
    assert "$ROOT/" + DESIGN.as_posix() in include_text
    include = folder / "sequencer.inc"
    include.write_text(include_text.replace("$ROOT", "."))

    deck_text = CASE.read_text()
    assert deck_text.count(INCLUDE_MARK) == 1 and deck_text.count(SUPPLY_LINE) == 1
    deck_text = deck_text.replace(INCLUDE_MARK, str(include))
    deck_text = deck_text.replace(SUPPLY_LINE, f".param vdd_dig={vdd_dig}")
    deck = folder / "sequencer.sp"
    deck.write_text(deck_text)

    # A missing image can leave ngspice waiting after the Icarus thread ends, hence the timeout.
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=folder,
            stdin=subprocess.DEVNULL,
            capture_output=True,
            text=True,
            timeout=SIMULATION_TIMEOUT,
        )
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice did not finish within {SIMULATION_TIMEOUT} s")

    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    assert result.returncode == 0, log
    for word in ("error", "warning", "unable", "cannot", "mismatched"):
        assert word not in log.lower(), log

    columns = load_vectors(folder / "sequencer.txt")
    assert columns["time"][-1] >= 0.99 * END
    return vdd_dig, columns


def edges(columns, vdd_dig, name, rising):
    return crossings(columns["time"], columns[f"v({name})"], 0.5 * vdd_dig, rising)


# Sequencer behaviour

def test_enable_rises_after_synchroniser(run):
    vdd_dig, columns = run
    starts = edges(columns, vdd_dig, "start", True)
    clocks = edges(columns, vdd_dig, "clk", True)
    enables = edges(columns, vdd_dig, "en", True)

    assert len(starts) == 3
    assert len(enables) == 3
    for start, enable, count in zip(starts, enables, START_EDGES):
        assert (count - 1) * PERIOD < enable - start < count * PERIOD
        assert len(between(clocks, start, enable)) == count
        clock = max(instant for instant in clocks if instant <= enable)
        assert 0 <= enable - clock < CLOCK_TO_OUTPUT

    expected = [45 * US, 245 * US, 345 * US]
    for enable, answer in zip(enables, expected):
        assert enable == pytest.approx(answer, abs=CLOCK_TO_OUTPUT)


@pytest.mark.parametrize("conversion_start", [FULL_START, RESET_START], ids=["full", "reset"])
def test_phase_timing(run, conversion_start):
    vdd_dig, columns = run
    window = conversion_start, conversion_start + 180 * US
    enable = between(edges(columns, vdd_dig, "en", True), *window)
    track_end = between(edges(columns, vdd_dig, "track", False), *window)
    hold_start = between(edges(columns, vdd_dig, "hold", True), *window)
    ready_start = between(edges(columns, vdd_dig, "ready", True), *window)

    assert len(enable) == len(track_end) == len(hold_start) == len(ready_start) == 1
    assert track_end[0] - enable[0] == pytest.approx(80 * US, abs=TIMING_TOLERANCE)
    assert hold_start[0] - enable[0] == pytest.approx(90 * US, abs=TIMING_TOLERANCE)
    assert ready_start[0] - enable[0] == pytest.approx(100 * US, abs=TIMING_TOLERANCE)


def test_track_rises_with_enable(run):
    vdd_dig, columns = run
    enables = edges(columns, vdd_dig, "en", True)
    tracks = edges(columns, vdd_dig, "track", True)
    assert len(tracks) == len(enables) == 3
    for enable, track in zip(enables, tracks):
        assert track == pytest.approx(enable, abs=NS)


def test_conversion_ends_when_start_falls(run):
    vdd_dig, columns = run
    stop = edges(columns, vdd_dig, "start", False)[0]
    assert stop == pytest.approx(FULL_STOP, abs=CLOCK_TO_OUTPUT)
    for name in OUTPUTS:
        window = stop, stop + 3 * PERIOD
        falls = between(edges(columns, vdd_dig, name, False), *window)
        if name == "track":
            assert falls == []
        else:
            assert len(falls) == 1
            assert falls[0] == pytest.approx(205 * US, abs=CLOCK_TO_OUTPUT)


def test_early_start_fall_returns_to_idle(run):
    vdd_dig, columns = run
    time = columns["time"]
    window = EARLY_START, RESET_START

    for name in ("en", "track"):
        falls = between(edges(columns, vdd_dig, name, False), *window)
        assert len(falls) == 1
        assert falls[0] == pytest.approx(305 * US, abs=CLOCK_TO_OUTPUT)
        assert falls[0] > EARLY_STOP

    for name in ("hold", "ready"):
        inside = [value for instant, value in zip(time, columns[f"v({name})"]) if window[0] <= instant <= window[1]]
        assert inside and max(inside) < 0.1 * vdd_dig


def test_reset_clears_outputs_at_once(run):
    vdd_dig, columns = run
    time = columns["time"]
    resets = edges(columns, vdd_dig, "rst_n", False)
    assert len(resets) == 2
    assert resets[0] == pytest.approx(POWER_UP_RESET, abs=CLOCK_TO_OUTPUT)
    reset = resets[1]
    assert reset == pytest.approx(RESET_ASSERT, abs=CLOCK_TO_OUTPUT)

    next_clock = min(instant for instant in edges(columns, vdd_dig, "clk", True) if instant > reset)
    assert next_clock - reset > 2 * US

    for name in ("en", "hold", "ready"):
        assert value_at(time, columns[f"v({name})"], reset - 1 * US) > 0.9 * vdd_dig
        falls = between(edges(columns, vdd_dig, name, False), reset - PERIOD, END)
        assert len(falls) == 1
        assert 0 < falls[0] - reset < CLOCK_TO_OUTPUT

    for name in OUTPUTS:
        after = [value for instant, value in zip(time, columns[f"v({name})"]) if instant > reset + CLOCK_TO_OUTPUT]
        assert after and max(after) < 0.1 * vdd_dig


# Electrical levels and edges

@pytest.mark.parametrize(
    "name, instant",
    [("en", 170 * US), ("track", 80 * US), ("hold", 170 * US), ("ready", 170 * US)],
)
def test_output_levels(run, name, instant):
    vdd_dig, columns = run
    time, values = columns["time"], columns[f"v({name})"]
    assert value_at(time, values, instant) == pytest.approx(vdd_dig, rel=0.01)
    assert value_at(time, values, 215 * US) == pytest.approx(0, abs=0.01 * vdd_dig)
    assert max(values) < 1.01 * vdd_dig
    assert min(values) > -0.01 * vdd_dig


@pytest.mark.parametrize("name", OUTPUTS)
def test_output_edge_times(run, name):
    vdd_dig, columns = run
    time, values = columns["time"], columns[f"v({name})"]
    for rising in (True, False):
        durations = transition_times(time, values, vdd_dig, rising)
        assert len(durations) >= 2
        for duration in durations:
            assert 3 * NS < duration < 7 * NS


# Helper known answers

def test_crossings_tell_edges_apart():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 0.0, 1.0, 1.0, 0.0]
    assert crossings(time, values, 0.25, True) == pytest.approx([1.25])
    assert crossings(time, values, 0.25, False) == pytest.approx([3.75])
    assert value_at(time, values, 3.5) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        value_at(time, values, 5.0)


def test_transition_time_of_ramp():
    time = [0.0, 10 * NS, 15 * NS, 40 * NS, 42 * NS, 60 * NS]
    values = [0.0, 0.0, 1.2, 1.2, 0.0, 0.0]
    assert transition_times(time, values, 1.2, True) == pytest.approx([4 * NS])
    assert transition_times(time, values, 1.2, False) == pytest.approx([1.6 * NS])


def test_truncated_edge_is_rejected():
    time = [0.0, 1.0, 2.0]
    values = [0.3, 0.7, 0.7]
    with pytest.raises(ValueError):
        transition_times(time, values, 1.0, True)


HEADER = " ".join(COLUMNS)


@pytest.mark.parametrize(
    "text",
    [
        "",
        HEADER.replace("v(ready)", "v(other)") + "\n" + " ".join(["0"] * len(COLUMNS)) + "\n",
        HEADER + "\n" + " ".join(["0"] * len(COLUMNS)) + "\n" + " ".join(["1e-9"] * (len(COLUMNS) - 1)) + "\n",
        HEADER + "\n" + " ".join(["0"] * len(COLUMNS)) + "\n" + " ".join(["1e-9"] * (len(COLUMNS) - 1) + ["nan"]) + "\n",
        HEADER + "\n" + " ".join(["0"] * len(COLUMNS)) + "\n" + " ".join(["1e-9"] * (len(COLUMNS) - 1) + ["x"]) + "\n",
        HEADER + "\n" + " ".join(["0"] * len(COLUMNS)) + "\n",
    ],
    ids=["empty", "missing column", "short line", "not finite", "garbled", "one row"],
)
def test_bad_table_is_rejected(tmp_path, text):
    table = tmp_path / "sequencer.txt"
    table.write_text(text)
    with pytest.raises(ValueError):
        load_vectors(table)


def test_good_table_is_read(tmp_path):
    table = tmp_path / "sequencer.txt"
    rows = [" ".join(["0"] * len(COLUMNS)), " ".join(["1e-9"] + ["1.2"] * (len(COLUMNS) - 1))]
    table.write_text(HEADER + "\n" + "\n".join(rows) + "\n")
    columns = load_vectors(table)
    assert columns["time"] == [0.0, 1e-9]
    assert columns["v(ready)"] == [0.0, 1.2]
