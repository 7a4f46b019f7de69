import cmath
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CASES = ROOT / "tests" / "cases"
F0 = 32768.0


def uneven_time(start, stop, count, seed):
    # steps spread over a 1:20 range, as ngspice's are
    steps = np.random.default_rng(seed).uniform(1.0, 20.0, count)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return start + (time - start) * (stop - start) / (time[-1] - start)


# read_wrdata

def test_wrdata_transient_matches_rc_answer():
    data = measure.read_wrdata(CASES / "rc_tran.wrdata", ["v(in)", "v(out)"])
    assert set(data) == {"time", "v(in)", "v(out)"}
    assert data["time"].size == data["v(out)"].size == 71
    assert data["time"][-1] == pytest.approx(6e-6)

    # ramp from 1 us to 2 us into RC = 1 us, then flat
    expected = 1 - (math.e - 1) * math.exp(-5)
    assert data["v(in)"][-1] == pytest.approx(1.0)
    assert data["v(out)"][-1] == pytest.approx(expected, abs=1e-3)


def test_wrdata_ac_is_complex():
    data = measure.read_wrdata(CASES / "rc_ac.wrdata", ["V(OUT)", "v(in)"])
    frequency = data["frequency"]
    expected = 1 / (1 + 2j * math.pi * frequency * 1e-6)
    assert np.allclose(data["V(OUT)"], expected, rtol=1e-6)
    assert np.all(data["V(OUT)"].imag < 0)
    assert np.allclose(data["v(in)"], 1.0)


