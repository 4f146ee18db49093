import cmath
import math
import os
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest
from conftest import changed, figures, refused, run_command

from giet_lattice.sim import corners, kit, ngspice
from giet_lattice.sim.post import PostError, read_table

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "opamps"
CASES = ROOT / "tests" / "cases" / "opamps"
IDEAL_CELLS = CASES / "ideal_cells.spice"
SATURATION_CELLS = CASES / "saturation_cells.spice"
DESIGN = ROOT / "cells" / "srlpf4_analog.spice"
CONFIG = tomllib.loads((ROOT / "signoff" / "opamps.toml").read_text())
BENCH = {bench["name"]: bench for bench in CONFIG["bench"]}

sys.path.insert(0, str(BENCHES))
import loop_post  # noqa: E402
import noise_post  # noqa: E402
import saturation  # noqa: E402
import settle_post  # noqa: E402
import startup_post  # noqa: E402

VDD = 1.8
TEMPERATURE_K = 300.15
BOLTZMANN = 1.380649e-23
FAILS = PostError


# simulation as signoff runs it

def header(section="tt", seed=1):
    library = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    return f".lib {library} {section}\n.temp 27\n.option seed={seed}\n.param vdd={VDD}\n"


def run_deck(text, folder):
    folder.mkdir(parents=True)
    return ngspice.run_log(folder, text)


def bench_deck(name, cells, parameters=""):
    title, body = (ROOT / BENCH[name]["deck"]).read_text().split("\n", 1)
    return "\n".join([title, header(), parameters, f".include {cells}", body])


def printed(log, name):
    pattern = re.compile(rf"^{re.escape(name)} = (\S+)$")
    return [float(match.group(1)) for match in map(pattern.match, log.splitlines()) if match]


def post(name, folder, changes=None):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(folder)
    return run_command(BENCH[name]["post"], changed(environment, changes))


# ideal cells with figures known in closed form

IDEAL = dict(gm=1e-4, r1=1e8, c1=1.5915e-11, r2=1e3, c2=5.305e-11, rout=1.0, cinn=1e-18,
             vos_selector=1.5e-3, vos_buffer=-0.7e-3, rn_selector=1e4, rn_buffer=4e4, cin=2e-13,
             idd_selector=4e-6, idd_buffer=2e-6, idd_bias=1.5e-6, ibsel=5e-7, ibbuf=2.5e-7, tau=30e-6)


def ideal(**changes):
    values = dict(IDEAL, **changes)
    return values, "\n".join(f".param mock_{name}={value!r}" for name, value in values.items())


def ideal_loop_gain(values, frequency, load_f):
    """The ideal cells' loop gain: two inner poles and the output resistance into its load and INN."""
    s = 2j * math.pi * frequency
    gain = values["gm"] * values["r1"] / (1 + s * values["r1"] * values["c1"])
    gain /= 1 + s * values["r2"] * values["c2"]
    return gain / (1 + s * values["rout"] * (load_f + values["cinn"]))


def ideal_margins(values, load_f):
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(ideal_loop_gain(values, middle, load_f)) > 1:
            low = middle
        else:
            high = middle
    s = 2j * math.pi * low
    phase = -sum(math.degrees(math.atan((s * tau).imag)) for tau in
                 (values["r1"] * values["c1"], values["r2"] * values["c2"],
                  values["rout"] * (load_f + values["cinn"])))
    return 20 * math.log10(abs(ideal_loop_gain(values, 0.1, load_f))), 180 + phase


@pytest.mark.parametrize("rout,cinn", [(1.0, 1e-18), (5e4, 1e-12)], ids=["stiff", "loaded_inn"])
def test_buffer_loop_bench_gives_the_ideal_loop_gain(tmp_path, rout, cinn):
    # with 1 pF on INN behind 50 kOhm a break that drives INN from a source would read 75 degrees, not 67
    values, parameters = ideal(rout=rout, cinn=cinn)
    run_deck(bench_deck("buffer_loop", IDEAL_CELLS, parameters), tmp_path / "run")
    found = figures(post("buffer_loop", tmp_path / "run"))
    gain_db, margin = ideal_margins(values, 2e-12)
    assert found["gain_db"] == pytest.approx(gain_db, abs=0.01)
    assert found["phase_margin_deg"] == pytest.approx(margin, abs=0.3)
    for tag in loop_post.COPIES["buffer"]:
        assert found[f"crossings_{tag}"] == 1


def test_selector_loop_bench_gives_the_ideal_loop_gain(tmp_path):
    values, parameters = ideal()
    run_deck(bench_deck("selector_loop", IDEAL_CELLS, parameters), tmp_path / "run")
    found = figures(post("selector_loop", tmp_path / "run"))
    gain_db, margin = ideal_margins(values, 0.0)
    assert found["gain_db"] == pytest.approx(gain_db, abs=0.01)
    assert found["phase_margin_deg"] == pytest.approx(margin, abs=0.3)
    assert set(found) == {"gain_db", "phase_margin_deg"} | {
        f"{kind}_{tag}" for tag in loop_post.COPIES["selector"]
        for kind in ("gain_db", "phase_margin_deg", "unity_mhz", "crossings")}


@pytest.mark.parametrize("name,closed_loop_s", [("selector_step", 0.3e-6), ("buffer_step", 1e-6)])
def test_step_bench_gives_the_ideal_settling_time(tmp_path, name, closed_loop_s):
    gain = IDEAL["gm"] * IDEAL["r1"]
    values, parameters = ideal(r2=1.0, c2=1e-15, c1=closed_loop_s * (1 + gain) / IDEAL["r1"])
    run_deck(bench_deck(name, IDEAL_CELLS, parameters), tmp_path / "run")
    found = figures(post(name, tmp_path / "run"))
    expected = closed_loop_s * math.log(gain / (1 + gain) / settle_post.SETTLED_SHARE)
    opamp = name.split("_")[0]
    for tag in settle_post.STEPS[opamp]:
        assert found[f"settle_us_{tag}"] == pytest.approx(expected * 1e6, rel=0.01)


def test_operating_bench_gives_the_ideal_supply_and_offsets(tmp_path):
    values, parameters = ideal(r1=1e10)
    log = run_deck(bench_deck("operating", IDEAL_CELLS, parameters), tmp_path / "run")
    supply = 1e-6 + values["ibsel"] + values["ibbuf"] + values["idd_bias"] + values["idd_selector"] \
        + values["idd_buffer"]
    assert printed(log, "idd_ua") == pytest.approx([supply * 1e6] * 3, rel=1e-6)
    gain = values["gm"] * values["r1"]
    for opamp in ("selector", "buffer"):
        offset = (gain * (1.0 + values[f"vos_{opamp}"])) / (1 + gain) - 1.0
        assert printed(log, f"{opamp}_offset_mv") == pytest.approx([offset * 1e3], abs=1e-6)


def test_offset_bench_gives_the_ideal_offsets(tmp_path):
    values, parameters = ideal(r1=1e10)
    log = run_deck(bench_deck("offset", IDEAL_CELLS, parameters), tmp_path / "run")
    gain = values["gm"] * values["r1"]
    for opamp in ("selector", "buffer"):
        offset = (gain * (1.0 + values[f"vos_{opamp}"])) / (1 + gain) - 1.0
        assert printed(log, f"{opamp}_offset_mv") == pytest.approx([offset * 1e3], abs=1e-6)


def test_offset_bench_agrees_with_the_operating_bench_on_the_design(tmp_path):
    # the sigma rows take the offset bench and the systematic rows the operating bench
    offsets = run_deck(bench_deck("offset", DESIGN), tmp_path / "offset")
    operating = run_deck(bench_deck("operating", DESIGN), tmp_path / "operating")
    for opamp in ("selector", "buffer"):
        assert printed(offsets, f"{opamp}_offset_mv") == pytest.approx(
            printed(operating, f"{opamp}_offset_mv"), abs=1e-6)


def test_input_c_bench_gives_the_ideal_capacitance(tmp_path):
    values, parameters = ideal()
    log = run_deck(bench_deck("input_c", IDEAL_CELLS, parameters), tmp_path / "run")
    assert printed(log, "cin_ff") == pytest.approx([values["cin"] * 1e15] * 5, rel=1e-4)


def test_noise_bench_gives_the_resistors_thermal_noise(tmp_path):
    values, parameters = ideal()
    run_deck(bench_deck("noise", IDEAL_CELLS, parameters), tmp_path / "run")
    found = figures(post("noise", tmp_path / "run"))
    assert len(found) == 8
    for opamp in noise_post.OPAMPS:
        expected = math.sqrt(4 * BOLTZMANN * TEMPERATURE_K * values[f"rn_{opamp}"]) * 1e9
        for point in noise_post.POINTS:
            assert found[f"{opamp}_nv_{point}"] == pytest.approx(expected, rel=0.005)


