import math
import re
from pathlib import Path

import numpy as np
import pytest

from giet_lattice import build
from giet_lattice.sim import kit
from giet_lattice.srlpf import blockdeck, timing, windows

CELLS = Path(__file__).resolve().parents[1] / "cells" / "primitives.yaml"
CODE = 100 - timing.BASE
C_HOLD = 16e-12


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    build.build(build.load(CELLS), folder, list(blockdeck.CELLS.values()))
    return folder


def instances(text):
    return {fields[0]: fields[1:] for fields in (line.split() for line in text.splitlines())
            if fields and fields[0].startswith("x")}


def sources(text):
    return {fields[0]: " ".join(fields[3:]) for fields in (line.split(maxsplit=3) for line in text.splitlines())
            if fields and fields[0].startswith("v")}


# the deck's text

def test_every_switch_sits_between_its_nodes(cells):
    found = instances(blockdeck.deck(CODE, 1e-3, build=cells))
    for name, (a, b) in blockdeck.TERMINALS.items():
        low = name.lower()
        if name.startswith("SEL"):
            assert found[f"x{low}"] == [a, b, f"g{low}", "vdd", "vss", blockdeck.CELLS["selector"]]
        else:
            assert found[f"x{low}"] == [a, b, f"g{low}", f"g{low}b", "vdd", "vss", blockdeck.CELLS["switch"]]
    assert found["xhold"] == ["h1", "h2", "h3", "h4", "vss", blockdeck.CELLS["hold"]]
    assert found["xr"] == ["b", "f", "vss", blockdeck.CELLS["resistor"]]
    assert found["xsel"][:3] == ["s", "b", "b"]
    assert found["xbuf"][:3] == ["h4", "vout", "vout"]


def test_cap_switches_put_b_on_the_hold_capacitors():
    for stage in range(1, 5):
        assert blockdeck.TERMINALS[f"PH{stage}"] == ("f", f"h{stage}")


def test_pulses_follow_the_schedule(cells):
    found = sources(blockdeck.deck(CODE, 1e-3, build=cells))
    start = blockdeck.PRESET + blockdeck.GAP
    for name, (rise, fall) in timing.edges(CODE).items():
        low = name.lower()
        delay, width = start + rise * timing.CLOCK_S, (fall - rise) * timing.CLOCK_S - blockdeck.EDGE
        frame = timing.FRAME_CLOCKS * timing.CLOCK_S
        numbers = [float(value) for value in re.findall(r"[-\d.e]+", found[f"v{low}"])]
        assert numbers == pytest.approx([0, blockdeck.VDD, delay, blockdeck.EDGE, blockdeck.EDGE, width, frame])
        if not name.startswith("SEL"):
            inverse = [float(value) for value in re.findall(r"[-\d.e]+", found[f"vb{low}"])]
            assert inverse == pytest.approx([blockdeck.VDD, 0, delay, blockdeck.EDGE, blockdeck.EDGE, width, frame])


def test_preset_holds_the_reset_levels(cells):
    found = sources(blockdeck.deck(CODE, 1e-3, build=cells))
    for name, on in timing.reset_levels().items():
        text = found[f"vpre_{name.lower()}"]
        assert text.startswith("PWL") if on else text == "DC 0"


def test_deck_refuses_missing_subcircuits(tmp_path):
    with pytest.raises(FileNotFoundError, match=blockdeck.CELLS["hold"]):
        blockdeck.deck(CODE, 1e-3, build=tmp_path)


# a short run on the real op amps and switches

STEP_AT = 0.3e-3
STEP_V = 0.1


@pytest.fixture(scope="module")
def stepped(cells, tmp_path_factory):
    folder = tmp_path_factory.mktemp("stepped")
    record, _, _ = blockdeck.simulate(CODE, 0.9e-3, folder, vectors=("v(vout)", "v(h1)", "v(gph1)"),
                                      step=(STEP_AT, STEP_V), build=cells)
    return {name: np.asarray(values) for name, values in record.items()}


def hold_after_window(record, name, index):
    """h1 just after the index-th PH1 window that opens after the step."""
    time, gate = record["time"], record["v(gph1)"]
    falls = [time[k] for k in range(1, time.size)
             if gate[k - 1] >= blockdeck.THRESHOLD > gate[k] and time[k] > STEP_AT]
    t = falls[index] + 2e-6
    return float(np.interp(t, time, record[name]))


def test_output_rests_at_the_input_before_the_step(stepped):
    before = stepped["time"] < STEP_AT
    # the preset charges every node at the operating point, so the record starts settled
    assert np.max(np.abs(stepped["v(vout)"][before] - 1.0)) < 3e-3


def test_first_window_after_the_step_charges_by_one_minus_a(stepped):
    # forty segments of R as ngspice reads them at tt and 16 pF; R's far end, charged to the new level
    # in the lead, adds about 0.7 mV of 14.7 here, so the hand figure is held to 15%
    resistance = 40 * kit.default_kit().xhigh_po_resistance(0.35, 29.53, 27.0, ngspice=True)
    x = (CODE + timing.BASE) * timing.CLOCK_S / (resistance * C_HOLD)
    expected = STEP_V * (1.0 - math.exp(-x))
    rise = hold_after_window(stepped, "v(h1)", 0) - 1.0
    assert rise == pytest.approx(expected, rel=0.15)


def test_hold_waits_for_its_window(stepped):
    time, hold = stepped["time"], stepped["v(h1)"]
    opens = timing.edges(CODE)["PH1"][0] * timing.CLOCK_S + blockdeck.PRESET + blockdeck.GAP
    frame = timing.FRAME_CLOCKS * timing.CLOCK_S
    waiting = (time > STEP_AT) & (time < opens + 2 * frame)
    assert np.max(np.abs(hold[waiting] - 1.0)) < 1e-3


def test_a_window_out_of_place_fails_the_run(cells, tmp_path, monkeypatch):
    planned = blockdeck.schedule

    def shifted(code, t_stop):
        result = planned(code, t_stop)
        first, *rest = result["v(gph2)"]
        result["v(gph2)"] = [(first[0] + timing.CLOCK_S, first[1] + timing.CLOCK_S)] + list(rest)
        return result

    monkeypatch.setattr(blockdeck, "schedule", shifted)
    with pytest.raises(windows.WindowError):
        blockdeck.simulate(CODE, 0.3e-3, tmp_path / "shifted", build=cells)
