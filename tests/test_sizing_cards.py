import math
import re

import pytest

from giet_lattice.sim import corners, kit
from giet_lattice.srlpf import sizing, timing

# every sizing run reads the switches, R and the hold array as make gds draws them
pytestmark = pytest.mark.usefixtures("sizing_cells")


@pytest.fixture(scope="module")
def figures(sizing_cells):
    return sizing.figures()


@pytest.fixture(scope="module")
def document(figures):
    return sizing.report(figures)


def _row(document, label):
    rows = [line for line in document.splitlines() if line.startswith(f"| {label} |")]
    assert len(rows) == 1, label
    return [cell.strip() for cell in rows[0].strip("|").split("|")][1:]


# wider spread

@pytest.mark.parametrize("widths, wider", [
    ({"combined": 2.43, "ngspice": 1.88}, "combined"),
    ({"ngspice": 1.88, "combined": 2.43}, "combined"),
    ({"combined": 1.88, "ngspice": 2.43}, "ngspice"),
    ({"ngspice": 2.43, "combined": 1.88}, "ngspice"),
    ({"combined": 2.0, "ngspice": 2.0}, "combined"),
    ({"ngspice": 2.0, "combined": 2.0}, "ngspice"),
])
def test_widest_either_order(widths, wider):
    assert sizing.widest(widths) == wider


@pytest.mark.parametrize("widths", [{}, {"combined": math.nan}, {"combined": 0.9}, {"combined": "2"},
                                    {"combined": 2.0, "ngspice": math.inf}])
def test_widest_refuses(widths):
    with pytest.raises(sizing.SizingError):
        sizing.widest(widths)


def test_cards_in_either_order(monkeypatch, figures):
    monkeypatch.setattr(kit, "CARDS", tuple(reversed(kit.CARDS)))
    reversed_order = sizing.figures()
    assert reversed_order["wider"] == figures["wider"] == "combined"
    assert reversed_order["n_low"] == figures["n_low"] and reversed_order["n_high"] == figures["n_high"]


class Steeper:
    """The ngspice card with its corners and temperature made steeper."""

    def __init__(self, card):
        self.card = card

    def xhigh_po(self, width_um, corner="nom"):
        return self.card.xhigh_po(width_um, corner)

    def xhigh_po_parts(self, width_um, length_um, temperature_c, corner="nom", transistors="tt"):
        factor = (1.0 - 4e-3 * (temperature_c - 27.0)) * {"low": 0.7, "nom": 1.0, "high": 1.3}[corner]
        parts = self.card.xhigh_po_parts(width_um, length_um, temperature_c, corner, transistors)
        return {name: value * factor for name, value in parts.items()}

    def xhigh_po_resistance(self, width_um, length_um, temperature_c, corner="nom", transistors="tt"):
        return sum(self.xhigh_po_parts(width_um, length_um, temperature_c, corner, transistors).values())


def test_trim_range_follows_the_wider_card(figures):
    steeper = sizing.figures(the_card=Steeper(kit.default_card()))
    assert steeper["wider"] == "ngspice"
    spread = steeper["cards"]["ngspice"]
    assert spread["width"] > steeper["cards"]["combined"]["width"]
    assert math.isclose(steeper["n_low"], spread["n_scaled_low"], rel_tol=1e-6)
    assert math.isclose(steeper["n_high"], spread["n_scaled_high"], rel_tol=1e-6)
    assert steeper["n_low"] < figures["n_low"] and steeper["n_high"] > figures["n_high"]


# both cards

def test_cards(figures):
    combined, other = figures["cards"]["combined"], figures["cards"]["ngspice"]
    assert math.isclose(combined["r_typical"], figures["r"], rel_tol=1e-6)

    # 2000 ohm/sq over the drawn width and one end of -46.62/w2 + 331.73/w + 20.576 ohm
    width, length = sizing.RESISTOR_WIDTH_UM, figures["r_length_um"]
    end = -46.62 / width**2 + 331.73 / width + 20.576
    assert math.isclose(other["r_typical"], 2000.0 * length / width + end, rel_tol=1e-9)
    assert math.isclose(other["ends"]["nom"], end, rel_tol=1e-9)
    assert math.isclose(other["width_effective"], width, rel_tol=1e-9)
    assert math.isclose(combined["width_effective"], width - 0.056 - 0.0672 * (0.69 - width), rel_tol=1e-3)

    # the combined card as ngspice runs it is 22% above
    assert 0.21 < 1.0 - other["r_typical"] / figures["r_flat"] < 0.23
    assert other["width"] < combined["width"]
    assert other["rc_low"] > combined["rc_low"] and other["rc_high"] < combined["rc_high"]