def test_startup_bench_gives_the_ideal_lag(tmp_path):
    values, parameters = ideal()
    run_deck(bench_deck("startup", IDEAL_CELLS, parameters), tmp_path / "run")
    found = figures(post("startup", tmp_path / "run"))

    # an RC driven by a ramp of length T lags its final value by (tau / T)(e^(T / tau) - 1) e^(-t / tau)
    tau, ramp, stop = values["tau"], 10e-6, 200e-6
    lag = tau / ramp * (math.exp(ramp / tau) - 1)
    assert found["startup_error_pct"] == pytest.approx(
        100 * lag * math.exp(-(stop - startup_post.WINDOW_S) / tau), rel=0.01)
    started = tau * math.log(lag / startup_post.STARTED_SHARE) - ramp
    for name in startup_post.CURRENTS:
        # the bench's rshunt takes 1 pA a volt from every node, 15 pA of 0.5 uA here
        assert found[f"{name}_ua"] == pytest.approx(values[f"ib{name[:3]}"] * 1e6, rel=1e-4)
        assert found[f"{name}_startup_us"] == pytest.approx(started * 1e6, abs=0.3)


# loop_post.py

def write_loop(folder, gains, frequency=None, voltage_factor=1.0, tags=None):
    """The two runs' tables for copies whose loop gain is given.

    The voltage injection alone reads voltage_factor times the loop gain, and the current injection
    makes up the difference, as a probe into a loaded INN would.
    """
    frequency = frequency or [0.1 * 10 ** (index / 20) for index in range(200)]
    tags = tags or list(gains)
    voltage, current = [], []
    for f in frequency:
        row_v, row_i = [f], [f]
        for tag in tags:
            gain = gains[tag](f)
            t_v = gain * voltage_factor
            into_inn = (t_v - gain) / ((gain + 1) * (t_v + 1))
            out, inn = -t_v / (1 + t_v), 1 / (1 + t_v)
            row_v += [out.real, out.imag, inn.real, inn.imag]
            row_i += [(-into_inn).real, (-into_inn).imag]
        voltage.append(row_v)
        current.append(row_i)
    folder.mkdir(parents=True, exist_ok=True)
    names_v = " ".join(f"v(out_{tag}) v(out_{tag}) v(inn_{tag}) v(inn_{tag})" for tag in tags)
    names_i = " ".join(f"i(vprobe_{tag}) i(vprobe_{tag})" for tag in tags)
    for name, names, rows in ((loop_post.VOLTAGE_FILE, names_v, voltage), (loop_post.CURRENT_FILE, names_i, current)):
        lines = [f" frequency {names}"] + [" ".join(f"{value:.15e}" for value in row) for row in rows]
        (folder / name).write_text("\n".join(lines) + "\n")


def garble(path, line, field, text):
    lines = path.read_text().splitlines()
    fields = lines[line].split()
    fields[field] = text
    lines[line] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def two_pole(gain_db, first_hz, second_hz, phase_deg=0.0):
    gain = 10 ** (gain_db / 20) * cmath.exp(1j * math.radians(phase_deg))
    return lambda f: gain / ((1 + 1j * f / first_hz) * (1 + 1j * f / second_hz))


