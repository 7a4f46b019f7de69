"""Driven search for the model's steady amplitude: the arm is replaced by a sinusoidal current."""
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.append(str(Path(__file__).resolve().parent))

import circuit  # noqa: E402
import fit  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

TARGET_OHM = 70e3
WINDOW = 10
STEPS_PER_PERIOD = 100
RUN_PERIODS = 400
RUNS = 12
SETTLE_LIMIT = 0.2e-3
SETTLE_OHM = 300.0
SLOW_NODES = ("xi", "xo", "ia")
SWINGING_NODES = ("xi", "xo", "nregulator#ga")
SAVED = ("v(xi)", "v(xo)", "v(ia)", "v(bp)", "v(nregulator#ga)")

# drive currents and DC shifts of the transistors' own search, a start for the model's
SEED_CURRENT = {"tt": 0.374e-6, "slow_cold": 0.312e-6, "fast_hot": 0.443e-6}
SEED_SHIFT = {"tt": (-0.167, -0.160, -0.130), "slow_cold": (-0.130, -0.116, -0.101),
              "fast_hot": (-0.209, -0.188, -0.158)}
SEED_REACTANCE = -1 / (2 * math.pi * spice.FREQUENCY * 7e-12)


def _complete(parameters):
    """Every block's parameters with the .va defaults filled in, for the core current."""
    return {block: {**fit.va_defaults(module), **parameters[block]}
            for block, (module, _) in circuit.BLOCKS.items() if block in parameters}


def core_current(mirror, vdd, bp, xo):
    """Current of the model's mirror into xo, from its parameters and the node voltages."""
    bp = np.asarray(bp, dtype=float)
    xo = np.asarray(xo, dtype=float)
    diode = (vdd - bp - mirror["diode"]) / mirror["sense"] + mirror["start"]
    return mirror["ratio"] * diode * (1 - np.exp(-(vdd - xo) / mirror["compliance"]))


def rest_state(settings, parameters, vdd, tag="model_rest"):
    """Operating point of the model with no oscillation."""
    deck = circuit.preamble(settings, "algtick model rest state")
    deck += circuit.testbench(parameters, vdd, [])
    deck += ".control\nop\nprint all\n.endc\n.end\n"
    log = circuit.run(settings, tag, deck)
    nodes = {}
    for line in log.splitlines():
        match = re.match(rf"^\s*([\w.#]+)\s*=\s*({spice.NUMBER})\s*$", line)
        if match and not match.group(1).endswith("#branch"):
            nodes[match.group(1)] = float(match.group(2))
    missing = [node for node in SLOW_NODES + ("nregulator#ga", "bp") if node not in nodes]
    if missing:
        raise RuntimeError(f"model rest state holds no {', '.join(missing)}")
    return nodes


def driven(settings, parameters, vdd, current, presets, periods, tag):
    """Model transient with the arm driven at `current` amplitude; waveforms and final voltages."""
    deck = circuit.preamble(settings, f"algtick model driven at {current:.4g} A")
    deck += circuit.testbench(parameters, vdd, [f"iarm xo xi dc 0 sin(0 {current:.6e} {spice.FREQUENCY})"])
    deck += "".join(f".ic v({node})={value:.6f}\n" for node, value in presets.items())
    step = spice.PERIOD / STEPS_PER_PERIOD
    last = "\n".join(f"print v({node})[length(time)-1]" for node in presets)
    deck += (f".control\ntran {step:.4e} {periods * spice.PERIOD:.6e} 0 {step:.4e}\n"
             f"set wr_singlescale\nset wr_vecnames\n"
             f"wrdata {tag}.txt {' '.join(SAVED)}\n{last}\n.endc\n.end\n")
    log = circuit.run(settings, tag, deck)
    waves = measure.read_wrdata(settings["dir"] / f"{tag}.txt", list(SAVED))
    final = {}
    for node in presets:
        name = f"v({node})[length(time)-1]"
        final[node] = spice.values(log, [name])[name]
    return waves, final


