"""Negative resistance from the growth of the whole circuit's envelope: 2 Lm sigma + Rm."""
import os
import sys
from pathlib import Path

import measure
import spice

SETTLE_CYCLES = 20


def envelope_fit(time, difference):
    """Growth rate of the envelope of xi - xo after the first cycles, and its first amplitude."""
    times, envelope = measure.cycle_envelope(time, difference, spice.FREQUENCY)
    if times.size < SETTLE_CYCLES + 50:
        raise ValueError(f"{times.size} cycles simulated, at least {SETTLE_CYCLES + 50} needed")
    sigma, r_squared = measure.growth_rate(times[SETTLE_CYCLES:], envelope[SETTLE_CYCLES:])
    if r_squared < 0.9:
        raise ValueError(f"envelope is no exponential (r squared {r_squared:.3f})")
    return sigma, envelope[SETTLE_CYCLES]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    waves = measure.read_wrdata(folder / "growth.txt", ["v(xi)", "v(xo)"])
    sigma, start = envelope_fit(waves["time"], waves["v(xi)"] - waves["v(xo)"])
    spice.figure("growth_sigma_per_s", sigma)
    spice.figure("start_gate_mv", 1e3 * start / 2)
    spice.figure("rneg_kohm", measure.rneg_from_growth(sigma, spice.LM, spice.RM) / 1e3)


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"growth: {error}", file=sys.stderr)
        sys.exit(1)
