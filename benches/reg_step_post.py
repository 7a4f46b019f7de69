"""Ringing of ia after the held gate steps: the second peak over the first, in time order."""
import os
import sys
from pathlib import Path

import numpy as np

import measure
import spice

SETTLED_WINDOW = 100e-6
# excursions within 1% of the largest are taken as zero, so that solver noise around the
# settled level neither splits a lobe nor counts as a peak of the opposite sign
DEAD_BAND = 0.01
# a response below 1 uV is solver noise, and its ratio means nothing
SMALLEST_EXCURSION = 1e-6


def step_time(time, gate):
    """First time at which the gate source passes halfway from its first to its last value."""
    first, last = float(gate[0]), float(gate[-1])
    if abs(last - first) < 1e-6:
        raise ValueError(f"gate source holds at {first:.6g} V, no step found")
    rising, falling = measure.crossings(time, gate, (first + last) / 2)
    return float((rising if last > first else falling)[0])


def settled_level(time, values, window=SETTLED_WINDOW):
    """Mean over the last `window` seconds of the record, weighted by time."""
    mask = time >= time[-1] - window
    if mask.sum() < 4:
        raise ValueError(f"{mask.sum()} samples in the last {window:.3g} s, at least 4 needed")
    return float(np.trapezoid(values[mask], time[mask]) / (time[mask][-1] - time[mask][0]))


def ring_peaks(time, values, start, window=SETTLED_WINDOW):
    """Excursions from the settled level of the first peak after start and of the next peak
    of the opposite sign, both signed; the second is zero where the response never crosses."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size != values.size or time.size < 3:
        raise ValueError(f"{time.size} times and {values.size} values, at least 3 of each needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("record holds NaN or infinite samples")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    if time[-1] - window <= start:
        raise ValueError(f"record ends {time[-1] - start:.3g} s after the step, "
                         f"shorter than the settled window of {window:.3g} s")
    after = time >= start
    excursion = values[after] - settled_level(time, values, window)
    largest = np.abs(excursion).max()
    if largest < SMALLEST_EXCURSION:
        raise ValueError(f"largest excursion after the step is {largest:.3g}, no response")

    band = DEAD_BAND * largest
    sign = np.where(excursion > band, 1, np.where(excursion < -band, -1, 0))
    begin = int(np.flatnonzero(sign)[0])
    polarity = sign[begin]
    opposite = np.flatnonzero(sign[begin:] == -polarity)
    if opposite.size == 0:
        first = begin + int(np.argmax(polarity * excursion[begin:]))
        if first == excursion.size - 1:
            raise ValueError("record ends before the first peak")
        return float(excursion[first]), 0.0

    middle = begin + int(opposite[0])
    first = begin + int(np.argmax(polarity * excursion[begin:middle]))
    returned = np.flatnonzero(sign[middle:] == polarity)
    end = middle + int(returned[0]) if returned.size else excursion.size
    second = middle + int(np.argmax(-polarity * excursion[middle:end]))
    if second == excursion.size - 1:
        raise ValueError("record ends before the second peak")
    return float(excursion[first]), float(excursion[second])


def ring_pct(first, second):
    return 100 * abs(second) / abs(first)


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise ValueError("SIGNOFF_DIR unset, no run folder to read")
    waves = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "reg_step.txt",
                                ["v(xdut.ia)", "v(hold)"])
    time = waves["time"]
    start = step_time(time, waves["v(hold)"])
    first, second = ring_peaks(time, waves["v(xdut.ia)"], start)

    spice.figure("reg_first_peak_mv", 1e3 * first)
    spice.figure("reg_second_peak_mv", 1e3 * second)
    spice.figure("reg_ring_pct", ring_pct(first, second))


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"reg_step: {error}", file=sys.stderr)
        sys.exit(1)
