import itertools
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import i0

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import pulling  # noqa: E402
import spice  # noqa: E402

OMEGA = 2 * math.pi * spice.FREQUENCY
C0 = 1.3e-12
RATED = 7e-12


def load_of(capacitance):
    return pulling.capacitive_load(-1 / (OMEGA * capacitance))


# frequency solver

def test_rated_load_gives_the_tuned_frequency():
    frequency = pulling.oscillation_frequency(load_of(C0 + RATED))
    assert abs(pulling.ppm(frequency)) < 0.1


def test_solver_meets_the_equation_for_a_load_with_inductance():
    # C in series with L: w^2 (Lm + L) = 1 / Cm + 1 / C has a closed form
    capacitance, inductance = 8.0e-12, 50.0
    frequency = pulling.oscillation_frequency(
        lambda f: 2 * math.pi * f * inductance - 1 / (2 * math.pi * f * capacitance))
    expected = math.sqrt((1 / spice.CM + 1 / capacitance) / (spice.LM + inductance)) / (2 * math.pi)
    assert frequency == pytest.approx(expected, rel=1e-12)
    balance = pulling.arm_reactance(frequency) + 2 * math.pi * frequency * inductance \
        - 1 / (2 * math.pi * frequency * capacitance)
    assert abs(balance) < 1e-3


@pytest.mark.parametrize("change", [0.01, -0.01])
def test_one_percent_of_load_gives_the_textbook_pulling(change):
    step = change * RATED
    before = pulling.oscillation_frequency(load_of(C0 + RATED))
    after = pulling.oscillation_frequency(load_of(C0 + RATED + step))
    textbook = -spice.CM / (2 * (C0 + RATED) ** 2) * step
    assert (after - before) / before == pytest.approx(textbook, rel=0.02)
    assert np.sign(after - before) == -np.sign(change)


def test_first_order_correction_scales_the_reactance_as_a_capacitor():
    load = pulling.capacitive_load(-600e3, 32768.0)
    assert load(32768.0) == pytest.approx(-600e3)
    assert load(2 * 32768.0) == pytest.approx(-300e3)


def test_measured_reactance_agrees_with_the_pure_capacitor_it_stands_for():
    capacitance = 8.157e-12
    exact = pulling.oscillation_frequency(lambda f: -1 / (2 * math.pi * f * capacitance))
    assert pulling.oscillation_frequency(load_of(capacitance)) == pytest.approx(exact, rel=1e-13)


@pytest.mark.parametrize("reactance", [0.0, 600e3, float("nan"), "garbled", None])
def test_a_load_that_is_not_capacitive_or_not_a_number_fails(reactance):
    with pytest.raises(ValueError):
        pulling.capacitive_load(reactance)


def test_a_load_returning_nan_fails():
    with pytest.raises(ValueError, match="not finite"):
        pulling.oscillation_frequency(lambda f: float("nan"))


def test_a_load_with_no_resonance_in_reach_fails():
    with pytest.raises(ValueError, match="no resonance"):
        pulling.oscillation_frequency(lambda f: 1e12)


@pytest.mark.parametrize("lm, cm", [(0.0, 3e-15), (7866.4, -3e-15), ("x", 3e-15)])
def test_a_bad_arm_fails(lm, cm):
    with pytest.raises(ValueError):
        pulling.oscillation_frequency(load_of(C0 + RATED), lm, cm)


# spread over the supplies

def test_pulling_is_the_spread_over_the_mean_in_any_order():
    frequencies = [32768.0 * (1 + 1.0e-6), 32768.0 * (1 - 0.5e-6), 32768.0]
    mean = np.mean(frequencies)
    for order in itertools.permutations(frequencies):
        assert pulling.pulling_ppm(order) == pytest.approx(1e6 * 1.5e-6 * 32768.0 / mean, rel=1e-9)


