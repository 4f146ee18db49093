import pytest

from giet_lattice.sim import corners, kit, ngspice, post

NAMES = ["c_amp_1v000", "c_s_1v000"]


@pytest.mark.parametrize("log", [
    "c_amp_1v000 = 2.165e+02\n",
    "c_amp_1v000 = 2.165e+02\nc_s_1v000 = 2.214e+02\nc_s_1v000 = 2.214e+02\n",
    "c_amp_1v000 = 2.165e+02\nc_s_1v000 = garbled\n",
    "c_amp_1v000 = 2.165e+02\nc_s_1v000 = nan\n",
    "c_amp_1v000 = -2.165e+02\nc_s_1v000 = 2.214e+02\n",
    "",
])
def test_printed_refuses(log):
    with pytest.raises(ngspice.SimulationError):
        ngspice.printed(log, NAMES)


def test_printed_reads():
    log = "Circuit: S\nc_amp_1v000 = 2.165366e+02\n c_s_1v000 = 2.214025e+02\n"
    assert ngspice.printed(log, NAMES) == {"c_amp_1v000": 216.5366, "c_s_1v000": 221.4025}


def test_printed_keeps_the_sign_when_asked():
    log = "c_amp_1v000 = -2.165e+02\nc_s_1v000 = 0\n"
    assert ngspice.printed(log, NAMES, signed=True) == {"c_amp_1v000": -216.5, "c_s_1v000": 0.0}
    with pytest.raises(ngspice.SimulationError):
        ngspice.printed("c_amp_1v000 = nan\nc_s_1v000 = 1\n", NAMES, signed=True)
    with pytest.raises(ngspice.SimulationError):
        ngspice.printed("c_amp_1v000 = 1\n", NAMES, signed=True)


def test_corner_header_without_the_kit_files(tmp_path):
    with pytest.raises(corners.CornerError, match="parameters_fet_ss"):
        corners.header(tmp_path, "ss_hot_rcmin")


def test_corner_header_sections():
    text = corners.header(kit.default_kit().combined, "ss_hot_rcmin")
    for piece in ("parameters_fet_ss.spice", "parameters_res_low.spice", "parameters_cap_low.spice",
                  "corners/ss.spice", "rescap/res_low__cap_low.spice", ".temp 85", ".param vdd=1.8"):
        assert piece in text, piece
    assert "rescap/res_typical__cap_typical.spice" in corners.header(kit.default_kit().combined, "tt")


def test_run_log_fails_on_an_unknown_subcircuit(tmp_path):
    deck = "unknown\nx1 a 0 nothing_here\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.run_log(tmp_path / "run", deck)


def test_run_log_wants_a_folder_of_its_own(tmp_path):
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    ngspice.run_log(tmp_path / "run", deck)
    with pytest.raises(ngspice.SimulationError, match="folder of its own"):
        ngspice.run_log(tmp_path / "run", deck)


def test_corner_header_refuses_an_unknown_corner():
    with pytest.raises(corners.CornerError, match="nokit_hot"):
        corners.header(kit.default_kit().combined, "nokit_hot")


@pytest.mark.parametrize("name, level", [("typ", "nom"), ("nom", "nom"), ("low", "low"), ("high", "high")])
def test_signoff_levels_map_to_the_kit(name, level):
    assert corners.level(name) == level


@pytest.mark.parametrize("name", ["", "Typ", "hot", None])
def test_unknown_level_fails(name):
    with pytest.raises(corners.CornerError):
        corners.level(name)


# post scripts' helpers

def test_post_environment_settings():
    environment = {"SIGNOFF_CAP": "typ", "SIGNOFF_RES": "high", "SIGNOFF_TEMP": "-40"}
    assert post.level(environment, "SIGNOFF_CAP") == "nom"
    assert post.level(environment, "SIGNOFF_RES") == "high"
    assert post.temperature(environment) == -40.0


@pytest.mark.parametrize("environment, word", [
    ({}, "SIGNOFF_CAP is not set"),
    ({"SIGNOFF_CAP": ""}, "SIGNOFF_CAP is not set"),
    ({"SIGNOFF_CAP": "hot"}, "unknown cap corner 'hot'"),
])
def test_post_level_fails(environment, word):
    with pytest.raises(post.PostError, match=word):
        post.level(environment, "SIGNOFF_CAP")


@pytest.mark.parametrize("value", ["warm", "nan", "inf", ""])
def test_post_temperature_fails(value):
    with pytest.raises(post.PostError, match="SIGNOFF_TEMP"):
        post.temperature({"SIGNOFF_TEMP": value})


@pytest.mark.parametrize("figures, least, greatest", [
    ({"a": 1.0, "b": 2.0}, ("a", 1.0), ("b", 2.0)),
    ({"b": 2.0, "a": 1.0}, ("a", 1.0), ("b", 2.0)),
])
def test_worst_in_both_orders(figures, least, greatest):
    assert post.worst(figures, min) == least
    assert post.worst(figures, max) == greatest


def test_worst_of_nothing_fails():
    with pytest.raises(post.PostError):
        post.worst({}, min)


def test_interpolate_inside_and_just_outside():
    assert post.interpolate([0.0, 1.0, 3.0], [0.0, 2.0, 4.0], 2.0) == pytest.approx(3.0)
    assert post.interpolate([0.0, 1.0], [5.0, 7.0], 1.0) == pytest.approx(7.0)
    with pytest.raises(post.PostError, match="lies outside"):
        post.interpolate([0.0, 1.0], [5.0, 7.0], 1.0 + 1e-9)


def test_main_prints_the_figures(tmp_path, capsys):
    def measure(kind, folder):
        return {f"{kind}_folder_named": float(folder == tmp_path), "value": 1.5}

    assert post.main("case.py", ["one", str(tmp_path)], measure, "one|two [FOLDER]", count=1,
                     choices=("one", "two")) == 0
    assert capsys.readouterr().out == "one_folder_named = 1\nvalue = 1.5\n"


def test_main_takes_the_folder_from_signoff_dir(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main("case.py", [], lambda folder: {"found": float(folder == tmp_path)}, "[FOLDER]") == 0
    assert capsys.readouterr().out == "found = 1\n"


@pytest.mark.parametrize("arguments", [[], ["three"], ["one", "folder", "more"]])
def test_main_refuses_a_wrong_call(arguments, capsys):
    assert post.main("case.py", arguments, lambda kind, folder: {}, "one|two [FOLDER]", count=1,
                     choices=("one", "two")) == 2
    captured = capsys.readouterr()
    assert captured.out == "" and "usage: case.py one|two [FOLDER]" in captured.err


def test_main_fails_without_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main("case.py", [], lambda folder: {"value": 1.0}, "[FOLDER]") == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "SIGNOFF_DIR is not set" in captured.err


def test_main_fails_on_a_failed_measurement(tmp_path, capsys):
    def measure(folder):
        raise post.PostError("nothing to read")

    assert post.main("case.py", [str(tmp_path)], measure, "[FOLDER]") == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err == "case.py: nothing to read\n"


def test_main_passes_other_errors_it_is_told_of(tmp_path, capsys):
    def measure(folder):
        raise kit.KitError("no card")

    assert post.main("case.py", [str(tmp_path)], measure, "[FOLDER]", errors=(kit.KitError,)) == 1
    with pytest.raises(kit.KitError):
        post.main("case.py", [str(tmp_path)], measure, "[FOLDER]")
