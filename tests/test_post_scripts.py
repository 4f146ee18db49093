import math
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest
from conftest import changed, figures, refused, run_command

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "post"
CONFIG = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
BENCHES = {bench["name"]: bench for bench in CONFIG["bench"]}
SIGNOFF_CORNERS = [dict(corner) for corner in CONFIG["corner"]]

# the kit's own corner names, which signoff never passes but the scripts accept
KIT_NAMED_CORNERS = [
    dict(name="tt_nom", process="tt", vdd=1.8, temp=27, res="nom", cap="nom"),
    dict(name="tt_high", process="tt", vdd=1.8, temp=27, res="high", cap="high"),
    dict(name="tt_low", process="tt", vdd=1.8, temp=27, res="low", cap="low"),
]
CORNERS = SIGNOFF_CORNERS + KIT_NAMED_CORNERS
TYPICAL = next(corner for corner in SIGNOFF_CORNERS if corner["name"] == "tt")
KIT_CORNER = {"typ": "nom", "nom": "nom", "low": "low", "high": "high"}

# res_xhigh_po from the kit's corner files: sheet ohm per square and head factor
XHIGH_PO = {"nom": (2000.0, 1.0), "low": (1700.0, 0.875), "high": (2300.0, 1.125)}

# cap_mim_m3_1 from the kit's corner files: F per um2 and the widening dw in um
MIM = {"nom": (2.0e-15, 0.15), "low": (1.78e-15, 0.055), "high": (2.23e-15, 0.245)}

SERPENTINE_BENCH = "serpentine_r"
SERPENTINES = {"w0p69_s2_l10": [(0.69, 10.0), (0.69, 10.0)], "w0p35_s1_l20": [(0.35, 20.0)]}
SERPENTINE_ERROR_PCT = {"w0p69_s2_l10": 1.23, "w0p35_s1_l20": -0.45}

MIM_BENCH = "mim_c"
MIM_CASE = "mim_two_groups.spice"
MIM_UNITS = {"C1": [(10.0, 10.0), (10.0, 10.0)], "C2": [(20.0, 10.0)]}
MIM_FREQUENCY = 1e4


# hand calculations

def segment_ohm(width, length, temperature, kit_corner):
    """Heads and body of one segment from the kit's model card, at zero bias."""
    sheet, head = XHIGH_PO[kit_corner]
    # sw_polycd is left out: the kit adds it in metres to a width in um, so it moves nothing
    width_effective = width - 0.056 - 0.0672 * max(0.69 - width, 0.0)
    body = sheet * (length - 0.0592) / width_effective
    heads = 2 * head * 188.2 / (width_effective + 1.41)
    delta = temperature - 25.0
    body *= 1 + (-1.47e-3 - 5e-7 * sheet) * delta + 2.7e-6 * delta ** 2
    heads *= 1 - 4.3e-4 * delta - 1.3e-5 * delta ** 2
    return body + heads


def serpentine_ohm(tag, temperature, kit_corner):
    return sum(segment_ohm(width, length, temperature, kit_corner) for width, length in SERPENTINES[tag])


def group_farad(port, kit_corner):
    area, widening = MIM[kit_corner]
    return sum(area * (width + widening) * (length + widening) for width, length in MIM_UNITS[port])


def test_hand_calculations_match_the_card_values():
    assert serpentine_ohm("w0p69_s2_l10", 25.0, "nom") == pytest.approx(
        2 * (2000 * 9.9408 / 0.634 + 2 * 188.2 / 2.044))
    assert serpentine_ohm("w0p35_s1_l20", 25.0, "high") == pytest.approx(
        2300 * 19.9408 / 0.271152 + 2 * 1.125 * 188.2 / 1.681152)
    assert group_farad("C1", "low") == pytest.approx(2 * 1.78e-15 * 10.055 ** 2)
    assert group_farad("C2", "high") == pytest.approx(2.23e-15 * 20.245 * 10.245)


# running a post script as signoff does

def signoff_environment(corner, folder):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_") and key != "PYTHONPATH"}
    told = {"process": corner["process"], "vdd": corner["vdd"], "temp": corner["temp"],
            "res": corner.get("res", "typ"), "cap": corner.get("cap", "typ"), "hbt": "typ",
            "corner": corner["name"], "seed": "", "dir": folder,
            "netlist": folder / "cells.spice", "header": folder / "header.spice"}
    environment.update({f"SIGNOFF_{name.upper()}": str(value) for name, value in told.items()})
    environment["OPENBLAS_NUM_THREADS"] = "1"
    return environment


