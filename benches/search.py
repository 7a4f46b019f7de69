"""Driven search for the steady amplitude: the arm is replaced by a sinusoidal current."""
import math

import numpy as np

import measure
import spice

TARGET_OHM = 70e3
WINDOW = 10
SETTLE_LIMIT = 1e-3
SETTLE_OHM = 1000.0
SLOW_NODES = ("xi", "xo", "xdut.ia", "xdut.xreg.ga")
# xo's DC follows xi's through M1's full gain, so it is preset but neither waited for nor
# extrapolated. It walks by tens of millivolts a run, and three means on a near-straight line
# extrapolate to far below ground, where the driven run collapses.
SETTLED_NODES = ("xi", "xdut.ia")
EXTRAPOLATED_NODES = ("xi", "xdut.ia", "xdut.xreg.ga")


def testbench(settings, arm_lines, logic_lines=None, clock_load=False):
    """Supply, reference, core, pins and C0 around the arm given; the kit flip-flop that
    loads clk is left out where ready stays low and clk never moves, and is reset with
    clk_ready where it is in."""
    lines = [
        "vdd vdd 0 {vdd}",
        "vxo vss_xo 0 0",
        "xref vdd iref reference_source",
        "xdut vdd 0 vss_xo xi xo iref ready clk clk_sq algtick_core",
        "xshunt xi xo crystal_shunt",
        "xpins xi xo 0 crystal_pins",
    ]
    if clock_load:
        lines.append("xload clk_q clk 0 rst_n vdd 0 sg13g2_dfrbpq_1")
    lines += logic_lines if logic_lines else ["vready ready 0 0"]
    lines += arm_lines
    return "\n".join(lines) + "\n"


def rest_state(settings):
    """Operating point with no oscillation: every node, for presets and shifts."""
    deck = spice.preamble(settings, "algtick rest state") + testbench(settings, [])
    deck += ".control\nop\nprint all\n.endc\n.end\n"
    return spice.node_voltages(spice.run(settings, "rest", deck))


def driven(settings, current, presets, nodes, periods, tag):
    """Transient with the arm driven at `current` amplitude; waveforms and the final node voltages."""
    deck = spice.preamble(settings, f"algtick driven at {current:.4g} A")
    deck += testbench(settings, [f"iarm xo xi dc 0 sin(0 {current:.6e} {spice.FREQUENCY})"])
    deck += "".join(f".ic v({node})={value:.6f}\n" for node, value in presets.items())
    deck += ".options method=gear reltol=1e-4 abstol=1e-13 gmin=1e-15 itl4=100 chgtol=1e-16\n"
    step = spice.PERIOD / 100
    saved = ["v(xi)", "v(xo)", "v(xdut.ia)", "v(xdut.xreg.ga)", "i(vdd)", "i(vxo)"]
    last = "\n".join(f"print v({node})[length(time)-1]" for node in nodes)
    deck += (f".control\ntran {step:.4e} {periods * spice.PERIOD:.6e} 0 {step:.4e}\n"
             f"set wr_singlescale\nset wr_vecnames\n"
             f"wrdata {tag}.txt {' '.join(saved)}\n{last}\n.endc\n.end\n")
    log = spice.run(settings, tag, deck)
    waves = measure.read_wrdata(settings["dir"] / f"{tag}.txt", saved)
    final = {}
    for node in nodes:
        final[node] = spice.values(log, [f"v({node})[length(time)-1]"])[f"v({node})[length(time)-1]"]
    return waves, final


