import math
import re

import pytest

from giet_lattice.srlpf import kit, sizing


@pytest.fixture(scope="module")
def document(tmp_path_factory):
    path = tmp_path_factory.mktemp("sizing") / "sizing.md"
    assert sizing.main([str(path)]) == 0
    return path.read_text()


def _cells(text, label):
    rows = [line for line in text.splitlines() if line.startswith(f"| {label} |")]
    assert len(rows) == 1, label
    return [cell.strip() for cell in rows[0].strip("|").split("|")][1:]


def _row(text, label):
    return _cells(text, label)[0]


def _number(text):
    match = re.match(r"[-+]?[\d,]*\.?\d+(?:e[-+]?\d+)?", text)
    assert match, text
    return float(match.group(0).replace(",", ""))


def test_first_line(document):
    first = document.splitlines()[0]
    assert first == sizing.HEADER
    assert first.startswith("<!--") and first.endswith("-->")
    assert "giet_lattice.srlpf.sizing" in first and "not edit" in first


def test_pole(document):
    # 100 clocks of 200 ns against RC = 8.66 MOhm x 16 pF
    a = math.exp(-20e-6 / (8.66e6 * 16e-12))
    assert abs(_number(_row(document, "a for 40 Hz")) - a) < 5e-4
    assert abs(_number(_row(document, "x for 40 Hz")) + math.log(a)) < 5e-4
    assert abs(_number(_row(document, "attenuation at 400 Hz")) - 51.4) < 0.2
    assert abs(_number(_row(document, "attenuation at 400 Hz with one stage lost")) - 51.4 * 3 / 4) < 0.2


def test_half_code_share(document):
    # the cutoff is close to proportional to N
    share = 100.0 * 0.5 / 59
    match = re.search(r"Half a code at N = 59 moves the cutoff by ([\d.]+)%", document)
    assert match
    assert abs(float(match.group(1)) - share) < 0.01


def test_half_r_at_tt(document):
    row = re.search(r"^\| tt \| ([\d.]+) \| [\d.]+ \| (\w+) \| (\d+) \| ([\d.]+) \| (\w+) \|$",
                    document, re.MULTILINE)
    assert row
    assert abs(float(row.group(1)) - 50.0) < 0.2
    assert row.group(2) == "yes" and row.group(3) == "59"
    assert abs(float(row.group(4)) - 40.0 * 59 / 50) < 0.3
    assert row.group(5) == "fails"


def test_ci_count(document):
    # 2 s of frames for a 0.5 Hz bin
    assert _cells(document, "noise, its record at full length") == ["1", "50"]
    assert _number(_cells(document, "total")[-1]) == 6 + 5 + 1 + 10 + 10 + 22 + 50


def test_figures():
    figures = sizing.figures()
    assert abs(figures["r"] - 20e-6 / figures["x"] / 16e-12) < 1.0
    assert abs(figures["r"] / 8.66e6 - 1.0) < 2e-3
    assert figures["margin_low"] > 0.0 and figures["margin_high"] > 0.0
    assert abs(figures["s_select"] - 3.356 * math.sqrt(2 / 150)) < 1e-3
    assert abs(figures["chain_3sigma"] - 3 * math.sqrt(17) * 3.356 * math.sqrt(2 / 150)) < 1e-3
    assert figures["cut_3sigma"] > figures["limits"]["offset_max"] > figures["chain_3sigma"]


@pytest.mark.parametrize("sides", [(7.0, 20.0), (20.0, 7.0)])
def test_wider_unit_either_order(sides, monkeypatch):
    monkeypatch.setattr(sizing, "UNIT_SIDES_UM", sides)
    figures = sizing.figures()
    assert figures["wide"] == 7.0
    assert abs(figures["n_low"] - 64.4) < 0.2 and abs(figures["n_high"] - 156.3) < 0.2


# failures

def test_missing_limits(tmp_path):
    with pytest.raises(sizing.SizingError):
        sizing.main([str(tmp_path / "sizing.md"), "--limits", str(tmp_path / "none.toml")])
    assert not (tmp_path / "sizing.md").exists()


@pytest.mark.parametrize("old, new", [
    ('name = "cutoff"', 'name = "cut_off"'),
    ("min = 38.0", "min = \"38\""),
    ("temp = -40", "temp = -45"),
    ('res = "low"', 'res = "nom"'),
    ("[[spec]]", "[[spec]"),
])
def test_garbled_limits(tmp_path, old, new):
    text = sizing.LIMITS.read_text()
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(sizing.SizingError):
        sizing.read_limits(path)


def test_no_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError):
        sizing.main([str(tmp_path / "sizing.md")])
