import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from giet_lattice.sim import corners, kit, ngspice
from giet_lattice.srlpf import measure, sizing, timing

# every sizing run reads the switches, R and the hold array as make gds draws them
pytestmark = pytest.mark.usefixtures("sizing_cells")

# specification and plan
CLOCK = 200e-9
FRAME_CLOCKS = 1250
FRAME = FRAME_CLOCKS * CLOCK
BASE = timing.BASE
CODE_BITS = 7
TOP = BASE + 2**CODE_BITS - 1
LEAD = 25
N_TYPICAL = 100
C_HOLD = 16e-12
WIDTH = 0.35
SIDES = (7.0, 20.0)
STAGES = 4
CUTOFF = (38.0, 42.0)
F_TARGET = 40.0
ATTENUATION_MIN = 45.0
GAIN_ERROR_MAX = 0.2
DC_GAIN_MIN = 70.0
SATURATION_MIN = 50.0
BASE_SPARE = 0.05
OFFSET_MAX = 10.0
SUPPLY_MAX = 20.0
AREA_MAX = 150000.0

CORNERS = {
    "tt": ("tt", 27.0, "nom"),
    "ss_hot_rcmin": ("ss", 85.0, "low"),
    "ss_cold_rcmax": ("ss", -40.0, "high"),
    "ff_hot_rcmin": ("ff", 85.0, "low"),
    "ff_cold_rcmax": ("ff", -40.0, "high"),
}
LEVELS = ("low", "nom", "high")

# typed from $PDK_ROOT/sky130A/libs.tech/combined; test_typed_kit_values checks them against the files
# continuous/parameters_res_{low,nom,high}.spice
SHEET = {"low": 1700.0, "nom": 2000.0, "high": 2300.0}
HEAD_FACTOR = {"low": 0.875, "nom": 1.0, "high": 1.125}
# continuous/parameters_cap_{low,nom,high}.spice
MIM_AREA_FF = {"low": 1.78, "nom": 2.0, "high": 2.23}
MIM_DW_UM = {"low": 0.055, "nom": 0.15, "high": 0.245}
FOX_POLY = {"low": 0.81, "nom": 1.0, "high": 1.19}
# continuous/models_resistors.spice, sky130_fd_pr__res_xhigh_po
BODY_TC1 = (-1.47e-3, -5e-7)
BODY_TC2 = 2.7e-6
HEAD_TC = (-4.3e-4, -1.3e-5)
TNOM = 25.0
# continuous/models_capacitors.spice, cap_p2ps
POLY_CAP_F_PER_UM2 = 1.06e-4 * 1e-12
# continuous/models_global.spice
MISMATCH_MV_UM = 3.356


# hand calculation

def _stage_power(a, f):
    w = 2.0 * math.pi * f * FRAME
    return (1.0 - a) ** 2 / (1.0 - 2.0 * a * math.cos(w) + a * a)


def _a_for(f, stages=STAGES):
    # (1 - a)^2 = g (1 - 2 a cos w + a^2) with g = 2^(-1/stages), smaller root
    g = 2.0 ** (-1.0 / stages)
    p = 1.0 - g * math.cos(2.0 * math.pi * f * FRAME)
    q = 1.0 - g
    return (p - math.sqrt(p * p - q * q)) / q


def _cutoff(a, stages=STAGES):
    g = 2.0 ** (-1.0 / stages)
    cosine = (1.0 + a * a - (1.0 - a) ** 2 / g) / (2.0 * a)
    return math.acos(cosine) / (2.0 * math.pi * FRAME)


def _attenuation(a, stages=STAGES, f=400.0):
    return -10.0 * stages * math.log10(_stage_power(a, f))


def _poly(temperature, tc1, tc2):
    delta = temperature - TNOM
    return 1.0 + tc1 * delta + tc2 * delta**2


def _crowded_width():
    return WIDTH - 0.056 - 0.0672 * (0.69 - WIDTH)


def _head(temperature, level):
    return 188.2 / (_crowded_width() + 1.41) * HEAD_FACTOR[level] * _poly(temperature, *HEAD_TC)


def _body_factor(temperature, level, ngspice=False):
    # ngspice drops the body's coefficients because its value depends on node voltages
    if ngspice:
        return 1.0
    return _poly(temperature, BODY_TC1[0] + BODY_TC1[1] * SHEET[level], BODY_TC2)


def _resistance(length, temperature, level, ngspice=False):
    body = SHEET[level] * (length - 0.0592) / _crowded_width()
    return body * _body_factor(temperature, level, ngspice) + 2.0 * _head(temperature, level)


def _unit(side, level):
    return MIM_AREA_FF[level] * 1e-15 * (side + MIM_DW_UM[level]) ** 2


def _end_capacitance(length, level):
    return 0.5 * (WIDTH - 0.056) * (length + 2.08) * POLY_CAP_F_PER_UM2 * FOX_POLY[level]


A_TARGET = _a_for(F_TARGET)
X = -math.log(A_TARGET)
RC = N_TYPICAL * CLOCK / X
R = RC / C_HOLD
LENGTH = 0.0592 + ((R - 2.0 * _head(27.0, "nom")) * _crowded_width()
                   / (SHEET["nom"] * _body_factor(27.0, "nom")))


def _r_ratio(name, ngspice=False):
    _, temperature, level = CORNERS[name]
    return _resistance(LENGTH, temperature, level, ngspice) / _resistance(LENGTH, 27.0, "nom", ngspice)


def _c_ratio(name, side=7.0):
    return _unit(side, CORNERS[name][2]) / _unit(side, "nom")


def _calibrated(n_exact):
    n = math.floor(n_exact + 0.5)
    code = min(max(n - BASE, 0), TOP - BASE)
    return BASE + code, code, code != n - BASE


def _corner_cutoff(n, rc):
    return _cutoff(math.exp(-n * CLOCK / rc))


# four stages with S, R's far end and the buffer on C4, written out from the switching sequence

def _frame_rows(n, r, c, c_s, c_far, c_out):
    """Each node of a frame's end as a row over H1 to H4, S and F at its start, VIN and the selector's offset."""
    rows = np.eye(8)
    s, f, vin, offset = 4, 5, 6, 7

    def average(first, second, c_first, c_second):
        mean = (c_first * rows[first] + c_second * rows[second]) / (c_first + c_second)
        rows[first] = rows[second] = mean

    def follow(node, factor):
        # towards the selector's output, S plus its offset
        target = rows[s] + rows[offset]
        rows[node] = target + (rows[node] - target) * factor

    lead = math.exp(-LEAD * CLOCK / (r * c_far))
    for k in range(STAGES):
        c_k = c + (c_out if k == STAGES - 1 else 0.0)
        on = math.exp(-n * CLOCK / (r * (c_k + c_far)))
        if k == 0:
            rows[s] = rows[vin]
        else:
            average(s, k - 1, c_s, c)
        follow(f, lead)
        average(f, k, c_far, c_k)
        follow(f, on)
        follow(k, on)
    return rows


def _shared_gain(n, r, c, c_s, c_far, c_out, f):
    rows = _frame_rows(n, r, c, c_s, c_far, c_out)
    z = np.exp(2j * math.pi * f * FRAME)
    states = np.linalg.solve(z * np.eye(6) - rows[:6, :6], rows[:6, 6])
    return abs(states[3])