@pytest.mark.parametrize("frequencies", [[32768.0], [32768.0, float("nan")], [32768.0, -1.0],
                                         ["a", "b"], []])
def test_pulling_of_missing_or_garbled_frequencies_fails(frequencies):
    with pytest.raises(ValueError):
        pulling.pulling_ppm(frequencies)


def test_ppm_sign():
    assert pulling.ppm(32768.0 * (1 + 2e-6)) == pytest.approx(2.0, rel=1e-6)
    assert pulling.ppm(32768.0 * (1 - 2e-6)) == pytest.approx(-2.0, rel=1e-6)


# model's steady state

GOOD = {"gate_pp": 0.282, "drive_current": 0.37e-6, "core_current": 92e-9, "rneg": 70e3}


def test_model_state_keeps_the_three_figures():
    assert pulling.model_state(GOOD) == {"gate_pp": 0.282, "drive_current": 0.37e-6,
                                         "core_current": 92e-9}


@pytest.mark.parametrize("key", ["gate_pp", "drive_current", "core_current"])
def test_model_state_without_a_figure_fails(key):
    result = {name: value for name, value in GOOD.items() if name != key}
    with pytest.raises(ValueError, match=f"no {key}"):
        pulling.model_state(result)


@pytest.mark.parametrize("key, value", [("gate_pp", "282 mV"), ("drive_current", float("nan")),
                                        ("core_current", -92e-9), ("gate_pp", 282.0),
                                        ("core_current", 92.0), ("drive_current", None)])
def test_model_state_with_a_garbled_figure_fails(key, value):
    with pytest.raises(ValueError):
        pulling.model_state(dict(GOOD, **{key: value}))


def test_model_state_that_is_no_dict_fails():
    with pytest.raises(ValueError, match="not a dict"):
        pulling.model_state((0.282, 0.37e-6, 92e-9))


# large-signal gate level

SLOPE = 0.035


def exponential(gate):
    return 1e-9 * np.exp((gate - 0.3) / SLOPE)


@pytest.mark.parametrize("amplitude", [0.0, 0.07, 0.14, 0.18])
def test_gate_level_follows_the_bessel_shift(amplitude):
    gate = np.arange(0.05, 1.0, 0.005)
    rest = 0.48
    level = pulling.steady_gate_level(gate, exponential(gate), amplitude, float(exponential(rest)))
    assert level == pytest.approx(rest - SLOPE * math.log(i0(amplitude / SLOPE)), abs=2e-5)


def test_gate_level_falls_with_amplitude():
    gate = np.arange(0.05, 1.0, 0.005)
    target = float(exponential(0.48))
    small = pulling.steady_gate_level(gate, exponential(gate), 0.10, target)
    large = pulling.steady_gate_level(gate, exponential(gate), 0.15, target)
    assert large < small < 0.48


def test_gate_level_outside_the_sweep_fails():
    gate = np.arange(0.40, 0.60, 0.005)
    with pytest.raises(ValueError):
        pulling.steady_gate_level(gate, exponential(gate), 0.14, float(exponential(0.45)))


@pytest.mark.parametrize("case", ["negative", "falling", "nan", "short", "ragged"])
def test_gate_level_from_a_garbled_sweep_fails(case):
    gate = np.arange(0.05, 1.0, 0.005)
    current = exponential(gate)
    if case == "negative":
        current[40] = -1e-12
    elif case == "falling":
        gate = gate[::-1]
    elif case == "nan":
        current[10] = np.nan
    elif case == "short":
        gate, current = gate[:2], current[:2]
    else:
        current = current[:-1]
    with pytest.raises(ValueError):
        pulling.steady_gate_level(gate, current, 0.14, 92e-9)


