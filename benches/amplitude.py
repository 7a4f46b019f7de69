"""Steady gate amplitude: where the settled large-signal negative resistance is 70 kohm."""
import sys

import numpy as np

import search
import spice


def main():
    settings = spice.context()
    rest, result, current, points = search.steady_amplitude(settings)
    waves = result["waves"]
    window = waves["time"] >= waves["time"][-1] - search.WINDOW * spice.PERIOD
    xi_dc = float(np.mean(waves["v(xi)"][window]))
    xo_dc = float(np.mean(waves["v(xo)"][window]))
    ga_dc = float(np.mean(waves["v(xdut.xreg.ga)"][window]))

    spice.figure("gate_pp_mv", 1e3 * result["gate_pp"])
    spice.figure("rneg_at_search_kohm", result["rneg"] / 1e3)
    spice.figure("drive_ua", current * 1e6)
    spice.figure("search_steps", len(points))
    spice.figure("xi_dc_shift_mv", 1e3 * (xi_dc - rest["xi"]))
    spice.figure("ma_gate_dc_shift_mv", 1e3 * (ga_dc - rest["xdut.xreg.ga"]))
    spice.figure("xo_minus_xi_dc_mv", 1e3 * (xo_dc - xi_dc))
    spice.figure("core_steady_na", 1e9 * float(np.mean(waves["i(vxo)"][window])))
    spice.figure("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"amplitude: {error}", file=sys.stderr)
        sys.exit(1)