@pytest.fixture
def project(tmp_path):
    """A project root holding copies of the post scripts, the case deck and the case schematics."""
    root = tmp_path / "project"
    (root / "benches" / "primitives").mkdir(parents=True)
    (root / "build" / "spice").mkdir(parents=True)
    # copied, not linked: each script finds its root from its own path
    for script in ("serpentine_post.py", "mim_post.py"):
        shutil.copy(ROOT / "benches" / "primitives" / script, root / "benches" / "primitives" / script)
    (root / "src").symlink_to(ROOT / "src")
    (root / ".venv").symlink_to(ROOT / ".venv")

    shutil.copy(CASES / "serpentine_r.sp", root / BENCHES[SERPENTINE_BENCH]["deck"])
    for tag in SERPENTINES:
        shutil.copy(CASES / f"serpentine_{tag}.spice", root / "build" / "spice" / f"serpentine_{tag}.spice")
    shutil.copy(CASES / MIM_CASE, mim_schematic(root))

    (root / "run").mkdir()
    return root


def mim_schematic(root):
    cell = BENCHES[MIM_BENCH]["post"].split()[-1]
    return root / "build" / "spice" / f"{cell}.spice"


def run_post(root, bench, corner=TYPICAL, changes=None):
    environment = changed(signoff_environment(corner, root / "run"), changes)
    return run_command(BENCHES[bench]["post"], environment, root)


# serpentine_post.py

def serpentine_log(corner=TYPICAL):
    kit_corner = KIT_CORNER[corner.get("res", "typ")]
    lines = []
    for tag in SERPENTINES:
        ohm = serpentine_ohm(tag, float(corner["temp"]), kit_corner) * (1 + SERPENTINE_ERROR_PCT[tag] / 100)
        lines.append(f"r_ohm_{tag} = {ohm!r}")
    return "\n".join(lines) + "\n"


def write_run_log(root, text):
    (root / "run" / "run.log").write_text(f"Circuit: * run\n\nNo. of Data Rows : 1\n{text}Note: done\n")


@pytest.mark.parametrize("corner", CORNERS, ids=[corner["name"] for corner in CORNERS])
def test_serpentine_post_takes_the_kit_corner_of_signoff_res(project, corner):
    write_run_log(project, serpentine_log(corner))
    found = figures(run_post(project, SERPENTINE_BENCH, corner))

    assert set(found) == {f"{kind}_{tag}" for kind in ("expected_ohm", "error_pct") for tag in SERPENTINES}
    kit_corner = KIT_CORNER[corner.get("res", "typ")]
    temperature = float(corner["temp"])
    for tag in SERPENTINES:
        expected = found[f"expected_ohm_{tag}"]
        matching = [name for name in XHIGH_PO
                    if expected == pytest.approx(serpentine_ohm(tag, temperature, name), rel=1e-5)]
        assert matching == [kit_corner]
        assert found[f"error_pct_{tag}"] == pytest.approx(SERPENTINE_ERROR_PCT[tag], abs=1e-4)


def test_serpentine_post_passes_a_small_positive_resistance(project):
    write_run_log(project, "r_ohm_w0p69_s2_l10 = 1e-3\nr_ohm_w0p35_s1_l20 = 146581\n")
    found = figures(run_post(project, SERPENTINE_BENCH))
    assert found["error_pct_w0p69_s2_l10"] == pytest.approx(-100.0, abs=1e-4)


ONE_CELL = "r_ohm_w0p35_s1_l20 = 146581\n"


@pytest.mark.parametrize("text,word", [
    ("r_ohm_w0p69_s2_l10 =\n" + ONE_CELL, "unparsed"),
    ("r_ohm_w0p69_s2_l10 = \n" + ONE_CELL, "unparsed"),
    ("r_ohm_w0p69_s2_l10 = 31.8 kohm\n" + ONE_CELL, "unparsed"),
    ("r_ohm_w0p69_s2_l10 = 31774 ohm\n" + ONE_CELL, "unparsed"),
    ("r_ohm_w0p69_s2_l10 = 31.8k\n" + ONE_CELL, "not a number"),
    ("r_ohm_w0p69_s2_l10 31774\n" + ONE_CELL, "unparsed"),
    ("  r_ohm_w0p69_s2_l10 == 31774\n" + ONE_CELL, "unparsed"),
    ("R_OHM_W0P69_S2_L10 = 31774\n" + ONE_CELL, "unparsed"),
    ("r_ohm_w0p69_s2_l10 = nan\n" + ONE_CELL, "positive"),
    ("r_ohm_w0p69_s2_l10 = inf\n" + ONE_CELL, "positive"),
    ("r_ohm_w0p69_s2_l10 = 0\n" + ONE_CELL, "positive"),
    ("r_ohm_w0p69_s2_l10 = -31774\n" + ONE_CELL, "positive"),
    ("r_ohm_w0p69_s2_l10 = 31774\nr_ohm_w0p69_s2_l10 = 31774\n" + ONE_CELL, "twice"),
    (ONE_CELL, "w0p69_s2_l10"),
    ("r_ohm_w0p69_s2_l10 = 31774\n", "w0p35_s1_l20"),
    ("r_ohm_w0p69_s2_l10 = 31774\n" + ONE_CELL + "r_ohm_w0p35_s4_l10 = 294178\n", "no cell of the deck"),
    ("", "no r_ohm_"),
])
def test_serpentine_post_refuses_a_garbled_or_missing_figure(project, text, word):
    write_run_log(project, text)
    refused(run_post(project, SERPENTINE_BENCH), word)


