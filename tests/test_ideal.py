import re
from pathlib import Path

import pytest

from giet_lattice.sim import ngspice
from giet_lattice.srlpf import measure, windows, zmodel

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


def switch_threshold(text):
    match = re.search(r"^\.model\s+\w+\s+sw\b.*\bvt=(\S+)", text, re.IGNORECASE | re.MULTILINE)
    if match is None:
        raise ValueError("deck has no switch model with a vt")
    return spice_number(match.group(1))


def switch_schedule(text, params):
    # on-window centred in the frame, as the control source in every switched deck
    frame, on, edge = params["frame"], params["on"], params["edge"]
    return windows.pulse_schedule(0, 1, (frame - on) / 2 - edge / 2, edge, edge, on - edge, frame,
                                  params["tstop"], switch_threshold(text))


def switched_run(text, folder, vectors):
    record = ngspice.run(text, folder, list(vectors) + ["v(ctl)"])
    windows.check(record["time"], record["v(ctl)"], switch_schedule(text, deck_params(text)),
                  switch_threshold(text), name="v(ctl)")
    return record


def measure_case(name, folder):
    text = (BENCHES / name).read_text()
    params = deck_params(text)
    figure, interval, setting = CASES[name]
    if "frame" in params:
        record = switched_run(text, folder, ["v(out)"])
    else:
        record = ngspice.run(text, folder, ["v(out)"])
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
    record = ngspice.run(shifted, tmp_path, ["v(out)"])
    measured = measure.tau_632(record["time"], record["v(out)"], params["tstep"], CASES[name][2])
    exact = zmodel.single_pole_tau(params["r"], params["c"], 10e-6, 10e-6)
    assert TOLERANCE < abs(measured / exact - 1) < 1.5 * TOLERANCE


@pytest.mark.parametrize("max_step", ["10u", "1u"])
def test_window_lost_by_the_simulator_fails(max_step, tmp_path):
    # ngspice steps over or cuts the 0.5 us window at 125 ms of a 1 kHz frame without a warning
    text = (BENCHES / "rc_2meg_320p_duty10.sp").read_text()
    short = (text.replace("frame=1m on=100u", "frame=1m on=0.5u")
             .replace("tstop=73m tmax=1u", f"tstop=130m tmax={max_step}"))
    assert short.count("0.5u") == 1 and f"tmax={max_step}" in short
    with pytest.raises(windows.WindowError, match="missing|off in width") as failure:
        switched_run(short, tmp_path, ["v(out)"])
    assert "0.12549975 s" in str(failure.value)


def test_input_step_outlasts_any_record(tmp_path):
    # every deck's input source alone, run to 20 s
    for name in sorted(CASES):
        text = (BENCHES / name).read_text()
        kept = [line for line in text.splitlines()
                if line.lower().startswith((".param", "vin ", "ebuf "))]
        assert len(kept) >= 3, name
        deck = "\n".join([f"input of {name}"] + kept + ["rload buf 0 1k", ".end"]) + "\n"
        deck = deck.replace(".end", ngspice.control_block(["v(buf)"], tran="10m 20 0 10m") + ".end")
        record = ngspice.run(deck, tmp_path / name, ["v(buf)"])
        params = deck_params(text)
        before = record["time"] < params["tstep"]
        assert record["v(buf)"][before] == pytest.approx(0.0, abs=1e-12), name
        assert record["time"][-1] == pytest.approx(20.0)
        assert record["v(buf)"][record["time"] > params["tstep"] + 1e-3] == pytest.approx(1.0, abs=1e-12), name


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
    with pytest.raises(ngspice.SimulationError, match="not a valid"):
        ngspice.run(garbled, tmp_path, ["v(out)"])


def test_garbled_value_fails(tmp_path):
    text = (BENCHES / "rc_2meg_320p.sp").read_text()
    garbled = text.replace("c1 out 0 {c}", "c1 out 0 {c")
    assert garbled != text
    with pytest.raises(ngspice.SimulationError, match="exited"):
        ngspice.run(garbled, tmp_path, ["v(out)"])


def test_missing_vector_fails(tmp_path):
    text = (BENCHES / "rc_2meg_320p.sp").read_text()
    with pytest.raises(ngspice.SimulationError, match="no such vector"):
        ngspice.run(text, tmp_path, ["v(out)", "v(nothere)"])


def test_vector_not_written_fails(tmp_path):
    text = (BENCHES / "rc_2meg_320p.sp").read_text().replace(".end", ngspice.control_block(["v(out)"]) + ".end")
    with pytest.raises(ngspice.SimulationError, match="absent"):
        ngspice.run(text, tmp_path, ["v(in)"])


def test_deck_without_end_fails(tmp_path):
    text = (BENCHES / "rc_2meg_320p.sp").read_text().replace(".end", "")
    with pytest.raises(ngspice.SimulationError, match="neither"):
        ngspice.run(text, tmp_path, ["v(out)"])


def test_empty_output_fails(tmp_path):
    path = tmp_path / ngspice.OUTPUT
    path.write_text(" time v(out)\n")
    with pytest.raises(ngspice.SimulationError, match="no data rows"):
        ngspice._read(path, ["v(out)"])


def test_nan_output_fails(tmp_path):
    path = tmp_path / ngspice.OUTPUT
    path.write_text(" time v(out)\n 0 0\n 1e-6 nan\n")
    with pytest.raises(ngspice.SimulationError, match="NaN"):
        ngspice._read(path, ["v(out)"])


def test_reused_folder_fails(tmp_path):
    text = (BENCHES / "rc_2meg_320p.sp").read_text()
    ngspice.run(text, tmp_path, ["v(out)"])
    with pytest.raises(ngspice.SimulationError, match="already holds"):
        ngspice.run(text, tmp_path, ["v(out)"])


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    text = (BENCHES / "rc_2meg_320p.sp").read_text()
    with pytest.raises(ngspice.SimulationError, match="not on PATH"):
        ngspice.run(text, tmp_path, ["v(out)"])
