"""Tests of layout/unmarked.py on small layouts drawn here."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "unmarked.py"


def write(path, layers):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer in layers:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(0, 0, 2, 2))
    layout.write(str(path))
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          timeout=60)


def layers_of(path):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cells()[0]
    return {(layout.get_info(index).layer, layout.get_info(index).datatype)
            for index in layout.layer_indexes() if not cell.shapes(index).is_empty()}


def test_only_activs_marking_goes(tmp_path):
    source = write(tmp_path / "in.gds", [(1, 0), (1, 23), (5, 23), (160, 0), (8, 23)])
    result = run(source, tmp_path / "out" / "out.gds")
    assert result.returncode == 0, result.stderr
    assert layers_of(tmp_path / "out" / "out.gds") == {(1, 0), (5, 23), (160, 0), (8, 23)}


def test_unmarked_input_fails(tmp_path):
    result = run(write(tmp_path / "in.gds", [(1, 0), (5, 23)]), tmp_path / "out.gds")
    assert result.returncode == 1
    assert "no Activ no-fill marking" in result.stderr
    assert not (tmp_path / "out.gds").exists()


def test_missing_input_fails(tmp_path):
    result = run(tmp_path / "none.gds", tmp_path / "out.gds")
    assert result.returncode == 1
    assert "no such file" in result.stderr