def test_ngspice_card_clear_of_base(figures):
    other = figures["cards"]["ngspice"]
    assert (1.0 + sizing.BASE_SPARE) * timing.BASE <= other["n_drawn_low"] < other["n_drawn_high"]
    assert other["margin_drawn_low"] >= sizing.BASE_SPARE and other["margin_drawn_high"] > 0.0
    assert math.isclose(other["margin_drawn_low"], other["n_drawn_low"] / timing.BASE - 1.0)
    hot = [row for row in other["rows"] if row["name"] == "ss_hot_rcmin"][0]
    assert not hot["normal"][0].clamped and hot["normal"][0].code > 0
    assert figures["base_kept"] == {"combined": True, "ngspice": True}


def test_report_rows(document, figures):
    assert _row(document, "combined, nom")[:2] == ["2581", "224"]
    assert _row(document, "ngspice, nom")[:5] == ["2000", "588", "-1.470e-03", "2.70e-06", "27"]
    assert _row(document, "libs.tech/ngspice card")[0] == f"{figures['switch_card'][0] / 1e6:.2f}"
    assert re.search(r"and the trim range covers them\. The short end is [\d.]+% above BASE", document)
    assert "which is the combined card's" in document


# calibration over temperature

def test_calibration_spans(document):
    assert _row(document, "combined, model card") == ["92", "39.97", "5 to 48.5", "20.5 to 34", "34.4", "45.7"]
    assert _row(document, "libs.tech/ngspice") == ["72", "40.16", "-12 to 61", "12.5 to 35.5", "36.5", "43.2"]


@pytest.mark.parametrize("name", kit.CARDS)
def test_span_ends_just_inside(figures, name):
    source = kit.card(name)
    span = figures["calibration"][name]
    typical = figures["sharing"][corners.TYPICAL]

    def cutoff(temperature):
        r = source.xhigh_po_resistance(sizing.RESISTOR_WIDTH_UM, figures["r_length_um"], temperature)
        filt = sizing.zmodel.Filter(r=r, c=(sizing.C_HOLD,) * 4, c_s=typical["s"], c_far=typical["far"],
                                    c_out=typical["out"])
        return sizing.zmodel.f3db(filt, span["n"])

    low, high = span["span"]
    limits = figures["limits"]
    assert limits["cutoff_min"] <= cutoff(low) and cutoff(high) <= limits["cutoff_max"]
    assert cutoff(low - sizing.CALIBRATION_STEP_C) < limits["cutoff_min"]
    assert cutoff(high + sizing.CALIBRATION_STEP_C) > limits["cutoff_max"]


def _span(resistance, figures):
    return sizing.calibration_span(resistance, figures["x"], figures["limits"], figures["f_target"], 1.75)


def test_span_reaching_the_range(figures):
    r = figures["r"]
    span = _span(lambda t: r * (1.0 - 1e-4 * (t - 27.0)), figures)
    assert span["span"] == sizing.TEMPERATURE_RANGE_C


@pytest.mark.parametrize("resistance", [
    lambda r: (lambda t: r),
    lambda r: (lambda t: r * (1.0 + 2e-3 * (t - 27.0))),
    lambda r: (lambda t: 1.2 * r if t == 27.0 else r),
])
def test_span_refuses(figures, resistance):
    with pytest.raises(sizing.SizingError):
        _span(resistance(figures["r"]), figures)


def test_span_refuses_a_garbled_resistance(figures):
    with pytest.raises((sizing.SizingError, ValueError)):
        _span(lambda t: math.nan, figures)


@pytest.mark.parametrize("start, end, edge, found", [
    (27.0, 85.0, 40.2, 40.0),
    (27.0, 85.0, 100.0, 85.0),
    (27.0, 85.0, 27.2, 27.0),
    (27.0, -40.0, 6.3, 6.5),
    (27.0, -40.0, -100.0, -40.0),
])
def test_edge_on_the_grid(start, end, edge, found):
    if end > start:
        inside = lambda t: t <= edge  # noqa: E731
    else:
        inside = lambda t: t >= edge  # noqa: E731
    assert sizing._edge(inside, start, end, 0.5) == found