def evaluate(settings, parameters, vdd, current, presets, tag):
    """Negative resistance at one drive current, run on until the slow nodes stop moving.

    Each run starts from the last one's final state at a whole number of periods. The DC of
    xi, xo and ia over the last WINDOW periods must move by less than SETTLE_LIMIT, and the
    negative resistance by less than SETTLE_OHM, from one run to the next.
    """
    previous = None
    for attempt in range(RUNS):
        waves, final = driven(settings, parameters, vdd, current, presets, RUN_PERIODS,
                              f"{tag}_{attempt}")
        time = waves["time"]
        dc = {node: measure.window_means(time, waves[f"v({node})"], spice.PERIOD, WINDOW, 1)[0]
              for node in SLOW_NODES}
        impedance = measure.driven_impedance(time, waves["v(xi)"] - waves["v(xo)"], current,
                                             spice.FREQUENCY, WINDOW)
        rneg = -impedance.real
        presets = dict(final)
        if previous is not None:
            drift = max(abs(dc[node] - previous[0][node]) for node in SLOW_NODES)
            if drift < SETTLE_LIMIT and abs(rneg - previous[1]) < SETTLE_OHM:
                break
        previous = (dc, rneg)
    else:
        raise RuntimeError(f"model still drifts at {current:.4g} A after {RUNS * RUN_PERIODS} "
                           f"periods: {drift * 1e3:.3f} mV, {rneg - previous[1]:.0f} ohm in the last run")

    window = time >= time[-1] - WINDOW * spice.PERIOD - 1e-12
    _, envelope = measure.cycle_envelope(time[window], waves["v(xi)"][window], spice.FREQUENCY)
    mirror = _complete(parameters)["mirror"]
    core = core_current(mirror, vdd, waves["v(bp)"], waves["v(xo)"])
    return {
        "rneg": rneg,
        "gate_pp": 2 * float(np.mean(envelope)),
        "core_current": measure.window_means(time, core, spice.PERIOD, WINDOW, 1)[0],
        "final": final,
        "dc": dc,
        "periods": (attempt + 1) * RUN_PERIODS,
    }


def steady_amplitude(settings, parameters, vdd):
    """Steady gate amplitude of the model at supply vdd, where -Re(V(xi - xo) / I) = 70 kohm
    for a sinusoidal current I at 32.768 kHz in place of the crystal's arm.

    settings are a bench's corner settings (spice.context(): dir, temp and corner are used),
    parameters the four blocks' sets as fit.fit returns them. Runs are written to
    settings["dir"] under the names model_rest and model_drive*. Returns a dict:

    | Key | Unit | Meaning |
    |---|---|---|
    | gate_pp | V | xi's amplitude, peak to peak, over the last 10 periods |
    | drive_current | A | peak of the arm's current at the root |
    | core_current | A | mean current of the mirror into xo over the last 10 periods |
    | rneg | ohm | -Re(Z) at the root, within 1.5 kohm of 70 kohm |
    | dc | V | means of xi, xo and ia over the last 10 periods |
    | final | V | voltages of xi, xo, ia and nregulator#ga at the end of the last run |
    | rest | V | every node of the operating point with no oscillation |
    | points | | the secant's (drive current in uA, rneg in ohm) pairs, in order |
    | periods | | periods simulated at the root |

    A search that does not converge, or a run that fails, raises RuntimeError or ValueError.
    """
    rest = rest_state(settings, parameters, vdd)
    start_current = SEED_CURRENT.get(settings.get("corner"), SEED_CURRENT["tt"])
    shift = dict(zip(("xi", "xo", "ia"), SEED_SHIFT.get(settings.get("corner"), SEED_SHIFT["tt"])))
    results = {}

    def rneg_at(current_ua):
        if current_ua in results:
            return results[current_ua]["rneg"]
        if results:
            nearest = min(results, key=lambda done: abs(done - current_ua))
            done = results[nearest]
            start = dict(done["final"])
            levels = dict(done["dc"], **{"nregulator#ga": done["dc"]["ia"]})
            for node in SWINGING_NODES:
                start[node] = levels[node] + (done["final"][node] - levels[node]) * current_ua / nearest
        else:
            start = {node: rest[node] + shift[node] for node in SLOW_NODES}
            swing = SEED_REACTANCE * current_ua * 1e-6 / 2
            start["xi"] += swing
            start["xo"] -= swing
            start["nregulator#ga"] = start["ia"] + swing
        result = evaluate(settings, parameters, vdd, current_ua * 1e-6, start, f"model_drive{len(results)}")
        results[current_ua] = result
        return result["rneg"]

    first = start_current * 1e6
    second = first * (1.04 if rneg_at(first) > TARGET_OHM else 0.96)
    root, points = measure.secant(rneg_at, first, second, TARGET_OHM, 1.5e3, 10, bracket=(0.02, 5.0),
                                  largest_ratio=1.25)
    result = results[root]
    return {
        "gate_pp": result["gate_pp"],
        "drive_current": root * 1e-6,
        "core_current": result["core_current"],
        "rneg": result["rneg"],
        "dc": result["dc"],
        "final": result["final"],
        "rest": rest,
        "points": points,
        "periods": result["periods"],
    }
