import pytest

from giet_lattice.srlpf import timing
from giet_lattice.srlpf.timing import FRAME_CLOCKS, calibration_levels, edges, on_clocks, reset_levels, windows

BASE = timing.BASE
# the code that gives N = 100 and the longest lead that four windows of a code leave in the frame
CODE_100 = 100 - BASE


def _longest_lead(code):
    return FRAME_CLOCKS // 4 - 2 - (BASE + code)


def test_constants():
    assert (timing.CLOCK_S, FRAME_CLOCKS, timing.BASE, timing.CODE_BITS, timing.LEAD) == (200e-9, 1250, 49, 7, 25)


@pytest.mark.parametrize("code, n", [(0, BASE), (CODE_100, 100), (127, BASE + 127)])
def test_on_clocks(code, n):
    assert on_clocks(code) == n


def test_on_clocks_other_base():
    assert on_clocks(3, base=10) == 13


@pytest.mark.parametrize("code", [-1, 128, 1.5, 41.0, True, None, "41"])
def test_bad_code_fails(code):
    with pytest.raises(ValueError):
        on_clocks(code)


def test_first_window_layout():
    first, second = windows(100)[:2]
    assert first == {"stage": 1, "sel": (0, 126), "ph": (25, 125)}
    assert second["sel"][0] == 127


@pytest.mark.parametrize("code", [CODE_100, 127])
def test_windows_fit_and_keep_edge_order(code):
    n_on = on_clocks(code)
    layout = windows(n_on)

    assert [w["stage"] for w in layout] == [1, 2, 3, 4]
    assert layout[0]["sel"][0] == 0
    assert layout[-1]["sel"][1] + 1 <= FRAME_CLOCKS
    for window in layout:
        sel_rise, sel_fall = window["sel"]
        ph_rise, ph_fall = window["ph"]
        assert sel_rise < ph_rise < ph_fall < sel_fall
        assert ph_rise - sel_rise == timing.LEAD
        assert ph_fall - ph_rise == n_on
        assert sel_fall - ph_fall == 1
    for before, after in zip(layout, layout[1:]):
        assert after["sel"][0] - before["sel"][1] == 1


@pytest.mark.parametrize("code, lead, fits", [
    (127, _longest_lead(127), True),
    (127, _longest_lead(127) + 1, False),
    (CODE_100, _longest_lead(CODE_100), True),
    (CODE_100, _longest_lead(CODE_100) + 1, False),
])
def test_lead_limit(code, lead, fits):
    if fits:
        assert windows(on_clocks(code), lead=lead)[-1]["sel"][1] + 1 <= FRAME_CLOCKS
        assert edges(code, lead=lead)["SEL3"][1] + 1 <= FRAME_CLOCKS
    else:
        with pytest.raises(ValueError):
            windows(on_clocks(code), lead=lead)
        with pytest.raises(ValueError):
            edges(code, lead=lead)


@pytest.mark.parametrize("n_on, lead", [(0, 25), (-5, 25), (100.5, 25), (100, 0), (100, 2.5)])
def test_bad_window_arguments_fail(n_on, lead):
    with pytest.raises(ValueError):
        windows(n_on, lead=lead)


def test_edges_pair_selector_with_cap_switch():
    signals = edges(CODE_100)
    assert list(signals) == ["SEL0", "SEL1", "SEL2", "SEL3", "PH1", "PH2", "PH3", "PH4"]
    for window in windows(100):
        k = window["stage"]
        assert signals[f"SEL{k - 1}"] == window["sel"]
        assert signals[f"PH{k}"] == window["ph"]


@pytest.mark.parametrize("code", [-1, 128, 1.5])
def test_edges_bad_code_fails(code):
    with pytest.raises(ValueError):
        edges(code)


def test_calibration_levels():
    assert calibration_levels() == {
        "SEL0": True, "SEL1": False, "SEL2": False, "SEL3": False,
        "PH1": False, "PH2": False, "PH3": False, "PH4": True,
    }


def test_reset_levels():
    assert reset_levels() == {
        "SEL0": True, "SEL1": False, "SEL2": False, "SEL3": False,
        "PH1": True, "PH2": True, "PH3": True, "PH4": True,
    }