def _offset_passes(n, r, c, c_s, c_far, c_out):
    rows = _frame_rows(n, r, c, c_s, c_far, c_out)
    return np.linalg.solve(np.eye(6) - rows[:6, :6], rows[:6, 7])[3]


def _shared_cutoff(n, r, c, c_s, c_far, c_out):
    dc = _shared_gain(n, r, c, c_s, c_far, c_out, 0.0)
    low, high = 0.0, 0.5 / FRAME
    for _ in range(60):
        middle = 0.5 * (low + high)
        if _shared_gain(n, r, c, c_s, c_far, c_out, middle) / dc > 1.0 / math.sqrt(2.0):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def _shared_n(r, c, c_s, c_far, c_out, f_target=F_TARGET):
    low, high = 1.0, FRAME_CLOCKS / 4.0 - LEAD - 2.0
    for _ in range(50):
        middle = 0.5 * (low + high)
        if _shared_cutoff(middle, r, c, c_s, c_far, c_out) < f_target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# report

@pytest.fixture(scope="module")
def document(sizing_cells, tmp_path_factory):
    path = tmp_path_factory.mktemp("sizing") / "sizing.md"
    assert sizing.main([str(path)]) == 0
    return path.read_text()


def _section(text, title):
    lines = text.splitlines()
    start = [i for i, line in enumerate(lines) if line.startswith("#") and line.lstrip("#").strip() == title]
    assert len(start) == 1, title
    end = next((i for i in range(start[0] + 1, len(lines)) if lines[i].startswith("#")), len(lines))
    return "\n".join(lines[start[0] + 1:end])


def _tables(text):
    tables, block = [], []
    for line in text.splitlines() + [""]:
        if line.startswith("|"):
            block.append([cell.strip() for cell in line.strip().strip("|").split("|")])
        elif block:
            tables.append(block)
            block = []
    return tables


def _table(text, column):
    found = [table for table in _tables(text) if column in table[0]]
    assert len(found) == 1, column
    headers, rows = found[0][0], found[0][2:]
    result = {}
    for row in rows:
        assert len(row) == len(headers), row
        assert row[0] not in result, row
        result[row[0]] = dict(zip(headers, row))
    return headers, result


def _sentence(text, pattern):
    match = re.search(pattern, text)
    assert match, pattern
    return match.groups()


NUMBER = re.compile(r"[-+]?\d[\d,]*(?:\.(\d+))?(?:e([-+]?\d+))?")


def _value(text):
    match = NUMBER.search(text)
    assert match, text
    return float(match.group(0).replace(",", ""))


def _close(text, hand):
    """The printed figure agrees with the hand value to its last digit and 0.1%."""
    match = NUMBER.search(text)
    assert match, text
    value = float(match.group(0).replace(",", ""))
    step = 0.5 * 10.0 ** (int(match.group(2) or 0) - len(match.group(1) or ""))
    assert abs(value - hand) <= step + 1e-3 * abs(hand), f"{text} against {hand:.6g}"


def test_first_line(document):
    first = document.splitlines()[0]
    assert first == sizing.HEADER
    assert first.startswith("<!--") and first.endswith("-->")
    assert "giet_lattice.srlpf.sizing" in first and "not edit" in first


def test_typed_kit_values():
    combined = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous"

    def text(name):
        return re.sub(r"\s+", "", (combined / name).read_text())

    for level in LEVELS:
        res = text(f"parameters_res_{level}.spice")
        assert f"xhigh_po_rs={{2000.0+corner_factor*{SHEET[level] - 2000.0}}}" in res
        assert f"sw_poly_head_res={{1.0+corner_factor*{HEAD_FACTOR[level] - 1.0}}}" in res
        cap = text(f"parameters_cap_{level}.spice")
        assert math.isclose(2.0 + float(re.search(r"sw_cap_mim_ca=\{2e-15\+corner_factor\*([-\d.e]+)\}",
                                                  cap).group(1)) * 1e15, MIM_AREA_FF[level])
        assert math.isclose(0.15 + float(re.search(r"sw_cap_mim_dw=\{1.5e-07\+corner_factor\*([-\d.e]+)\}",
                                                   cap).group(1)) * 1e6, MIM_DW_UM[level], abs_tol=1e-9)
        assert math.isclose(1.0 + float(re.search(r"sw_fox_poly_cap=\{1.0\+corner_factor\*([-\d.e]+)\}",
                                                  cap).group(1)), FOX_POLY[level], abs_tol=1e-9)
    resistors = text("models_resistors.spice")
    for piece in ("leff={l-0.0592}", "weff={w-0.056+2*sw_polycd}",
                  "rhead0={188.2/(weff-0.0672*max(0.69-w,0)+1.41)}",
                  "rbody0={sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))}",
                  "sky130_fd_pr__model__parasitic__cap_p2psw={weff}l={l+2.08}m=0.5",
                  ".modelresbodyrtc1={-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}tc2=2.7e-6tnom=25",
                  ".modelresheadrtc1=-4.3e-4tc2=-1.3e-5tnom=25"):
        assert piece in resistors, piece
    capacitors = text("models_capacitors.spice")
    assert "crpf_precision=1.06e-04" in capacitors
    assert "wc={w+sw_cap_mim_dw*1e6}" in capacitors and "carea={sw_cap_mim_ca*wc*lc*" in capacitors
    assert "sw_mm_vth0_sky130_fd_pr__nfet_01v8=3.356e-03" in text("models_global.spice")


# opening and inputs

def test_opening(document):
    r, c, rc, clocks, on_us, cutoff = _sentence(
        document, r"resistor of ([\d.]+) MOhm and have hold capacitors of ([\d.]+) pF each, so RC is "
                  r"([\d.]+) us\. R is sized so that the typical on-time of (\d+) clocks \(([\d.]+) us\) gives "
                  r"a cutoff of ([\d.]+) Hz without charge sharing")
    _close(r, R / 1e6)
    _close(c, C_HOLD * 1e12)
    _close(rc, RC * 1e6)
    assert int(clocks) == N_TYPICAL
    _close(on_us, N_TYPICAL * CLOCK * 1e6)
    _close(cutoff, sum(CUTOFF) / 2.0)


def test_inputs(document):
    _, rows = _table(document, "Input")
    value = {name: row["Value"] for name, row in rows.items()}
    assert value["clock"] == f"{1e-6 / CLOCK:g} MHz"
    assert value["frame"] == f"{FRAME_CLOCKS} clocks ({FRAME * 1e6:g} us)"
    assert value["code"] == f"{CODE_BITS} bits, N = BASE + code, BASE = {BASE}"
    assert value["lead"] == f"{LEAD} clocks"
    assert value["cutoff"] == f"{CUTOFF[0]:g} to {CUTOFF[1]:g} Hz"
    assert value["typical on-time N_typ"] == f"{N_TYPICAL} clocks"
    assert value["hold capacitor"] == f"{C_HOLD * 1e12:g} pF"
    assert value["resistor width"] == f"{WIDTH:g} um"
    assert value["MIM unit"] == "7 um or 20 um square"


# pole and on-time

def test_pole(document):
    _, rows = _table(_section(document, "Pole and on-time"), "Quantity")
    _close(rows["x for 40 Hz"]["Value"], X)
    _close(rows["a for 40 Hz"]["Value"], A_TARGET)
    _close(rows["one stage alone, -3 dB"]["Value"], _cutoff(A_TARGET, stages=1))
    _close(rows["attenuation at 400 Hz"]["Value"], _attenuation(A_TARGET))
    # a stage without its capacitor passes its input through
    _close(rows["attenuation at 400 Hz with one stage lost"]["Value"], _attenuation(A_TARGET, STAGES - 1))
    _close(rows["attenuation limit"]["Value"], ATTENUATION_MIN)


