"""Whole circuit at its steady amplitude: duty cycle, supply current and released clock cycles.

The crystal arm is preset to the state that the driven search settled to, every slow node
with it, and clk_ready runs from its COUNT = 8 build so that the clock is released within
the run.
"""
import sys

import numpy as np

import measure
import search
import spice

LEAD = 2
MEASURED = 16
RESET_RELEASE = 1.5


def logic_lines(settings, count):
    """clk_ready from its COUNT build, reset by a pulse through a kit inverter.

    The reset is a pulse rather than a level from time zero, because the registers only
    leave their unknown state on an edge of rst_n.
    """
    release = RESET_RELEASE * spice.PERIOD
    return [
        "vrstb rst_b 0 pwl(0 0 1u 0 1.005u {vdd} %.6e {vdd} %.6e 0)" % (release, release + 5e-9),
        "xrstinv rst_n rst_b vdd 0 sg13g2_inv_1",
        f"xlogic clk_sq rst_n ready vdd 0 clk_ready_count{count}",
        spice.clk_ready_model(settings, count),
    ]


def whole_circuit(settings, current, final, count, periods):
    charge = current / (2 * np.pi * spice.FREQUENCY * spice.CM)
    deck = spice.preamble(settings, "algtick whole circuit at the steady amplitude")
    deck += f".include {spice.ROOT}/benches/clk_ready_cosim.spice\n"
    deck += search.testbench(settings, [f"xarm xi xo crystal_arm_preset vcm0={charge:.6e}"],
                             logic_lines(settings, count), clock_load=True)
    deck += "".join(f".ic v({node})={value:.6f}\n" for node, value in final.items())
    deck += ".options method=trap reltol=1e-4 abstol=1e-13 gmin=1e-15 itl4=100 chgtol=1e-16\n"
    step = spice.PERIOD / 400
    saved = ["v(xi)", "v(xo)", "v(clk)", "v(clk_sq)", "v(ready)", "v(xdut.ia)", "v(xdut.xamp.bias)", "i(vdd)"]
    deck += (f".control\ntran {step:.4e} {periods * spice.PERIOD:.6e} 0 {step:.4e}\n"
             f"set wr_singlescale\nset wr_vecnames\nwrdata steady.txt {' '.join(saved)}\n.endc\n.end\n")
    spice.run(settings, "steady", deck)
    return measure.read_wrdata(settings["dir"] / "steady.txt", saved)


def window_mean(time, values, start, stop):
    mask = (time >= start) & (time <= stop)
    if mask.sum() < 4:
        raise RuntimeError(f"too few samples between {start:.4g} and {stop:.4g} s")
    if not np.all(np.isfinite(values[mask])):
        raise RuntimeError(f"NaN or infinite samples between {start:.4g} and {stop:.4g} s")
    return float(np.trapezoid(values[mask], time[mask]) / (time[mask][-1] - time[mask][0]))


def main():
    settings = spice.context()
    vdd = settings["vdd"]
    rest, result, current, points = search.steady_amplitude(settings)
    periods = LEAD + 12 + MEASURED + 2
    waves = whole_circuit(settings, current, result["final"], 8, periods)
    time = waves["time"]

    rising, _ = measure.crossings(time, waves["v(ready)"], vdd / 2)
    if rising.size != 1:
        raise RuntimeError(f"ready rose {rising.size} times, once expected")
    start = rising[0]
    stop = start + MEASURED * spice.PERIOD
    if stop > time[-1]:
        raise RuntimeError("ready rose too late for 16 periods of clock")

    clock = waves["v(clk)"]
    full = measure.full_swing_edges(time, clock, 0.1 * vdd, 0.9 * vdd, start, stop, spice.PERIOD)
    segment = time >= start
    duty = measure.duty_cycle(time[segment], clock[segment], vdd / 2, MEASURED - 2)

    supply = -window_mean(time, waves["i(vdd)"], start, stop)
    first = (start, start + 4 * spice.PERIOD)
    last = (stop - 4 * spice.PERIOD, stop)
    drift_xi = window_mean(time, waves["v(xi)"], *last) - window_mean(time, waves["v(xi)"], *first)
    drift_ia = window_mean(time, waves["v(xdut.ia)"], *last) - window_mean(time, waves["v(xdut.ia)"], *first)
    _, envelope = measure.cycle_envelope(time[segment], waves["v(xi)"][segment], spice.FREQUENCY)
    thermal = spice.thermal_voltage(settings["temp"])
    measured = (time >= start) & (time <= stop)
    xi_low = float(np.min(waves["v(xi)"][measured]))
    sink_gate = window_mean(time, waves["v(xdut.xamp.bias)"], start, stop)

    spice.figure("duty_pct", 100 * duty)
    spice.figure("idd_ua", 1e6 * supply)
    spice.figure("clock_cycles", full)
    spice.figure("gate_pp_mv", 2e3 * float(np.mean(envelope)))
    spice.figure("xi_min_mv", 1e3 * xi_low)
    spice.figure("xi_min_ut", xi_low / thermal)
    spice.figure("sink_diode_ut", sink_gate / thermal)
    spice.figure("drift_xi_mv", 1e3 * drift_xi)
    spice.figure("drift_ia_mv", 1e3 * drift_ia)
    spice.figure("drift_gate_pp_pct", 100 * (envelope[-1] - envelope[0]) / envelope[0])
    spice.figure("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"steady: {error}", file=sys.stderr)
        sys.exit(1)
