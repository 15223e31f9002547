"""Tests of flow/figures.py on report and metric excerpts; the flow itself is not run."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "figures.py"
CASES = ROOT / "tests" / "cases" / "flow"
STAGE = Path("ihp-sg13g2", "abide_hold_sequencer", "base")


def build(out, slow="slow.rpt", fast="fast.rpt", route="route.json", antennas="antennas.log",
          drc="drc.lyrdb", drc_log="drc.log"):
    """Lay out a finished run's folder from case files; None leaves a file out."""
    reports = out / "reports" / STAGE
    logs = out / "logs" / STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for name, target in ((slow, reports / "6_timing_slow.rpt"),
                         (fast, reports / "6_timing_fast.rpt"),
                         (route, logs / "5_2_route.json"),
                         (antennas, reports / "drt_antennas.log"),
                         (drc, reports / "6_drc.lyrdb"),
                         (drc_log, logs / "6_drc.log")):
        if name is not None:
            shutil.copy(CASES / name, target)
    return out


def run(out):
    return subprocess.run([sys.executable, str(SCRIPT), str(out)],
                          capture_output=True, text=True, timeout=60)


FIRST = ["setup_slack_ns", "hold_slack_ns", "violations", "antenna_violations", "drc_total"]


def figures(out):
    result = run(out)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names[:len(FIRST)] == FIRST
    assert all(name.startswith("drc_") for name in names[len(FIRST):])
    assert len(set(names)) == len(names)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


def drc_figures(values):
    return {name: value for name, value in values.items() if name.startswith("drc_")}


# known answers

# The routed and filled sequencer: 15 density rules fire, one marker each, in 77 rules of the deck.
RUN_RULES = ["drc_afil_g_g1", "drc_afil_g2_g3", "drc_gfil_g", "drc_m1_j_k", "drc_m2_j_k", "drc_m3_j_k",
             "drc_m4_j_k", "drc_m5_j_k", "drc_m1fil_h_k", "drc_m2fil_h_k", "drc_m3fil_h_k",
             "drc_m4fil_h_k", "drc_m5fil_h_k", "drc_tm1_c_d", "drc_tm2_c_d"]


def test_run_excerpts(tmp_path):
    # slow has the worse setup slack and fast the worse hold slack
    values = figures(build(tmp_path))
    assert {name: values[name] for name in FIRST} == {
        "setup_slack_ns": 6997.8027, "hold_slack_ns": 0.1121, "violations": 0,
        "antenna_violations": 0, "drc_total": 15}
    rules = drc_figures(values)
    assert len(rules) == 1 + 77
    assert sorted(name for name, count in rules.items() if count and name != "drc_total") == sorted(RUN_RULES)
    assert all(rules[name] == 1 for name in RUN_RULES)
    assert rules["drc_act_a"] == 0 and rules["drc_pin_f_m2"] == 0 and rules["drc_forbidden_colwind"] == 0


def test_other_corner_worse(tmp_path):
    # fast has the worse setup slack and slow the worse, negative, hold slack
    values = figures(build(tmp_path, slow="slow_hold_worse.rpt", fast="fast_setup_worse.rpt"))
    assert (values["setup_slack_ns"], values["hold_slack_ns"], values["violations"]) == (3.75, -0.25, 0)


def test_routing_violations(tmp_path):
    values = figures(build(tmp_path, route="route_dirty.json"))
    assert values["violations"] == 3
    assert values["antenna_violations"] == 0


def test_rules_counted_apart(tmp_path):
    # 3, 2, 1 and 0 markers, interleaved in the report
    values = figures(build(tmp_path, drc="drc_mixed.lyrdb", drc_log="drc_mixed.log"))
    assert drc_figures(values) == {"drc_total": 6, "drc_act_a": 0, "drc_m1_b": 3, "drc_afil_g_g1": 1,
                                   "drc_pin_f_m2": 2}
    lines = run(tmp_path).stdout.splitlines()
    assert lines[len(FIRST):] == ["drc_act_a = 0", "drc_m1_b = 3", "drc_afil_g_g1 = 1", "drc_pin_f_m2 = 2"]


def test_clean_drc(tmp_path):
    values = figures(build(tmp_path, drc="drc_clean.lyrdb", drc_log="drc_clean.log"))
    assert drc_figures(values) == {"drc_total": 0, "drc_act_a": 0, "drc_m1_b": 0, "drc_afil_g_g1": 0,
                                   "drc_pin_f_m2": 0}


def test_antenna_violations(tmp_path):
    values = figures(build(tmp_path, route="route_antennas.json", antennas="antennas_two.log"))
    assert values["antenna_violations"] == 2
    assert values["violations"] == 0


def test_antenna_count_after_repair(tmp_path):
    # the flow checks again after repairing, and the last count is the one that stands
    values = figures(build(tmp_path, route="route_antennas_repaired.json"))
    assert values["antenna_violations"] == 0


# inputs that must fail

@pytest.mark.parametrize("files, reason", [
    ({"fast": None}, "6_timing_fast.rpt: No such file"),
    ({"slow": None}, "6_timing_slow.rpt: No such file"),
    ({"route": None}, "5_2_route.json: No such file"),
    ({"fast": "garbled.rpt"}, "is not a number"),
    ({"slow": "no_hold.rpt"}, "worst slack min"),
    ({"fast": "unannotated.rpt"}, "unannotated drivers"),
    ({"route": "route_cut.json"}, "not JSON"),
    ({"route": "route_no_count.json"}, "no detailedroute__route__drc_errors count"),
    ({"antennas": None}, "drt_antennas.log: No such file"),
    ({"route": "route_no_antenna.json"}, "no detailedroute__antenna__violating__nets count"),
    ({"antennas": "antennas_two.log"}, "2 violating nets, but 5_2_route.json counts 0"),
    ({"route": "route_antennas.json"}, "0 violating nets, but 5_2_route.json counts 2"),
    ({"route": "route_antennas.json", "antennas": "antennas_garbled.log"}, "is not a ratio"),
    ({"route": "route_antennas.json", "antennas": "antennas_cut.log"}, "cut short"),
    ({"route": "route_antennas.json", "antennas": "antennas_clean_net.log"}, "no violated ratio"),
    ({"drc": None}, "6_drc.lyrdb: No such file"),
    ({"drc_log": None}, "6_drc.log: No such file"),
    ({"drc": "drc_cut.lyrdb"}, "not XML"),
    ({"drc": "drc_unknown_rule.lyrdb", "drc_log": "drc_mixed.log"}, "no listed rule ('M2.b')"),
    ({"drc": "drc_same_name.lyrdb", "drc_log": "drc_clean.log"}, "figure name drc_m1_b, which is taken"),
    ({"drc_log": "drc_mixed.log"}, "6 DRC errors, but 6_drc.lyrdb holds 15"),
    ({"drc": "drc_mixed.lyrdb", "drc_log": "drc_no_total.log"}, "Number of DRC errors"),
    ({"drc": "garbled.rpt"}, "6_drc.lyrdb: not XML"),
], ids=lambda value: value if isinstance(value, str) else "-".join(f"{key}={name}" for key, name in value.items()))
def test_refuses(tmp_path, files, reason):
    result = run(build(tmp_path, **files))
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("figures.py: ")
    assert reason in result.stderr


def test_refuses_empty_folder(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
