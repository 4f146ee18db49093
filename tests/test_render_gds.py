import os
import subprocess
import sys
from pathlib import Path

import pytest

from giet_lattice import build

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "render_gds.py"

@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    build.build(build.load(ROOT / "cells" / "primitives.yaml"), folder, ["ring_ptap_w4_h3"])
    return folder / "gds" / "ring_ptap_w4_h3.gds"


def render(*arguments, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True,
                          env=environment)


def test_writes_a_picture(gds, tmp_path):
    result = render(gds, tmp_path / "ring.png", "--size", "300x200")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "ring.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_refuses_a_missing_file(tmp_path):
    result = render(tmp_path / "none.gds", tmp_path / "none.png")
    assert result.returncode == 1 and "missing" in result.stderr


def test_refuses_a_missing_cell(gds, tmp_path):
    result = render(gds, tmp_path / "none.png", "--cell", "nocell")
    assert result.returncode == 1 and "no cell nocell" in result.stderr


def test_needs_the_kit(gds, tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = render(gds, tmp_path / "ring.png", environment=environment)
    assert result.returncode == 1 and "PDK_ROOT" in result.stderr
    result = render(gds, tmp_path / "ring.png", environment=dict(environment, PDK_ROOT=str(tmp_path)))
    assert result.returncode == 1 and "sky130A.lyp is missing" in result.stderr
