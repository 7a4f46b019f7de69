"""Start-up of the self-biased regulator: core current after a supply ramp against a preset run."""
import math
import sys

import numpy as np

import measure
import search
import spice

END = 0.4
UNITS = 8
RATIO = 8


def expected_current(resistance, temperature):
    """N UT ln(K) / RB, for the guard against a run stuck at zero."""
    if not resistance > 0:
        raise RuntimeError(f"RB must be positive, got {resistance}")
    try:
        thermal = spice.thermal_voltage(temperature)
    except ValueError as error:
        raise RuntimeError(str(error)) from None
    return UNITS * thermal * math.log(RATIO) / resistance


def bias_resistance(settings, rest):
    """RB at the corner: the voltage on sb over the current of the MB branch, with the
    regulator's pins held at their rest voltages."""
    deck = spice.preamble(settings, "algtick regulator held at its rest point")
    deck += "\n".join([
        f"vxi xi 0 {rest['xi']:.6f}",
        f"via ia 0 {rest['xdut.ia']:.6f}",
        f"vbranch vbp 0 {rest['xdut.vbp']:.6f}",
        f"vcn vcn 0 {rest['xdut.vcn']:.6f}",
        "xreg xi ia vbp vcn 0 regulator",
        ".control", "op", "print v(xreg.sb) i(vbranch)", ".endc", ".end", ""])
    found = spice.values(spice.run(settings, "rb", deck), ["v(xreg.sb)", "i(vbranch)"])
    voltage, current = found["v(xreg.sb)"], -found["i(vbranch)"]
    if voltage <= 0 or current <= 0:
        raise RuntimeError(f"MB branch at rest carries {current:.3g} A at {voltage:.3g} V on sb")
    return voltage / current


def transient(settings, tag, supply, presets):
    deck = spice.preamble(settings, f"algtick power-up, {tag}")
    body = search.testbench(settings, []).replace("vdd vdd 0 {vdd}", f"vdd vdd 0 {supply}")
    deck += body
    deck += "".join(f".ic v({node})={value:.6f}\n" for node, value in presets.items())
    deck += ".options method=gear reltol=1e-4 abstol=1e-13 gmin=1e-15 itl4=100 chgtol=1e-16\n"
    deck += spice.SHUNT
    deck += (f".control\ntran 1u {END} 0 5u uic\nset wr_singlescale\nset wr_vecnames\n"
             f"wrdata {tag}.txt i(vxo) v(xi) v(xdut.ia) v(xdut.vbp)\n.endc\n.end\n")
    spice.run(settings, tag, deck)
    waves = measure.read_wrdata(settings["dir"] / f"{tag}.txt", ["i(vxo)", "v(xi)"])
    time, core = waves["time"], waves["i(vxo)"]
    window = time >= END - 0.01
    if window.sum() < 2:
        raise RuntimeError(f"{tag}: too few points in the last 10 ms")
    return float(np.mean(core[window]))


def main():
    settings = spice.context()
    vdd = settings["vdd"]
    rest = search.rest_state(settings)

    ramp = f"pwl(0 0 100u {vdd})"
    from_zero = transient(settings, "ramp", ramp, {})
    preset = transient(settings, "preset", f"{vdd}", rest)

    resistance = bias_resistance(settings, rest)
    floor = 0.1 * expected_current(resistance, settings["temp"])
    spice.figure("rb_mohm", resistance / 1e6)
    spice.figure("core_ramp_na", 1e9 * from_zero)
    spice.figure("core_preset_na", 1e9 * preset)
    if preset < floor:
        raise RuntimeError(f"preset run carries {preset:.3g} A, below a tenth of N UT ln(K)/RB ({floor:.3g} A)")
    spice.figure("start_pct", 100 * from_zero / preset)
    spice.figure("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"powerup: {error}", file=sys.stderr)
        sys.exit(1)
