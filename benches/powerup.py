"""Start-up of the self-biased regulator: core current after a supply ramp against a preset run."""
import math
import os
import sys

import numpy as np

import measure
import search
import spice

END = 0.4
UNITS = 8
RATIO = 22
RB_TYPICAL = 2.47e6
SHEET = {"typ": 1360.0, "wcs": 1700.0, "bcs": 1020.0}


def expected_current(settings):
    """N UT ln(K) / RB at the corner, for the guard against a run stuck at zero."""
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    corner = os.environ.get("SIGNOFF_RES", "typ")
    if corner not in SHEET:
        raise RuntimeError(f"unknown resistor corner {corner}")
    resistance = RB_TYPICAL * SHEET[corner] / SHEET["typ"] * (1 - 2300e-6 * (temperature - 27))
    thermal = 1.380649e-23 * (temperature + 273.15) / 1.602176634e-19
    return UNITS * thermal * math.log(RATIO) / resistance


def transient(settings, tag, supply, presets):
    deck = spice.preamble(settings, f"algtick power-up, {tag}")
    body = search.testbench(settings, []).replace("vdd vdd 0 {vdd}", f"vdd vdd 0 {supply}")
    deck += body
    deck += "".join(f".ic v({node})={value:.6f}\n" for node, value in presets.items())
    deck += ".options method=gear reltol=1e-4 abstol=1e-13 gmin=1e-15 itl4=100 chgtol=1e-16\n"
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

    floor = 0.1 * expected_current(settings)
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