def analytic_margin(function):
    low, high = 1e-3, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(function(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(function(low)))


def buffer_gains(**gains):
    base = {tag: two_pole(80, 100, 3e6) for tag in loop_post.COPIES["buffer"]}
    return {**base, **gains}


def test_loop_post_matches_a_two_pole_loop(tmp_path):
    write_loop(tmp_path, buffer_gains())
    found = figures(post("buffer_loop", tmp_path))
    assert found["gain_db"] == pytest.approx(80, abs=1e-3)
    assert found["phase_margin_deg"] == pytest.approx(analytic_margin(two_pole(80, 100, 3e6)), abs=0.2)
    assert found["unity_mhz_2p_1v00"] == pytest.approx(0.96, rel=0.02)


def test_loop_post_combines_both_injections(tmp_path):
    # the voltage injection alone would read 0.83 dB too much
    write_loop(tmp_path, buffer_gains(), voltage_factor=1.1)
    found = figures(post("buffer_loop", tmp_path))
    assert found["gain_db"] == pytest.approx(80, abs=1e-3)
    assert found["phase_margin_deg"] == pytest.approx(analytic_margin(two_pole(80, 100, 3e6)), abs=0.2)


def test_loop_gain_of_a_transconductor_with_loaded_ends():
    gm, output_ohm, input_ohm = 1e-3, 1e5, 3e5
    # one probe between the transconductor's output (Ro to ground) and its input (Rin to ground)
    t_v = gm * output_ohm + output_ohm / input_ohm
    t_i = input_ohm / output_ohm + gm * input_ohm
    into_inn = 1 / (1 + t_i)
    gain = loop_post.loop_gain(out=-t_v / (1 + t_v), inn=1 / (1 + t_v), probe_current=-into_inn)
    assert gain == pytest.approx(gm * output_ohm * input_ohm / (output_ohm + input_ohm), rel=1e-9)


@pytest.mark.parametrize("low,high", [(0, 1), (1, 0)])
def test_loop_post_prints_the_least_gain_and_margin(tmp_path, low, high):
    tags = loop_post.COPIES["buffer"]
    gains = buffer_gains(**{tags[low]: two_pole(75, 100, 3e6), tags[high]: two_pole(85, 100, 1e6)})
    write_loop(tmp_path, gains)
    found = figures(post("buffer_loop", tmp_path))
    assert found["gain_db"] == pytest.approx(75, abs=1e-3)
    assert found["phase_margin_deg"] == pytest.approx(analytic_margin(two_pole(85, 100, 1e6)), abs=0.2)


@pytest.mark.parametrize("lead_deg,worst", [(80, "first"), (-20, "later")])
def test_loop_post_takes_the_worst_of_several_crossings(tmp_path, lead_deg, worst):
    # a resonance lifts |T| above 1 again near 3.2 MHz, with a phase lead or lag of its own

    def gain(f):
        bump = 10 * math.exp(-((math.log10(f) - 6.5) / 0.05) ** 2) * cmath.exp(1j * math.radians(lead_deg))
        return two_pole(60, 1e3, 2e6)(f) * (1 + bump)

    frequency = [0.1 * 10 ** (index / 80) for index in range(800)]
    _, crossings = loop_post.margins(frequency, [gain(f) for f in frequency])
    assert len(crossings) == 3
    least = min(margin for _, margin in crossings)
    assert (least == crossings[0][1]) == (worst == "first")
    write_loop(tmp_path, {tag: gain for tag in loop_post.COPIES["buffer"]}, frequency=frequency)
    found = figures(post("buffer_loop", tmp_path))
    assert found["phase_margin_deg"] == pytest.approx(least, abs=1e-4)
    assert found["crossings_2p_1v00"] == 3


def three_crossings(margins_deg, crossings_hz=(2e5, 2e6, 2e7)):
    """A loop gain through unity at three frequencies, falling, rising and falling again.

    Its phase is flat within a quarter decade of each crossing, so the margin there is exact, and it
    need not obey the Bode relations, since the post script reads the table as it stands.
    """
    roots = [math.log10(f) for f in crossings_hz]

    def gain(f):
        x = math.log10(f)
        magnitude = 10 ** (-0.02 * (x - roots[0]) * (x - roots[1]) * (x - roots[2]))
        corners, phases = [roots[0] - 0.75], [0.0]
        for root, margin in zip(roots, margins_deg):
            corners += [root - 0.25, root + 0.25]
            phases += [margin - 180.0] * 2
        phase = phases[-1]
        for left, right, low, high in zip(corners, corners[1:], phases, phases[1:]):
            if x < left:
                phase = phases[0]
                break
            if x <= right:
                phase = low + (high - low) * (x - left) / (right - left)
                break
        return magnitude * cmath.exp(1j * math.radians(phase))

    return gain


@pytest.mark.parametrize("margins_deg", [(70, 40, 55), (40, 70, 55), (70, 55, 40), (55, 70, 40)])
def test_loop_post_takes_the_least_margin_and_the_first_unity_crossing(tmp_path, margins_deg):
    # the least, the first and the last crossing's margins all differ in the first case
    gains = buffer_gains(**{"2p_1v25": three_crossings(margins_deg)})
    write_loop(tmp_path, gains)
    found = figures(post("buffer_loop", tmp_path))
    assert found["crossings_2p_1v25"] == 3
    assert found["phase_margin_deg_2p_1v25"] == pytest.approx(min(margins_deg), abs=1e-9)
    assert found["phase_margin_deg"] == pytest.approx(min(margins_deg), abs=1e-9)
    assert found["unity_mhz_2p_1v25"] == pytest.approx(0.2, rel=0.01)


@pytest.mark.parametrize("start_hz,passes", [(1.0, True), (1.001, False)])
def test_loop_post_needs_a_sweep_from_1_hz(tmp_path, start_hz, passes):
    write_loop(tmp_path, buffer_gains(), frequency=[start_hz * 10 ** (index / 20) for index in range(200)])
    result = post("buffer_loop", tmp_path)
    if passes:
        figures(result)
    else:
        refused(result, "sweep starts")


@pytest.mark.parametrize("phase_deg,passes", [(4.9, True), (5.1, False), (-4.9, True), (-5.1, False), (180, False)])
def test_loop_post_needs_negative_feedback_at_the_first_point(tmp_path, phase_deg, passes):
    gains = buffer_gains(**{"2p_1v25": two_pole(80, 100, 3e6, phase_deg=phase_deg)})
    write_loop(tmp_path, gains)
    result = post("buffer_loop", tmp_path)
    if passes:
        figures(result)
    else:
        refused(result, "negative feedback")


@pytest.mark.parametrize("gain_db,passes", [(0.01, True), (-0.01, False)])
def test_loop_post_needs_gain_at_the_first_point(tmp_path, gain_db, passes):
    write_loop(tmp_path, buffer_gains(**{"2p_0v75": two_pole(gain_db, 1e6, 1e7)}))
    result = post("buffer_loop", tmp_path)
    if passes:
        figures(result)
    else:
        refused(result, "loop gain is")


def test_loop_post_needs_a_crossing(tmp_path):
    write_loop(tmp_path, buffer_gains(**{"2p_1v00": two_pole(80, 1e9, 1e10)}),
               frequency=[0.1 * 10 ** (index / 20) for index in range(100)])
    refused(post("buffer_loop", tmp_path), "stays above 1")


def test_loop_post_refuses_garbled_or_missing_tables(tmp_path):
    refused(post("buffer_loop", tmp_path), "not written")

    write_loop(tmp_path, buffer_gains(), tags=loop_post.COPIES["buffer"][:2])
    refused(post("buffer_loop", tmp_path), "lacks")

    write_loop(tmp_path, buffer_gains())
    voltage = tmp_path / loop_post.VOLTAGE_FILE
    good = voltage.read_text()
    garble(voltage, 3, 2, "1.5e-01x")
    refused(post("buffer_loop", tmp_path), "not numeric")
    voltage.write_text(good)
    garble(voltage, 3, 2, "nan")
    refused(post("buffer_loop", tmp_path), "NaN")
    lines = good.splitlines()
    voltage.write_text("\n".join(lines[:5] + [lines[5].rsplit(" ", 1)[0]] + lines[6:]) + "\n")
    refused(post("buffer_loop", tmp_path), "fields")
    # the first copy's INN written as a real vector
    voltage.write_text("\n".join([lines[0].replace("v(inn_2p_0v75) v(inn_2p_0v75)", "v(inn_2p_0v75)")] +
                                 [" ".join(line.split()[:4] + line.split()[5:]) for line in lines[1:]]) + "\n")
    refused(post("buffer_loop", tmp_path), "imaginary")
    voltage.write_text("\n".join(lines[:3] + lines[2:]) + "\n")
    refused(post("buffer_loop", tmp_path), "standing still")
    voltage.write_text(lines[0] + "\n")
    refused(post("buffer_loop", tmp_path), "rows")

    write_loop(tmp_path, buffer_gains(), frequency=[0.1 * 10 ** (index / 21) for index in range(200)])
    voltage.write_text(good)
    refused(post("buffer_loop", tmp_path), "same frequencies")


def test_loop_post_refuses_a_missing_folder_or_opamp(tmp_path):
    write_loop(tmp_path, buffer_gains())
    refused(post("buffer_loop", tmp_path, {"SIGNOFF_DIR": None}), "SIGNOFF_DIR")
    result = subprocess.run([sys.executable, str(BENCHES / "loop_post.py"), "output", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""


# settle_post.py

def settle_table(folder, opamp, time_constants, start=1e-6, stop=None, wander=0.0, offset=0.0, points=4000):
    """Stepped copies that settle exponentially, and held copies at each level."""
    steps = settle_post.STEPS[opamp]
    stop = stop or start + 15e-6
    levels = {level: int(level[0]) + int(level[2:]) / 10 ** len(level[2:]) for pair in steps.values() for level in pair}
    time = [stop * index / points for index in range(points + 1)]
    columns = {}
    for tag, (first, last) in steps.items():
        low, high = levels[first], levels[last]
        columns[f"v(in_{tag})"] = [low if moment <= start else high for moment in time]
        columns[f"v(out_{tag})"] = [low + offset if moment <= start else
                                    high + (low + offset - high) * math.exp(-(moment - start) / time_constants[tag])
                                    for moment in time]
    for level, volts in levels.items():
        columns[f"v(out_hold_{level})"] = [volts + wander * index / points for index in range(points + 1)]
    folder.mkdir(parents=True, exist_ok=True)
    lines = [" time " + " ".join(columns)]
    lines += [" ".join(f"{value:.15e}" for value in [moment] + [column[index] for column in columns.values()])
              for index, moment in enumerate(time)]
    (folder / settle_post.SETTLE_FILE).write_text("\n".join(lines) + "\n")


def band(opamp, share=settle_post.SETTLED_SHARE):
    first, last = next(iter(settle_post.STEPS[opamp].values()))
    return share * abs(int(last[0]) + int(last[2:]) / 100 - int(first[0]) - int(first[2:]) / 100)


def test_settle_post_matches_an_exponential(tmp_path):
    settle_table(tmp_path, "selector", {"rise": 0.5e-6, "fall": 0.4e-6})
    found = figures(post("selector_step", tmp_path))
    expected = 0.5e-6 * math.log(1 / settle_post.SETTLED_SHARE)
    assert found["settle_us"] == pytest.approx(expected * 1e6, rel=1e-3)
    assert found["settle_us_fall"] == pytest.approx(0.8 * expected * 1e6, rel=1e-3)


@pytest.mark.parametrize("slow", ["rise_lo", "fall_lo", "rise_hi", "fall_hi"])
def test_settle_post_prints_the_slowest_step(tmp_path, slow):
    constants = {tag: 2e-6 for tag in settle_post.STEPS["buffer"]}
    constants[slow] = 3e-6
    settle_table(tmp_path, "buffer", constants, stop=76e-6)
    found = figures(post("buffer_step", tmp_path))
    assert found["settle_us"] == pytest.approx(found[f"settle_us_{slow}"])
    assert found["settle_us"] == pytest.approx(3 * math.log(1000), rel=1e-3)


@pytest.mark.parametrize("share,passes", [(0.09, True), (0.11, False)])
def test_settle_post_limits_a_wandering_hold(tmp_path, share, passes):
    settle_table(tmp_path, "selector", {"rise": 0.5e-6, "fall": 0.5e-6}, wander=share * band("selector"))
    result = post("selector_step", tmp_path)
    if passes:
        figures(result)
    else:
        refused(result, "wanders")


@pytest.mark.parametrize("share,passes", [(0.9, True), (1.1, False)])
def test_settle_post_needs_a_settled_start(tmp_path, share, passes):
    settle_table(tmp_path, "selector", {"rise": 0.5e-6, "fall": 0.5e-6}, offset=share * band("selector"))
    result = post("selector_step", tmp_path)
    if passes:
        figures(result)
    else:
        refused(result, "before the step")


@pytest.mark.parametrize("settled_share,passes", [(0.78, True), (0.82, False)])
def test_settle_post_keeps_a_guard_before_the_records_end(tmp_path, settled_share, passes):
    # the record runs 10 us after the step, so these time constants settle at 7.8 and 8.2 us
    constant = settled_share * 10e-6 / math.log(1000)
    settle_table(tmp_path, "selector", {"rise": constant, "fall": 0.5e-6}, stop=11e-6, points=11000)
    result = post("selector_step", tmp_path)
    if passes:
        figures(result)
    else:
        refused(result, "before the record's end")


def test_settle_post_refuses_an_unsettled_end(tmp_path):
    settle_table(tmp_path, "selector", {"rise": 5e-6, "fall": 0.5e-6}, stop=11e-6)
    refused(post("selector_step", tmp_path), "still")


@pytest.mark.parametrize("step_v,passes", [(1.1e-3, True), (0.9e-3, False)])
def test_settle_post_needs_a_step(step_v, passes):
    signal = [0.75] * 5 + [0.75 + step_v] * 5
    if passes:
        assert settle_post.step_start(signal) == (4, pytest.approx(step_v))
    else:
        with pytest.raises(FAILS, match="steps by"):
            settle_post.step_start(signal)


def test_settle_post_refuses_garbled_or_missing_tables(tmp_path):
    refused(post("selector_step", tmp_path), "not written")
    settle_table(tmp_path, "selector", {"rise": 0.5e-6, "fall": 0.5e-6})
    table = tmp_path / settle_post.SETTLE_FILE
    good = table.read_text()
    table.write_text(good.replace("v(out_hold_1v25)", "v(out_hold_1v20)"))
    refused(post("selector_step", tmp_path), "lacks")
    table.write_text(good.replace("v(out_fall)", "v(out_rise)"))
    refused(post("selector_step", tmp_path), "places")
    table.write_text(good)
    garble(table, 2, 3, "0.75V")
    refused(post("selector_step", tmp_path), "not numeric")
    table.write_text(good.replace(" time ", " frequency "))
    refused(post("selector_step", tmp_path), "time column")
    table.write_text("")
    refused(post("selector_step", tmp_path), "empty")


# noise_post.py

def write_noise(folder, density=lambda f: 10e-9, frequency=None, complex_values=False):
    frequency = frequency or [10 ** (index / 10) for index in range(51)]
    folder.mkdir(parents=True, exist_ok=True)
    for opamp in noise_post.OPAMPS:
        if complex_values:
            lines = [" frequency inoise_spectrum inoise_spectrum"]
            lines += [f"{f:.15e} {density(f):.15e} 0" for f in frequency]
        else:
            lines = [" frequency inoise_spectrum"] + [f"{f:.15e} {density(f):.15e}" for f in frequency]
        (folder / f"noise_{opamp}.dat").write_text("\n".join(lines) + "\n")


def test_noise_post_reads_each_decade(tmp_path):
    write_noise(tmp_path, density=lambda f: 1e-6 / math.sqrt(f) + 20e-9)
    found = figures(post("noise", tmp_path))
    for opamp in noise_post.OPAMPS:
        assert found[f"{opamp}_nv_1hz"] == pytest.approx(1020)
        assert found[f"{opamp}_nv_10hz"] == pytest.approx(1e3 / math.sqrt(10) + 20)
        assert found[f"{opamp}_nv_100khz"] == pytest.approx(1e3 / math.sqrt(1e5) + 20)


@pytest.mark.parametrize("share,passes", [(0.9e-6, True), (1.1e-6, False)])
def test_noise_post_limits_how_far_a_decade_may_lie(tmp_path, share, passes):
    frequency = [10 ** (index / 10) * (1 + share) for index in range(51)]
    write_noise(tmp_path, frequency=frequency)
    result = post("noise", tmp_path)
    if passes:
        figures(result)
    else:
        refused(result, "0 points")


@pytest.mark.parametrize("density,word", [(lambda f: 0.0, "density"), (lambda f: -1e-9, "density")])
def test_noise_post_refuses_a_density_of_no_noise(tmp_path, density, word):
    write_noise(tmp_path, density=density)
    refused(post("noise", tmp_path), word)


@pytest.mark.parametrize("repeated", [10, 15])
def test_noise_post_refuses_two_sweep_points_in_one_place(tmp_path, repeated):
    # the 10 Hz point itself, and a point between decades
    frequency = [10 ** (index / 10) for index in range(51)]
    write_noise(tmp_path, frequency=sorted(frequency + [frequency[repeated]]))
    refused(post("noise", tmp_path), "frequency standing still")


def test_noise_post_refuses_two_points_at_one_decade(tmp_path):
    frequency = [10 ** (index / 10) for index in range(51)]
    write_noise(tmp_path, frequency=sorted(frequency + [10.0 * (1 + 0.5e-6)]))
    refused(post("noise", tmp_path), "2 points at 10 Hz")


def test_noise_post_refuses_garbled_or_missing_tables(tmp_path):
    refused(post("noise", tmp_path), "not written")
    write_noise(tmp_path, frequency=[10 ** (index / 10) for index in range(41)])
    refused(post("noise", tmp_path), "100000 Hz")
    write_noise(tmp_path, complex_values=True)
    refused(post("noise", tmp_path), "complex")
    write_noise(tmp_path)
    table = tmp_path / "noise_buffer.dat"
    table.write_text(table.read_text().replace("inoise_spectrum", "onoise_spectrum"))
    refused(post("noise", tmp_path), "lacks")


# startup_post.py

def write_startup(folder, lag_s=None, steady_a=(0.5e-6, 0.25e-6), wander=0.0, supply_share=1.0, stop=200e-6,
                  points=2000, supply_from=0.0):
    """A ramped copy whose currents follow the supply through an RC of lag_s, and a steady copy.

    The ramped supply starts at supply_from times its final level.
    """
    lag_s = lag_s or {name: 10e-6 for name in startup_post.CURRENTS}
    ramp = 10e-6
    time = [stop * index / points for index in range(points + 1)]
    supply = [VDD * supply_share * (supply_from + (1 - supply_from) * min(moment / ramp, 1.0)) for moment in time]
    columns = {"v(vdd_ramp)": supply, "v(vdd_steady)": [VDD] * len(time)}
    started = {}
    for name, steady in zip(startup_post.CURRENTS, steady_a):
        tau = lag_s[name]
        values = []
        for moment in time:
            if moment <= ramp:
                share = moment / ramp - tau / ramp * (1 - math.exp(-moment / tau))
            else:
                share = 1 - tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-moment / tau)
            values.append(steady * share)
        started[name] = values
    for copy in ("ramp", "steady"):
        for name, column in zip(startup_post.CURRENTS, startup_post.current_columns(copy)):
            if copy == "ramp":
                columns[column] = started[name]
            else:
                steady = steady_a[startup_post.CURRENTS.index(name)]
                columns[column] = [steady * (1 + wander * index / points) for index in range(points + 1)]
    folder.mkdir(parents=True, exist_ok=True)
    lines = [" time " + " ".join(columns)]
    lines += [" ".join(f"{value:.15e}" for value in [moment] + [column[index] for column in columns.values()])
              for index, moment in enumerate(time)]
    (folder / startup_post.STARTUP_FILE).write_text("\n".join(lines) + "\n")


def lag_error_pct(tau, at=200e-6 - startup_post.WINDOW_S, ramp=10e-6):
    return 100 * tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-at / tau)


@pytest.mark.parametrize("slow", startup_post.CURRENTS)
def test_startup_post_prints_the_slower_current(tmp_path, slow):
    lags = {name: 20e-6 for name in startup_post.CURRENTS}
    lags[slow] = 40e-6
    write_startup(tmp_path, lags)
    found = figures(post("startup", tmp_path))
    assert found["startup_error_pct"] == pytest.approx(lag_error_pct(40e-6), rel=0.005)
    assert found[f"{slow}_error_pct"] == found["startup_error_pct"]
    assert found[f"{slow}_startup_us"] > max(found[f"{name}_startup_us"] for name in startup_post.CURRENTS
                                            if name != slow)


def test_startup_post_reports_a_bias_that_never_starts(tmp_path):
    write_startup(tmp_path, {"selector": 10e-6, "buffer": 1.0})
    found = figures(post("startup", tmp_path))
    assert found["startup_error_pct"] > 99
    assert "buffer_startup_us" not in found


@pytest.mark.parametrize("current_a,passes", [(1.1e-9, True), (0.9e-9, False)])
def test_startup_post_needs_a_steady_current(tmp_path, current_a, passes):
    write_startup(tmp_path, steady_a=(0.5e-6, current_a))
    result = post("startup", tmp_path)
    if passes:
        figures(result)
    else:
        refused(result, "falls to")


@pytest.mark.parametrize("wander,passes", [(0.9e-3, True), (1.1e-3, False)])
def test_startup_post_limits_a_wandering_steady_copy(tmp_path, wander, passes):
    write_startup(tmp_path, wander=wander)
    result = post("startup", tmp_path)
    if passes:
        figures(result)
    else:
        refused(result, "moves by")


@pytest.mark.parametrize("share,passes", [(0.9995, True), (0.998, False)])
def test_startup_post_needs_the_supply_up(tmp_path, share, passes):
    write_startup(tmp_path, supply_share=share)
    result = post("startup", tmp_path)
    if passes:
        figures(result)
    else:
        refused(result, "does not rise")


# with the supply up at time zero, ngspice starts both copies from the same operating point, so the
# row would read the steady copy against itself
@pytest.mark.parametrize("supply_from", [1.0, 0.5])
def test_startup_post_refuses_a_supply_up_at_time_zero(tmp_path, supply_from):
    write_startup(tmp_path, supply_from=supply_from)
    refused(post("startup", tmp_path), "does not rise from zero")


@pytest.mark.parametrize("stop,passes", [(51e-6, True), (49e-6, False)])
def test_startup_post_needs_two_windows_after_the_supply(tmp_path, stop, passes):
    write_startup(tmp_path, stop=stop, points=1000)
    result = post("startup", tmp_path)
    if passes:
        figures(result)
    else:
        refused(result, "record ends")


def test_startup_post_refuses_garbled_or_missing_tables(tmp_path):
    refused(post("startup", tmp_path), "not written")
    write_startup(tmp_path)
    table = tmp_path / startup_post.STARTUP_FILE
    good = table.read_text()
    table.write_text(good.replace("v(vdd_steady)", "v(vdd)"))
    refused(post("startup", tmp_path), "lacks")
    table.write_text(good)
    garble(table, 2, 4, "0.5uA")
    refused(post("startup", tmp_path), "not numeric")


# saturation.py

def saturation_run(folder, cells=SATURATION_CELLS, changes=None):
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header())
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(cells))
    for key, value in (changes or {}).items():
        if value is None:
            environment.pop(key)
        else:
            environment[key] = value
    return subprocess.run(["bash", "-e", "-o", "pipefail", "-c", BENCH["saturation"]["command"]], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def shown(log):
    """Device parameters from ngspice's show tables, by the name as show prints it."""
    values, names = {}, []
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] == ["device"]:
            names = fields[1:]
        elif len(fields) == len(names) + 1 and fields[0] in ("vds", "vdsat"):
            for name, value in zip(names, fields[1:]):
                values.setdefault(name, {})[fields[0]] = float(value)
    return values


