"""Builds of the layout scripts running at the same time."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILDS = 6


@pytest.mark.parametrize("cell", ["ota", "sampler"])
def test_builds_at_once(tmp_path, cell):
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    library = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib"
    assert library.is_dir(), f"no SG13G2 PCell library at {library}"

    # Every build shares one TMPDIR, which must be empty again once they have all ended.
    scratch = tmp_path / "tmp"
    scratch.mkdir()
    env = {**os.environ, "TMPDIR": str(scratch)}
    python = os.environ.get("PYTHON_EXE", sys.executable)

    builds = []
    for index in range(BUILDS):
        folder = tmp_path / f"build{index}"
        folder.mkdir()
        command = [python, str(ROOT / "layout" / f"{cell}.py"), str(folder / f"{cell}.gds"),
                   str(folder / f"{cell}.png")]
        builds.append((folder, subprocess.Popen(command, cwd=folder, env=env, stdout=subprocess.PIPE,
                                                stderr=subprocess.STDOUT, text=True)))

    outputs = []
    for folder, build in builds:
        try:
            output, _ = build.communicate(timeout=300)
        except subprocess.TimeoutExpired:
            build.kill()
            output, _ = build.communicate()
        outputs.append(output)

    for (folder, build), output in zip(builds, outputs):
        assert build.returncode == 0, f"{folder.name} failed:\n{output}"
        assert "LU.b" in output
        assert (folder / f"{cell}.gds").stat().st_size > 0, f"{folder.name} wrote no GDS"
        assert (folder / f"{cell}.png").stat().st_size > 0, f"{folder.name} wrote no picture"
    assert not list(scratch.iterdir()), "a build left its PCell folder behind"
