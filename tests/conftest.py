import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import laygo2.object as lobj
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from giet_lattice import build  # noqa: E402
from giet_lattice.tech.layers import DRAWING, LABEL, PIN  # noqa: E402


# workers

# modules that share the sizing code's runs, which it keeps for equal inputs within one process
SHARED_GROUPS = {"test_sizing": "sizing", "test_sizing_cards": "sizing"}


def pytest_collection_modifyitems(items):
    # with pytest-xdist's loadgroup a module's tests stay on one worker, so its fixtures are built once,
    # unless a test names a group of its own
    for item in items:
        if item.get_closest_marker("xdist_group") is None:
            module = item.module.__name__
            item.add_marker(pytest.mark.xdist_group(SHARED_GROUPS.get(module, module)))


# bench scripts

def load_script(relative):
    """A script under the project's root, such as a bench's post script, loaded as a module."""
    path = ROOT / relative
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_command(command, environment, root=ROOT):
    """A bench command line as signoff runs it, from the project's root."""
    return subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], cwd=root, env=environment,
                          capture_output=True, text=True)


def changed(environment, changes):
    """A copy of the environment with each change set, or removed where its value is None."""
    result = dict(environment)
    for key, value in (changes or {}).items():
        if value is None:
            result.pop(key, None)
        else:
            result[key] = value
    return result


def figures(result):
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        assert name not in found
        found[name] = float(value)
    return found


def refused(result, word):
    assert result.returncode != 0
    assert result.stdout == ""
    assert word in result.stderr


# built layouts

def top_cell(gds_path):
    """The layout, which must outlive its cells and regions, and its top cell."""
    layout = kdb.Layout()
    layout.read(str(gds_path))
    return layout, layout.top_cell()


def regions(gds_path):
    """Top cell and a flat region getter by layer name."""
    layout, top = top_cell(gds_path)
    return top, lambda name: kdb.Region(top.begin_shapes_rec(layout.layer(*DRAWING[name])))


def pins(gds_path, layers=("met1", "met2")):
    """Pin boxes by net, each as (layer name, box), from the label inside it."""
    layout, top = top_cell(gds_path)
    found = {}
    for name in layers:
        boxes = [box.bbox() for box in kdb.Region(top.begin_shapes_rec(layout.layer(*PIN[name]))).each()]
        for shape in top.begin_shapes_rec(layout.layer(*LABEL[name])).each():
            if shape.shape().is_text():
                text = shape.shape().text.transformed(shape.trans())
                inside = [box for box in boxes if box.contains(kdb.Point(text.x, text.y))]
                found.setdefault(text.string, []).extend((name, box) for box in inside)
    return found


def edge_pin(box, width, height, track):
    """Side, depth into the cell and width along the edge of a pin that must touch one edge on a track."""
    edges = {"left": box.left == 0, "right": box.right == width, "bottom": box.bottom == 0, "top": box.top == height}
    assert sum(edges.values()) == 1, box
    side = next(side for side, touches in edges.items() if touches)
    horizontal = side in ("left", "right")
    along = box.center().y if horizontal else box.center().x
    assert along % track == 0, box
    depth, across = (box.width(), box.height()) if horizontal else (box.height(), box.width())
    return side, depth, across


def assert_on_tracks(design, track):
    """Every instance on the placement grid and every route from track point to track point.

    met1 runs vertically and met2 horizontally; the boundary starts at the origin.
    """
    for element in design.elements.values():
        if isinstance(element, (lobj.Instance, lobj.VirtualInstance)):
            assert all(value % track == 0 for value in element.xy), element.name
        elif isinstance(element, lobj.Pin):
            continue
        elif isinstance(element, lobj.Rect):
            layer = element.layer[0]
            (x0, y0), (x1, y1) = element.xy
            if layer == "prBoundary":
                assert (x0, y0) == (0, 0)
                continue
            assert layer in ("met1", "met2"), layer
            assert (x0 == x1) if layer == "met1" else (y0 == y1)
            assert all(value % track == 0 for value in (x0, y0, x1, y1)), element.xy
        else:
            raise AssertionError(f"unexpected {type(element).__name__} {element.name}")


# the cells that the sizing runs read

@pytest.fixture(scope="module")
def sizing_cells(tmp_path_factory):
    # the same generator as make gds, into a folder of its own because the tests run before make gds
    from giet_lattice.srlpf import blockdeck, sizing

    folder = tmp_path_factory.mktemp("cells")
    names = [sizing.SELECTOR_SWITCH, sizing.CAP_SWITCH, blockdeck.CELLS["resistor"], blockdeck.CELLS["hold"]]
    build.build(build.load(ROOT / "cells" / "primitives.yaml"), folder, names)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(sizing, "BUILD", folder)
        yield folder
