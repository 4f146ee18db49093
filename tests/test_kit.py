import math
import os
import shutil
from pathlib import Path

import pytest

from giet_lattice.sim import corners, kit, ngspice

RESISTOR = (0.35, 20.0)
CAPACITOR = (10.0, 10.0)
CURRENT = 1e-6
RAMP = (10e-6, 1.0)
TOLERANCE = 0.02

# corner of the specification, and the kit's .lib section with the same res and cap (tt transistors,
# which move the xhigh_po only through sw_polycd, a few parts in 1e8)
SECTIONS = {"ss_cold_rcmax": "hh", "ss_hot_rcmin": "ll"}

FILES = ["sky130.lib.spice", "continuous/models_global.spice", "continuous/models_resistors.spice",
         "continuous/models_capacitors.spice"]


def _deck(section, temperature_c):
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    return "\n".join([
        "* xhigh_po and cap_mim_m3_1 of the kit",
        f".lib {library} {section}",
        f".temp {temperature_c}",
        f"ir 0 a dc {CURRENT}",
        f"xr a 0 0 sky130_fd_pr__res_xhigh_po w={RESISTOR[0]} l={RESISTOR[1]}",
        f"vc b 0 pwl(0 0 {RAMP[0]} {RAMP[1]})",
        f"xc b 0 sky130_fd_pr__cap_mim_m3_1 w={CAPACITOR[0]} l={CAPACITOR[1]}",
        f".tran {RAMP[0] / 20} {RAMP[0] * 0.8}",
        ".end",
    ]) + "\n"


@pytest.fixture(scope="module", params=sorted(SECTIONS))
def simulated(request, tmp_path_factory):
    corner = request.param
    setting = corners.CORNERS[corner]
    result = ngspice.run(_deck(SECTIONS[corner], setting.temperature_c),
                       tmp_path_factory.mktemp(corner), ["v(a)", "i(vc)"])
    resistance = result["v(a)"][-1] / CURRENT
    capacitance = -result["i(vc)"][-1] * RAMP[0] / RAMP[1]
    return corner, setting, resistance, capacitance


def _close(value, reference):
    return abs(value / reference - 1.0) < TOLERANCE


# against ngspice

def test_resistance_as_simulated(simulated):
    corner, setting, resistance, _ = simulated
    value = kit.xhigh_po_resistance(*RESISTOR, setting.temperature_c, setting.res, ngspice=True)
    assert _close(value, resistance), (corner, value, resistance)

    typical = kit.xhigh_po_resistance(*RESISTOR, setting.temperature_c, "nom", ngspice=True)
    assert not _close(typical, resistance)


@pytest.mark.xfail(strict=True, reason="ngspice applies no tc1/tc2 to the xhigh_po body of the combined "
                   "library, whose value is an expression of node voltages and whose coefficients stand in "
                   "a model card, so the simulated resistor is flat over temperature while the kit's model "
                   "card is not")
def test_resistance_with_model_temperature_coefficients(simulated):
    corner, setting, resistance, _ = simulated
    value = kit.xhigh_po_resistance(*RESISTOR, setting.temperature_c, setting.res)
    assert _close(value, resistance), (corner, value, resistance)


def test_capacitance(simulated):
    corner, setting, _, capacitance = simulated
    value = kit.mim_capacitance(*CAPACITOR, setting.cap)
    assert _close(value, capacitance), (corner, value, capacitance)
    assert not _close(kit.mim_capacitance(*CAPACITOR, "nom"), capacitance)


# parameters

def test_parameters():
    low, nominal, high = (kit.xhigh_po(corner) for corner in ("low", "nom", "high"))
    assert low.sheet_ohm < nominal.sheet_ohm < high.sheet_ohm
    assert math.isclose(nominal.sheet_ohm, 2000.0)
    assert -2.6e-3 < nominal.tc1 < -2.4e-3
    assert high.tc1 < nominal.tc1 < low.tc1

    mims = [kit.mim(corner) for corner in ("low", "nom", "high")]
    assert mims[0].area_f_per_um2 < mims[1].area_f_per_um2 < mims[2].area_f_per_um2
    assert mims[0].dw_um < mims[1].dw_um < mims[2].dw_um
    assert math.isclose(mims[1].area_f_per_um2, 2e-15)


