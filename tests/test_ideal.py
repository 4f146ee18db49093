import re
from pathlib import Path

import pytest

from giet_lattice.srlpf import measure, spice, zmodel

BENCHES = Path(__file__).resolve().parents[1] / "benches" / "ideal"
TOLERANCE = 0.01
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# deck, figure, sampling interval of the always-on cases, frame count or level window
CASES = {
    "rc_2meg_320p.sp": ("f3db", 10e-6, 700),
    "rc_2meg_320p_duty10.sp": ("f3db", None, 70),
    "rc_2m6_535p.sp": ("tau", None, 0.5e-3),
    "rc_2m6_535p_duty30.sp": ("tau", None, 0.5e-3),
}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.e]+?)(meg|[tgkmunpf])?", text.strip().lower())
    if match is None:
        raise ValueError(f"unreadable number {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def deck_params(text):
    params = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                params[name.lower()] = spice_number(value)
    return params


def measure_case(name, folder):
    text = (BENCHES / name).read_text()
    params = deck_params(text)
    figure, interval, setting = CASES[name]
    record = spice.run(text, folder, ["v(out)"])
    t, v = record["time"], record["v(out)"]

    # always on: sample from the middle of the step edge, so on_time == frame
    if "frame" in params:
        frame, on_time, t0 = params["frame"], params["on"], params["tstep"]
    else:
        frame = on_time = interval or 10e-6
        t0 = params["tstep"] + params["edge"] / 2

    if figure == "f3db":
        samples = measure.frame_samples(t, v, t0, frame, setting)
        measured = measure.f3db_from_step(samples, frame)
        exact = zmodel.single_pole_f3db(params["r"], params["c"], on_time, frame)
    else:
        measured = measure.tau_632(t, v, t0, setting)
        exact = zmodel.single_pole_tau(params["r"], params["c"], on_time, frame)
    return figure, measured, exact


@pytest.mark.parametrize("name", sorted(CASES))
def test_ideal_case(name, tmp_path):
    figure, measured, exact = measure_case(name, tmp_path)
    error = measured / exact - 1
    unit = "Hz" if figure == "f3db" else "s"
    print(f"\n{name}: {figure} exact {exact:.7g} {unit}, measured {measured:.7g} {unit}, error {100 * error:+.4f}%")
    assert abs(error) < TOLERANCE


@pytest.mark.parametrize("scale", [1.011, 0.989])
def test_resistor_off_by_more_than_tolerance_fails(scale, tmp_path):
    name = "rc_2m6_535p.sp"
    text = (BENCHES / name).read_text()
    shifted = text.replace(".param r=2.6meg", f".param r={2.6 * scale:.6g}meg")
    assert shifted != text
    params = deck_params(text)
    record = spice.run(shifted, tmp_path, ["v(out)"])
    measured = measure.tau_632(record["time"], record["v(out)"], params["tstep"], CASES[name][2])
    exact = zmodel.single_pole_tau(params["r"], params["c"], 10e-6, 10e-6)
    assert TOLERANCE < abs(measured / exact - 1) < 1.5 * TOLERANCE


def test_spice_number():
    assert spice_number("2.6meg") == pytest.approx(2.6e6)
    assert spice_number("535p") == pytest.approx(535e-12)
    assert spice_number("1") == 1.0
    with pytest.raises(ValueError):
        spice_number("3x")


def test_garbled_element_fails(tmp_path):
    text = (BENCHES / "rc_2meg_320p.sp").read_text()
    garbled = text.replace("r1 buf out {r}", "r1 buf")
    assert garbled != text
    with pytest.raises(spice.SimulationError, match="not a valid"):
        spice.run(garbled, tmp_path, ["v(out)"])


def test_garbled_value_fails(tmp_path):
    text = (BENCHES / "rc_2meg_320p.sp").read_text()
    garbled = text.replace("c1 out 0 {c}", "c1 out 0 {c")
    assert garbled != text
    with pytest.raises(spice.SimulationError, match="exited"):
        spice.run(garbled, tmp_path, ["v(out)"])


def test_missing_vector_fails(tmp_path):
    text = (BENCHES / "rc_2meg_320p.sp").read_text()
    with pytest.raises(spice.SimulationError, match="no such vector"):
        spice.run(text, tmp_path, ["v(out)", "v(nothere)"])


def test_vector_not_written_fails(tmp_path):
    text = (BENCHES / "rc_2meg_320p.sp").read_text().replace(".end", spice.control_block(["v(out)"]) + ".end")
    with pytest.raises(spice.SimulationError, match="absent"):
        spice.run(text, tmp_path, ["v(in)"])


def test_deck_without_end_fails(tmp_path):
    text = (BENCHES / "rc_2meg_320p.sp").read_text().replace(".end", "")
    with pytest.raises(spice.SimulationError, match="neither"):
        spice.run(text, tmp_path, ["v(out)"])


def test_empty_output_fails(tmp_path):
    path = tmp_path / spice.OUTPUT
    path.write_text(" time v(out)\n")
    with pytest.raises(spice.SimulationError, match="no data rows"):
        spice._read(path, ["v(out)"])


def test_nan_output_fails(tmp_path):
    path = tmp_path / spice.OUTPUT
    path.write_text(" time v(out)\n 0 0\n 1e-6 nan\n")
    with pytest.raises(spice.SimulationError, match="NaN"):
        spice._read(path, ["v(out)"])


def test_reused_folder_fails(tmp_path):
    text = (BENCHES / "rc_2meg_320p.sp").read_text()
    spice.run(text, tmp_path, ["v(out)"])
    with pytest.raises(spice.SimulationError, match="already holds"):
        spice.run(text, tmp_path, ["v(out)"])


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    text = (BENCHES / "rc_2meg_320p.sp").read_text()
    with pytest.raises(spice.SimulationError, match="not on PATH"):
        spice.run(text, tmp_path, ["v(out)"])