def test_saturation_margins_agree_with_shown_operating_points(tmp_path):
    found = figures(saturation_run(tmp_path / "command"))
    levels = list(saturation.LEVELS)
    expected = {f"margin_mv_{cell}_{device}_{level}" for level in levels for cell, device in
                [("bias", "xn0"), ("bias", "xn1"), ("bias", "xp0"), ("bias", "xp1"), ("bias", "xp2"),
                 ("selector", "xd"), ("selector", "xtriode"), ("buffer", "x1_xd0")]}
    assert set(found) == expected | {"margin_mv"}
    assert found["margin_mv"] == min(value for name, value in found.items() if name != "margin_mv")
    assert found["margin_mv"] == found["margin_mv_selector_xtriode_0v75"]
    assert found["margin_mv_selector_xtriode_0v75"] < 0 < found["margin_mv_selector_xd_0v75"]

    # the same circuit through show, whose names are cut to 21 characters but stay apart here
    deck = (tmp_path / "command" / saturation.RUN / ngspice.DECK).read_text()
    control = "\n".join([".control", "op", "show m : vds vdsat", ".endc", ".end"])
    deck = deck[:deck.index(".control")] + control + "\n"
    values = shown(run_deck(deck, tmp_path / "show"))
    for name, cell, device in [("m.xbias_0v75.xn1.msky1", "bias", "xn1"), ("m.xselector_0v75.xd.ms", "selector", "xd"),
                               ("m.xselector_1v25.xtrio", "selector", "xtriode"),
                               ("m.xbuffer_1v25.x1.xd0.", "buffer", "x1_xd0")]:
        level = name.split("_")[1].split(".")[0]
        match = [key for key in values if name.startswith(key)]
        assert len(match) == 1, (name, sorted(values))
        point = values[match[0]]
        margin = (abs(point["vds"]) - abs(point["vdsat"])) * 1e3
        assert found[f"margin_mv_{cell}_{device}_{level}"] == pytest.approx(margin, abs=1e-3)