@pytest.mark.parametrize("changes,word", [
    ({"SIGNOFF_RES": "typical"}, "res corner"),
    ({"SIGNOFF_RES": "HIGH"}, "res corner"),
    ({"SIGNOFF_RES": "max"}, "res corner"),
    ({"SIGNOFF_RES": ""}, "SIGNOFF_RES"),
    ({"SIGNOFF_RES": None}, "SIGNOFF_RES"),
    ({"SIGNOFF_TEMP": "warm"}, "SIGNOFF_TEMP"),
    ({"SIGNOFF_TEMP": "27C"}, "SIGNOFF_TEMP"),
    ({"SIGNOFF_TEMP": None}, "SIGNOFF_TEMP"),
    ({"SIGNOFF_PROCESS": "tx"}, "tx"),
    ({"SIGNOFF_PROCESS": None}, "SIGNOFF_PROCESS"),
    ({"SIGNOFF_DIR": None}, "SIGNOFF_DIR"),
])
def test_serpentine_post_refuses_an_unknown_or_missing_corner(project, changes, word):
    write_run_log(project, serpentine_log())
    refused(run_post(project, SERPENTINE_BENCH, changes=changes), word)


def test_serpentine_post_refuses_missing_files(project):
    refused(run_post(project, SERPENTINE_BENCH), "not written")

    write_run_log(project, serpentine_log())
    deck = project / BENCHES[SERPENTINE_BENCH]["deck"]
    text = deck.read_text()
    deck.write_text("\n".join(line for line in text.splitlines() if "serpentine_" not in line) + "\n")
    refused(run_post(project, SERPENTINE_BENCH), "no serpentine cell")
    deck.unlink()
    refused(run_post(project, SERPENTINE_BENCH), "missing")
    deck.write_text(text)

    schematic = project / "build" / "spice" / "serpentine_w0p35_s1_l20.spice"
    schematic.write_text(schematic.read_text().replace("l=20", "l=20 m=2"))
    refused(run_post(project, SERPENTINE_BENCH), "unparsed schematic line")
    schematic.unlink()
    refused(run_post(project, SERPENTINE_BENCH), "missing")


# mim_post.py

def mim_data(capacitance, frequency=MIM_FREQUENCY, in_phase=1e-9):
    """wrdata's columns: frequency, then the real and imaginary current of each source."""
    header = " ".join(f"i(v{port.lower()}) i(v{port.lower()})" for port in capacitance)
    currents = [2 * math.pi * frequency * farad for farad in capacitance.values()]
    row = " ".join(f"{-in_phase * current:.15e} {-current:.15e}" for current in currents)
    return f" frequency {header}\n {frequency:.15e} {row}\n"


def measured_farad(kit_corner, error_pct):
    return {port: group_farad(port, kit_corner) * (1 + error_pct[port] / 100) for port in MIM_UNITS}


def write_mim_data(root, text):
    (root / "run" / "mim_c.dat").write_text(text)


def worst_error_pct(measured, kit_corner):
    errors = [100 * (measured[port] / group_farad(port, kit_corner) - 1) for port in MIM_UNITS]
    return max(errors, key=abs)


