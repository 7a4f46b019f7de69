"""Start-up of the model from a 10 uV disturbance to clock-ready, with clk_ready in Icarus."""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
import spice  # noqa: E402

COUNT = 8192
DISTURBANCE = 10e-6
RUN_LENGTH = 1.25
SETTLED_LENGTH = 0.05
RESET_RELEASE = 1.5
QUIET = 2
STEPS_PER_PERIOD = 64
SAVED = ("v(xi)", "v(clk_sq)", "v(ready)")


def arm_charge(parameters, amplitude):
    """Preset of Cm that starts the arm's current at what swings xi by `amplitude` peak.

    The arm's current flows into xi's capacitance to ground (C1 and the pins), and Cm's
    voltage leads it by a quarter period, so a charge of Cm vcm0 gives I = w Cm vcm0.
    """
    gate = parameters["amp"]["c1"] + 1.5e-12
    return amplitude * gate / spice.CM


def deck(settings, parameters):
    import circuit

    vdd = settings["vdd"]
    release = RESET_RELEASE * spice.PERIOD
    step = spice.PERIOD / STEPS_PER_PERIOD
    logic = [
        f"xarm xi xo crystal_arm_preset vcm0={arm_charge(parameters, DISTURBANCE):.6e}",
        # a pulse, not a level from time zero: the registers leave X only on an edge of rst_n
        f"vrst rst_n 0 pwl(0 {vdd:.6g} 1u {vdd:.6g} 1.005u 0 {release:.6e} 0 {release + 5e-9:.6e} {vdd:.6g})",
        f"xlogic clk_sq rst_n ready vdd 0 clk_ready_count{COUNT}",
        spice.clk_ready_model(settings, COUNT),
    ]
    text = circuit.preamble(settings, "algtick model start-up from 10 uV")
    text += f".param vdd={vdd:.6g}\n"
    text += f".include {ROOT}/benches/clk_ready_cosim.spice\n"
    text += circuit.testbench(parameters, vdd, logic)
    text += ".options method=trap reltol=1e-4 abstol=1e-13 gmin=1e-15 interp\n"
    # the arm's inner nodes swing by hundreds of volts, so no rshunt here
    text += (f".control\ntran {step:.6e} {RUN_LENGTH:.6e} 0 {step:.6e}\n"
             f"write startup.raw {' '.join(SAVED)}\n.endc\n.end\n")
    return text


def startup_figures(time, gate, clock, ready, vdd):
    """Figures of one start-up record: ready time, envelope at ready against the settled one
    (the mean over the record's last 50 ms), ripple and relaxation after ready, and where
    clk_sq first toggles."""
    time, gate = measure._waveform(time, gate, minimum=3)
    _, clock = measure._waveform(time, clock, minimum=3)
    _, ready = measure._waveform(time, ready, minimum=3)
    threshold = vdd / 2

    rising, _ = measure.crossings(time, ready, threshold)
    if rising.size != 1:
        raise RuntimeError(f"ready rose {rising.size} times in {time[-1]:.3g} s, once expected")
    ready_time = float(rising[0])
    if ready_time + SETTLED_LENGTH > time[-1]:
        raise RuntimeError(f"ready rose at {ready_time:.4g} s, too late for {SETTLED_LENGTH} s after it")

    # the model's comparator may leave the operating point from its balance and fall to a
    # rail in its first microseconds, so toggles count only once it rests at a rail
    rest = float(np.interp(QUIET * spice.PERIOD, time, clock))
    if 0.1 * vdd < rest < 0.9 * vdd:
        raise RuntimeError(f"clk_sq rests at {rest:.3g} V after {QUIET} periods, not at a rail")
    clock_rising, clock_falling = measure.crossings(time, clock, threshold)
    toggles = np.sort(np.concatenate((clock_rising, clock_falling)))
    toggles = toggles[toggles > QUIET * spice.PERIOD]
    if toggles.size == 0:
        raise RuntimeError("clk_sq never toggled")
    first_toggle = float(toggles[0])

    middle, envelope = measure.cycle_envelope(time, gate, spice.FREQUENCY)
    settled = envelope[middle >= time[-1] - SETTLED_LENGTH]
    steady = float(np.mean(settled))
    # ripple over the 50 ms after ready, so an envelope still growing at ready counts;
    # relaxation over all that follows ready, since one cycle can outlast 50 ms
    after = envelope[middle >= ready_time]
    released = envelope[(middle >= ready_time) & (middle <= ready_time + SETTLED_LENGTH)]
    return {
        "ready_s": ready_time,
        "ready_envelope_pct": 100 * float(np.interp(ready_time, middle, envelope)) / steady,
        "ripple_pct": measure.ripple_pct(released),
        "relaxation_cycles": measure.relaxation_cycles(after),
        "first_toggle_s": first_toggle,
        "first_toggle_gate_mv": 2e3 * float(np.interp(first_toggle, middle, envelope)),
        "ready_after_toggle_cycles": (ready_time - first_toggle) * spice.FREQUENCY,
        "steady_gate_pp_mv": 2e3 * steady,
        "start_gate_uv": 1e6 * float(envelope[0]),
    }, middle, envelope


def write_envelope(path, middle, envelope):
    with open(path, "w") as handle:
        handle.write("# gate envelope of the model's start-up, written by benches/startup.py\n")
        handle.write("time_s,gate_envelope_mv\n")
        for when, value in zip(middle, envelope):
            handle.write(f"{when:.6e},{1e3 * value:.6e}\n")


def main():
    import fit

    settings = spice.context()
    parameters = fit.fit(settings)
    spice.run(settings, "startup", deck(settings, parameters), single_core=True)
    raw = settings["dir"] / "startup.raw"
    waves = measure.read_raw(raw, SAVED)
    raw.unlink()
    figures, middle, envelope = startup_figures(waves["time"], waves["v(xi)"], waves["v(clk_sq)"],
                                                waves["v(ready)"], settings["vdd"])
    write_envelope(settings["dir"] / "envelope.csv", middle, envelope)
    for name, value in figures.items():
        spice.figure(name, value)
    spice.figure("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"startup: {error}", file=sys.stderr)
        sys.exit(1)