def test_cutoff_against_on_time(document):
    _, rows = _table(_section(document, "Pole and on-time"), "cutoff / N, relative")
    assert sorted(int(code) for code in rows) == [0, 32, N_TYPICAL - BASE, 64, 96, TOP - BASE]
    for code, row in rows.items():
        n = BASE + int(code)
        cutoff = _corner_cutoff(n, RC)
        assert int(row["N"]) == n
        _close(row["on-time (us)"], n * CLOCK * 1e6)
        _close(row["cutoff (Hz)"], cutoff)
        _close(row["cutoff / N, relative"], cutoff / n / (F_TARGET / N_TYPICAL))


# rc spread and trim range

def test_resistor_length(document):
    width, length, r = _sentence(document, r"R is drawn ([\d.]+) um wide and (\d+) um long, which gives "
                                           r"([\d.]+) MOhm at tt and 27 C")
    _close(width, WIDTH)
    _close(length, LENGTH)
    _close(r, R / 1e6)


def test_kit_parameters(document):
    _, rows = _table(_section(document, "RC spread and trim range"), "MIM dw (um)")
    for level in LEVELS:
        row = rows[level]
        _close(row["xhigh_po sheet (ohm/sq)"], SHEET[level])
        _close(row["tc1 (1/K)"], BODY_TC1[0] + BODY_TC1[1] * SHEET[level])
        _close(row["tc2 (1/K2)"], BODY_TC2)
        _close(row["tnom (C)"], TNOM)
        _close(row["MIM area (fF/um2)"], MIM_AREA_FF[level])
        _close(row["MIM dw (um)"], MIM_DW_UM[level])
        # (w + dw)(l + dw) holds dw (w + l), half of dw for each um of perimeter
        _close(row["MIM perimeter (fF/um)"], MIM_AREA_FF[level] * MIM_DW_UM[level] / 2.0)


def test_wider_unit_named(document):
    def width(side):
        spread = [_r_ratio(name) * _c_ratio(name, side) for name in CORNERS]
        return max(spread) / min(spread)

    wide = max(SIDES, key=width)
    assert wide == 7.0 and width(7.0) > width(20.0) * 1.01
    side, = _sentence(document, r"N needed and the calibrated code are for ([\d.]+) um units, whose spread "
                                r"is the wider")
    _close(side, wide)


# charge sharing

LISTED_V = (0.75, 1.0, 1.25)
COMMON_MODE = 1.0


def _sharing(document):
    _, rows = _table(_section(document, "Charge sharing"), "far end (fF)")
    assert set(rows) == set(CORNERS)
    lags = _table(_section(document, "Followers' lag in calibration"), "lag (us)")[1]
    return {name: dict(amp={v: _value(row[f"op amp, {v:g} V (fF)"]) * 1e-15 for v in LISTED_V},
                       s={v: _value(row[f"S, {v:g} V (fF)"]) * 1e-15 for v in LISTED_V},
                       end=_value(row["R's end (fF)"]) * 1e-15,
                       switches=_value(row["cap switches (fF)"]) * 1e-15,
                       far=_value(row["far end (fF)"]) * 1e-15,
                       out=_value(row["buffer input (fF)"]) * 1e-15,
                       lag=_value(lags[name]["lag (us)"]) * 1e-6)
            for name, row in rows.items()}


def _corner_filter(sharing, name, side=7.0, r_factor=1.0, s=COMMON_MODE):
    share = sharing[name]
    return (R * _r_ratio(name) * r_factor, C_HOLD * _c_ratio(name, side), share["s"][s], share["far"],
            share["out"])


def _tau(r, c, c_far, c_out):
    return r * (c + c_far + c_out)


def _typical(sharing):
    tt = sharing["tt"]
    return R, C_HOLD, tt["s"][COMMON_MODE], tt["far"], tt["out"]


def _x_shared(sharing):
    r, c, _, c_far, c_out = _typical(sharing)
    return _shared_n(*_typical(sharing)) * CLOCK / _tau(r, c, c_far, c_out)


def _shared_calibration(sharing, name, r_factor=1.0):
    """N needed, then N, code and clamp as the part calibrates, and the cutoff it lands on."""
    r, c, c_s, c_far, c_out = _corner_filter(sharing, name, r_factor=r_factor)
    n_exact = _x_shared(sharing) * _tau(r, c, c_far, c_out) / CLOCK
    n, code, clamped = _calibrated(n_exact)
    return n_exact, n, code, clamped, _shared_cutoff(n, r, c, c_s, c_far, c_out)


@pytest.fixture(scope="module")
def sharing(document):
    return _sharing(document)


@pytest.mark.parametrize("name", list(CORNERS))
def test_far_end_by_hand(sharing, name):
    level = CORNERS[name][2]
    share = sharing[name]
    assert share["end"] == pytest.approx(_end_capacitance(LENGTH, level), abs=0.05e-15, rel=1e-3)
    # three figures each rounded to 0.1 fF
    assert share["far"] == pytest.approx(share["end"] + share["switches"], abs=0.15e-15)
    # four off gates of 2 x 2.5 um a device, each side a few fF
    assert 4 * 1e-15 < share["switches"] < 4 * 6e-15


@pytest.mark.parametrize("name", list(CORNERS))
def test_buffer_input_by_hand(sharing, name):
    # both followers are the same circuit, and the buffer's pair has 45 against 150 um2 a device
    ratio = sharing[name]["out"] / sharing[name]["amp"][COMMON_MODE]
    assert ratio == pytest.approx(45.0 / 150.0, rel=0.1)


@pytest.mark.parametrize("name", list(CORNERS))
def test_s_holds_the_op_amp_and_the_switches(sharing, name):
    for level in LISTED_V:
        share = sharing[name]["s"][level] - sharing[name]["amp"][level]
        assert 2e-15 < share < 10e-15, (level, share)
    # the hand checks take the ends of S's range from the listed levels
    assert sharing[name]["s"][0.75] > sharing[name]["s"][1.0] > sharing[name]["s"][1.25]


def test_charge_sharing_at_tt(document, sharing):
    text = _section(document, "Charge sharing")
    low, high = (float(v) for v in _sentence(text, r"S spans ([\d.]+) to ([\d.]+) fF over the corners"))
    listed = [value for row in sharing.values() for value in row["s"].values()]
    _close(f"{low}", min(listed) * 1e15)
    _close(f"{high}", max(listed) * 1e15)

    clocks, cutoff, target, n_tt, x, x_ideal = _sentence(
        text, r"With the charge sharing at tt, N = (\d+) gives ([\d.]+) Hz and ([\d.]+) Hz needs "
              r"N = ([\d.]+), so calibration uses x = ([\d.]+) against the ideal ([\d.]+)\.")
    assert int(clocks) == N_TYPICAL
    _close(cutoff, _shared_cutoff(N_TYPICAL, *_typical(sharing)))
    _close(target, F_TARGET)
    _close(n_tt, _shared_n(*_typical(sharing)))
    _close(x, _x_shared(sharing))
    _close(x_ideal, X)


