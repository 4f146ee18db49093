import math
import os
import re
from pathlib import Path

import pytest
from conftest import load_script

from giet_lattice import build
from giet_lattice.sim import kit, ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "primitives"
VDD = 1.8
TOLERANCE = 0.01


measure = load_script("benches/primitives/tgate_measure.py")
CELLS = {tag: f"tgate_{tag}" for tag in measure.GATES}


# simulation setup

def _library():
    library = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    return f".lib {library} tt"


def _folder(path):
    path.mkdir(parents=True)
    return path


@pytest.fixture(scope="module")
def schematics(tmp_path_factory):
    # the same generator as make gds, into a folder of its own because the tests run before make gds
    folder = tmp_path_factory.mktemp("cells")
    build.build(build.load(ROOT / "cells" / "primitives.yaml"), folder, list(CELLS.values()))
    return {cell: folder / "spice" / f"{cell}.spice" for cell in CELLS.values()}


def _bench_deck(schematics):
    text = (BENCHES / "tgate_ron.sp").read_text()
    title, body = text.split("\n", 1)
    body = re.sub(r"^\.control\b.*?^\.endc\s*$", "", body, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    includes = [f".include {path}" for path in schematics.values()]
    return "\n".join([title, _library(), f".param vdd={VDD}", *includes, body])


@pytest.fixture(scope="module")
def bench(schematics, tmp_path_factory):
    columns = ["v(sig)"] + [name for tag in measure.GATES + [measure.RESISTOR]
                            for name in measure.ron_columns(tag)]
    result = ngspice.run(_bench_deck(schematics), _folder(tmp_path_factory.mktemp("ron") / "run"), columns)
    return measure.on_resistance({name: list(result[name]) for name in ["time"] + columns})


def _switches(schematic):
    """Model, width and length of each device between A and B."""
    devices = []
    for line in schematic.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or len(fields) < 6:
            continue
        if {fields[1], fields[3]} == {"A", "B"}:
            sizes = dict(field.split("=") for field in fields[6:])
            devices.append((fields[5], float(sizes["w"]), float(sizes["l"])))
    return devices


@pytest.fixture(scope="module")
def devices(schematics, tmp_path_factory):
    """Drain-source resistance of every switch size alone, at the bench's middle level."""
    sizes = sorted({device for path in schematics.values() for device in _switches(path)})
    half = measure.DIFFERENTIAL_V / 2
    lines = ["single switch devices at the middle level", _library(), f"vvdd vdd 0 {VDD}",
             f"vsig sig 0 {measure.MIDDLE_V}"]
    for index, (model, width, length) in enumerate(sizes):
        gate, body = ("vdd", "0") if "nfet" in model else ("0", "vdd")
        for copy, sign in (("p", 1), ("m", -1)):
            lines += [f"va{copy}{index} a{copy}{index} sig {sign * half}",
                      f"vb{copy}{index} b{copy}{index} sig {-sign * half}",
                      f"x{copy}{index} a{copy}{index} {gate} b{copy}{index} {body} {model} w={width} l={length}"]
    lines += [".tran 1n 10n", ".end"]
    columns = [f"i(va{copy}{index})" for index in range(len(sizes)) for copy in "pm"]
    result = ngspice.run("\n".join(lines) + "\n", _folder(tmp_path_factory.mktemp("devices") / "run"), columns)
    return {size: measure.resistance([result[f"i(vap{index})"][-1]], [result[f"i(vam{index})"][-1]])[0]
            for index, size in enumerate(sizes)}


# bench against the devices alone

@pytest.mark.parametrize("tag", measure.GATES)
def test_on_resistance_at_1v_matches_its_devices_in_parallel(tag, bench, devices, schematics):
    switches = _switches(schematics[CELLS[tag]])
    assert len(switches) >= 2
    expected = 1 / sum(1 / devices[device] for device in switches)
    value = bench[f"ron_at_1v_ohm_{tag}"]
    assert abs(value / expected - 1) < TOLERANCE, (tag, value, expected)


def test_resistor_matches_the_kit_parameters(bench):
    expected = kit.xhigh_po_resistance(0.35, 1180, 27.0, "nom", ngspice=True)
    assert abs(bench["r_ohm"] / expected - 1) < 0.02, (bench["r_ohm"], expected)


def test_ratio_is_the_worst_share_of_r(bench):
    for tag in measure.GATES:
        assert bench[f"ron_max_ohm_{tag}"] >= bench[f"ron_at_1v_ohm_{tag}"]
        share = 100 * bench[f"ron_max_ohm_{tag}"] / bench["r_ohm"]
        assert abs(bench[f"ratio_pct_{tag}"] / share - 1) < TOLERANCE


# on-resistance from a table

SIGNAL = [0.75 + 0.05 * step for step in range(11)]


def _ron_table(gate_ohm, resistor_ohm=None, signal=SIGNAL, dv=measure.DIFFERENTIAL_V):
    resistor_ohm = resistor_ohm or [1e7] * len(signal)
    table = {"time": [float(index) for index in range(len(signal))], "v(sig)": list(signal)}
    for tag in measure.GATES + [measure.RESISTOR]:
        values = resistor_ohm if tag == measure.RESISTOR else gate_ohm
        above, below = measure.ron_columns(tag)
        table[above] = [-dv / value for value in values]
        table[below] = [dv / value for value in values]
    return table


def _peak(index, height=5000.0):
    return [1000.0 + (height if step == index else 0.0) for step in range(len(SIGNAL))]


@pytest.mark.parametrize("index", [2, 8])
def test_largest_on_resistance_wherever_it_lies(index):
    figures = measure.on_resistance(_ron_table(_peak(index)))
    tag = measure.GATES[0]
    assert figures[f"ron_max_ohm_{tag}"] == pytest.approx(6000.0)
    assert figures[f"ron_max_signal_v_{tag}"] == pytest.approx(SIGNAL[index])
    assert figures[f"ron_at_1v_ohm_{tag}"] == pytest.approx(1000.0)


@pytest.mark.parametrize("order", [1, -1])
def test_ratio_takes_the_worst_point_not_the_largest_on_resistance(order):
    # the larger on-resistance meets the larger R, so the smaller one is the worse share
    gate = [1000.0] * len(SIGNAL)
    resistor = [1e7] * len(SIGNAL)
    high, low = (1, 9)[::order]
    gate[high], resistor[high] = 1500.0, 3e7
    gate[low], resistor[low] = 1200.0, 1e7
    figures = measure.on_resistance(_ron_table(gate, resistor))
    tag = measure.GATES[0]
    assert figures[f"ron_max_ohm_{tag}"] == pytest.approx(1500.0)
    assert figures[f"ratio_pct_{tag}"] == pytest.approx(100 * 1200.0 / 1e7)


def test_largest_in_both_orders():
    assert measure.largest([1.0, 3.0, 2.0]) == (1, 3.0)
    assert measure.largest([2.0, 3.0, 1.0]) == (1, 3.0)
    assert measure.largest([3.0, 1.0, 2.0]) == (0, 3.0)
    assert measure.largest([2.0, 1.0, 3.0]) == (2, 3.0)
    with pytest.raises(measure.MeasureError):
        measure.largest([])


def test_sweep_must_reach_both_ends():
    slack = measure.SWEEP_SLACK_V
    measure.on_resistance(_ron_table(_peak(5), signal=[SIGNAL[0] + 0.9 * slack] + SIGNAL[1:]))
    measure.on_resistance(_ron_table(_peak(5), signal=SIGNAL[:-1] + [SIGNAL[-1] - 0.9 * slack]))
    with pytest.raises(measure.MeasureError, match="covers"):
        measure.on_resistance(_ron_table(_peak(5), signal=[SIGNAL[0] + 1.1 * slack] + SIGNAL[1:]))
    with pytest.raises(measure.MeasureError, match="covers"):
        measure.on_resistance(_ron_table(_peak(5), signal=SIGNAL[:-1] + [SIGNAL[-1] - 1.1 * slack]))


def test_falling_sweep_fails():
    with pytest.raises(measure.MeasureError, match="not rising"):
        measure.on_resistance(_ron_table(_peak(5), signal=SIGNAL[:4] + [SIGNAL[2]] + SIGNAL[5:]))


def test_current_of_the_wrong_sign_fails():
    table = _ron_table(_peak(5))
    above, below = measure.ron_columns(measure.GATES[1])
    table[above][3], table[below][3] = table[below][3], table[above][3]
    with pytest.raises(measure.MeasureError, match="not below"):
        measure.on_resistance(table)
    table[above][3] = table[below][3]
    with pytest.raises(measure.MeasureError, match="not below"):
        measure.on_resistance(table)


# charge injection from a table

def _charge_table(errors_v, levels=(0.75, 1.0, 1.25), names=measure.LEVELS, enable=None):
    time = [0.0, 20e-9, 21e-9, 100e-9]
    enable = enable or [VDD, VDD, 0.0, 0.0]
    table = {"time": time, "v(en)": enable, "v(enb)": [VDD - value for value in enable]}
    for name, level, error in zip(names, levels, errors_v):
        source, held = measure.charge_columns(name)
        table[source] = [level] * len(time)
        table[held] = [level, level, level + error, level + error]
    return table


def test_charge_at_1v_and_gain_error_from_the_slope():
    figures = measure.charge_injection(_charge_table([-50e-6, -25e-6, 0.0]))
    assert figures["q_inj_fc"] == pytest.approx(-25e-6 * 16e-12 * 1e15)
    assert figures["gain_error_db"] == pytest.approx(20 * math.log10(1 + 1e-4))


@pytest.mark.parametrize("errors, slope", [
    ([-50e-6, -40e-6, 0.0], 160e-6),
    ([-50e-6, -10e-6, 0.0], 160e-6),
    ([0.0, -40e-6, -50e-6], -160e-6),
    ([0.0, -10e-6, -50e-6], -160e-6),
])
def test_gain_error_takes_the_steeper_half(errors, slope):
    figures = measure.charge_injection(_charge_table(errors))
    assert figures["error_slope_ppm"] == pytest.approx(slope * 1e6)
    assert figures["gain_error_db"] == pytest.approx(20 * math.log10(1 + slope))


def test_levels_in_any_column_order():
    table = _charge_table([0.0, -25e-6, -50e-6], levels=(1.25, 1.0, 0.75))
    figures = measure.charge_injection(table)
    assert figures["error_slope_ppm"] == pytest.approx(100.0)


def test_middle_level_must_be_present():
    slack = measure.LEVEL_SLACK_V
    measure.charge_injection(_charge_table([0.0, 0.0, 0.0], levels=(0.75, 1.0 + 0.9 * slack, 1.25)))
    with pytest.raises(measure.MeasureError, match="single signal level"):
        measure.charge_injection(_charge_table([0.0, 0.0, 0.0], levels=(0.75, 1.0 + 1.1 * slack, 1.25)))


def test_repeated_level_fails():
    with pytest.raises(measure.MeasureError, match="not distinct"):
        measure.charge_injection(_charge_table([0.0, 0.0, 0.0], levels=(1.0, 1.0, 1.25)))


def test_record_must_run_past_the_opening():
    table = _charge_table([0.0, 0.0, 0.0])
    table["time"][-1] = table["time"][1] + 0.9 * measure.SETTLE_S
    with pytest.raises(measure.MeasureError, match="after the gate opens"):
        measure.charge_injection(table)
    table["time"][-1] = table["time"][1] + 1.1 * measure.SETTLE_S
    measure.charge_injection(table)


@pytest.mark.parametrize("enable, word", [
    ([VDD, VDD, VDD, VDD], "once"),
    ([0.0, 0.0, 0.0, 0.0], "start closed"),
    ([VDD, 0.0, VDD, 0.0], "once"),
    ([VDD, VDD, 0.0, 0.3 * VDD], "end open"),
])
def test_gate_that_does_not_open_once_fails(enable, word):
    with pytest.raises(measure.MeasureError, match=word):
        measure.charge_injection(_charge_table([0.0, 0.0, 0.0], enable=enable))


def test_enables_that_never_rise_fail():
    table = _charge_table([0.0, 0.0, 0.0])
    table["v(en)"] = table["v(enb)"] = [0.0] * 4
    with pytest.raises(measure.MeasureError, match="never rise"):
        measure.charge_injection(table)


def test_decks_agree_with_the_measurement_constants():
    ron = (BENCHES / "tgate_ron.sp").read_text()
    charge = (BENCHES / "tgate_charge.sp").read_text()
    assert re.search(r"^\.param .*\bdv=2m\b", ron, re.MULTILINE)
    assert measure.DIFFERENTIAL_V == 2e-3
    assert re.search(r"^\.param .*\bchold=16p\b", charge, re.MULTILINE)
    assert measure.HOLD_F == 16e-12


# files as ngspice writes them

def _write(folder, name, header, rows):
    text = " ".join(header) + "\n" + "\n".join(" ".join(str(value) for value in row) for row in rows) + "\n"
    (folder / name).write_text(text)


def _write_ron(folder, table):
    header = list(table)
    _write(folder, measure.RON_FILE, header, zip(*(table[name] for name in header)))


def test_file_round_trip_and_entry_point(tmp_path, capsys):
    _write_ron(tmp_path, _ron_table(_peak(5)))
    assert measure.main(["ron", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed[f"ron_max_ohm_{measure.GATES[0]}"]) == pytest.approx(6000.0)


@pytest.mark.parametrize("damage", ["absent", "empty", "header only", "nan", "text", "short row",
                                    "no column", "time backwards", "time standing"])
def test_damaged_output_fails(tmp_path, capsys, damage):
    table = _ron_table(_peak(5))
    header = list(table)
    rows = [list(row) for row in zip(*(table[name] for name in header))]
    if damage == "nan":
        rows[4][3] = float("nan")
    elif damage == "text":
        rows[4][3] = "1.0e-6x"
    elif damage == "short row":
        rows[4] = rows[4][:-1]
    elif damage == "no column":
        header, rows = header[:-1], [row[:-1] for row in rows]
    elif damage == "time backwards":
        rows[6][0] = rows[4][0]
    elif damage == "time standing":
        rows[6][0] = rows[5][0]
    elif damage == "header only":
        rows = []
    if damage == "empty":
        (tmp_path / measure.RON_FILE).write_text("")
    elif damage != "absent":
        _write(tmp_path, measure.RON_FILE, header, rows)

    with pytest.raises(measure.MeasureError):
        measure.measure("ron", tmp_path)
    assert measure.main(["ron", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def test_entry_point_without_a_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["ron"]) == 1
    assert measure.main([]) == 2
    assert measure.main(["width", "."]) == 2
