"""Frequency pulling over the supply: the extracted amplifier's impedance at the model's steady
state at each supply, and the frequency at which the crystal's arm resonates with it."""
import math
import sys

import numpy as np
from scipy.optimize import brentq

import measure
import spice

sys.path.insert(0, str(spice.ROOT / "model"))

import amplitude_search  # noqa: E402
import fit  # noqa: E402

SUPPLIES = (1.1, 1.2, 1.3)
WINDOW = 10
RUN_PERIODS = 20
RUNS = 8
STEPS_PER_PERIOD = 200
# the reactance hardly follows the DC of the pins, so the frequency limit is the one that
# matters. The DC limit only shows that the servo has stopped moving.
DRIFT_LIMIT = 2e-3
FREQUENCY_LIMIT_PPM = 0.01
CORE_TOLERANCE = 0.02
HOLD_SWEEP = (0.05, 0.02, 0.005)
SAVED = ("v(xi)", "v(xo)", "i(vxo)")


def number(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number ({value!r})") from None
    if not math.isfinite(value):
        raise ValueError(f"{name}: not finite ({value})")
    return value


def series(name, values, minimum):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a numeric series") from None
    if array.ndim != 1 or array.size < minimum:
        raise ValueError(f"{name}: at least {minimum} values in one dimension needed, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: NaN or infinite values")
    return array


def label(vdd):
    return f"{vdd:.1f}".replace(".", "v")


# crystal

def arm_reactance(frequency, lm=spice.LM, cm=spice.CM):
    omega = 2 * math.pi * frequency
    return omega * lm - 1 / (omega * cm)


def capacitive_load(reactance, frequency=spice.FREQUENCY):
    """Load reactance against frequency from one measurement, scaled as a capacitor's."""
    reactance = number("reactance", reactance)
    frequency = number("frequency", frequency)
    if not reactance < 0:
        raise ValueError(f"load reactance {reactance:g} ohm is not capacitive")
    if not frequency > 0:
        raise ValueError(f"frequency must be positive, got {frequency}")
    return lambda f: reactance * frequency / f


def oscillation_frequency(load, lm=spice.LM, cm=spice.CM, span=0.05):
    """Frequency at which w Lm - 1/(w Cm) + load(f) = 0, within span of the arm's series
    resonance; load gives the reactance in ohms across the arm."""
    lm, cm = number("lm", lm), number("cm", cm)
    if lm <= 0 or cm <= 0:
        raise ValueError(f"motional inductance and capacitance must be positive, got {lm}, {cm}")
    resonance = 1 / (2 * math.pi * math.sqrt(lm * cm))

    def balance(frequency):
        return arm_reactance(frequency, lm, cm) + number("load reactance", load(frequency))

    low, high = resonance * (1 - span), resonance * (1 + span)
    if not balance(low) < 0 < balance(high):
        raise ValueError(f"no resonance of the arm with the load between {low:.1f} and {high:.1f} Hz")
    return brentq(balance, low, high, xtol=1e-9, rtol=1e-15, maxiter=200)


def ppm(frequency, reference=spice.FREQUENCY):
    return 1e6 * (number("frequency", frequency) / reference - 1)


def pulling_ppm(frequencies):
    values = series("frequencies", frequencies, 2)
    if np.any(values <= 0):
        raise ValueError(f"frequencies must be positive, got {values.tolist()}")
    return float(1e6 * np.ptp(values) / values.mean())


# model

def model_state(result):
    """Gate amplitude, drive current and core current of the model's steady state."""
    if not isinstance(result, dict):
        raise ValueError(f"model steady state is a {type(result).__name__}, not a dict")
    state = {}
    for key in ("gate_pp", "drive_current", "core_current"):
        if key not in result:
            raise ValueError(f"model steady state has no {key}")
        value = number(key, result[key])
        if not value > 0:
            raise ValueError(f"model steady state has {key} = {value:g}, not positive")
        state[key] = value
    if not 0.01 < state["gate_pp"] < 1.5:
        raise ValueError(f"model gate amplitude {state['gate_pp']:g} V pp lies outside 10 mV to 1.5 V")
    if not 1e-9 < state["drive_current"] < 1e-5:
        raise ValueError(f"model drive current {state['drive_current']:g} A lies outside 1 nA to 10 uA")
    if not 1e-9 < state["core_current"] < 1e-5:
        raise ValueError(f"model core current {state['core_current']:g} A lies outside 1 nA to 10 uA")
    return state


# amplifier

def steady_gate_level(gate, current, amplitude, target):
    """DC of the gate at which M1's current, averaged over a cosine swing of `amplitude` peak,
    equals target; the DC curve is interpolated in ln(current)."""
    gate, current = series("gate", gate, 3), series("current", current, 3)
    if gate.size != current.size:
        raise ValueError(f"{gate.size} gate voltages but {current.size} currents")
    if np.any(np.diff(gate) <= 0):
        raise ValueError("gate voltages must rise through the sweep")
    amplitude = number("amplitude", amplitude)
    target = number("target", target)
    if amplitude < 0 or target <= 0:
        raise ValueError(f"amplitude {amplitude:g} and target current {target:g} must be positive")
    if np.any(current <= 0):
        raise ValueError("M1's current must be positive over the sweep")
    angle = np.linspace(0, 2 * math.pi, 360, endpoint=False)
    logarithm = np.log(current)

    def mean_current(level):
        return float(np.mean(np.exp(np.interp(level + amplitude * np.cos(angle), gate, logarithm))))

    low, high = gate[0] + amplitude, gate[-1] - amplitude
    if not low < high:
        raise ValueError(f"a swing of {amplitude:g} V peak does not fit in the sweep")
    if not mean_current(low) < target < mean_current(high):
        raise ValueError(f"the mean current of {target:g} A lies outside what the sweep reaches")
    return brentq(lambda level: mean_current(level) - target, low, high, xtol=1e-7)


def testbench(vdd, core, arm_line):
    """pierce_amp with its servo on the bias splitter, the core current from a bench source
    into xo, C0 and the pins; the splitter's other outputs are left open."""
    return "\n".join([
        f"vdd vdd 0 {vdd:.6g}",
        "vxo vss_xo 0 0",
        "xref vdd iref reference_source",
        "xbias vdd 0 iref vcn vcp istart isq vbs bias_splitter",
        "xamp xi xo vss_xo 0 vdd vbs xo pierce_amp",
        f"icore vdd xo {core:.6e}",
        "rcore vdd xo 10g",
        "ccore vdd xo 50f",
        "xshunt xi xo crystal_shunt",
        "xpins xi xo 0 crystal_pins",
        arm_line,
        spice.SHUNT.rstrip(),
        "",
    ])


def rest_deck(settings, core):
    """Rest state with xo held through a large inductor. With xo free, the operating point can
    land with M1 off and xo above the rail, because the core current comes from a current
    source, so xo is swept instead and the servo sets xi. The hold is then set where it carries
    no current, and .ac, which sees the inductor as open, gives the pins' response to the arm's
    current."""
    low, margin, step = HOLD_SWEEP
    deck = spice.preamble(settings, "pierce_amp rest state for the pulling bench")
    deck += testbench(settings["vdd"], core, "iarm xo xi dc 0 ac 1")
    deck += "lhold xo hold 1e12\nvhold hold 0 0.5\n"
    deck += "\n".join([
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vhold {low} {settings['vdd'] - margin:.6g} {step}",
        "wrdata rest_sweep.txt v(xi) i(vxo)",
        "meas dc xo_rest when i(vhold)=0 cross=1",
        "alter vhold dc = $&xo_rest",
        "op",
        "let xi_v = v(xi)",
        "let xo_v = v(xo)",
        "let hold_na = i(vhold) * 1e9",
        'echo "xi_v = $&xi_v"',
        'echo "xo_v = $&xo_v"',
        'echo "hold_na = $&hold_na"',
        f"ac lin 1 {spice.FREQUENCY} {spice.FREQUENCY}",
        "let xi_im = imag(v(xi))",
        "let xo_im = imag(v(xo))",
        'echo "xi_im = $&xi_im"',
        'echo "xo_im = $&xo_im"',
        ".endc",
        ".end",
        "",
    ])
    return deck


def rest_state(settings, core):
    log = spice.run(settings, "rest", rest_deck(settings, core))
    values = spice.values(log, ["xi_v", "xo_v", "hold_na", "xi_im", "xo_im"])
    if abs(values["hold_na"]) > 0.01 * core * 1e9:
        raise RuntimeError(f"the hold on xo still carries {values['hold_na']:.3g} nA at the rest point")
    sweep = measure.read_wrdata(settings["dir"] / "rest_sweep.txt", ["v(xi)", "i(vxo)"])
    return {"xi": values["xi_v"], "xo": values["xo_v"], "xi_im": values["xi_im"],
            "xo_im": values["xo_im"], "gate": sweep["v(xi)"], "current": sweep["i(vxo)"]}


def presets(rest, state):
    """xi and xo at the start of the drive: the DC at which M1 carries the core current on
    average at the model's amplitude, with xo's offset from xi as at rest, plus the swing that
    a sine drive starting from zero needs so that it adds no DC of its own."""
    order = np.argsort(rest["gate"])
    gate = rest["gate"][order]
    keep = np.append(np.diff(gate) > 0, True)
    level = steady_gate_level(gate[keep], rest["current"][order][keep], state["gate_pp"] / 2,
                              state["core_current"])
    current = state["drive_current"]
    # v = dc + Re(-j I H) at t = 0 for the drive I sin(w t), H the pins' response to a cosine
    return {"xi": level + current * rest["xi_im"],
            "xo": level + rest["xo"] - rest["xi"] + current * rest["xo_im"]}


def driven_deck(settings, state, start, periods, tag):
    deck = spice.preamble(settings, f"pierce_amp driven at {state['drive_current']:.4g} A")
    arm = f"iarm xo xi dc 0 sin(0 {state['drive_current']:.6e} {spice.FREQUENCY})"
    deck += testbench(settings["vdd"], state["core_current"], arm)
    deck += "".join(f".ic v({node})={value:.6f}\n" for node, value in start.items())
    # trap, because gear's damping would show up as a loss in the pins' resistance
    deck += ".options method=trap\n"
    step = spice.PERIOD / STEPS_PER_PERIOD
    last = "\n".join(f"print v({node})[length(time)-1]" for node in start)
    deck += (f".control\ntran {step:.4e} {periods * spice.PERIOD:.6e} 0 {step:.4e}\n"
             f"set wr_singlescale\nset wr_vecnames\nwrdata {tag}.txt {' '.join(SAVED)}\n{last}\n"
             f".endc\n.end\n")
    return deck


def windows(time, waves, current):
    """DC of xi and xo, the mean current of M1 and the impedance over each whole window of
    WINDOW periods, counted back from the end."""
    width = WINDOW * spice.PERIOD
    count = int(math.floor((time[-1] - time[0]) / width + 1e-6))
    result = []
    for index in range(count, 0, -1):
        # each window ends on a sample interpolated at its exact end
        stop = time[-1] - (index - 1) * width
        before = time < stop - 1e-3 * spice.PERIOD / STEPS_PER_PERIOD
        part = np.append(time[before], stop)
        values = {name: np.append(waves[name][before], np.interp(stop, time, waves[name]))
                  for name in SAVED}
        grid = np.linspace(max(stop - width, part[0]), stop, 64 * WINDOW + 1)
        dc = {name: float(np.trapezoid(np.interp(grid, part, values[name]), grid) / (grid[-1] - grid[0]))
              for name in SAVED}
        impedance = measure.driven_impedance(part, values["v(xi)"] - values["v(xo)"],
                                             current, spice.FREQUENCY, WINDOW)
        result.append({"xi": dc["v(xi)"], "xo": dc["v(xo)"], "core": dc["i(vxo)"],
                       "impedance": impedance})
    return result


def settled(previous, last):
    """Drift of the DC of xi and xo and change of the pulled frequency from one window to the
    next; whether both are inside their limits."""
    drift = max(abs(last["xi"] - previous["xi"]), abs(last["xo"] - previous["xo"]))
    change = abs(ppm(last["frequency"]) - ppm(previous["frequency"]))
    return drift < DRIFT_LIMIT and change < FREQUENCY_LIMIT_PPM, drift, change


def amplifier_impedance(settings, state):
    """V(xi - xo) / I at 32.768 kHz of pierce_amp driven at the model's state, once settled."""
    rest = rest_state(settings, state["core_current"])
    start = presets(rest, state)
    history = []
    for attempt in range(RUNS):
        tag = f"drive{attempt}"
        deck = driven_deck(settings, state, start, RUN_PERIODS, tag)
        log = spice.run(settings, tag, deck)
        waves = measure.read_wrdata(settings["dir"] / f"{tag}.txt", list(SAVED))
        for window in windows(waves["time"], waves, state["drive_current"]):
            window["frequency"] = oscillation_frequency(capacitive_load(window["impedance"].imag))
            history.append(window)
        names = {node: f"v({node})[length(time)-1]" for node in start}
        final = spice.values(log, list(names.values()))
        start = {node: final[name] for node, name in names.items()}
        # the first window holds the start from the presets, so it is never compared
        done, drift, change = settled(history[-2], history[-1])
        if done and len(history) > 2:
            break
    else:
        raise RuntimeError(f"pins still drift after {RUNS * RUN_PERIODS} periods: "
                           f"{1e3 * drift:.3g} mV of DC, {change:.3g} ppm in the last window")

    last = history[-1]
    if abs(last["core"] / state["core_current"] - 1) > CORE_TOLERANCE:
        raise RuntimeError(f"M1 carries {1e9 * last['core']:.4g} nA of the bench's "
                           f"{1e9 * state['core_current']:.4g} nA")
    time = waves["time"]
    window = time >= time[-1] - WINDOW * spice.PERIOD - 1e-12
    _, envelope = measure.cycle_envelope(time[window], waves["v(xi)"][window], spice.FREQUENCY)
    return dict(last, gate_pp=2 * float(np.mean(envelope)), periods=(attempt + 1) * RUN_PERIODS)


def main():
    settings = spice.context()
    frequencies = []
    for vdd in SUPPLIES:
        name = label(vdd)
        local = dict(settings, vdd=vdd, dir=settings["dir"] / name)
        local["dir"].mkdir(exist_ok=True)
        parameters = fit.fit(local, squarer=False)
        state = model_state(amplitude_search.steady_amplitude(local, parameters, vdd))
        result = amplifier_impedance(local, state)
        frequencies.append(result["frequency"])

        # digits enough to show the spread between the supplies
        spice.figure(f"frequency_ppm_{name}", ppm(result["frequency"]), 6)
        spice.figure(f"reactance_kohm_{name}", result["impedance"].imag / 1e3, 7)
        spice.figure(f"resistance_kohm_{name}", result["impedance"].real / 1e3)
        spice.figure(f"model_gate_pp_mv_{name}", 1e3 * state["gate_pp"])
        spice.figure(f"model_core_na_{name}", 1e9 * state["core_current"])
        spice.figure(f"model_drive_ua_{name}", 1e6 * state["drive_current"])
        spice.figure(f"amp_gate_pp_mv_{name}", 1e3 * result["gate_pp"])
        spice.figure(f"settle_periods_{name}", result["periods"])

    spice.figure("supply_pulling_ppm", pulling_ppm(frequencies))
    spice.figure("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"pulling: {error}", file=sys.stderr)
        sys.exit(1)