@pytest.mark.parametrize("name", list(CORNERS))
def test_corner_spread(document, sharing, name):
    _, rows = _table(_section(document, "RC spread and trim range"), "N needed")
    row = rows[name]
    transistors, temperature, level = CORNERS[name]
    n_needed = _shared_n(*_corner_filter(sharing, name))
    _, n, code, clamped, cutoff = _shared_calibration(sharing, name)

    assert row["Setting"] == f"{transistors}, {temperature:g} C, res {level}, cap {level}"
    _close(row["R"], _r_ratio(name))
    _close(row["C"], _c_ratio(name))
    _close(row["RC, 7 um units"], _r_ratio(name) * _c_ratio(name, 7.0))
    _close(row["RC, 20 um units"], _r_ratio(name) * _c_ratio(name, 20.0))
    _close(row["RC in ngspice"], _r_ratio(name, ngspice=True) * _c_ratio(name))
    _close(row["N needed"], n_needed)
    assert row["code"] == f"{code}" + (" (clamped)" if clamped else "")
    _close(row["cutoff (Hz)"], cutoff)


def _needed_over_the_range(sharing, r_of=None):
    """Least N needed with the largest S and greatest with the smallest, over both units and every corner."""
    r_of = r_of or (lambda name: R * _r_ratio(name))
    short = [_shared_n(r_of(name), C_HOLD * _c_ratio(name, side), max(sharing[name]["s"].values()),
                       sharing[name]["far"], sharing[name]["out"]) for name in CORNERS for side in SIDES]
    long = [_shared_n(r_of(name), C_HOLD * _c_ratio(name, side), min(sharing[name]["s"].values()),
                      sharing[name]["far"], sharing[name]["out"]) for name in CORNERS for side in SIDES]
    return min(short), max(long)


@pytest.fixture(scope="module")
def needed(sharing):
    return _needed_over_the_range(sharing)


def test_trim_range(document, sharing, needed):
    base, base_share, top, low, high, covers, spare_low, spare_high, spare, model, card, holds = _sentence(
        document, r"BASE = (\d+) is ([\d.]+) of the N that tt needs with charge sharing, and the code range "
                  r"reaches N = (\d+)\. Over both unit sizes, every corner and both ends of S the corners need N "
                  r"from ([\d.]+) to ([\d.]+), so the trim range (covers|does not cover) the spread with "
                  r"([\d.]+)% to spare at the short end and ([\d.]+)% at the long end\. The shortest N needed "
                  r"must stay (\d+)% above BASE on both cards\. It is ([\d.]+)% above on the model card and "
                  r"([\d.]+)% on the libs.tech/ngspice card, so the choice (holds|does not hold)")
    n_tt = _shared_n(*_typical(sharing))
    least, greatest = needed
    assert int(base) == BASE and int(top) == TOP
    _close(base_share, BASE / n_tt)
    _close(low, least)
    _close(high, greatest)
    assert covers == "covers" and BASE < least and greatest < TOP
    _close(spare_low, 100.0 * (least / BASE - 1.0))
    _close(spare_high, 100.0 * (TOP / greatest - 1.0))
    _close(spare, 100.0 * BASE_SPARE)
    _close(model, 100.0 * (least / BASE - 1.0))
    assert float(card) >= 100.0 * BASE_SPARE and holds == "holds"


def test_base_choice(sharing, needed):
    # about half of what tt needs, with the short end of both cards kept clear and the top past the long end
    n_tt = _shared_n(*_typical(sharing))
    assert 0.45 <= BASE / n_tt <= 0.6
    assert needed[0] >= (1.0 + BASE_SPARE) * BASE and needed[1] < TOP
    assert 4 * (TOP + LEAD + 2) <= FRAME_CLOCKS
    # half of R at tt clamps and leaves the cutoff row
    n_exact, n, code, clamped, cutoff = _shared_calibration(sharing, "tt", r_factor=0.5)
    assert clamped and n == BASE and cutoff > CUTOFF[1]


def test_base_is_the_largest_that_keeps_both_short_ends(document, sharing, needed):
    rows = _card_rows(document)
    card_low, _ = _needed_over_the_range(sharing, lambda name: _card_r_typical() * _value(rows[name]["R"]))
    shortest = min(needed[0], card_low)
    largest, = _sentence(document, r"The largest BASE that keeps both cards' short ends 5% above it is (\d+)\.")
    assert int(largest) == math.floor(shortest / (1.0 + BASE_SPARE)) == BASE


def _half_code_share():
    # RC set so that BASE gives the target, then half a code more
    return _cutoff(A_TARGET ** ((BASE + 0.5) / BASE)) / F_TARGET - 1.0


def test_half_code_share(document):
    base, share = _sentence(document, r"Half a code at N = (\d+) moves the cutoff by ([\d.]+)%")
    assert int(base) == BASE
    _close(share, 100.0 * _half_code_share())


@pytest.mark.parametrize("name", list(CORNERS))
def test_half_r(document, sharing, name):
    _, rows = _table(_section(document, "Half of R shorted"), "N needed")
    row = rows[name]
    n_needed, n, _, clamped, cutoff = _shared_calibration(sharing, name, r_factor=0.5)

    _close(row["N needed"], n_needed)
    _close(row["of N at tt"], n_needed / _shared_n(*_typical(sharing)))
    assert row["clamped"] == ("yes" if clamped else "no")
    assert int(row["N"]) == n
    _close(row["cutoff (Hz)"], cutoff)
    assert row["cutoff row"] == ("passes" if CUTOFF[0] <= cutoff <= CUTOFF[1] else "fails")


# the followers' lag

def _lag_rows(document):
    return _table(_section(document, "Followers' lag in calibration"), "lag (us)")[1]


@pytest.mark.parametrize("name", list(CORNERS))
def test_lag_table_by_hand(document, sharing, name):
    row = _lag_rows(document)[name]
    r, c, c_s, c_far, c_out = _corner_filter(sharing, name)
    tau = _tau(r, c, c_far, c_out)
    x = _x_shared(sharing)
    lag, typical = sharing[name]["lag"], sharing["tt"]["lag"]
    exact = _shared_cutoff(x * tau / CLOCK, r, c, c_s, c_far, c_out)

    def shift(taken):
        return 100.0 * (_shared_cutoff(x * taken / CLOCK, r, c, c_s, c_far, c_out) / exact - 1.0)

    tau_ideal = _value(row["tau, ideal followers (us)"]) * 1e-6
    _close(row["lag of tau (%)"], 100.0 * lag / tau_ideal)
    _close(row["cutoff with the lag left in (%)"], shift(tau + lag))
    # both lags are listed to 0.5 ns, which moves the last column by up to 0.001%
    assert abs(_value(row["cutoff with tt's lag taken off (%)"]) - shift(tau + lag - typical)) <= 0.002
    # a lag left in lengthens N, so it always raises the cutoff
    assert _value(row["cutoff with the lag left in (%)"]) > 0.0 and lag > 0.0

    # the 63.2% time through the op amps is the lag plus the slower tau, within the slew's departure from one
    # exponential, and the ideal copy's tau is R C of the cells within the array's wiring share
    t632 = _value(row["63.2% time, op amps (us)"]) * 1e-6
    share = _value(row["selector's share of R (%)"]) / 100.0
    assert t632 == pytest.approx(lag + tau_ideal * (1.0 + share), abs=0.05 * lag + 0.01e-6)
    assert tau_ideal == pytest.approx(_tau(R * _r_ratio(name, ngspice=True), c, c_far, c_out), rel=0.03)


