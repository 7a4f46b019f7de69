import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

THERMAL = 0.02585
FREQUENCY = 32768.0
PERIOD = 1 / FREQUENCY


# parameter defaults

def test_defaults_of_the_mirror():
    defaults = fit.va_defaults("core_mirror_model")
    assert defaults["start"] == pytest.approx(0.5e-9)
    assert defaults["sense"] == pytest.approx(1e6)
    assert defaults["ratio"] == pytest.approx(8)


def test_defaults_of_an_unknown_module_fail():
    with pytest.raises(ValueError):
        fit.va_defaults("nokit_model")


# amplifier

AMP = {"specific_current": 150e-9, "threshold": 0.47, "slope": 1.3, "dibl": 0.01}


def amp_grid(parameters):
    gate, drain = np.meshgrid(np.arange(0.30, 0.851, 0.01), np.arange(0.05, 1.01, 0.05))
    gate, drain = gate.ravel(), drain.ravel()
    current = fit.ekv_current(gate, drain, thermal=THERMAL, **parameters)
    return gate, drain, current


def test_amp_recovers_known_transistor():
    parameters, rms = fit.fit_amp(*amp_grid(AMP), THERMAL)
    assert rms < 1e-3
    assert parameters["specific_current"] == pytest.approx(AMP["specific_current"], rel=0.02)
    assert parameters["threshold"] == pytest.approx(AMP["threshold"], abs=2e-3)
    assert parameters["slope"] == pytest.approx(AMP["slope"], rel=0.01)
    assert parameters["dibl"] == pytest.approx(AMP["dibl"], abs=2e-3)


def test_amp_tells_a_doubled_current():
    doubled = dict(AMP, specific_current=2 * AMP["specific_current"])
    parameters, _ = fit.fit_amp(*amp_grid(doubled), THERMAL)
    assert parameters["specific_current"] == pytest.approx(2 * AMP["specific_current"], rel=0.02)


def test_amp_rejects_garbled_input():
    gate, drain, current = amp_grid(AMP)
    with pytest.raises(ValueError):
        fit.fit_amp([], [], [], THERMAL)
    with pytest.raises(ValueError):
        fit.fit_amp(gate, drain, np.where(gate > 0.5, np.nan, current), THERMAL)
    with pytest.raises(ValueError):
        fit.fit_amp(gate, drain[:-1], current, THERMAL)
    with pytest.raises(ValueError):
        fit.fit_amp(gate, drain, current * 1e-6, THERMAL)


def test_amp_rejects_a_curve_of_another_shape():
    gate, drain, current = amp_grid(AMP)
    with pytest.raises(RuntimeError):
        fit.fit_amp(gate, drain, current * np.exp(0.5 * np.sin(40 * gate)), THERMAL)


# servo

SERVO = {"servo_tail": 2.1e-9, "servo_sink": 1.1e-9, "servo_slope": 1.3, "servo_offset": 4e-3}


def servo_curve(parameters):
    difference = np.arange(-0.25, 0.2501, 0.002)
    return difference, fit.servo_current(difference, thermal=THERMAL, **parameters)


@pytest.mark.parametrize("offset", [4e-3, -4e-3])
def test_servo_recovers_known_pair(offset):
    parameters, rms = fit.fit_servo(*servo_curve(dict(SERVO, servo_offset=offset)), THERMAL)
    assert rms < 1e-3
    assert parameters["servo_tail"] == pytest.approx(SERVO["servo_tail"], rel=0.01)
    assert parameters["servo_sink"] == pytest.approx(SERVO["servo_sink"], rel=0.01)
    assert parameters["servo_slope"] == pytest.approx(SERVO["servo_slope"], rel=0.02)
    assert parameters["servo_offset"] == pytest.approx(offset, abs=0.5e-3)


def test_servo_rejects_a_falling_or_broken_curve():
    difference, current = servo_curve(SERVO)
    with pytest.raises(ValueError):
        fit.fit_servo(difference, -current, THERMAL)
    with pytest.raises(ValueError):
        fit.fit_servo(difference[::-1], current[::-1], THERMAL)
    with pytest.raises(ValueError):
        fit.fit_servo(difference[:5], current[:5], THERMAL)
    with pytest.raises(ValueError):
        fit.fit_servo(difference, np.full_like(current, np.inf), THERMAL)


# regulator, small signal

COUPLING = {"r1": 13e6, "cc": 1.7e-12, "cga": 0.21e-12}