@pytest.mark.parametrize("first,second", [(1.0, 2.0), (2.0, 1.0)])
def test_saturation_prints_the_least_margin(first, second):
    devices = [("xselector_0v75", ("xa",), "sky130_fd_pr__nfet_01v8", False),
               ("xselector_0v75", ("xb",), "sky130_fd_pr__nfet_01v8", False),
               ("xselector_0v75", ("xc",), "sky130_fd_pr__nfet_01v8", True)]
    values = {}
    for (top, path, model, _), vds in zip(devices, (first, second, 0.0)):
        values[saturation.probe(top, path, model, "vds")] = vds
        values[saturation.probe(top, path, model, "vdsat")] = 0.1
    found, least = saturation.figures(saturation.margins(devices, values))
    assert found["margin_mv"] == pytest.approx(900)
    assert least == ("xselector_0v75.xa" if first < second else "xselector_0v75.xb")
    assert "margin_mv_selector_xc_0v75" not in found


def test_saturation_reads_each_netlist_form():
    text = (SATURATION_CELLS.read_text() + "\n.subckt diode_pair A VSS\nXD0 A A VSS VSS sky130_fd_pr__nfet_01v8 "
            "w = 4 l = 4\n.ends\n")
    netlist = saturation.subcircuits(text)
    saturation.check_ports(netlist)
    assert saturation.transistors(netlist, "srlpf4_buffer") == [(("x1", "xd0"), "sky130_fd_pr__nfet_01v8", False)]
    assert [shorted for _, _, shorted in saturation.transistors(netlist, "srlpf4_selector")] == [False, True, False]


@pytest.mark.parametrize("change,word", [
    (lambda text: text.replace("w=4 l=4\n.ends", "w=5 l=4\n.ends\n.subckt diode_pair A VSS\n.ends", 1), "differently"),
    (lambda text: text.replace(".subckt diode_pair A VSS\n", ".subckt diode_pair A VSS\n.subckt other B\n"), "no .ends"),
    (lambda text: text + "XSTRAY A B C D sky130_fd_pr__nfet_01v8\n", "outside a subcircuit"),
    (lambda text: text.replace("R1 INP OUT 1k\n.ends\n\n.subckt diode", "V1 INP OUT 0\n.ends\n\n.subckt diode"), "cannot judge"),
    (lambda text: text.replace("X1 IBN VSS diode_pair", "X1 IBN VSS diode_pair_missing"), "neither defined"),
    (lambda text: text.replace("XD IBN IBN VSS VSS", "XD IBN IBN VSS"), "3 nodes"),
    (lambda text: text.replace(".subckt srlpf4_buffer INP INN OUT IBN VDD VSS",
                               ".subckt srlpf4_buffer INN INP OUT IBN VDD VSS"), "ports"),
    (lambda text: text.replace("srlpf4_bias", "srlpf4_bias_old"), "no subcircuit srlpf4_bias"),
    (lambda text: "+ w=1\n" + text, "continuation"),
])
def test_saturation_refuses_a_netlist_it_cannot_read(tmp_path, change, word):
    cells = tmp_path / "cells.spice"
    cells.write_text(change(SATURATION_CELLS.read_text()))
    refused(saturation_run(tmp_path / "command", cells), word)


@pytest.mark.parametrize("log,word", [
    ("@m.xa.msky130_fd_pr__nfet_01v8[vds] = 1.0\n@m.xa.msky130_fd_pr__nfet_01v8[vds] = 1.0\n", "twice"),
    ("@m.xa.msky130_fd_pr__nfet_01v8[vds] = 1.0V\n", "not a number"),
])
def test_saturation_refuses_garbled_prints(log, word):
    with pytest.raises(FAILS, match=word):
        saturation.printed_values(log)


def test_saturation_refuses_a_device_left_unprinted():
    devices = [("xselector_0v75", ("xa",), "sky130_fd_pr__nfet_01v8", False)]
    with pytest.raises(FAILS, match="no operating point"):
        saturation.margins(devices, {saturation.probe(*devices[0][:3], "vds"): 1.0})
    with pytest.raises(FAILS, match="no transistor"):
        saturation.margins([], {})


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_saturation_needs_its_environment(tmp_path, name):
    refused(saturation_run(tmp_path / "command", changes={name: None}), name)


def test_saturation_fails_when_ngspice_does(tmp_path):
    # a header without the kit leaves every transistor undefined to ngspice
    (tmp_path / "empty.spice").write_text("* no models\n.param vdd=1.8\n")
    refused(saturation_run(tmp_path / "command", changes={"SIGNOFF_HEADER": str(tmp_path / "empty.spice")}),
            "ngspice")


# the design's loop figures against closed-loop simulations

FOLLOWER = """.subckt follower_under_test in out vdd vss
iref vdd ibias 1u
xbias ibias ibsel ibbuf vdd vss srlpf4_bias
x{kind} in out out {bias} vdd vss srlpf4_{opamp}
x{other_kind} quiet quiet_out quiet_out {other_bias} vdd vss srlpf4_{other}
vquiet quiet vss 1.0
.ends
"""