def test_lag_sentence(document, sharing):
    text = _section(document, "Followers' lag in calibration")
    rows = _lag_rows(document)
    low, high, kept, typical, residual, budget = _sentence(
        text, r"adds ([\d.]+) to ([\d.]+)% to R\. .* by up to ([\d.]+)%\. A part that takes off tt's ([\d.]+) us at "
              r"every corner keeps at most ([\d.]+)% of the cutoff, against the ([\d.]+)%")
    shares = [_value(row["selector's share of R (%)"]) for row in rows.values()]
    _close(low, min(shares))
    _close(high, max(shares))
    _close(kept, max(abs(_value(row["cutoff with the lag left in (%)"])) for row in rows.values()))
    _close(typical, sharing["tt"]["lag"] * 1e6)
    _close(residual, max(abs(_value(row["cutoff with tt's lag taken off (%)"])) for row in rows.values()))
    assert float(residual) < float(budget) == 0.3


# second simulations at tt

RAMP = (0.95, 1.05, 20e-6)
RAMP_TOLERANCE = 0.03


def _tt_lines():
    return [f".lib {Path(os.environ['PDK_ROOT'], LIBRARY)} tt", ".temp 27", ".param vdd=1.8",
            f".include {sizing.ANALOG}"]


def test_far_end_and_buffer_input_against_a_ramp(sharing, tmp_path):
    # charge drawn over a slow ramp through 1 V, against the AC run of the report
    low, high, duration = RAMP
    ramp = f"PWL(0 {low} 2u {low} {2e-6 + duration:.9g} {high})"
    cells = sizing.BUILD / "spice"
    deck = ["charge into the off cap switches and the buffer's input on a ramp"] + _tt_lines() + [
        f".include {cells / (sizing.CAP_SWITCH + '.spice')}",
        "vvdd vdd 0 1.8", "vvss vss 0 0", "vhold hold 0 1.0",
        f"vfar far 0 {ramp}"] + [f"xcap{k} far hold vss vdd vdd vss {sizing.CAP_SWITCH}" for k in range(4)] + [
        "iref vdd ibias 1u", "xbias ibias ibsel ibbuf vdd vss srlpf4_bias", "rsel ibsel vss 1meg",
        f"vbuf in 0 {ramp}", "xbuf in out out ibbuf vdd vss srlpf4_buffer", "cload out vss 2p",
        ".options reltol=1e-5", ".control", "set num_threads=1", "tran 10n 24u 0 50n",
        "meas tran i_far avg i(vfar) from=7u to=17u", "meas tran i_buf avg i(vbuf) from=7u to=17u",
        f"let c_far = -1e15*i_far/{(high - low) / duration:.9g}", f"let c_buf = -1e15*i_buf/{(high - low) / duration:.9g}",
        "print c_far c_buf", ".endc", ".end"]
    found = ngspice.printed(ngspice.run_log(tmp_path / "ramp", "\n".join(deck) + "\n"), ["c_far", "c_buf"])
    assert found["c_far"] * 1e-15 == pytest.approx(sharing["tt"]["switches"], rel=RAMP_TOLERANCE)
    assert found["c_buf"] * 1e-15 == pytest.approx(sharing["tt"]["out"], rel=RAMP_TOLERANCE)


LAG_TOLERANCE = 0.03


def test_lag_against_each_followers_own_delay(sharing, tmp_path):
    # the selector's charge deficit after the step with R's far end open, where no current through R
    # drops across its output resistance, and the buffer's delay behind an RC of the calibration's tau
    low, high = sizing.CALIBRATION_STEP_V
    step = 20e-6
    cells = sizing.BUILD / "spice"
    resistor = sizing.blockdeck.CELLS["resistor"]
    deck = ["each follower's delay alone"] + _tt_lines() + [
        f".include {cells / (resistor + '.spice')}",
        "vvdd vdd 0 1.8", "vvss vss 0 0",
        f"vin in vss PWL(0 {low} {step:.9g} {low} {step + 1e-9:.9g} {high})",
        "iref vdd ibias 1u", "xbias ibias ibsel ibbuf vdd vss srlpf4_bias",
        "xsel in b b ibsel vdd vss srlpf4_selector", f"xr b far vss {resistor}", "cfar far vss 30f",
        "iref2 vdd ibias2 1u", "xbias2 ibias2 ibsel2 ibbuf2 vdd vss srlpf4_bias", "rsel ibsel2 vss 1meg",
        f"rc in h {R:.9g}", f"ch h vss {C_HOLD:g}",
        "xbuf h out out ibbuf2 vdd vss srlpf4_buffer", "cload out vss 2p",
        ".options reltol=1e-4", f".tran 10n {step + 12 * R * C_HOLD:.9g} 0 1u", ".end"]
    record = ngspice.run("\n".join(deck) + "\n", tmp_path / "delays", ["v(in)", "v(b)", "v(h)", "v(out)"])
    t = record["time"]
    error = record["v(in)"] - record["v(b)"]
    baseline = np.mean(error[(t > step - 10e-6) & (t < step)])
    settle = (t >= step) & (t <= step + 30e-6)
    selector = np.trapezoid(error[settle] - baseline, t[settle]) / (high - low)
    buffer = (measure.tau_632(t, record["v(out)"], step, 10e-6) - measure.tau_632(t, record["v(h)"], step, 10e-6))
    print(f"\nselector {selector * 1e9:.0f} ns, buffer {buffer * 1e9:.0f} ns, sum {(selector + buffer) * 1e9:.0f} ns, "
          f"listed {sharing['tt']['lag'] * 1e9:.0f} ns")
    assert selector > 0.0 and buffer > 0.0
    assert selector + buffer == pytest.approx(sharing["tt"]["lag"], rel=LAG_TOLERANCE)


# the libs.tech/ngspice card, R as drawn from its sheet over the drawn width and its one end

def _card_r_typical():
    return SHEET["nom"] * LENGTH / WIDTH - 46.62 / WIDTH**2 + 331.73 / WIDTH + 20.576


def _card_rows(document):
    text = _section(document, "The libs.tech/ngspice card")
    return _table(text, "N needed")[1]


@pytest.mark.parametrize("name", list(CORNERS))
def test_card_corner_by_hand(document, sharing, name):
    row = _card_rows(document)[name]
    r = _card_r_typical() * _value(row["R"])
    c, c_s = C_HOLD * _c_ratio(name), sharing[name]["s"][COMMON_MODE]
    c_far, c_out = sharing[name]["far"], sharing[name]["out"]
    n, code, clamped = _calibrated(_x_shared(sharing) * _tau(r, c, c_far, c_out) / CLOCK)
    _close(row["N needed"], _shared_n(r, c, c_s, c_far, c_out))
    assert row["code"] == f"{code}" + (" (clamped)" if clamped else "")
    _close(row["cutoff (Hz)"], _shared_cutoff(n, r, c, c_s, c_far, c_out))