def test_coupling_recovers_known_network():
    frequency = np.logspace(np.log10(3e3), 6, 51)
    gain = fit.coupling(frequency, **COUPLING)
    admittance = fit.gate_admittance(frequency, cxi=30e-15, **COUPLING)
    parameters, cxi, rms = fit.fit_coupling(frequency, gain, admittance)
    assert rms < 1e-4
    for name, value in COUPLING.items():
        assert parameters[name] == pytest.approx(value, rel=0.01)
    assert cxi == pytest.approx(30e-15, rel=0.05)


def test_coupling_rejects_garbled_input():
    frequency = np.logspace(np.log10(3e3), 6, 51)
    gain = fit.coupling(frequency, **COUPLING)
    admittance = fit.gate_admittance(frequency, **COUPLING)
    with pytest.raises(ValueError):
        fit.fit_coupling(frequency, gain[:-1], admittance)
    with pytest.raises(ValueError):
        fit.fit_coupling(frequency[::-1], gain, admittance)
    with pytest.raises(ValueError):
        fit.fit_coupling(frequency, 2 * gain / np.abs(gain), admittance)
    with pytest.raises(ValueError):
        fit.fit_coupling([], [], [])


def test_filter_capacitance_removes_the_r1_branch():
    omega = 2 * math.pi * FREQUENCY
    branch = 1 / (COUPLING["r1"] + 1 / (1j * omega * (COUPLING["cc"] + COUPLING["cga"])))
    measured = 29e-12 + branch.imag / omega
    assert fit.filter_capacitance(measured * 1e12, **COUPLING) == pytest.approx(29e-12, rel=1e-6)
    with pytest.raises(ValueError):
        fit.filter_capacitance(-1.0, **COUPLING)


# regulator, Bessel law

LAW = {"slope": 1.6, "unit_count": 8.0, "rb": 0.9e6}


def test_branch_current_without_swing_or_sink():
    current = fit.branch_current(0.0, start=0.0, return_ratio=1.0, gain=0.9, thermal=THERMAL, **LAW)
    assert current == pytest.approx(THERMAL * math.log(8) / 0.9e6, rel=1e-6)


def test_branch_current_falls_to_the_sink_floor():
    peaks = np.linspace(0, 0.3, 16)
    current = fit.branch_current(peaks, start=0.5e-9, return_ratio=1.0, gain=0.9, thermal=THERMAL, **LAW)
    assert np.all(np.diff(current) < 0)
    # far beyond the steady amplitude I = start / (I0 / K - 1), the start-up sink alone
    x = 0.9 * 0.3 / (LAW["slope"] * THERMAL)
    floor = 0.5e-9 / (np.i0(x) / 8 - 1)
    assert current[-1] == pytest.approx(floor, rel=0.05)


def law_curve(parameters, start=0.53e-9):
    peaks = np.array([0.0, 0.04, 0.07, 0.09, 0.105, 0.12, 0.13, 0.141, 0.152, 0.17])
    return peaks, fit.branch_current(peaks, start=start, return_ratio=1.0, gain=0.875, thermal=THERMAL,
                                     **parameters)


@pytest.mark.parametrize("parameters", [LAW, {"slope": 2.4, "unit_count": 3.0, "rb": 0.45e6}])
def test_regulator_recovers_known_law(parameters):
    peaks, branch = law_curve(parameters)
    found, rms = fit.fit_regulator(peaks, branch, 0.53e-9, 1.0, 0.875, THERMAL)
    assert rms < 1e-3
    for name, value in parameters.items():
        assert found[name] == pytest.approx(value, rel=0.03)


def test_regulator_rejects_garbled_curves():
    peaks, branch = law_curve(LAW)
    with pytest.raises(ValueError):
        fit.fit_regulator(peaks, branch[::-1], 0.53e-9, 1.0, 0.875, THERMAL)
    with pytest.raises(ValueError):
        fit.fit_regulator(peaks[::-1], branch[::-1], 0.53e-9, 1.0, 0.875, THERMAL)
    with pytest.raises(ValueError):
        fit.fit_regulator(peaks[:3], branch[:3], 0.53e-9, 1.0, 0.875, THERMAL)
    with pytest.raises(ValueError):
        fit.fit_regulator(peaks, -branch, 0.53e-9, 1.0, 0.875, THERMAL)
    with pytest.raises(ValueError):
        fit.fit_regulator(peaks, branch, -1e-9, 1.0, 0.875, THERMAL)


def test_regulator_rejects_a_curve_the_law_cannot_follow():
    peaks, branch = law_curve(LAW)
    with pytest.raises(RuntimeError):
        fit.fit_regulator(peaks, branch * np.array([1, 2, 1, 2, 1, 2, 1, 2, 1, 1]), 0.53e-9, 1.0, 0.875, THERMAL)


