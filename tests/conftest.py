"""Fresh builds of the drawn leaves, once a test session, for the layout tests."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def build(folder, script, *arguments):
    """Run a layout script in folder; its output, after asserting that it succeeded."""
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    python = os.environ.get("PYTHON_EXE", sys.executable)
    result = subprocess.run([python, str(ROOT / "layout" / script), *map(str, arguments)], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, f"{script} failed:\n{result.stdout}{result.stderr}"
    return result.stdout


@pytest.fixture(scope="session")
def ota_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ota")
    return folder / "ota.gds", build(folder, "ota.py", folder / "ota.gds")


@pytest.fixture(scope="session")
def sampler_gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sampler")
    return folder / "sampler.gds", build(folder, "sampler.py", folder / "sampler.gds")