def test_card_short_end_by_hand(document, sharing):
    rows = _card_rows(document)
    least, greatest = _needed_over_the_range(sharing, lambda name: _card_r_typical() * _value(rows[name]["R"]))
    low, high, covers, spare_low, spare_high = _sentence(
        _section(document, "The libs.tech/ngspice card"),
        r"its corners need N from ([\d.]+) to ([\d.]+), and the trim range (covers|does not cover) them\. "
        r"The short end is ([\d.]+)% above BASE and the long end has ([\d.]+)% to spare")
    _close(low, least)
    _close(high, greatest)
    assert covers == "covers"
    # R's ratio is listed to 0.001, so up to 0.07% of N carries into the margins
    assert abs(float(spare_low) - 100.0 * (least / BASE - 1.0)) <= 0.05 + 0.07 * least / BASE
    assert abs(float(spare_high) - 100.0 * (TOP / greatest - 1.0)) <= 0.05 + 0.07 * TOP / greatest
    assert least >= (1.0 + BASE_SPARE) * BASE


# op amps

def _op_amps(document):
    return _table(_section(document, "Op amps"), "Basis")[1]


def _passes_cost(gain_db, passes=STAGES + 1):
    # one follower pass is A / (1 + A); four stages and the output buffer
    return passes * 20.0 * math.log10(1.0 + 10.0 ** (-gain_db / 20.0))


def test_dc_gain(document):
    row = _op_amps(document)["DC gain"]
    gain, = _sentence(row["Value"], r"^at least ([\d.]+) dB$")
    assert float(gain) == DC_GAIN_MIN
    passes, cost, _, limit = _sentence(
        row["Basis"], r"^(\d+) follower passes cost ([\d.]+) dB, with charge injection ([\d.]+) dB of the "
                      r"([\d.]+) dB limit$")
    assert int(passes) == STAGES + 1
    _close(cost, _passes_cost(float(gain)))
    _close(limit, GAIN_ERROR_MAX)


def test_dc_gain_switch_charge(document):
    row = _op_amps(document)["DC gain"]
    cost, total = (float(v) for v in
                   _sentence(row["Basis"], r"cost ([\d.]+) dB, with charge injection ([\d.]+) dB"))
    share = STAGES * 0.0027 / (1.0 - A_TARGET)
    assert abs(total - cost - share) <= 1e-3 + 1e-2 * share


def test_settling(document):
    row = _op_amps(document)["settling"]
    error, within = _sentence(row["Value"], r"^to ([\d.]+)% within ([\d.]+) us$")
    lead, corner, shortest = _sentence(
        row["Basis"], r"^the lead of (\d+) clocks at (\w+), before the shortest on-time of ([\d.]+) us$")
    _close(error, 0.1)
    _close(within, LEAD * CLOCK * 1e6)
    assert int(lead) == LEAD and corner == "ss_hot_rcmin"
    _close(shortest, BASE * CLOCK * 1e6)


def test_closed_loop_time_constant(document):
    row = _op_amps(document)["closed-loop time constant"]
    tau = LEAD * CLOCK / math.log(1.0 / 1e-3)
    _close(_sentence(row["Value"], r"^at most (\d+) ns$")[0], tau * 1e9)
    unity, = _sentence(row["Basis"], r"unity-gain frequency at least (\d+) kHz")
    _close(unity, 1.0 / (2.0 * math.pi * tau) / 1e3)


def test_phase_margin_load(document):
    row = _op_amps(document)["phase margin"]
    assert row["Value"] == "at least 60 degrees"
    r_low, fast, r_high, slow, c_low, c_high = _sentence(
        row["Basis"], r"^load R from ([\d.]+) MOhm \((\w+)\) to ([\d.]+) MOhm \((\w+)\) with ([\d.]+) to "
                      r"([\d.]+) fF at each end$")
    assert (fast, slow) == ("ss_hot_rcmin", "ss_cold_rcmax")
    _close(r_low, _resistance(LENGTH, 85.0, "low") / 1e6)
    _close(r_high, _resistance(LENGTH, -40.0, "high") / 1e6)
    _close(c_low, _end_capacitance(LENGTH, "low") * 1e15)
    _close(c_high, _end_capacitance(LENGTH, "high") * 1e15)


def test_input_range(document):
    row = _op_amps(document)["input range"]
    low, high = (float(v) for v in _sentence(row["Value"], r"^([\d.]+) to ([\d.]+) V$"))
    middle, = _sentence(row["Basis"], r"^common mode ([\d.]+) V")
    assert (low, high) == (0.75, 1.25)
    _close(middle, (low + high) / 2.0)
    margin, = _sentence(row["Basis"], r"at least ([\d.]+) mV of saturation margin for every device at all five "
                                      r"corners$")
    _close(margin, SATURATION_MIN)


def test_far_end(document):
    corner, tau_ns, count, residual = _sentence(
        document, r"At (\w+) its time constant is (\d+) ns, so (\d+) time constants fit in the lead and "
                  r"([\d.e+-]+) of the step is left")
    tau = _resistance(LENGTH, -40.0, "high") * _sharing(document)["ss_cold_rcmax"]["far"]
    assert corner == "ss_cold_rcmax"
    _close(tau_ns, tau * 1e9)
    _close(count, LEAD * CLOCK / tau)
    # the far end is listed to 0.1 fF of 34 fF, which the exponent of 12 time constants turns into 2%
    assert float(residual) == pytest.approx(math.exp(-LEAD * CLOCK / tau), rel=0.03)


# cap switches

def test_cap_switch_limit(document):
    text = _section(document, "Cap switches")
    share, corner, low, high = _sentence(text, r"below ([\d.]+)% of R at (\w+) over ([\d.]+) to ([\d.]+) V")
    headers, rows = _table(text, "switch limit (kOhm)")
    assert corner == "ss_cold_rcmax" and headers[0] == "R at ss_cold_rcmax"
    assert (float(low), float(high)) == (0.75, 1.25)
    for label, ngspice in (("kit model card", False), ("ngspice", True)):
        r = _resistance(LENGTH, -40.0, "high", ngspice)
        _close(rows[label]["R (MOhm)"], r / 1e6)
        _close(rows[label]["switch limit (kOhm)"], float(share) / 100.0 * r / 1e3)
    _close(share, 0.5)


# offset

def _pair_mv(area):
    return MISMATCH_MV_UM * math.sqrt(2.0 / area)


def test_offset(document, sharing):
    text = _section(document, "Offset")
    device, constant = _sentence(text, r"The kit's A for (\S+) is ([\d.]+) mV um")
    assert device == "sky130_fd_pr__nfet_01v8"
    _close(constant, MISMATCH_MV_UM)

    _, rows = _table(text, "Quantity")
    value = {name: row["Value"] for name, row in rows.items()}
    area, buffer_area, budget, cut = 150.0, 45.0, 5.5, 10.0
    pair, buffer_pair = _pair_mv(area), _pair_mv(buffer_area)
    # one selector op amp serves every stage, so its offset adds in step, a little under four times
    passes = _offset_passes(_shared_n(*_typical(sharing)), *_typical(sharing))
    assert 3.5 < passes < 3.9
    _close(value["selector offsets on C4, p"], passes)
    room = (budget / 3.0) ** 2 - (passes * pair) ** 2
    _close(value["selector pair area, each device"], area)
    _close(value["buffer pair area, each device"], buffer_area)
    _close(value["s_sel, pair alone"], pair)
    _close(value["s_buf, pair alone"], buffer_pair)
    _close(value["chain of the pairs alone, 3 sigma"], 3.0 * math.sqrt((passes * pair) ** 2 + buffer_pair**2))
    _close(value["random budget, 3 sigma"], budget)
    _close(value["smallest buffer pair within the budget, pairs alone"], 2.0 * MISMATCH_MV_UM**2 / room)
    loaded = (_value(value["s_sel with the loads, 200 samples"]), _value(value["s_buf with the loads, 200 samples"]))
    _close(value["chain with the loads, 3 sigma"], 3.0 * math.sqrt((passes * loaded[0]) ** 2 + loaded[1] ** 2))
    # the loads only add to the pairs' own sigma
    assert loaded[0] > pair and loaded[1] > buffer_pair
    _close(value["selector pair with its width cut 10 times, s_sel"], _pair_mv(area / cut))
    cut_chain = 3.0 * math.sqrt((passes * _pair_mv(area / cut)) ** 2 + buffer_pair**2)
    _close(value["chain with the cut pair, 3 sigma"], cut_chain)
    _close(value["offset limit"], OFFSET_MAX)

    systematic, fault, verdict = _sentence(
        text, r"With the systematic ([\d.]+) mV the planted width fault gives ([\d.]+) mV, so it "
              r"(fails|does not fail)")
    total = float(systematic) + cut_chain
    _close(systematic, 2.0)
    _close(fault, total)
    assert verdict == "fails" and total > OFFSET_MAX


