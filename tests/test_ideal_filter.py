import dataclasses
import math

import pytest

from giet_lattice.sim import ngspice
from giet_lattice.srlpf import calibrate, idealdeck, measure, timing, windows, zmodel

FRAME = timing.FRAME_CLOCKS * timing.CLOCK_S
NOMINAL = zmodel.Filter(r=8.66e6, c=(16e-12,) * 4, c_s=100e-15, c_far=20e-15)
LOADED = dataclasses.replace(NOMINAL, r_switch=50e3, c_out=2e-12)
PRESET = 0.5e-3
T_STEP = PRESET + 4 * FRAME - 10e-9
RECORD = 170
TERMS_TOLERANCE = 0.002
# the code that gives N = 100
CODE_100 = 100 - timing.BASE
# S, R's far end with the cap switches and the buffer's input at tt and 1 V, as the sizing report gives them
DESIGN = dataclasses.replace(NOMINAL, c_s=221.4e-15, c_far=30.6e-15, c_out=65.5e-15)
OFFSET_V = 1e-3
OFFSET_FRAMES = 120


def scaled(filt, factor):
    return zmodel.Filter(r=filt.r * factor, c=filt.c, c_s=filt.c_s, c_far=filt.c_far,
                         c_out=filt.c_out, r_switch=filt.r_switch, lead=filt.lead)


def frame_record(filt, code, folder, **options):
    defaults = dict(vin=1.0, step=(T_STEP, 0.2), preset=PRESET, max_step=2e-6)
    defaults.update(options)
    out = idealdeck.simulate(filt, folder, ["v(h4)"], t_stop=T_STEP + RECORD * FRAME + 1e-6, code=code,
                             **defaults)
    return out["time"], out["v(h4)"]


def step_cutoff(filt, code, folder, **options):
    t, v = frame_record(filt, code, folder, **options)
    measure.require_settled(t, v, T_STEP, 2 * FRAME, 1e-4)
    return measure.frame_samples(t, v, T_STEP - 10e-9, FRAME, RECORD)


def calibration_tau(filt, folder):
    tau = zmodel.calibration_tau(filt)
    t_step = 0.2e-3
    out = idealdeck.simulate(filt, folder, ["v(h4)"], t_stop=t_step + 12 * tau, mode="calibration", vin=1.0,
                             step=(t_step, 0.2), max_step=0.5e-6)
    return measure.tau_632(out["time"], out["v(h4)"], t_step, 0.1e-3)


def test_measured_cutoff_agrees_with_the_model_with_charge_sharing(tmp_path):
    samples = step_cutoff(NOMINAL, CODE_100, tmp_path / "run")
    measured = measure.f3db_from_step(samples, FRAME)
    model = zmodel.f3db(NOMINAL, timing.on_clocks(CODE_100))
    print(f"\ncutoff at N = 100: measured {measured:.4f} Hz, model {model:.4f} Hz")
    assert measured == pytest.approx(model, rel=0.005)
    plain = zmodel.Filter(r=NOMINAL.r, c=NOMINAL.c)
    assert measured > zmodel.f3db(plain, timing.on_clocks(CODE_100)) * 1.02


@pytest.mark.parametrize("filt", [NOMINAL, LOADED], ids=["nominal", "loaded"])
def test_calibration_tau_matches_the_time_constant_it_sees(tmp_path, filt):
    measured = calibration_tau(filt, tmp_path / "cal")
    assert measured == pytest.approx(zmodel.calibration_tau(filt), rel=0.003)
    if filt is LOADED:
        twice = dataclasses.replace(filt, r=filt.r + filt.r_switch)
        unloaded = dataclasses.replace(filt, c_out=0.0)
        for wrong in (twice, unloaded):
            assert abs(zmodel.calibration_tau(wrong) / measured - 1) > 0.003


def test_switch_resistance_and_buffer_capacitance_agree_with_the_model(tmp_path):
    # 50 kOhm in each cap switch and 2 pF on C4, against the model and against the model with either
    # term done wrong (the switch counted twice, the buffer's capacitance left out)
    n_on = timing.on_clocks(CODE_100)
    measured = measure.f3db_from_step(step_cutoff(LOADED, CODE_100, tmp_path / "run"), FRAME)
    model = zmodel.f3db(LOADED, n_on)
    twice = zmodel.f3db(dataclasses.replace(LOADED, r=LOADED.r + LOADED.r_switch), n_on)
    unloaded = zmodel.f3db(dataclasses.replace(LOADED, c_out=0.0), n_on)
    print(f"\nswitch and buffer at N = 100: measured {measured:.4f} Hz, model {model:.4f} Hz, "
          f"switch twice {twice:.4f} Hz, buffer left out {unloaded:.4f} Hz")
    assert measured == pytest.approx(model, rel=TERMS_TOLERANCE)
    assert abs(twice / measured - 1) > TERMS_TOLERANCE
    assert abs(unloaded / measured - 1) > TERMS_TOLERANCE