def test_unit_current_puts_ma_at_its_current():
    current = fit.unit_current(0.39, 62e-9, 0.5e-9, 1.0, 1.4, THERMAL)
    ma = current * math.exp(0.39 / (1.4 * THERMAL)) * (1 - math.exp(-0.39 / THERMAL))
    assert ma == pytest.approx(62.5e-9, rel=1e-9)


def test_unit_current_with_swing_takes_the_bessel_factor():
    x = 0.9 * 0.14 / (1.4 * THERMAL)
    still = fit.unit_current(0.26, 11e-9, 0.5e-9, 1.0, 1.4, THERMAL)
    swinging = fit.unit_current(0.26, 11e-9, 0.5e-9, 1.0, 1.4, THERMAL, 0.14, 0.9)
    assert still / swinging == pytest.approx(np.i0(x), rel=1e-9)


# staircase of the regulator's drive

def staircase(final, change, rate):
    """Waveforms of a staircase whose branch current approaches `final` by `change` e^(-rate t)
    in every segment."""
    peaks = [0.0, 0.05, 0.1]
    segments, _ = fit.regulator_schedule(peaks, (6, 12, 12))
    time = np.linspace(0, segments[-1][1], 64 * 30 + 1)
    branch = np.empty_like(time)
    gate = np.empty_like(time)
    for index, (start, stop) in enumerate(segments):
        # the drive's ramp starts at a segment's end, so the sample there is still the old level
        inside = ((time > start) | (time == 0)) & (time <= stop)
        branch[inside] = final[index] + change[index] * np.exp(-rate * (time[inside] - start))
        gate[inside] = 0.5 + peaks[index] * np.sin(2 * math.pi * FREQUENCY * time[inside])
    waves = {"v(xi)": gate, "v(xreg.ga)": gate, "v(ia)": 0.3 + 1e6 * branch,
             "i(vbranch)": branch, "i(vout)": 8 * branch, "i(vstart)": np.full_like(time, 0.5e-9)}
    return time, waves, segments, peaks


def test_settled_staircase_reads_its_levels():
    final = [60e-9, 40e-9, 20e-9]
    time, waves, segments, peaks = staircase(final, [0, 0, 0], 1.0)
    values, moved = fit.segment_values(time, waves, segments)
    assert values["branch"] == pytest.approx(final, rel=1e-6)
    assert values["core"] == pytest.approx(8 * np.array(final), rel=1e-6)
    assert values["gate_peak"] == pytest.approx(peaks, abs=1e-4)
    assert moved == 0


def test_slow_staircase_is_extrapolated():
    final = [60e-9, 40e-9, 20e-9]
    time, waves, segments, _ = staircase(final, [0, 10e-9, 10e-9], 5e3)
    values, moved = fit.segment_values(time, waves, segments)
    assert values["branch"] == pytest.approx(final, rel=0.01)
    assert moved > 0.02


def test_staircase_that_does_not_settle_fails():
    time, waves, segments, _ = staircase([60e-9, 40e-9, 20e-9], [0, 0, 0], 1.0)
    waves["i(vbranch)"] = waves["i(vbranch)"] * (1 + 3e4 * time)
    with pytest.raises(RuntimeError):
        fit.segment_values(time, waves, segments)


def test_schedule_needs_a_length_for_every_amplitude():
    with pytest.raises(ValueError):
        fit.regulator_schedule([0.0, 0.1], (4,))


# mirror

def mirror_sweep():
    bench = np.arange(1e-9, 80.1e-9, 1e-9)
    start = np.full_like(bench, 0.53e-9)
    total = bench + start
    return bench, start, 1.01 * total, 8.04 * total, 0.6 + 1e6 * total


def test_mirror_reads_its_ratios():
    found = fit.fit_mirror(*mirror_sweep(), at=12e-9)
    assert found["ratio"] == pytest.approx(8.04)
    assert found["return_ratio"] == pytest.approx(1.01)
    assert found["start"] == pytest.approx(0.53e-9)


def test_mirror_rejects_garbled_sweeps():
    bench, start, returned, output, diode = mirror_sweep()
    with pytest.raises(ValueError):
        fit.fit_mirror(bench, start, returned, output, diode, at=200e-9)
    with pytest.raises(ValueError):
        fit.fit_mirror(bench[::-1], start, returned, output, diode, at=12e-9)
    with pytest.raises(ValueError):
        fit.fit_mirror(bench, start, -returned, output, diode, at=12e-9)
    with pytest.raises(ValueError):
        fit.fit_mirror(bench[:2], start[:2], returned[:2], output[:2], diode[:2], at=1.6e-9)