def test_presets_add_the_swing_to_the_level():
    gate = np.arange(0.05, 1.0, 0.005)
    rest = {"gate": gate, "current": exponential(gate), "xi": 0.48, "xo": 0.483,
            "xi_im": -384e3, "xo_im": 219e3}
    state = {"gate_pp": 0.28, "drive_current": 0.37e-6, "core_current": float(exponential(0.48))}
    start = pulling.presets(rest, state)
    level = 0.48 - SLOPE * math.log(i0(0.14 / SLOPE))
    assert start["xi"] == pytest.approx(level - 0.37e-6 * 384e3, abs=1e-4)
    assert start["xo"] == pytest.approx(level + 0.003 + 0.37e-6 * 219e3, abs=1e-4)


# windows of the driven record

def record(periods, impedance, current, xi_start, xi_end, seed=5):
    steps = np.random.default_rng(seed).uniform(1.0, 3.0, periods * 200)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time *= periods * spice.PERIOD / time[-1]
    phase = OMEGA * time
    difference = np.real(impedance * -1j * current * np.exp(1j * phase))
    xo = 0.43 + 0.08 * np.sin(phase)
    xi = xi_start + (xi_end - xi_start) * time / time[-1] + xo - 0.43 + difference
    return time, {"v(xi)": xi, "v(xo)": xo, "i(vxo)": np.full(time.size, 92e-9)}


def test_windows_give_the_impedance_and_dc_oldest_first():
    impedance = -80e3 - 595e3j
    time, waves = record(20, impedance, 0.37e-6, 0.40, 0.42)
    result = pulling.windows(time, waves, 0.37e-6)
    assert len(result) == 2
    assert result[0]["xi"] == pytest.approx(0.405, abs=2e-4)
    assert result[1]["xi"] == pytest.approx(0.415, abs=2e-4)
    for window in result:
        assert window["xo"] == pytest.approx(0.43, abs=1e-4)
        assert window["core"] == pytest.approx(92e-9, rel=1e-6)
        # the ramp of xi's DC leaks a little into the fundamental
        assert window["impedance"].imag == pytest.approx(impedance.imag, rel=2e-3)
        assert window["impedance"].real == pytest.approx(impedance.real, rel=2e-2)


def test_windows_keep_the_sign_of_the_reactance():
    time, waves = record(10, -80e3 + 595e3j, 0.37e-6, 0.41, 0.41)
    (window,) = pulling.windows(time, waves, 0.37e-6)
    assert window["impedance"].imag == pytest.approx(595e3, rel=1e-3)


def test_windows_of_a_garbled_record_fail():
    time, waves = record(20, -80e3 - 595e3j, 0.37e-6, 0.41, 0.41)
    waves["v(xi)"][300] = np.nan
    with pytest.raises(ValueError):
        pulling.windows(time, waves, 0.37e-6)


# settling

def window(xi, xo, frequency_ppm):
    return {"xi": xi, "xo": xo, "frequency": 32768.0 * (1 + 1e-6 * frequency_ppm)}


def test_settled_inside_both_limits():
    done, drift, change = pulling.settled(window(0.4150, 0.4260, 3.240), window(0.4155, 0.4275, 3.245))
    assert done
    assert drift == pytest.approx(1.5e-3, abs=1e-9)
    assert change == pytest.approx(0.005, abs=1e-6)


@pytest.mark.parametrize("previous, last", [
    (window(0.415, 0.420, 3.24), window(0.415, 0.4225, 3.24)),
    (window(0.415, 0.4225, 3.24), window(0.415, 0.420, 3.24)),
    (window(0.418, 0.426, 3.24), window(0.415, 0.426, 3.24)),
    (window(0.415, 0.426, 3.24), window(0.415, 0.426, 3.26)),
    (window(0.415, 0.426, 3.26), window(0.415, 0.426, 3.24)),
])
def test_not_settled_when_either_moves(previous, last):
    done, _, _ = pulling.settled(previous, last)
    assert not done


def test_supply_labels():
    assert [pulling.label(vdd) for vdd in pulling.SUPPLIES] == ["1v1", "1v2", "1v3"]