def test_resistance_follows_temperature():
    cold = kit.xhigh_po_resistance(*RESISTOR, -40.0)
    hot = kit.xhigh_po_resistance(*RESISTOR, 85.0)
    assert cold > hot
    assert math.isclose(kit.xhigh_po_resistance(*RESISTOR, -40.0, ngspice=True),
                        kit.xhigh_po_resistance(*RESISTOR, 85.0, ngspice=True), rel_tol=1e-3)


# spread

@pytest.mark.parametrize("side", [7.0, 20.0])
def test_spread_near_plan(side):
    spread = kit.rc_spread(capacitor=(side, side))
    assert spread["tt"] == 1.0
    for corner in ("ss_hot_rcmin", "ff_hot_rcmin"):
        assert abs(spread[corner] - 0.64) < 0.02, spread
    for corner in ("ss_cold_rcmax", "ff_cold_rcmax"):
        assert abs(spread[corner] - 1.55) < 0.02, spread


def test_spread_ngspice_narrower():
    model = kit.rc_spread()
    simulated = kit.rc_spread(ngspice=True)
    assert model["ss_hot_rcmin"] < simulated["ss_hot_rcmin"] < 1.0
    assert 1.0 < simulated["ss_cold_rcmax"] < model["ss_cold_rcmax"]


# failures

@pytest.mark.parametrize("call", [
    lambda: kit.xhigh_po_resistance(*RESISTOR, 27.0, "typical"),
    lambda: kit.mim_capacitance(*CAPACITOR, "medium"),
    lambda: kit.default_kit().rc("tt_hot"),
    lambda: kit.xhigh_po_resistance(*RESISTOR, 27.0, "nom", transistors="xx"),
])
def test_unknown_corner(call):
    with pytest.raises(kit.KitError):
        call()


@pytest.mark.parametrize("width, length", [(0.0, 20.0), (0.35, -1.0), (float("nan"), 20.0),
                                           (0.35, float("inf"))])
def test_bad_geometry(width, length):
    with pytest.raises(kit.KitError):
        kit.xhigh_po_resistance(width, length, 27.0)
    with pytest.raises(kit.KitError):
        kit.mim_capacitance(width, length)


def test_no_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError):
        kit.Kit.from_environment()
    with pytest.raises(kit.KitError):
        kit.xhigh_po_resistance(*RESISTOR, 27.0)


def test_missing_folder(tmp_path):
    with pytest.raises(kit.KitError):
        kit.Kit(tmp_path / "combined")


@pytest.fixture
def copy(tmp_path):
    source = kit.Kit.from_environment().combined
    target = tmp_path / "combined"
    for relative in FILES + [f"continuous/{p.name}" for p in (source / "continuous").glob("parameters_*.spice")]:
        (target / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source / relative, target / relative)
    return target


def test_copy_reads(copy):
    assert math.isclose(kit.Kit(copy).xhigh_po_resistance(*RESISTOR, 27.0),
                        kit.xhigh_po_resistance(*RESISTOR, 27.0))


@pytest.mark.parametrize("relative", ["continuous/parameters_res_high.spice",
                                      "continuous/models_resistors.spice", "sky130.lib.spice",
                                      "continuous/models_global.spice"])
def test_missing_file(copy, relative):
    (copy / relative).unlink()
    with pytest.raises(kit.KitError):
        kit.Kit(copy).xhigh_po_resistance(*RESISTOR, 27.0, "high")


def _edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_missing_parameter(copy):
    path = copy / "continuous/parameters_res_nom.spice"
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if "res_xhigh_po_rs" not in line) + "\n")
    with pytest.raises(kit.KitError, match="xhigh_po_rs"):
        kit.Kit(copy).xhigh_po_resistance(*RESISTOR, 27.0)