def test_wrdata_format_of_installed_ngspice(tmp_path):
    shutil.copy(CASES / "rc_lowpass.spice", tmp_path)
    result = subprocess.run(["ngspice", "-b", "rc_lowpass.spice"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    fresh = measure.read_wrdata(tmp_path / "rc_tran.wrdata", ["v(out)"])
    stored = measure.read_wrdata(CASES / "rc_tran.wrdata", ["v(out)"])
    assert np.allclose(fresh["time"], stored["time"], rtol=1e-6, atol=0)
    assert np.allclose(fresh["v(out)"], stored["v(out)"], rtol=1e-6, atol=1e-12)


@pytest.mark.parametrize("name, message", [
    ("wrdata_ragged.wrdata", "line 3 has 2 columns, header has 3"),
    ("wrdata_garbled.wrdata", "line 3 is not numeric"),
    ("wrdata_nan.wrdata", "NaN"),
    ("wrdata_no_names.wrdata", "set wr_vecnames"),
    ("wrdata_pairs.wrdata", "set wr_singlescale"),
    ("wrdata_header_only.wrdata", "no data rows"),
    ("wrdata_empty.wrdata", "empty wrdata file"),
    ("no_such_file.wrdata", "no such wrdata file"),
])
def test_wrdata_bad_files_fail(name, message):
    with pytest.raises(ValueError, match=message):
        measure.read_wrdata(CASES / name, ["v(in)"])


def test_wrdata_missing_vector_fails():
    with pytest.raises(ValueError, match=r"no vector 'v\(xi\)'"):
        measure.read_wrdata(CASES / "rc_tran.wrdata", ["v(out)", "v(xi)"])


# fundamental

def test_fundamental_on_uneven_steps():
    time = uneven_time(1.234e-5, 1.234e-5 + 5.3 / F0, 3000, seed=1)
    omega = 2 * math.pi * F0
    signal = (0.6 + 0.3 * np.cos(omega * time + 0.7) + 0.05 * np.cos(2 * omega * time + 0.3)
              + 0.02 * np.sin(3 * omega * time))
    amplitude, dc = measure.fundamental(time, signal, F0)
    assert abs(amplitude - 0.3 * cmath.exp(0.7j)) < 3e-4
    assert dc == pytest.approx(0.6, abs=3e-4)


def test_fundamental_phase_of_a_sine():
    time = uneven_time(0.0, 4 / F0, 2000, seed=2)
    amplitude, dc = measure.fundamental(time, 0.25 * np.sin(2 * math.pi * F0 * time), F0)
    assert abs(amplitude - (-0.25j)) < 3e-4
    assert dc == pytest.approx(0.0, abs=3e-4)


def test_fundamental_uses_the_last_periods():
    time = uneven_time(0.0, 5 / F0, 4000, seed=3)
    level = np.where(time < 3 / F0, 0.1, 0.3)
    signal = level * np.cos(2 * math.pi * F0 * time)
    amplitude, _ = measure.fundamental(time, signal, F0, periods=2)
    assert abs(amplitude - 0.3) < 3e-4


@pytest.mark.parametrize("time, signal, periods, message", [
    (np.linspace(0, 0.5 / F0, 50), np.zeros(50), None, "shorter than one period"),
    (np.linspace(0, 3 / F0, 300), np.zeros(300), 4, "3 whole periods"),
    (np.linspace(0, 3 / F0, 300), np.full(300, np.nan), None, "NaN"),
    (np.linspace(0, 3 / F0, 300), np.zeros(299), None, "300 samples but the signal has 299"),
    (np.linspace(3 / F0, 0, 300), np.zeros(300), None, "not strictly increasing"),
    (np.linspace(0, 3 / F0, 12), np.zeros(12), None, "12 samples over 3 periods"),
    ([], [], None, "0 samples"),
])
def test_fundamental_bad_input_fails(time, signal, periods, message):
    with pytest.raises(ValueError, match=message):
        measure.fundamental(time, signal, F0, periods)


# duty_cycle

def square_wave(duty, periods, seed):
    period = 1 / F0
    edge = 0.02 * period
    time = uneven_time(0.37 * period, (periods + 0.37) * period, 300 * periods, seed)
    phase = np.mod(time, period)
    high = duty * period
    signal = np.clip(np.minimum(phase / edge, (high + edge - phase) / edge), 0, 1)
    return time, 1.2 * signal


def test_duty_cycle_of_a_30_percent_wave():
    time, signal = square_wave(0.30, 12, seed=4)
    assert measure.duty_cycle(time, signal, 0.6, 10) == pytest.approx(0.30, abs=2e-3)
    assert measure.duty_cycle(time, 1.2 - signal, 0.6, 10) == pytest.approx(0.70, abs=2e-3)


def test_duty_cycle_needs_enough_crossings():
    time, signal = square_wave(0.30, 12, seed=5)
    with pytest.raises(ValueError, match="rising crossings of 0.6, 31 needed"):
        measure.duty_cycle(time, signal, 0.6, 30)
    with pytest.raises(ValueError, match="0 rising crossings of 1.5"):
        measure.duty_cycle(time, signal, 1.5, 2)


# envelope and growth

def growing_sine(sigma, cycles, seed):
    time = uneven_time(0.0, cycles / F0, 120 * cycles, seed)
    return time, 1e-3 * np.exp(sigma * time) * np.sin(2 * math.pi * F0 * time + 0.4)


@pytest.mark.parametrize("sigma", [150.0, -80.0])
def test_growth_rate_of_an_exponential_sine(sigma):
    time, signal = growing_sine(sigma, 100, seed=6)
    times, envelope = measure.cycle_envelope(time, signal, F0)
    assert times.size == 100
    assert times[0] == pytest.approx(0.5 / F0)
    assert envelope[0] == pytest.approx(1e-3 * math.exp(sigma * 0.5 / F0), rel=2e-3)

    rate, r_squared = measure.growth_rate(times, envelope)
    assert rate == pytest.approx(sigma, rel=1e-2)
    assert r_squared > 0.999


def test_cycle_envelope_needs_samples():
    time = np.linspace(0, 10 / F0, 25)
    with pytest.raises(ValueError, match="too few for its peaks"):
        measure.cycle_envelope(time, np.sin(2 * math.pi * F0 * time), F0)
    with pytest.raises(ValueError, match="shorter than one period"):
        measure.cycle_envelope(time[:3], np.zeros(3), F0)


@pytest.mark.parametrize("envelope, message", [
    ([1.0, 0.0, 2.0], "zero or negative"),
    ([1.0, 2.0], "at least 3"),
    ([1.0, np.nan, 2.0], "NaN"),
])
def test_growth_rate_bad_input_fails(envelope, message):
    with pytest.raises(ValueError, match=message):
        measure.growth_rate(np.arange(len(envelope), dtype=float), envelope)


def test_rneg_from_growth():
    assert measure.rneg_from_growth(20.0, 8000.0, 70e3) == pytest.approx(390e3)
    assert measure.rneg_from_growth(-5.0, 8000.0, 70e3) == pytest.approx(-10e3)
    with pytest.raises(ValueError, match="inductance"):
        measure.rneg_from_growth(20.0, 0.0, 70e3)
    with pytest.raises(ValueError, match="sigma"):
        measure.rneg_from_growth(float("nan"), 8000.0, 70e3)


def test_ripple_pct():
    assert measure.ripple_pct([0.95, 1.05, 1.0]) == pytest.approx(10.0)
    assert measure.ripple_pct([1.05, 0.95, 1.0]) == pytest.approx(10.0)
    assert measure.ripple_pct([0.2, 0.3]) == pytest.approx(40.0)
    with pytest.raises(ValueError, match="0 samples"):
        measure.ripple_pct([])
    with pytest.raises(ValueError, match="mean must be positive"):
        measure.ripple_pct([-1.0, 0.5])


def test_relaxation_cycles_of_a_modulated_envelope():
    index = np.arange(200)
    assert measure.relaxation_cycles(1 + 0.05 * np.sin(2 * math.pi * index / 50)) == 3
    assert measure.relaxation_cycles(1 + 0.004 * np.sin(2 * math.pi * index / 50)) == 0


@pytest.mark.parametrize("envelope, count", [
    ([1.00, 1.10, 1.02, 1.10, 1.00], 1),
    ([1.00, 1.10, 1.02, 1.025, 0.90], 0),
    ([0.90, 1.025, 1.02, 1.10, 1.00], 0),
    ([1.10, 1.00, 1.10, 1.00], 0),
])
def test_relaxation_minimum_needs_both_maxima(envelope, count):
    assert measure.relaxation_cycles(envelope) == count


def test_relaxation_cycles_bad_input_fails():
    with pytest.raises(ValueError, match="NaN"):
        measure.relaxation_cycles([1.0, np.inf, 1.0])


# secant

def test_secant_finds_a_known_root():
    def cubic(x):
        return x**3 - 2 * x - 5

    root, points = measure.secant(cubic, 2.0, 3.0, 0.0, 1e-10, 20)
    assert root == pytest.approx(2.0945514815423265, abs=1e-9)
    assert points[:2] == [(2.0, -1.0), (3.0, 16.0)]
    assert abs(points[-1][1]) <= 1e-10

    reversed_root, _ = measure.secant(cubic, 3.0, 2.0, 0.0, 1e-10, 20)
    assert reversed_root == pytest.approx(root, abs=1e-9)

    target_root, _ = measure.secant(lambda x: x * x, 1.0, 2.0, 2.0, 1e-12, 20, bracket=(0, 3))
    assert target_root == pytest.approx(math.sqrt(2), abs=1e-9)


def test_secant_fails_by_count_and_bracket():
    with pytest.raises(ValueError, match="did not reach 0 within 1e-12 in 1 steps"):
        measure.secant(lambda x: x**3 - 2 * x - 5, 2.0, 3.0, 0.0, 1e-12, 1)
    with pytest.raises(ValueError, match="outside the bracket"):
        measure.secant(math.tanh, 2.5, 3.0, 0.5, 1e-6, 20, bracket=(0.0, 5.0))
    with pytest.raises(ValueError, match="not finite"):
        measure.secant(lambda x: float("nan"), 1.0, 2.0, 0.0, 1e-6, 5)
    with pytest.raises(ValueError, match="flat"):
        measure.secant(lambda x: 1.0, 1.0, 2.0, 0.0, 1e-6, 5)


@pytest.mark.parametrize("start, root", [((1.0, 1.1), 9.0), ((9.0, 8.5), 1.5)])
def test_secant_with_a_step_ratio_reaches_a_far_root_in_bounded_steps(start, root):
    root_found, points = measure.secant(lambda x: math.log(x / root), start[0], start[1], 0.0, 1e-9, 40,
                                        largest_ratio=1.25)
    assert root_found == pytest.approx(root, rel=1e-8)
    steps = [later / earlier for (earlier, _), (later, _) in zip(points[1:], points[2:])]
    assert max(max(steps), 1 / min(steps)) <= 1.25 + 1e-12
    assert len(points) > 4


def test_secant_step_ratio_refuses_bad_settings():
    with pytest.raises(ValueError, match="must exceed 1"):
        measure.secant(math.log, 1.0, 2.0, 0.0, 1e-6, 5, largest_ratio=1.0)
    with pytest.raises(ValueError, match="positive starting points"):
        measure.secant(math.log, -1.0, 2.0, 0.0, 1e-6, 5, largest_ratio=1.5)


# settled_value

@pytest.mark.parametrize("final, start, ratio", [(1.5, -0.4, 0.6), (0.2, 0.3, 0.5)])
def test_settled_value_of_a_geometric_approach(final, start, ratio):
    samples = [final + start * ratio**k for k in range(3)]
    assert measure.settled_value(samples) == pytest.approx(final, abs=1e-12)


@pytest.mark.parametrize("samples, message", [
    ([1.0, 2.0, 1.5], "not a monotonic approach"),
    ([1.0, 2.0, 4.0], "do not converge"),
    ([1.0, 1.0, 2.0], "not a monotonic approach"),
    ([1.0, 2.0], "at least 3"),
    ([1.0, 2.0, 2.5, 2.7], "exactly three"),
    ([1.0, np.nan, 2.0], "NaN"),
])
def test_settled_value_bad_samples_fail(samples, message):
    with pytest.raises(ValueError, match=message):
        measure.settled_value(samples)


def test_settled_value_of_a_settled_node():
    assert measure.settled_value([0.7, 0.7, 0.7]) == 0.7


# phase_margin

def pole_loop(gain, poles):
    frequency = np.logspace(0, 9, 451)
    loop = np.full(frequency.size, gain, dtype=complex)
    for pole in poles:
        loop /= 1 + 1j * frequency / pole
    crossing = brentq(lambda f: gain / np.prod([abs(1 + 1j * f / p) for p in poles]) - 1,
                      1.0, 1e9)
    margin = 180 - sum(math.degrees(math.atan(crossing / pole)) for pole in poles)
    return frequency, loop, crossing, margin


@pytest.mark.parametrize("gain, poles", [
    (1e3, [100.0]),
    (1e3, [100.0, 1e5]),
    (1e4, [1e3, 1e4, 1e4]),
])
def test_phase_margin_of_pole_loops(gain, poles):
    frequency, loop, crossing, margin = pole_loop(gain, poles)
    assert measure.phase_margin(frequency, loop) == pytest.approx(margin, abs=0.1)
    assert measure.crossover_frequency(frequency, loop) == pytest.approx(crossing, rel=5e-3)


def test_phase_margin_values():
    assert pole_loop(1e3, [100.0])[3] == pytest.approx(90.06, abs=0.01)
    assert pole_loop(1e3, [100.0, 1e5])[3] == pytest.approx(51.90, abs=0.01)
    assert pole_loop(1e4, [1e3, 1e4, 1e4])[3] < 0


@pytest.mark.parametrize("phases, margin", [
    ([0, -60, -90, -150, -170], 180 - 60 * 0.76862),
    ([0, -150, -90, -60, -30], 180 - 150 * 0.76862),
])
def test_phase_margin_takes_the_first_crossing(phases, margin):
    frequency = np.array([1.0, 10.0, 100.0, 1e3, 1e4])
    magnitude = np.array([10.0, 0.5, 2.0, 0.5, 0.5])
    loop = magnitude * np.exp(1j * np.radians(phases))
    assert measure.phase_margin(frequency, loop) == pytest.approx(margin, abs=1e-3)


@pytest.mark.parametrize("slope, margin", [(-200.0, -20.0), (-400.0, 140.0)])
def test_phase_margin_wraps_into_half_open_range(slope, margin):
    frequency = np.logspace(0, 2, 201)
    loop = 10 / frequency * np.exp(1j * np.radians(slope * np.log10(frequency)))
    assert measure.phase_margin(frequency, loop) == pytest.approx(margin, abs=1e-6)


@pytest.mark.parametrize("loop, message", [
    ([-10.0, -5.0, -0.1], "negative feedback needs positive T"),
    ([10.0, 5.0, 2.0], "never falls below 1"),
    ([0.5, 0.2, 0.1], "below 1 at the lowest frequency"),
    ([10.0, np.nan, 0.1], "NaN"),
    ([10.0, 0.1], "3 frequencies but loop gain"),
])
def test_phase_margin_bad_loop_fails(loop, message):
    with pytest.raises(ValueError, match=message):
        measure.phase_margin([1.0, 10.0, 100.0], loop)


# worst

def test_worst_in_both_orders():
    assert measure.worst([1.0, 3.0], "min") == 1.0
    assert measure.worst([3.0, 1.0], "min") == 1.0
    assert measure.worst([1.0, 3.0], "max") == 3.0
    assert measure.worst([3.0, 1.0], "max") == 3.0
    assert measure.worst([-2.0, 5.0, 0.5], "min") == -2.0


@pytest.mark.parametrize("values, sense, message", [
    ([], "min", "0 samples"),
    ([1.0, float("nan")], "max", "NaN"),
    ([1.0, 2.0], "mean", "'min' or 'max'"),
    (["x"], "min", "not a numeric series"),
])
def test_worst_bad_input_fails(values, sense, message):
    with pytest.raises(ValueError, match=message):
        measure.worst(values, sense)


# edges, windows and the driven impedance

def test_crossings_public_order():
    t = np.linspace(0, 3, 3001)
    v = np.where((t % 1) < 0.3, 1.0, 0.0)
    rising, falling = measure.crossings(t, v, 0.5)
    assert rising[0] == pytest.approx(1.0, abs=2e-3)
    assert falling[0] == pytest.approx(0.3, abs=2e-3)


def test_full_swing_edges_counts_only_full_swings():
    period = 1.0
    t = np.linspace(0, 10, 100001)
    square = np.where((t % period) < 0.5, 1.2, 0.0)
    runt = np.where(t > 4.75, 0.4 + 0.2 * square / 1.2, square)
    assert measure.full_swing_edges(t, square, 0.12, 1.08, 0.5, 9.9, period) == 9
    assert measure.full_swing_edges(t, runt, 0.12, 1.08, 0.5, 9.9, period) == 4


def test_full_swing_edges_rejects_swapped_levels():
    t = np.linspace(0, 1, 11)
    with pytest.raises(ValueError, match="below"):
        measure.full_swing_edges(t, t, 1.0, 0.1, 0, 1, 0.5)


def test_window_means_oldest_first():
    t = np.linspace(0, 6, 6001)
    means = measure.window_means(t, t, 1.0, 2, 3)
    assert means == pytest.approx([1.0, 3.0, 5.0], abs=1e-6)


def test_window_means_too_short():
    t = np.linspace(0, 2, 201)
    with pytest.raises(ValueError, match="shorter"):
        measure.window_means(t, t, 1.0, 1, 3)


def test_driven_impedance_sign_of_negative_resistance():
    frequency = 1e3
    t = np.sort(np.concatenate([np.linspace(0, 0.01, 4001), np.random.default_rng(3).uniform(0, 0.01, 500)]))
    current = 2e-6
    resistance, reactance = -150e3, -400e3
    # v = Z i for i = current sin(w t)
    impedance = complex(resistance, reactance)
    phasor = impedance * (-1j * current)
    v = np.real(phasor * np.exp(2j * np.pi * frequency * t))
    found = measure.driven_impedance(t, v, current, frequency, 8)
    assert found.real == pytest.approx(resistance, rel=1e-3)
    assert found.imag == pytest.approx(reactance, rel=1e-3)
    flipped = measure.driven_impedance(t, -v, current, frequency, 8)
    assert flipped.real == pytest.approx(-resistance, rel=1e-3)


def test_driven_impedance_zero_current():
    t = np.linspace(0, 1e-2, 101)
    with pytest.raises(ValueError, match="zero"):
        measure.driven_impedance(t, np.sin(t), 0.0, 1e3, 1)


def test_wrdata_repeated_time_keeps_the_later_point():
    data = measure.read_wrdata(CASES / "wrdata_repeated_time.wrdata", ["v(in)"])
    assert list(data["time"]) == [0.0, 1.0e-6, 2.0e-6]
    assert list(data["v(in)"]) == [0.0, 0.7, 1.0]


def test_wrdata_backwards_time_still_fails():
    data = measure.read_wrdata(CASES / "wrdata_backwards.wrdata", ["v(in)"])
    with pytest.raises(ValueError, match="not strictly increasing"):
        measure.duty_cycle(data["time"], data["v(in)"], 0.5, 1)