# budgets

def test_cutoff_budget(document):
    _, rows = _table(_section(document, "Budgets"), "Cutoff share")
    plan = {"63.2% point": 0.3, "C mismatch between stages": 0.3, "calibrated stage against the others": 0.3,
            "charge sharing left after the model": 1.0, "op amp settling": 0.5}
    limit = 100.0 * (CUTOFF[1] - CUTOFF[0]) / 2.0 / F_TARGET
    quantisation = 100.0 * _half_code_share()
    assert set(rows) == set(plan) | {"quantisation", "spare", "limit"}
    for name, share in plan.items():
        _close(rows[name]["%"], share)
    _close(rows["quantisation"]["%"], quantisation)
    _close(rows["spare"]["%"], limit - quantisation - sum(plan.values()))
    _close(rows["limit"]["%"], limit)


def test_area_budget(document):
    _, rows = _table(_section(document, "Budgets"), "Area")
    plan = {"hold capacitors with dummy ring": 55000.0, "R": 8000.0, "two op amps": 12000.0,
            "switches, bias, rings and wiring": 25000.0}
    assert set(rows) == set(plan) | {"spare", "limit"}
    for name, area in plan.items():
        _close(rows[name]["um2"], area)
    _close(rows["spare"]["um2"], AREA_MAX - sum(plan.values()))
    _close(rows["limit"]["um2"], AREA_MAX)


def test_mim_plates(document):
    _, rows = _table(_section(document, "Budgets"), "plates of C1 to C4 (um2)")
    assert set(rows) == {f"{side:g} um" for side in SIDES}
    for side in SIDES:
        units = C_HOLD / _unit(side, "nom")
        _close(rows[f"{side:g} um"]["units a stage"], units)
        _close(rows[f"{side:g} um"]["plates of C1 to C4 (um2)"], STAGES * units * side**2)
        assert STAGES * units * side**2 < 55000.0


def test_supply_budget(document):
    _, rows = _table(_section(document, "Budgets"), "Supply")
    plan = {"selector op amp": 8.0, "output buffer": 4.0, "bias reference and mirrors": 4.0}
    assert set(rows) == set(plan) | {"spare", "limit"}
    for name, current in plan.items():
        _close(rows[name]["uA"], current)
    _close(rows["spare"]["uA"], SUPPLY_MAX - sum(plan.values()))
    _close(rows["limit"]["uA"], SUPPLY_MAX)


# ci count

CI_PLAN = {"filter at five corners": (5, 6), "model at five corners": (5, 5), "tone at tt": (1, 1),
           "offset and offset_nominal": (35, 10), "thd": (1, 10),
           "faults on cutoff, attenuation and offset": (40, 22)}
NOISE = "noise, its record at full length with the 10 us step"
# blockdeck at tt on 2026-12-24: 40 ms in 247.1 s and 63,957 points; 4 ms in 6,337 points, 7,616 with noise
BLOCK_S = 247.1
BLOCK_POINTS = 63957
NOISE_POINTS = (6337, 7616)
CI_CORE_MINUTES = 100.0


def test_ci_count(document):
    text = _section(document, "CI simulation count")
    record, resolution, factor, equivalents = _sentence(
        text, r"The noise row needs ([\d.]+) s of frames to resolve ([\d.]+) Hz, and its 10 us noise step "
              r"adds time points \(([\d.]+) times those of a run without it\), so it counts (\d+) equivalents")
    _close(record, 1.0 / 0.5)
    _close(resolution, 0.5)
    _close(factor, NOISE_POINTS[1] / NOISE_POINTS[0])
    _close(equivalents, (1.0 / 0.5) / 40e-3 * NOISE_POINTS[1] / NOISE_POINTS[0])

    _, rows = _table(text, "Equivalents")
    assert set(rows) == set(CI_PLAN) | {NOISE, "total"}
    for name, (runs, work) in CI_PLAN.items():
        assert int(rows[name]["Runs"]) == runs
        _close(rows[name]["Equivalents"], work)
    assert int(rows[NOISE]["Runs"]) == 1
    total = sum(_value(row["Equivalents"]) for name, row in rows.items() if name != "total")
    _close(rows["total"]["Equivalents"], total)

    points, seconds, short, noisy = _sentence(
        text, r"A 40 ms run of the four stages with the op amps and switches on the schematic took ([\d,]+) "
              r"points and ([\d.]+) s\. A 4 ms run took ([\d,]+) points without noise and ([\d,]+) with the "
              r"10 us trnoise step")
    _close(points, BLOCK_POINTS)
    _close(seconds, BLOCK_S)
    _close(short, NOISE_POINTS[0])
    _close(noisy, NOISE_POINTS[1])

    rate, minutes, budget, more, allowed = _sentence(
        text, r"At (\d+) s an equivalent on one core the total is (\d+) core-minutes against about (\d+)"
              r"(, which is more than CI has)?\. That allows (\d+) s an equivalent")
    _close(rate, BLOCK_S)
    _close(minutes, total * BLOCK_S / 60.0)
    _close(budget, CI_CORE_MINUTES)
    assert (more is not None) == (total * BLOCK_S / 60.0 > CI_CORE_MINUTES)
    _close(allowed, CI_CORE_MINUTES * 60.0 / total)


def test_ci_noise_cost(document):
    _, rows = _table(_section(document, "CI simulation count"), "Equivalents")
    factor = NOISE_POINTS[1] / NOISE_POINTS[0]
    noise = (1.0 / 0.5) / 40e-3 * factor
    _close(rows[NOISE]["Equivalents"], noise)
    _close(rows["total"]["Equivalents"], sum(work for _, work in CI_PLAN.values()) + noise)


def test_ci_first_count_rate(document):
    times, rate = _sentence(_section(document, "CI simulation count"),
                            r"The measured rate is ([\d.]+) times the (\d+) s an equivalent at the high end of "
                            r"the first count's estimate")
    _close(rate, 123.0 * 60.0 / 123.0)
    _close(times, BLOCK_S / (123.0 * 60.0 / 123.0))


@pytest.mark.parametrize("sides", [(7.0, 20.0), (20.0, 7.0)])
def test_wider_unit_either_order(sides, monkeypatch, needed):
    monkeypatch.setattr(sizing, "UNIT_SIDES_UM", sides)
    figures = sizing.figures()
    assert figures["wide"] == 7.0
    assert math.isclose(figures["n_low"], needed[0], rel_tol=1e-3)
    assert math.isclose(figures["n_high"], needed[1], rel_tol=1e-3)