def test_missing_temperature_coefficient(copy):
    _edit(copy / "continuous/models_resistors.spice", "tc2 = 2.7e-6 tnom = 25", "tnom = 25")
    with pytest.raises(kit.KitError, match="tc2"):
        kit.Kit(copy).xhigh_po(corner="nom")


@pytest.mark.parametrize("old, new", [("{2000.0+corner_factor*0.0}", "{2k+corner_factor*0.0}"),
                                      ("{2000.0+corner_factor*0.0}", "{2000.0+corner_factor*0.0"),
                                      ("{2000.0+corner_factor*0.0}", "{2000.0 ? 1 : 0}")])
def test_unparsed_expression(copy, old, new):
    _edit(copy / "continuous/parameters_res_nom.spice", old, new)
    with pytest.raises(kit.KitError):
        kit.Kit(copy).xhigh_po_resistance(*RESISTOR, 27.0)


def test_missing_mim_parameter(copy):
    path = copy / "continuous/parameters_cap_low.spice"
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if "cap_mim_dw" not in line) + "\n")
    with pytest.raises(kit.KitError, match="cap_mim_dw"):
        kit.Kit(copy).mim_capacitance(*CAPACITOR, "low")


# the libs.tech/ngspice card

SEGMENT = (0.35, 29.53)
CARD_FILES = ["libs.tech/ngspice/sky130.lib.spice", "libs.tech/ngspice/" + kit.NGSPICE_MODELS]
BASE = "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po__base.model.spice"
WRAPPER = "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po_0p35.model.spice"
HIGH = "libs.tech/ngspice/r+c/res_high__cap_high__lin.spice"


def test_card_parameters():
    for corner in ("low", "nom", "high"):
        assert kit.default_card().xhigh_po(0.35, corner) == kit.XhighPo(2000.0, -1.47e-3, 2.7e-6, 27.0)


def test_card_segment_as_simulated():
    # ngspice on the card's tt section, 0.1 V across one segment
    for temperature, simulated in ((-40.0, 187976.0), (27.0, 169314.0), (85.0, 156460.0)):
        value = kit.default_card().xhigh_po_resistance(*SEGMENT, temperature)
        assert math.isclose(value, simulated, rel_tol=1e-3), (temperature, value)
    flat = kit.xhigh_po_resistance(*SEGMENT, 27.0, ngspice=True)
    assert math.isclose(flat, 217598.0, rel_tol=1e-3)
    assert 0.21 < 1.0 - kit.default_card().xhigh_po_resistance(*SEGMENT, 27.0) / flat < 0.23


def test_card_corners():
    # ngspice on the card's ll section at 85 C and hh section at -40 C
    card = kit.default_card()
    assert math.isclose(card.xhigh_po_resistance(*SEGMENT, 85.0, "low"), 143929.0, rel_tol=1e-3)
    assert math.isclose(card.xhigh_po_resistance(*SEGMENT, -40.0, "high"), 202967.0, rel_tol=1e-3)
    low, nominal, high = (card.xhigh_po_resistance(*SEGMENT, 27.0, corner) for corner in ("low", "nom", "high"))
    assert low < nominal < high


def test_card_spread_narrower_than_model():
    model = kit.rc_spread()
    card = kit.rc_spread(card_name="ngspice")
    assert card["tt"] == 1.0
    assert model["ss_hot_rcmin"] < card["ss_hot_rcmin"] < 1.0 < card["ss_cold_rcmax"] < model["ss_cold_rcmax"]


def test_card_by_name():
    assert kit.card("combined") is kit.default_kit()
    assert kit.card("ngspice") is kit.default_card()
    with pytest.raises(kit.KitError):
        kit.card("typical")
    with pytest.raises(kit.KitError):
        kit.rc_spread(card_name="typical")


@pytest.mark.parametrize("call", [
    lambda card: card.xhigh_po_resistance(*SEGMENT, 27.0, "typical"),
    lambda card: card.xhigh_po(0.35, "medium"),
    lambda card: card.xhigh_po_resistance(0.5, 10.0, 27.0),
    lambda card: card.xhigh_po_resistance(0.0, 10.0, 27.0),
    lambda card: card.xhigh_po_resistance(0.35, float("nan"), 27.0),
    lambda card: card.xhigh_po_resistance(0.35, 10.0, "warm"),
])
def test_card_refuses(call):
    with pytest.raises(kit.KitError):
        call(kit.default_card())


