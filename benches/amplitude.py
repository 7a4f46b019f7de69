"""Steady gate amplitude: where the settled large-signal negative resistance is 70 kohm."""
import sys

import numpy as np

import measure
import search
import spice


def main():
    settings = spice.context()
    rest, result, current, points = search.steady_amplitude(settings)
    waves = result["waves"]
    window = waves["time"] >= waves["time"][-1] - search.WINDOW * spice.PERIOD
    time = waves["time"]

    def mean(name):
        return measure.window_means(time, waves[name], spice.PERIOD, search.WINDOW, 1)[0]

    xi_dc, xo_dc, ga_dc = mean("v(xi)"), mean("v(xo)"), mean("v(xdut.xreg.ga)")
    xi_low = float(np.min(waves["v(xi)"][window]))
    xo_low = float(np.min(waves["v(xo)"][window]))
    ia_low = float(np.min(waves["v(xdut.ia)"][window]))
    thermal = spice.thermal_voltage(settings["temp"])

    spice.figure("gate_pp_mv", 1e3 * result["gate_pp"])
    spice.figure("rneg_at_search_kohm", result["rneg"] / 1e3)
    spice.figure("drive_ua", current * 1e6)
    spice.figure("search_steps", len(points))
    spice.figure("xi_dc_shift_mv", 1e3 * (xi_dc - rest["xi"]))
    spice.figure("ma_gate_dc_shift_mv", 1e3 * (ga_dc - rest["xdut.xreg.ga"]))
    spice.figure("xo_minus_xi_dc_mv", 1e3 * (xo_dc - xi_dc))
    spice.figure("xi_min_mv", 1e3 * xi_low)
    spice.figure("xo_min_mv", 1e3 * xo_low)
    spice.figure("ia_rest_mv", 1e3 * rest["xdut.ia"])
    spice.figure("ia_min_mv", 1e3 * ia_low)
    spice.figure("ma_drain_min_ut", ia_low / thermal)
    spice.figure("core_steady_na", 1e9 * mean("i(vxo)"))
    spice.figure("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"amplitude: {error}", file=sys.stderr)
        sys.exit(1)