def follower(opamp):
    other = "buffer" if opamp == "selector" else "selector"
    bias = {"selector": "ibsel", "buffer": "ibbuf"}
    return FOLLOWER.format(kind="dut", opamp=opamp, bias=bias[opamp], other_kind="other", other=other,
                           other_bias=bias[other])


@pytest.fixture(scope="module")
def design_loops(tmp_path_factory):
    assert DESIGN.is_file(), f"{DESIGN} is missing"
    found = {}
    for opamp in ("selector", "buffer"):
        folder = tmp_path_factory.mktemp(f"{opamp}_loop") / "run"
        run_deck(bench_deck(f"{opamp}_loop", DESIGN), folder)
        voltages = read_table(folder / loop_post.VOLTAGE_FILE, "frequency",
                                         [f"v({node}_{tag})" for tag in loop_post.COPIES[opamp]
                                          for node in ("out", "inn")])
        currents = read_table(folder / loop_post.CURRENT_FILE, "frequency",
                                         [f"i(vprobe_{tag})" for tag in loop_post.COPIES[opamp]])
        for tag in loop_post.COPIES[opamp]:
            gain = [loop_post.loop_gain(*point) for point in
                    zip(voltages[f"v(out_{tag})"], voltages[f"v(inn_{tag})"], currents[f"i(vprobe_{tag})"])]
            found[(opamp, tag)] = (voltages["frequency"], gain, loop_post.margins(voltages["frequency"], gain))
    return found


@pytest.mark.parametrize("opamp,tag", [("selector", "open_0v75"), ("selector", "open_1v25"), ("buffer", "2p_1v00")])
def test_loop_gain_matches_the_followers_dc_error(tmp_path, design_loops, opamp, tag):
    volts = int(tag[-4]) + int(tag[-2:]) / 100
    deck = "\n".join(["follower slope over a small sweep", header(), f".include {DESIGN}", follower(opamp),
                      "vvdd vdd 0 {vdd}", "vvss vss 0 0", f"vin in vss {volts}",
                      "xfollower in out vdd vss follower_under_test",
                      ".options reltol=1e-9 vntol=1e-12 abstol=1e-18",
                      ".control", "set num_threads=1", f"dc vin {volts - 0.005} {volts + 0.005} 0.005",
                      "let difference = v(out) - v(in)", "print difference", ".endc", ".end"])
    log = run_deck(deck, tmp_path / "run")
    errors = [float(match.group(1)) for match in
              (re.match(r"^\d+\s+\S+\s+(\S+)$", line.strip()) for line in log.splitlines()) if match]
    assert len(errors) == 3, log[-1500:]
    # out = A (in - out) / ... gives d(out - in)/d(in) = -1 / (1 + A)
    slope = (errors[2] - errors[0]) / 0.01
    assert slope < 0
    follower_db = 20 * math.log10(-1 / slope - 1)
    gain_db = design_loops[(opamp, tag)][2][0]
    assert follower_db == pytest.approx(gain_db, abs=2.0)


@pytest.mark.parametrize("opamp,tag,load", [
    ("selector", "open_1v00", "xload out far vss lead_load"),
    ("selector", "switch_1v00", "xload out vdd vss switch_load"),
    ("buffer", "2p_1v00", "cload out vss 2p"),
])
def test_phase_margin_matches_the_closed_loop_response(tmp_path, design_loops, opamp, tag, load):
    loads = (ROOT / BENCH["selector_loop"]["deck"]).read_text()
    loads = loads[loads.index(".subckt lead_load"):loads.index("* one selector follower")]
    deck = "\n".join(["closed-loop response of a follower", header(), f".include {DESIGN}", loads, follower(opamp),
                      "vvdd vdd 0 {vdd}", "vvss vss 0 0", "vin in vss dc 1.0 ac 1",
                      "xfollower in out vdd vss follower_under_test", load,
                      ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
                      "ac dec 20 0.1 1g", "wrdata closed.dat v(out)", ".endc", ".end"])
    run_deck(deck, tmp_path / "run")
    closed = read_table(tmp_path / "run" / "closed.dat", "frequency", ["v(out)"])
    frequency, gain, (gain_db, crossings) = design_loops[(opamp, tag)]
    assert closed["frequency"] == pytest.approx(frequency, rel=1e-9)

    # a unity follower returns T = H / (1 - H), so its closed loop gives the margin a second time
    returned = [value / (1 - value) for value in closed["v(out)"]]
    _, again = loop_post.margins(closed["frequency"], returned)
    assert min(margin for _, margin in again) == pytest.approx(min(margin for _, margin in crossings), abs=3.0)
    peaking = max(20 * math.log10(abs(value)) for value in closed["v(out)"])
    predicted = max(20 * math.log10(abs(value / (1 + value))) for value in gain)
    assert peaking == pytest.approx(predicted, abs=0.2)


# the design's random offset against the hand calculation

# 200 samples keep the sampling deviation of the sigma near 5%, a fifth of the window
MISMATCH_SAMPLES = 200
MISMATCH_BATCH = 10
OFFSET_TOLERANCE = 0.25


def devices_of(cell, text=None):
    netlist = saturation.subcircuits(DESIGN.read_text() if text is None else text)
    if cell not in netlist:
        raise FAILS(f"the netlist has no subcircuit {cell}")
    found = []
    for fields in netlist[cell][1]:
        nodes = [field.lower() for field in fields[1:] if "=" not in field]
        sizes = dict(field.lower().split("=") for field in fields[1:] if "=" in field)
        if saturation.TRANSISTOR.fullmatch(nodes[-1]):
            width, length = float(sizes["w"]), float(sizes["l"])
            found.append(dict(name=fields[0].lower(), drain=nodes[0], gate=nodes[1], source=nodes[2],
                              body=nodes[3], model=nodes[-1], w=width, l=length, area=width * length))
    return found


def offset_groups(cell):
    """Pair, folding sources and output mirror of a folded cascode, each as its two sides' devices."""
    devices = devices_of(cell)
    pair = [[device for device in devices if device["gate"] == gate] for gate in ("inp", "inn")]
    folds = [{device["drain"] for device in side} for side in pair]
    named = {device["name"] for side in pair for device in side}
    sources = [[device for device in devices if device["drain"] in fold and device["name"] not in named
                and device["source"] == "vdd"] for fold in folds]
    cascodes = [[device["drain"] for device in devices if device["source"] in fold] for fold in folds]
    middles = [{device["source"] for device in devices if device["drain"] in set(ends) and device["source"] not in fold}
               for ends, fold in zip(cascodes, folds)]
    sinks = [[device for device in devices if device["drain"] in middle and device["source"] == "vss"]
             for middle in middles]
    groups = {"pair": pair, "sources": sources, "sinks": sinks}
    for name, sides in groups.items():
        assert all(sides) and len(sides) == 2, (cell, name, sides)
    return groups


OFFSET_COPY = """.subckt offset_copy in out vdd vss
iref vdd ibias 1u
xbias ibias ibsel ibbuf vdd vss srlpf4_bias
xdut in out out {bias} vdd vss srlpf4_{opamp}
rother {other_bias} vss 1meg
.ends
"""
BIASES = {"selector": "ibsel", "buffer": "ibbuf"}