# op amps against a second simulation

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
SWITCH = "tgate_n2_p2_l0p15_f2_inv"
# the bench and the report run the same follower, so they agree to rounding; a factor of 2 is far outside
INPUT_C_TOLERANCE = 0.01


def _corner_lines(name, folder):
    # tt from the library's own section, which also checks the sizing code's assembly of a corner
    if name == "tt":
        return [f".lib {Path(os.environ['PDK_ROOT'], LIBRARY)} tt", ".temp 27", ".param vdd=1.8"]
    header = folder / "header.spice"
    header.write_text(corners.header(kit.default_kit().combined, name))
    return [f".include {header}"]


@pytest.mark.parametrize("name", list(CORNERS))
def test_op_amp_and_switches_against_the_input_c_bench(sharing, tmp_path, name):
    # the bench's deck as signoff runs it, with the four off switches alone on a node of their own
    lines = (sizing.ROOT / "benches" / "opamps" / "input_c.sp").read_text().splitlines()
    switches = ["vswitches sw 0 dc 1.0 ac 1", "vhold hold 0 1.0"] + [f"xswitch{k} sw hold 0 vdd 0 {SWITCH}"
                                                                     for k in range(4)]
    share = ["let c_switches = 1e15*imag(-i(vswitches))/(2*pi*real(frequency))", "print c_switches"]
    control = lines.index(".control")
    close = lines.index(".endc")
    deck = (lines[:1] + _corner_lines(name, tmp_path)
            + [f".include {sizing.ANALOG}", f".include {sizing.BUILD / 'spice' / (SWITCH + '.spice')}"]
            + lines[1:control] + switches + lines[control:close] + share + lines[close:])
    names = {0.75: "cin_ff_0v75", 1.0: "cin_ff_1v00", 1.25: "cin_ff_1v25"}
    bench = ngspice.printed(ngspice.run_log(tmp_path / "input_c", "\n".join(deck) + "\n"),
                            list(names.values()) + ["c_switches"])
    for level, figure in names.items():
        assert sharing[name]["amp"][level] * 1e15 == pytest.approx(bench[figure], rel=INPUT_C_TOLERANCE), level

    # both listed values are rounded to 0.1 fF
    alone = bench["c_switches"]
    added = (sharing[name]["s"][1.0] - sharing[name]["amp"][1.0]) * 1e15
    assert added == pytest.approx(alone, abs=0.1 + 0.02 * alone)


def _saturation(document):
    return _table(_section(document, "Op amps"), "least margin (mV)")[1]


def test_saturation_rows(document):
    rows = _saturation(document)
    assert set(rows) == set(CORNERS)
    for name, row in rows.items():
        margin = _value(row["least margin (mV)"])
        assert row[f"at least {SATURATION_MIN:g} mV"] == ("yes" if margin >= SATURATION_MIN else "no")
        assert re.fullmatch(r"x(selector|buffer|bias)_(0v75|1v25)\.[\w.]+", row["device"]), row["device"]
    value, corner = _sentence(_section(document, "Op amps"), r"The least of all is ([\d.]+) mV at (\w+)\.")
    least = min(rows, key=lambda name: _value(rows[name]["least margin (mV)"]))
    assert corner == least
    _close(value, _value(rows[least]["least margin (mV)"]))


@pytest.mark.parametrize("name", list(CORNERS))
def test_saturation_against_the_bench_script(document, tmp_path, name):
    header = tmp_path / "corner.spice"
    header.write_text("\n".join(_corner_lines(name, tmp_path)) + "\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(sizing.ANALOG))
    result = subprocess.run([sys.executable, str(sizing.BENCHES / "saturation.py")], env=environment,
                            capture_output=True, text=True, cwd=sizing.ROOT)
    assert result.returncode == 0, result.stderr
    margin, device = re.search(r"least margin ([\d.]+) mV in (\S+)", result.stderr).groups()
    row = _saturation(document)[name]
    assert row["device"] == device
    _close(row["least margin (mV)"], float(margin))


@pytest.fixture(scope="module")
def figures(sizing_cells):
    return sizing.figures()


@pytest.mark.parametrize("margin, verdict", [(SATURATION_MIN - 0.05, "no"), (SATURATION_MIN + 0.05, "yes")])
def test_saturation_verdict_just_past_the_limit(figures, margin, verdict):
    changed = dict(figures, saturation=dict(figures["saturation"], tt=(margin, "xbuffer_0v75.xsrcb0")))
    changed["saturation_least"] = sizing.least_margin(changed["saturation"])
    rows = _saturation(sizing.report(changed))
    assert rows["tt"][f"at least {SATURATION_MIN:g} mV"] == verdict


@pytest.mark.parametrize("order", [("ss_cold_rcmax", "tt"), ("tt", "ss_cold_rcmax")])
def test_least_margin_either_order(order):
    values = {"ss_cold_rcmax": (74.8, "xbuffer_0v75.xtail0"), "tt": (105.9, "xbuffer_0v75.xsrcb0")}
    assert sizing.least_margin({name: values[name] for name in order}) == "ss_cold_rcmax"


@pytest.mark.parametrize("saturation", [{}, {"tt": (math.nan, "x")}, {"tt": ("74.8", "x")}])
def test_least_margin_refuses(saturation):
    with pytest.raises(sizing.SizingError):
        sizing.least_margin(saturation)


@pytest.mark.parametrize("n_low, n_high, kept", [
    (1.05 * BASE * (1.0 + 1e-9), 100.0, True),
    (1.05 * BASE * (1.0 - 1e-9), 100.0, False),
    (60.0, TOP - 1e-9, True),
    (60.0, TOP + 1e-9, False),
    (60.0, TOP, False),
])
def test_trim_kept_just_past_each_end(n_low, n_high, kept):
    assert sizing.trim_kept(n_low, n_high) is kept


@pytest.mark.parametrize("n_low, n_high", [(math.nan, 100.0), (60.0, math.inf), (100.0, 60.0), (0.0, 60.0)])
def test_trim_kept_refuses(n_low, n_high):
    with pytest.raises(sizing.SizingError):
        sizing.trim_kept(n_low, n_high)


def test_op_amp_runs_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sizing.SizingError, match="ngspice"):
        sizing.op_amp_runs(kit.default_kit())


def test_op_amp_runs_without_the_switch(tmp_path):
    with pytest.raises(sizing.SizingError, match="make gds"):
        sizing.op_amp_runs(kit.default_kit(), build=tmp_path)


def test_op_amp_runs_without_the_op_amps(tmp_path):
    with pytest.raises(sizing.SizingError, match="srlpf4_analog"):
        sizing.op_amp_runs(kit.default_kit(), analog=tmp_path / "srlpf4_analog.spice")


def test_saturation_without_the_netlist(tmp_path):
    with pytest.raises(sizing.SizingError):
        sizing.saturation_margins(tmp_path / "run", tmp_path / "header.spice", tmp_path / "none.spice")


def test_main_refuses_a_used_work_folder(tmp_path):
    (tmp_path / "work").mkdir()
    (tmp_path / "work" / "left").write_text("")
    with pytest.raises(sizing.SizingError):
        sizing.main([str(tmp_path / "sizing.md"), "--work", str(tmp_path / "work")])
    assert not (tmp_path / "sizing.md").exists()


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