def test_cap_switch_carries_the_switch_resistance():
    text = idealdeck.deck(LOADED, t_stop=1e-3, code=CODE_100)
    assert "rmain b f 8660000\n" in text
    assert ".model swcap sw vt=0.9 vh=0.01 ron=50000 roff=1e15" in text
    assert text.count(" swcap\n") == 4
    assert "cout h4 0 2e-12" in text


def test_gate_windows_are_checked_against_the_schedule(tmp_path):
    t_stop = PRESET + 6 * FRAME
    out = idealdeck.simulate(NOMINAL, tmp_path / "run", ["v(h4)"], t_stop=t_stop, code=CODE_100, preset=PRESET)
    assert sorted(out) == ["time", "v(h4)"]

    # the same run against the schedule of a code two clocks longer
    text = idealdeck.deck(NOMINAL, t_stop=t_stop, code=CODE_100, preset=PRESET)
    record = ngspice.run(text, tmp_path / "again", ["v(gph2)"])
    right = idealdeck.schedule(NOMINAL, t_stop, code=CODE_100, preset=PRESET)["v(gph2)"]
    wrong = idealdeck.schedule(NOMINAL, t_stop, code=CODE_100 + 2, preset=PRESET)["v(gph2)"]
    assert len(windows.check(record["time"], record["v(gph2)"], right, idealdeck.THRESHOLD)) == 6
    with pytest.raises(windows.WindowError, match="off in width"):
        windows.check(record["time"], record["v(gph2)"], wrong, idealdeck.THRESHOLD)


def test_schedule_of_every_gate():
    t_stop = PRESET + 3 * FRAME
    planned = idealdeck.schedule(NOMINAL, t_stop, code=CODE_100, preset=PRESET)
    assert sorted(planned) == sorted([idealdeck.gate(name) for name in idealdeck.SWITCHES] + ["v(gpreset)"])
    assert planned["v(gpreset)"] == [(0.0, PRESET - idealdeck.EDGE / 2)]
    on, off = planned["v(gph1)"][0]
    assert on == pytest.approx(PRESET + 25 * timing.CLOCK_S + idealdeck.EDGE / 2, abs=1e-15)
    assert off - on == pytest.approx(100 * timing.CLOCK_S, abs=1e-15)
    assert all(len(planned[idealdeck.gate(name)]) == 3 for name in idealdeck.SWITCHES)

    held = idealdeck.schedule(NOMINAL, 1e-3, mode="calibration")
    assert held["v(gsel0)"] == held["v(gph4)"] == [(0.0, 1e-3)]
    assert all(held[idealdeck.gate(name)] == [] for name in ("SEL1", "SEL2", "SEL3", "PH1", "PH2", "PH3"))
    with pytest.raises(ValueError):
        idealdeck.schedule(NOMINAL, 1e-3, mode="reset")


@pytest.mark.parametrize("factor", [0.64, 1.0, 1.55])
def test_calibrated_cutoff_lands_within_quantisation_of_40_hz(tmp_path, factor):
    filt = scaled(NOMINAL, factor)
    result = calibrate.calibrate(calibration_tau(filt, tmp_path / "cal"), zmodel.x_for_cutoff(NOMINAL))
    assert not result.clamped
    samples = step_cutoff(filt, result.code, tmp_path / "run")
    cutoff = measure.f3db_from_step(samples, FRAME)
    print(f"\nRC x {factor}: tau {result.tau * 1e6:.2f} us, N {result.n}, code {result.code}, "
          f"cutoff {cutoff:.3f} Hz")
    assert abs(cutoff / 40.0 - 1) <= 0.5 / result.n + 0.001


def test_half_r_clamps_and_misses_the_cutoff_row(tmp_path):
    # with the design's charge sharing half of R needs about 46 clocks, just below BASE
    filt = scaled(DESIGN, 0.5)
    result = calibrate.calibrate(calibration_tau(filt, tmp_path / "cal"), zmodel.x_for_cutoff(DESIGN))
    assert result.clamped and result.code == 0

    # at 2 us ngspice steps over the 1 ns gate edges of two of these 9.8 us windows, which the window check refuses
    cutoff = measure.f3db_from_step(step_cutoff(filt, result.code, tmp_path / "run", max_step=1e-6), FRAME)
    print(f"\nhalf R: tau {result.tau * 1e6:.2f} us, N {result.n_exact:.1f} clamped to {result.n}, "
          f"cutoff {cutoff:.3f} Hz")
    assert not 38.0 <= cutoff <= 42.0
    assert cutoff == pytest.approx(zmodel.f3db(filt, timing.BASE), rel=0.005)