def design_offsets(opamp, folder):
    """Offsets of one follower in mV, one sample a copy.

    The bias's other output only feeds a resistor, because a copy of the other op amp would double the
    time that ngspice takes to set up each copy's mismatch. Every copy draws its own mismatch, and batches
    of ten keep ngspice's per-instance model cards in memory bounds.
    """
    assert DESIGN.is_file(), f"{DESIGN} is missing"
    other = next(name for name in BIASES if name != opamp)
    copy = OFFSET_COPY.format(opamp=opamp, bias=BIASES[opamp], other_bias=BIASES[other])
    found = []
    for batch in range(MISMATCH_SAMPLES // MISMATCH_BATCH):
        lines = [f"random offset of the {opamp} follower, one copy a sample", header("tt_mm", seed=7 + batch),
                 f".include {DESIGN}", copy, "vvdd vdd 0 {vdd}", "vvss vss 0 0", "vin in vss 1.0"]
        lines += [f"xcopy{index} in out{index} vdd vss offset_copy" for index in range(MISMATCH_BATCH)]
        lines += [".control", "set num_threads=1", "op"]
        lines += [f"print v(out{index})" for index in range(MISMATCH_BATCH)]
        lines += [".endc", ".end"]
        log = run_deck("\n".join(lines) + "\n", Path(folder) / f"batch{batch}")
        found += [1e3 * (printed(log, f"v(out{index})")[0] - 1.0) for index in range(MISMATCH_BATCH)]
    return found


POINT = ("gm", "vgs", "vds", "vbs")


@pytest.fixture(scope="module")
def design_points(tmp_path_factory):
    """Transconductance and terminal voltages of every transistor of both followers at 1.0 V, without mismatch.

    ngspice gives a pfet's vgs, vds and vbs with the sign turned, as positive numbers when it conducts.
    """
    deck = ["operating points of both followers", header(), f".include {DESIGN}",
            follower("selector").replace("follower_under_test", "selector_follower"),
            "vvdd vdd 0 {vdd}", "vvss vss 0 0", "vin in vss 1.0", "xf in out vdd vss selector_follower",
            ".control", "set num_threads=1", "op"]
    names = {}
    for opamp, instance in (("selector", "xdut"), ("buffer", "xother")):
        for device in devices_of(f"srlpf4_{opamp}"):
            for quantity in POINT:
                vector = f"@m.xf.{instance}.{device['name']}.m{device['model']}[{quantity}]"
                names[(opamp, device["name"], quantity)] = vector
                deck.append(f"print {vector}")
    deck += [".endc", ".end"]
    log = run_deck("\n".join(deck) + "\n", tmp_path_factory.mktemp("points") / "run")
    found = {}
    for (opamp, name, quantity), vector in names.items():
        values = printed(log, vector)
        assert len(values) == 1, vector
        found.setdefault((opamp, name), {})[quantity] = values[0]
    return found


@pytest.fixture(scope="module")
def design_gm(design_points):
    return {key: point["gm"] for key, point in design_points.items()}


def hand_offset_mv(opamp, gm):
    groups = offset_groups(f"srlpf4_{opamp}")

    def side_gm(side):
        return sum(gm[(opamp, device["name"])] for device in side)

    def sigma_mv(sides):
        constant = kit.mismatch_constant(sides[0][0]["model"]) * 1e3
        return constant * math.sqrt(sum(1 / sum(device["area"] for device in side) for side in sides))

    pair_gm = statistics.fmean(side_gm(side) for side in groups["pair"])
    total = sigma_mv(groups["pair"]) ** 2
    for name in ("sources", "sinks"):
        share = statistics.fmean(side_gm(side) for side in groups[name]) / pair_gm
        total += (sigma_mv(groups[name]) * share) ** 2
    return math.sqrt(total)


# each on a worker of its own under pytest-xdist, because the samples take a good share of the tests' time
@pytest.mark.parametrize("opamp", [pytest.param(name, marks=pytest.mark.xdist_group(f"offsets_{name}"))
                                   for name in ("selector", "buffer")])
def test_random_offset_matches_the_hand_calculation(tmp_path, design_gm, opamp):
    simulated = statistics.stdev(design_offsets(opamp, tmp_path))
    expected = hand_offset_mv(opamp, design_gm)
    print(f"\n{opamp} offset sigma, {MISMATCH_SAMPLES} samples: {simulated:.3f} mV, hand {expected:.3f} mV")
    assert simulated == pytest.approx(expected, rel=OFFSET_TOLERANCE)



# the design's settling against ngspice's own measure

SETTLE_ROW = next(spec for spec in CONFIG["spec"] if spec["name"] == "selector_settling")
# each step and the held copy at its last level
SETTLE_FINALS = {"rise": "1v25", "fall": "0v75"}
# one output step of the bench's record
SETTLE_TOLERANCE_US = 0.01


def settle_measures(finals):
    """Control lines that time each step from its input's midpoint to the last exit from 0.1% of the step."""
    lines = []
    for tag, level in finals.items():
        lines += [f"meas tran {tag}_low min v(in_{tag})", f"meas tran {tag}_high max v(in_{tag})",
                  f"meas tran {tag}_final avg v(out_hold_{level})",
                  f"let {tag}_middle = v(in_{tag}) - ({tag}_low + {tag}_high) / 2",
                  f"meas tran {tag}_from when {tag}_middle=0 cross=1",
                  f"let {tag}_gap = abs(v(out_{tag}) - {tag}_final) / ({tag}_high - {tag}_low)",
                  f"meas tran {tag}_last when {tag}_gap=1e-3 cross=last",
                  f"let settle_us_{tag} = 1e6 * ({tag}_last - {tag}_from)", f"print settle_us_{tag}"]
    return "\n".join(lines) + "\n"


def measured_settling(deck_text, finals, folder):
    assert deck_text.count(".endc") == 1
    log = run_deck(deck_text.replace(".endc", settle_measures(finals) + ".endc"), folder)
    found = {}
    for tag in finals:
        values = printed(log, f"settle_us_{tag}")
        assert len(values) == 1, log[-1500:]
        found[tag] = values[0]
    return found


def step_deck(time_constant_s):
    return "\n".join(["rc steps for the settling measure", "vin_rise in_rise 0 pwl(0 0.75 1u 0.75 1.001u 1.25)",
                      "rrise in_rise out_rise 1k", f"crise out_rise 0 {time_constant_s / 1e3!r}",
                      "vhold out_hold_1v25 0 1.25", ".tran 10n 16u 0 10n",
                      ".control", "set num_threads=1", "run", ".endc", ".end"]) + "\n"


def test_settle_measure_times_an_rc(tmp_path):
    found = measured_settling(step_deck(0.4e-6), {"rise": "1v25"}, tmp_path / "run")
    assert found["rise"] == pytest.approx(0.4 * math.log(1000), abs=0.005)


@pytest.mark.parametrize("settled_us,passes", [(14.5, True), (15.5, False)])
def test_settle_measure_needs_the_output_settled_within_the_record(tmp_path, settled_us, passes):
    # the record runs 15 us after the step
    time_constant_s = settled_us * 1e-6 / math.log(1000)
    if passes:
        found = measured_settling(step_deck(time_constant_s), {"rise": "1v25"}, tmp_path / "run")
        assert found["rise"] == pytest.approx(settled_us, abs=0.01)
    else:
        with pytest.raises(ngspice.SimulationError, match="out of interval"):
            measured_settling(step_deck(time_constant_s), {"rise": "1v25"}, tmp_path / "run")


@pytest.fixture(scope="module")
def design_settling(tmp_path_factory):
    assert DESIGN.is_file(), f"{DESIGN} is missing"
    corner, = SETTLE_ROW["corners"]
    title, body = (ROOT / BENCH["selector_step"]["deck"]).read_text().split("\n", 1)
    deck = "\n".join([title, corners.header(kit.Kit.from_environment().combined, corner), f".include {DESIGN}", body])
    folder = tmp_path_factory.mktemp("settling") / "run"
    measured = measured_settling(deck, SETTLE_FINALS, folder)
    return figures(post("selector_step", folder)), measured


@pytest.mark.parametrize("tag", list(SETTLE_FINALS))
def test_settling_matches_ngspice_measure(design_settling, tag):
    found, measured = design_settling
    assert found[f"settle_us_{tag}"] == pytest.approx(measured[tag], abs=SETTLE_TOLERANCE_US)
    assert found["settle_us"] == pytest.approx(max(measured.values()), abs=SETTLE_TOLERANCE_US)


# the design's noise against each group's own drain noise

# the kit's cards use tnoimod=1, whose drain noise here is 0.85 to 2.1 times 4kT gm rather than 2/3 of it, so
# each group's noise is read from a lone copy of its transistor at the same bias
NOISE_POINTS = {"1khz": 1e3, "100khz": 1e5}
# the smallest group gives 4.2% of the power at 1 kHz and 10.9% at 100 kHz, so leaving it out moves the
# density by 2.1% and 5.6%
NOISE_TOLERANCE = {"1khz": 0.01, "100khz": 0.03}


def lone_transistors(design_points):
    """Each side's first finger of every noise group, with the terminal voltages it has in the design."""
    found = []
    for opamp in noise_post.OPAMPS:
        for group, sides in offset_groups(f"srlpf4_{opamp}").items():
            for side in sides:
                device = side[0]
                point = design_points[(opamp, device["name"])]
                found.append(dict(opamp=opamp, group=group, fingers=len(side), label=f"{opamp}_{device['name']}",
                                  gm=point["gm"], sign=-1 if device["model"].startswith("sky130_fd_pr__pfet") else 1,
                                  **{key: point[key] for key in ("vgs", "vds", "vbs")},
                                  **{key: device[key] for key in ("model", "w", "l")}))
    return found


@pytest.fixture(scope="module")
def drain_noise(tmp_path_factory, design_points):
    """Each lone transistor with its drain noise in A^2/Hz at the noise points."""
    transistors = lone_transistors(design_points)
    lines = ["drain noise of lone transistors", header()]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15", "op"]
    # noise takes a node voltage as its output, so a noiseless H source turns each drain current into one
    for device in transistors:
        label, sign = device["label"], device["sign"]
        lines += [f"vg_{label} g_{label} 0 dc {sign * device['vgs']!r} ac 1",
                  f"vd_{label} d_{label} 0 {sign * device['vds']!r}",
                  f"vb_{label} b_{label} 0 {sign * device['vbs']!r}",
                  f"x_{label} d_{label} g_{label} 0 b_{label} {device['model']} w={device['w']!r} l={device['l']!r}",
                  f"h_{label} sense_{label} 0 vd_{label} 1"]
        control.append(f"print @m.x_{label}.m{device['model']}[gm]")
    for index, device in enumerate(transistors):
        label = device["label"]
        control += [f"noise v(sense_{label}) vg_{label} dec 2 1k 100k", f"setplot noise{2 * index + 1}",
                    f"wrdata {label}.dat onoise_spectrum"]
    folder = tmp_path_factory.mktemp("drain_noise") / "run"
    log = run_deck("\n".join(lines + control + [".endc", ".end"]) + "\n", folder)
    for device in transistors:
        gm = printed(log, f"@m.x_{device['label']}.m{device['model']}[gm]")
        assert len(gm) == 1 and gm[0] == pytest.approx(device["gm"], rel=1e-3), device["label"]
        table = read_table(folder / f"{device['label']}.dat", "frequency", ["onoise_spectrum"])
        device["noise"] = {point: noise_post.density_at(table["frequency"], table["onoise_spectrum"], frequency) ** 2
                           for point, frequency in NOISE_POINTS.items()}
    return transistors


def hand_noise_nv(opamp, point, transistors):
    """Input-referred density of a folded cascode, and each group's share of its power.

    Every finger's drain noise reaches the output current whole, and the signal is one side's pair gm.
    """
    mine = [device for device in transistors if device["opamp"] == opamp]
    powers = {}
    for device in mine:
        powers[device["group"]] = powers.get(device["group"], 0.0) + device["fingers"] * device["noise"][point]
    if set(powers) != {"pair", "sources", "sinks"} or len(mine) != 6:
        raise FAILS(f"{opamp} has the noise groups {sorted(powers)} from {len(mine)} transistors")
    pair_gm = statistics.fmean(device["fingers"] * device["gm"] for device in mine if device["group"] == "pair")
    total = sum(powers.values())
    return math.sqrt(total) / pair_gm * 1e9, {group: power / total for group, power in powers.items()}


def test_hand_noise_sums_every_finger():
    transistors = [dict(opamp="selector", group=group, fingers=fingers, gm=1e-5, noise={"1khz": 1e-26})
                   for group, fingers in (("pair", 4), ("pair", 4), ("sources", 3), ("sources", 3),
                                          ("sinks", 1), ("sinks", 1))]
    density, shares = hand_noise_nv("selector", "1khz", transistors)
    assert density == pytest.approx(math.sqrt(16e-26) / 4e-5 * 1e9)
    assert shares == pytest.approx({"pair": 0.5, "sources": 0.375, "sinks": 0.125})
    with pytest.raises(FAILS, match="noise groups"):
        hand_noise_nv("selector", "1khz", transistors[:-1])
    with pytest.raises(FAILS, match="noise groups"):
        hand_noise_nv("buffer", "1khz", transistors)


@pytest.fixture(scope="module")
def design_noise(tmp_path_factory):
    assert DESIGN.is_file(), f"{DESIGN} is missing"
    folder = tmp_path_factory.mktemp("noise") / "run"
    run_deck(bench_deck("noise", DESIGN), folder)
    return figures(post("noise", folder))


@pytest.mark.parametrize("point", list(NOISE_POINTS))
@pytest.mark.parametrize("opamp", noise_post.OPAMPS)
def test_noise_matches_the_groups_drain_noise(design_noise, drain_noise, opamp, point):
    expected, _ = hand_noise_nv(opamp, point, drain_noise)
    assert design_noise[f"{opamp}_nv_{point}"] == pytest.approx(expected, rel=NOISE_TOLERANCE[point])


# the design's supply against its mirror ratios

REFERENCE_A = 1e-6
# the smallest branch, 0.25 uA, is 2.6% of the sum, and the mirrors' own spread is under 1%
SUPPLY_TOLERANCE = 0.015


def mirror_currents(cell, injected, text=None):
    """Drain current of every transistor that a diode-connected device sets, from the ratios of W/L.

    injected gives the current driven into a port from outside the cell.
    """
    devices = devices_of(cell, text)
    diodes = {}
    for device in devices:
        if device["drain"] == device["gate"]:
            diodes.setdefault(device["gate"], []).append(device)
    for node in injected:
        if node not in diodes:
            raise FAILS(f"{cell} has no diode-connected transistor at {node}")
    currents, left = {}, dict(diodes)
    while left:
        ready = [node for node, references in left.items()
                 if all(device["name"] in currents for device in devices
                        if device["drain"] == node and device not in references)]
        if not ready:
            break
        for node in ready:
            references = left.pop(node)
            if len({(device["source"], device["model"]) for device in references}) != 1:
                raise FAILS(f"{cell} has diodes of different kinds at {node}")
            total = injected.get(node, 0.0) + sum(currents[device["name"]] for device in devices
                                                  if device["drain"] == node and device not in references)
            ratio = sum(device["w"] / device["l"] for device in references)
            for device in devices:
                if device["gate"] == node and (device["source"], device["model"]) == \
                        (references[0]["source"], references[0]["model"]):
                    currents[device["name"]] = total * device["w"] / device["l"] / ratio
    return devices, currents


def supply_current(cell, injected, text=None):
    """Current the cell draws from VDD, and what it drives out of each port."""
    devices, currents = mirror_currents(cell, injected, text)
    fed = [device for device in devices if device["source"] == "vdd"]
    unknown = [device["name"] for device in fed if device["name"] not in currents]
    if unknown:
        raise FAILS(f"{cell} has no mirror that sets {', '.join(unknown)}")
    ports = saturation.subcircuits(DESIGN.read_text() if text is None else text)[cell][0]
    driven = {port.lower(): sum(currents.get(device["name"], 0.0) for device in devices
                                if device["drain"] == port.lower()) for port in ports}
    return sum(currents[device["name"]] for device in fed), driven


def hand_supply_ua(text=None):
    total, driven = supply_current("srlpf4_bias", {"ibias": REFERENCE_A}, text)
    for cell, port in (("srlpf4_selector", "ibsel"), ("srlpf4_buffer", "ibbuf")):
        total += supply_current(cell, {"ibn": driven[port]}, text)[0]
    return (REFERENCE_A + total) * 1e6


MIRROR_CELL = """.subckt srlpf4_bias IBIAS IBSEL IBBUF VDD VSS
XREF IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4
XMIRROR BP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XPDIODE BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=20
XSEL IBSEL BP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=20
XBUF IBBUF BP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=10
.ends
"""


def test_mirror_currents_follow_the_ratios():
    total, driven = supply_current("srlpf4_bias", {"ibias": 1e-6}, MIRROR_CELL)
    assert driven["ibsel"] == pytest.approx(1.5e-6)
    assert driven["ibbuf"] == pytest.approx(1e-6)
    assert total == pytest.approx(0.5e-6 + 1.5e-6 + 1e-6)


@pytest.mark.parametrize("change,word", [
    (lambda text: text.replace("XPDIODE BP BP", "XPDIODE BP IBIAS"), "no mirror"),
    (lambda text: text.replace("XREF IBIAS IBIAS", "XREF IBIAS VSS"), "no diode"),
    (lambda text: text.replace("w=4 l=20\n", "w=4 l=20\nXPDIODE2 BP BP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n"),
     "different kinds"),
    (lambda text: text.replace("srlpf4_bias", "srlpf4_other"), "no subcircuit"),
])
def test_mirror_currents_refuse_a_netlist_they_cannot_follow(change, word):
    with pytest.raises(FAILS, match=word):
        supply_current("srlpf4_bias", {"ibias": 1e-6}, change(MIRROR_CELL))


def test_supply_matches_the_mirror_ratios(tmp_path):
    assert DESIGN.is_file(), f"{DESIGN} is missing"
    log = run_deck(bench_deck("operating", DESIGN), tmp_path / "run")
    supply = printed(log, "idd_ua")
    assert len(supply) == 3
    assert supply == pytest.approx([hand_supply_ua()] * 3, rel=SUPPLY_TOLERANCE)