def evaluate(settings, current, presets, nodes, tag, periods=20, runs=12):
    """Large-signal negative resistance at one drive current, run on until the slow nodes settle.

    Each run starts from the last one's final state, which sits at a whole number of drive
    periods, so the runs join into one record. The DC of xi, ia and the regulator's gate
    approaches its end value geometrically, so after three runs that show it their presets
    jump to the value that the three extrapolate to. The nodes count as settled when their
    means over the last ten periods of two runs differ by less than SETTLE_LIMIT.
    """
    history = {node: [] for node in SLOW_NODES}
    resistance = []
    for attempt in range(runs):
        waves, final = driven(settings, current, presets, nodes, periods, f"{tag}_{attempt}")
        time = waves["time"]
        for node in SLOW_NODES:
            history[node].append(measure.window_means(time, waves[f"v({node})"], spice.PERIOD, 10, 1)[0])
        impedance = measure.driven_impedance(time, waves["v(xi)"] - waves["v(xo)"], current,
                                             spice.FREQUENCY, WINDOW)
        resistance.append(-impedance.real)
        presets = dict(final)
        if attempt == 0:
            continue
        drift = {node: history[node][-1] - history[node][-2] for node in SETTLED_NODES}
        change = resistance[-1] - resistance[-2]
        if max(abs(value) for value in drift.values()) < SETTLE_LIMIT and abs(change) < SETTLE_OHM:
            break
        if attempt >= 2:
            for node in EXTRAPOLATED_NODES:
                values = history[node]
                try:
                    target = measure.settled_value(values[-3:])
                except ValueError:
                    continue
                presets[node] = final[node] + target - values[-1]
                values[-1] = target
    else:
        raise RuntimeError(f"slow nodes still drift at {current:.4g} A after {runs * periods} periods: "
                           f"{drift}, negative resistance moved {change:.0f} ohm in the last run")

    window = time >= time[-1] - WINDOW * spice.PERIOD - 1e-12
    _, envelope = measure.cycle_envelope(time[window], waves["v(xi)"][window], spice.FREQUENCY)
    return {
        "rneg": -impedance.real,
        "gate_pp": 2 * float(np.mean(envelope)),
        "waves": waves,
        "final": final,
        "drift": drift,
        "periods": (attempt + 1) * periods,
        "dc": {node: values[-1] for node, values in history.items()},
    }


# seeds from the schematic's own searches (amplitude bench): the drive current, and the DC
# shifts of xi, xo and ia from their rest values at the steady amplitude
SEED_CURRENT = {"tt": 0.37e-6, "slow_cold": 0.30e-6, "fast_hot": 0.42e-6}
# xi - xo at the drive's zero crossing is the reactance times the current; about 7 pF of load
SEED_REACTANCE = -1 / (2 * math.pi * 32768.0 * 7e-12)
SWINGING_NODES = ("xi", "xo", "xdut.xreg.ga")
SEED_SHIFT = {
    "tt": {"xi": -0.15, "xo": -0.17, "xdut.ia": -0.13, "xdut.xreg.ga": -0.13},
    "slow_cold": {"xi": -0.11, "xo": -0.12, "xdut.ia": -0.10, "xdut.xreg.ga": -0.10},
    "fast_hot": {"xi": -0.18, "xo": -0.19, "xdut.ia": -0.15, "xdut.xreg.ga": -0.15},
}


def steady_amplitude(settings):
    """Drive current at which the settled negative resistance is 70 kohm."""
    start_current = SEED_CURRENT.get(settings["corner"], SEED_CURRENT["tt"])
    shift = SEED_SHIFT.get(settings["corner"], SEED_SHIFT["tt"])
    rest = rest_state(settings)
    nodes = sorted(rest)
    presets = {node: rest[node] + shift[node] for node in SLOW_NODES}
    results = {}

    def rneg_at(current_ua):
        if current_ua in results:
            return results[current_ua]["rneg"]
        # a sine drive that starts at full amplitude leaves I / (w C) of DC on the pins unless
        # the swing is preset too, so each step starts from the nearest earlier step's state
        # with its swing scaled to the new current, the first from the seed's swing
        if results:
            nearest = min(results, key=lambda done: abs(done - current_ua))
            done = results[nearest]
            start = dict(done["final"])
            for node in SWINGING_NODES:
                level = done["dc"][node]
                start[node] = level + (done["final"][node] - level) * current_ua / nearest
        else:
            start = dict(presets)
            swing = SEED_REACTANCE * current_ua * 1e-6 / 2
            start["xi"] += swing
            start["xo"] -= swing
            start["xdut.xreg.ga"] += swing
        result = evaluate(settings, current_ua * 1e-6, start, nodes, f"drive{len(results)}")
        results[current_ua] = result
        return result["rneg"]

    # the second point steps away from the regulator's cut-off, past which a driven run
    # collapses, when the first already lies beyond the root
    first = start_current * 1e6
    second = first * (1.04 if rneg_at(first) > TARGET_OHM else 0.96)
    root, points = measure.secant(rneg_at, first, second, TARGET_OHM, 1.5e3, 8, bracket=(0.02, 5.0),
                                  largest_ratio=1.12)
    return rest, results[root], root * 1e-6, points