def test_step_attenuation_agrees_with_a_400_hz_tone(tmp_path):
    code = CODE_100
    step = measure.attenuation_from_step(step_cutoff(NOMINAL, code, tmp_path / "step"), FRAME, 400.0)

    amplitude, settle, periods = 0.2, 80e-3, 10
    t_stop = PRESET + settle + periods / 400.0 + FRAME
    out = idealdeck.simulate(NOMINAL, tmp_path / "tone", ["v(h4)"], t_stop=t_stop, code=code, vin=1.0,
                             tone=(amplitude, 400.0, PRESET), preset=PRESET, reltol=1e-5)
    count = int(round(periods / 400.0 / FRAME))
    start = PRESET + round(settle / FRAME) * FRAME - 10e-9
    samples = measure.frame_samples(out["time"], out["v(h4)"], start, FRAME, count)
    tone = measure.sampled_tone_amplitude(samples, periods)
    print(f"\n400 Hz: {step:.3f} dB from the step, {20 * math.log10(amplitude / tone):.3f} dB from the tone")
    assert abs(20 * math.log10(amplitude / tone) - step) < 0.5


def test_settling_test_refuses_a_start_without_the_preset(tmp_path):
    t, v = frame_record(NOMINAL, CODE_100, tmp_path / "cold", start=0.7, preset=0.0)
    with pytest.raises(measure.MeasureError):
        measure.require_settled(t, v, T_STEP, 2 * FRAME, 1e-3)


def test_preset_brings_every_hold_node_to_the_input(tmp_path):
    t, v = frame_record(NOMINAL, CODE_100, tmp_path / "warm", start=0.7, preset=5e-3,
                        step=(5e-3 + 4 * FRAME - 10e-9, 0.2))
    assert measure.settled(t, v, 5e-3 + 4 * FRAME - 10e-9, 2 * FRAME, 1e-3)


def test_input_near_4_khz_aliases_into_the_band(tmp_path):
    # second review, case 2: a 4,010 Hz input reaches VOUT as 10 Hz at nearly full level
    amplitude, frequency, settle = 0.01, 4010.0, 50e-3
    t_stop = PRESET + settle + 0.1 + FRAME
    out = idealdeck.simulate(NOMINAL, tmp_path / "alias", ["v(h4)"], t_stop=t_stop, code=CODE_100, vin=1.0,
                             tone=(amplitude, frequency, PRESET), preset=PRESET, max_step=2e-6)
    count = int(round(0.1 / FRAME))
    start = PRESET + round(settle / FRAME) * FRAME - 10e-9
    samples = measure.frame_samples(out["time"], out["v(h4)"], start, FRAME, count)
    alias = measure.sampled_tone_amplitude(samples, 1)
    gain_db = 20 * math.log10(alias / amplitude)
    model = zmodel.response(NOMINAL, timing.on_clocks(CODE_100), [10.0])[0]
    print(f"\nalias of 4,010 Hz at 10 Hz: {gain_db:.3f} dB, model at 10 Hz {20 * math.log10(abs(model)):.3f} dB")
    assert gain_db > -1.0
    assert gain_db == pytest.approx(20 * math.log10(abs(model)), abs=0.3)


def test_selector_offset_reaches_c4_as_the_model_counts_it(tmp_path):
    # from the preset every hold node starts at VIN, and the offset builds up stage by stage
    code = 92 - timing.BASE
    t_stop = PRESET + OFFSET_FRAMES * FRAME
    out = idealdeck.simulate(DESIGN, tmp_path / "run", ["v(h4)"], t_stop=t_stop, code=code, vin=1.0,
                             preset=PRESET, offset=OFFSET_V)
    t, v = out["time"], out["v(h4)"]
    measure.require_settled(t, v, t_stop, 4 * FRAME, 1e-3 * OFFSET_V)
    held = (v[-1] - 1.0) / OFFSET_V
    model = zmodel.offset_passes(DESIGN, timing.on_clocks(code))
    print(f"\nselector offsets on C4: simulated {held:.4f}, model {model:.4f}")
    assert held == pytest.approx(model, rel=0.005)
    # four passes without charge sharing would be 8% off
    assert abs(held - 4.0) > 0.05 * 4.0