def test_card_without_pdk_root(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError):
        kit.NgspiceCard.from_environment()
    with pytest.raises(kit.KitError):
        kit.card("ngspice")
    with pytest.raises(kit.KitError):
        kit.NgspiceCard(tmp_path / "ngspice")


@pytest.fixture
def card_copy(tmp_path):
    source = Path(os.environ["PDK_ROOT"]) / "sky130A"
    models = source / "libs.tech" / "ngspice" / kit.NGSPICE_MODELS
    included = [Path(os.path.normpath(models.parent / line.split(None, 1)[1].strip().strip('"')))
                for line in models.read_text().splitlines() if line.lower().startswith(".include")]
    relatives = CARD_FILES + [str(path.relative_to(source)) for path in included]
    relatives += [f"libs.tech/ngspice/r+c/{path.name}" for path in (source / "libs.tech/ngspice/r+c").glob("*.spice")]
    for relative in relatives:
        (tmp_path / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source / relative, tmp_path / relative)
    return tmp_path


def _card(root):
    return kit.NgspiceCard(root / "libs.tech" / "ngspice")


def test_card_copy_reads(card_copy):
    assert math.isclose(_card(card_copy).xhigh_po_resistance(*SEGMENT, -40.0, "high"),
                        kit.default_card().xhigh_po_resistance(*SEGMENT, -40.0, "high"))


def test_card_corner_is_the_high_po_var_mult(card_copy):
    # the 0p35 device takes its corner from the high_po's var_mult, never from the xhigh_po's
    high = kit.default_card().xhigh_po_resistance(*SEGMENT, 27.0, "high")
    _edit(card_copy / HIGH, "sky130_fd_pr__res_xhigh_po__var_mult = 0.15", "sky130_fd_pr__res_xhigh_po__var_mult = 0.5")
    assert math.isclose(_card(card_copy).xhigh_po_resistance(*SEGMENT, 27.0, "high"), high)
    _edit(card_copy / HIGH, "sky130_fd_pr__res_high_po__var_mult = 5.0", "sky130_fd_pr__res_high_po__var_mult = 6.0")
    assert _card(card_copy).xhigh_po_resistance(*SEGMENT, 27.0, "high") > high * 1.01


@pytest.mark.parametrize("relative", [HIGH, BASE, WRAPPER] + CARD_FILES)
def test_card_missing_file(card_copy, relative):
    (card_copy / relative).unlink()
    with pytest.raises(kit.KitError, match="missing|not on the ngspice card"):
        _card(card_copy).xhigh_po_resistance(*SEGMENT, 27.0, "high")


@pytest.mark.parametrize("relative, old, new, says", [
    (BASE, "+ tc1 = -1.47e-3\n+ tc2 = 2.7e-6\n*+tnom", "+ tc2 = 2.7e-6\n*+tnom", "no tc1"),
    (BASE, "+ tc2 = 2.7e-6\n*+tnom", "*+tnom", "no tc2"),
    (BASE, "+ rcon = {-46.62/(w*w)+331.73/w+20.576}", "+ rcon = {-46.62/(w*w)+331.73/w+20.576", "unbalanced"),
    (BASE, ".param  rsheet = 2000.0", ".param  rsheet = 2k", "unparsed"),
    (WRAPPER, "w = 0.35 l = 5", "w = 0.69 l = 5", "passes w"),
    (HIGH, "sky130_fd_pr__res_high_po__var_mult = 5.0", "sky130_fd_pr__res_high_po__var = 5.0", "var_mult"),
    ("libs.tech/ngspice/sky130.lib.spice", ".lib hh", ".lib hh_gone", "no .lib hh"),
])
def test_card_garbled(card_copy, relative, old, new, says):
    _edit(card_copy / relative, old, new)
    with pytest.raises(kit.KitError, match=says):
        _card(card_copy).xhigh_po_resistance(*SEGMENT, 27.0, "high")