@pytest.mark.parametrize("corner", CORNERS, ids=[corner["name"] for corner in CORNERS])
def test_mim_post_takes_the_kit_corner_of_signoff_cap(project, corner):
    kit_corner = KIT_CORNER[corner.get("cap", "typ")]
    measured = measured_farad(kit_corner, {"C1": 1.5, "C2": -0.5})
    write_mim_data(project, mim_data(measured))
    found = figures(run_post(project, MIM_BENCH, corner))

    assert set(found) == {"c1_pf", "c2_pf", "error_pct", "spread_pct"}
    for port, farad in measured.items():
        assert found[f"{port.lower()}_pf"] == pytest.approx(farad * 1e12, rel=1e-5)
    matching = [name for name in MIM
                if found["error_pct"] == pytest.approx(worst_error_pct(measured, name), abs=1e-4)]
    assert matching == [kit_corner]
    assert found["error_pct"] == pytest.approx(1.5, abs=1e-4)
    mean = sum(measured.values()) / 2
    assert found["spread_pct"] == pytest.approx(100 * abs(measured["C1"] - measured["C2"]) / mean, rel=1e-5)


@pytest.mark.parametrize("error_pct,worst", [
    ({"C1": 1.5, "C2": -0.5}, 1.5),
    ({"C1": -0.5, "C2": 1.5}, 1.5),
    ({"C1": 0.5, "C2": -1.5}, -1.5),
    ({"C1": -1.5, "C2": 0.5}, -1.5),
])
def test_mim_post_prints_the_group_furthest_off(project, error_pct, worst):
    write_mim_data(project, mim_data(measured_farad("nom", error_pct)))
    assert figures(run_post(project, MIM_BENCH))["error_pct"] == pytest.approx(worst, abs=1e-4)


def test_mim_post_passes_a_current_just_inside_the_phase_limit(project):
    write_mim_data(project, mim_data(measured_farad("nom", {"C1": 0, "C2": 0}), in_phase=0.999e-3))
    assert figures(run_post(project, MIM_BENCH))["error_pct"] == pytest.approx(0, abs=1e-4)


GOOD_MIM = mim_data(measured_farad("nom", {"C1": 0.0, "C2": 0.0}))
GOOD_HEADER, GOOD_ROW = GOOD_MIM.splitlines()


@pytest.mark.parametrize("text,word", [
    (mim_data(measured_farad("nom", {"C1": 0, "C2": 0}), in_phase=1.001e-3), "capacitor"),
    (mim_data(measured_farad("nom", {"C1": 0, "C2": 0}), frequency=0.0), "frequency"),
    (mim_data(measured_farad("nom", {"C1": 0, "C2": 0}), frequency=-1e4), "frequency"),
    (GOOD_HEADER + "\n", "rows"),
    (GOOD_MIM + GOOD_ROW + "\n", "rows"),
    ("", "rows"),
    (mim_data({"C1": 4e-13}), "columns"),
    (GOOD_HEADER.replace("i(vc2)", "i(vc3)") + "\n" + GOOD_ROW + "\n", "columns"),
    (GOOD_HEADER + "\n" + GOOD_ROW.rsplit(" ", 1)[0] + "\n", "fields"),
    (GOOD_HEADER + "\n" + GOOD_ROW.rsplit(" ", 1)[0] + " -2.56e-8A\n", "numeric"),
    (GOOD_HEADER + "\n" + GOOD_ROW.rsplit(" ", 1)[0] + " nan\n", "NaN"),
])
def test_mim_post_refuses_a_garbled_or_missing_figure(project, text, word):
    write_mim_data(project, text)
    refused(run_post(project, MIM_BENCH), word)


@pytest.mark.parametrize("changes,word", [
    ({"SIGNOFF_CAP": "typical"}, "cap corner"),
    ({"SIGNOFF_CAP": "HIGH"}, "cap corner"),
    ({"SIGNOFF_CAP": "max"}, "cap corner"),
    ({"SIGNOFF_CAP": ""}, "SIGNOFF_CAP"),
    ({"SIGNOFF_CAP": None}, "SIGNOFF_CAP"),
    ({"SIGNOFF_DIR": None}, "SIGNOFF_DIR"),
])
def test_mim_post_refuses_an_unknown_or_missing_corner(project, changes, word):
    write_mim_data(project, GOOD_MIM)
    refused(run_post(project, MIM_BENCH, changes=changes), word)


def test_mim_post_refuses_missing_files(project):
    refused(run_post(project, MIM_BENCH), "not written")

    write_mim_data(project, GOOD_MIM)
    schematic = mim_schematic(project)
    text = schematic.read_text()
    schematic.write_text(text + text)
    refused(run_post(project, MIM_BENCH), "second .subckt")
    schematic.unlink()
    refused(run_post(project, MIM_BENCH), "missing")


def test_mim_post_needs_its_cell(project):
    write_mim_data(project, GOOD_MIM)
    result = subprocess.run(["python3", "benches/primitives/mim_post.py"], cwd=project,
                            env=signoff_environment(TYPICAL, project / "run"), capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