def test_diode_drop_puts_bp_where_measured():
    assert fit.diode_drop(0.44, 62e-9, 1e6) == pytest.approx(0.378)
    with pytest.raises(ValueError):
        fit.diode_drop(0.05, 62e-9, 1e6)


@pytest.mark.parametrize("compliance", [0.05, 0.12])
def test_compliance_recovered(compliance):
    headroom = np.arange(0, 0.6, 0.002)
    current = 500e-9 * (1 - np.exp(-headroom / compliance))
    found, rms = fit.fit_compliance(headroom, current)
    assert found == pytest.approx(compliance, rel=0.01)
    assert rms < 1e-3


def test_compliance_needs_the_drop():
    headroom = np.arange(0.4, 0.6, 0.002)
    with pytest.raises(ValueError):
        fit.fit_compliance(headroom, 500e-9 * (1 - np.exp(-headroom / 0.05)))
    with pytest.raises(ValueError):
        fit.fit_compliance([], [])


# squarer

def hysteretic_ramp(up, down, rises):
    difference = np.concatenate([np.linspace(-0.06, 0.06, 601), np.linspace(0.06, -0.06, 601)[1:]])
    high = np.empty_like(difference)
    state = not rises
    for index, value in enumerate(difference):
        if value > up:
            state = rises
        elif value < down:
            state = not rises
        high[index] = 1.2 if state else 0.0
    return difference, high


@pytest.mark.parametrize("rises", [True, False])
def test_trip_points_in_both_polarities(rises):
    up, down, found = fit.trip_points(*hysteretic_ramp(0.025, -0.015, rises), 0.6)
    assert up == pytest.approx(0.025, abs=2e-4)
    assert down == pytest.approx(-0.015, abs=2e-4)
    assert found is rises


def test_trip_points_reject_a_runt():
    difference, high = hysteretic_ramp(0.025, -0.015, True)
    high[300:305] = 1.2 - high[300:305]
    with pytest.raises(ValueError):
        fit.trip_points(difference, high, 0.6)
    with pytest.raises(ValueError):
        fit.trip_points(difference[:601], high[:601], 0.6)


def test_squarer_state_delay_of_a_fast_state():
    # a state that settles between flips crosses zero tau ln 2 after its trip point
    tau, hysteresis, amplitude = 1e-6, 0.02, 0.2
    found = fit.squarer_state_delay(tau, hysteresis, 0.0, 1e-4, amplitude)
    trip = math.asin(hysteresis / amplitude) / (2 * math.pi * FREQUENCY)
    assert found == pytest.approx(trip + tau * math.log(2), rel=0.02)


def test_squarer_recovers_signs_and_delay():
    tau = 3e-6
    delay = fit.squarer_state_delay(tau, 0.02, 0.005, 1e-3, 0.2)
    found, model = fit.fit_squarer(0.025, -0.015, delay, 0.2)
    assert found["hysteresis"] == pytest.approx(0.02)
    assert found["offset"] == pytest.approx(0.005)
    assert found["delay"] == pytest.approx(tau, rel=0.02)
    assert model == pytest.approx(delay, rel=1e-3)


def test_squarer_delay_is_capped_by_the_swing():
    found, model = fit.fit_squarer(0.02, -0.02, 0.4 * PERIOD, 0.2)
    assert found["delay"] == pytest.approx(PERIOD / (4 * math.atanh(fit.SQUARER_SWING)))
    assert model < 0.4 * PERIOD


def test_squarer_rejects_swapped_or_broken_input():
    with pytest.raises(ValueError):
        fit.fit_squarer(-0.015, 0.025, 5e-6, 0.2)
    with pytest.raises(ValueError):
        fit.fit_squarer(0.025, -0.015, float("nan"), 0.2)
    with pytest.raises(ValueError):
        fit.fit_squarer(0.025, -0.015, 1e-9, 0.2)
    with pytest.raises(ValueError):
        fit.fit_squarer(0.25, -0.015, 5e-6, 0.2)


def test_tone_delay_of_a_lagging_square():
    time = np.linspace(0, 6 * PERIOD, 6 * 2000 + 1)
    lag = 4e-6
    difference = 0.2 * np.sin(2 * math.pi * FREQUENCY * time)
    output = np.where(np.sin(2 * math.pi * FREQUENCY * (time - lag)) > 0, 0.0, 1.2)
    assert fit.tone_delay(time, difference, output, 0.6) == pytest.approx(lag, abs=PERIOD / 2000)
    with pytest.raises(ValueError):
        fit.tone_delay(time, difference, np.zeros_like(time), 0.6)
    with pytest.raises(ValueError):
        fit.tone_delay(time[::-1], difference, output, 0.6)
