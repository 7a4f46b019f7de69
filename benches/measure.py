import math
from pathlib import Path

import numpy as np


def _series(name, values, minimum=2):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not a numeric series ({error})") from None
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a one-dimensional series, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name}: {array.size} samples, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: contains NaN or infinite samples")
    return array


def _scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number ({value!r})") from None
    if not math.isfinite(number):
        raise ValueError(f"{name}: not finite ({number})")
    return number


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _count(name, value):
    number = _scalar(name, value)
    if number != int(number) or number < 1:
        raise ValueError(f"{name} must be a whole number of at least 1, got {value}")
    return int(number)


def _waveform(t, v, minimum=2):
    time = _series("time", t, minimum)
    values = _series("signal", v, minimum)
    if time.size != values.size:
        raise ValueError(f"time has {time.size} samples but the signal has {values.size}")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return time, values


# ngspice output

def read_wrdata(path, names):
    """Vectors from an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The scale (time, frequency, v-sweep) is always returned under its own name.
    A complex vector occupies two columns under the same name and is returned complex.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such wrdata file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty wrdata file")

    header = lines[0].split()
    if _is_number(header[0]):
        raise ValueError(f"{path}: first line holds numbers, not vector names (set wr_vecnames)")
    scale = header[0]
    if scale in header[1:]:
        raise ValueError(f"{path}: scale '{scale}' repeats in the header (set wr_singlescale)")

    columns = {}
    position = 1
    while position < len(header):
        name = header[position]
        width = 2 if position + 1 < len(header) and header[position + 1] == name else 1
        if name in columns:
            raise ValueError(f"{path}: vector '{name}' appears twice in the header")
        columns[name] = (position, width)
        position += width

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(
                f"{path}: line {number} has {len(fields)} columns, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}: line {number} is not numeric: {line.strip()[:80]}") from None
    if not rows:
        raise ValueError(f"{path}: header only, no data rows")
    table = np.array(rows)

    # two solver points closer than the printed precision share one time stamp; the later is kept
    if scale == "time" and len(table) > 1:
        keep = np.append(table[1:, 0] != table[:-1, 0], True)
        table = table[keep]

    lookup = {name.lower(): name for name in columns}
    result = {scale: table[:, 0]}
    for wanted in names:
        name = lookup.get(str(wanted).lower())
        if name is None:
            raise ValueError(
                f"{path}: no vector '{wanted}' (found {', '.join([scale] + list(columns))})")
        start, width = columns[name]
        data = table[:, start] if width == 1 else table[:, start] + 1j * table[:, start + 1]
        if not np.all(np.isfinite(data)):
            raise ValueError(f"{path}: vector '{wanted}' holds NaN or infinite values")
        result[wanted] = data
    if not np.all(np.isfinite(result[scale])):
        raise ValueError(f"{path}: scale '{scale}' holds NaN or infinite values")
    return result


def read_raw(path, names):
    """Real vectors from an ngspice binary raw file of one plot; the scale comes as 'time'.

    Each point is the scale and then every vector as little-endian doubles, in the order
    of the Variables list, so the file's size must match the header exactly.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: no 'Binary:' section, not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()

    fields = {}
    variables = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(variables):
                raise ValueError(f"{path}: garbled variable line {line!r}")
            variables.append(parts[1].lower())
            continue
        if line.startswith("Variables:"):
            in_variables = True
            continue
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()

    if "complex" in fields.get("Flags", ""):
        raise ValueError(f"{path}: complex data, a real transient plot expected")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: header lacks the numbers of variables and points") from None
    if count != len(variables) or count < 2 or points < 2:
        raise ValueError(f"{path}: {len(variables)} variables listed, {count} announced, {points} points")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise ValueError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected")

    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    result = {"time": table[:, 0].copy()}
    for name in names:
        key = name.lower()
        if key not in variables[1:]:
            raise ValueError(f"{path}: no vector {name}")
        result[name] = table[:, variables.index(key)].copy()
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or infinite samples")
    if np.any(np.diff(result["time"]) <= 0):
        raise ValueError(f"{path}: time is not strictly increasing")
    return result


# periodic signals

def fundamental(t, v, frequency, periods=None):
    """Complex peak amplitude at frequency and the mean, over the last whole periods.

    v(t) = dc + Re(amplitude * exp(j 2 pi frequency t)), with t as simulated (not
    shifted to the window), so a sine A sin(w t) gives amplitude -j A.
    The samples are joined by straight lines and each segment is integrated exactly,
    which keeps uneven time steps from weighting the projection.
    """
    time, values = _waveform(t, v, minimum=3)
    frequency = _scalar("frequency", frequency)
    if frequency <= 0:
        raise ValueError(f"frequency must be positive, got {frequency}")
    available = math.floor((time[-1] - time[0]) * frequency + 1e-9)
    if available < 1:
        raise ValueError(f"record is shorter than one period at {frequency:g} Hz")
    periods = available if periods is None else _count("periods", periods)
    if periods > available:
        raise ValueError(
            f"record spans {available} whole periods at {frequency:g} Hz, {periods} needed")

    start = time[-1] - periods / frequency
    first = int(np.searchsorted(time, start, side="right"))
    window_time = np.concatenate(([start], time[first:]))
    window_values = np.concatenate(([np.interp(start, time, values)], values[first:]))
    if window_time.size < 8 * periods:
        raise ValueError(
            f"{window_time.size} samples over {periods} periods, at least {8 * periods} needed")

    omega = 2 * math.pi * frequency
    step = np.diff(window_time)
    slope = np.diff(window_values) / step
    phase = np.exp(-1j * omega * window_time)
    angle = omega * step
    # exp(-j w h) - 1 without cancellation for short steps
    change = phase[:-1] * (-2 * np.sin(angle / 2) ** 2 - 1j * np.sin(angle))
    integral = (1j * (window_values[-1] * phase[-1] - window_values[0] * phase[0]) / omega
                + np.sum(slope * change) / omega**2)

    duration = periods / frequency
    amplitude = 2 * integral / duration
    dc = float(np.sum((window_values[1:] + window_values[:-1]) * step) / (2 * duration))
    return complex(amplitude), dc


def _crossings(time, values, threshold):
    above = values >= threshold
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])

    def interpolate(index):
        fraction = (threshold - values[index]) / (values[index + 1] - values[index])
        return time[index] + fraction * (time[index + 1] - time[index])

    return interpolate(rising), interpolate(falling)


def duty_cycle(t, v, threshold, periods):
    """Share of time at or above threshold over the last periods, rising edge to rising edge."""
    time, values = _waveform(t, v)
    threshold = _scalar("threshold", threshold)
    periods = _count("periods", periods)

    rising, falling = _crossings(time, values, threshold)
    if rising.size < periods + 1:
        raise ValueError(
            f"{rising.size} rising crossings of {threshold:g}, {periods + 1} needed "
            f"for {periods} periods")
    start, stop = rising[-periods - 1], rising[-1]
    # crossings alternate, so exactly one falling edge lies in each period
    falling = falling[(falling > start) & (falling < stop)]
    return float(np.sum(falling - rising[-periods - 1:-1]) / (stop - start))


# envelope

def cycle_envelope(t, v, frequency):
    """Half of max minus min in each whole period from the first sample, with mid times."""
    time, values = _waveform(t, v, minimum=3)
    frequency = _scalar("frequency", frequency)
    if frequency <= 0:
        raise ValueError(f"frequency must be positive, got {frequency}")
    count = math.floor((time[-1] - time[0]) * frequency + 1e-9)
    if count < 1:
        raise ValueError(f"record is shorter than one period at {frequency:g} Hz")

    bounds = time[0] + np.arange(count + 1) / frequency
    bounds[-1] = min(bounds[-1], time[-1])
    edge_values = np.interp(bounds, time, values)
    starts = np.searchsorted(time, bounds[:-1], side="left")
    stops = np.searchsorted(time, bounds[1:], side="right")
    if np.any(stops - starts < 4):
        worst = int(np.argmin(stops - starts))
        raise ValueError(
            f"cycle {worst} holds {stops[worst] - starts[worst]} samples, too few for its peaks")

    highest = np.maximum.reduceat(values, starts)
    lowest = np.minimum.reduceat(values, starts)
    # reduceat runs each slice to the next start, so the last slice is clipped by hand
    if stops[-1] < values.size:
        highest[-1] = values[starts[-1]:stops[-1]].max()
        lowest[-1] = values[starts[-1]:stops[-1]].min()
    highest = np.maximum(highest, np.maximum(edge_values[:-1], edge_values[1:]))
    lowest = np.minimum(lowest, np.minimum(edge_values[:-1], edge_values[1:]))
    return (bounds[:-1] + bounds[1:]) / 2, (highest - lowest) / 2


def growth_rate(times, envelope):
    """Sigma in 1/s of envelope = A exp(sigma t), and the r squared of the fit of ln."""
    time = _series("times", times, minimum=3)
    amplitude = _series("envelope", envelope, minimum=3)
    if time.size != amplitude.size:
        raise ValueError(f"{time.size} times but {amplitude.size} envelope values")
    if np.any(amplitude <= 0):
        raise ValueError("envelope holds zero or negative values")
    if np.ptp(time) == 0:
        raise ValueError("all envelope times are equal")

    logarithm = np.log(amplitude)
    sigma, offset = np.polyfit(time, logarithm, 1)
    residual = np.sum((logarithm - (sigma * time + offset)) ** 2)
    spread = np.sum((logarithm - logarithm.mean()) ** 2)
    r_squared = 1.0 if spread == 0 else 1.0 - residual / spread
    return float(sigma), float(r_squared)


def rneg_from_growth(sigma, lm, rm):
    """Negative resistance seen by the motional arm, in ohms, from its envelope growth."""
    sigma = _scalar("sigma", sigma)
    lm = _scalar("lm", lm)
    rm = _scalar("rm", rm)
    if lm <= 0:
        raise ValueError(f"motional inductance must be positive, got {lm}")
    if rm < 0:
        raise ValueError(f"motional resistance must not be negative, got {rm}")
    return 2 * lm * sigma + rm


def ripple_pct(envelope):
    amplitude = _series("envelope", envelope)
    mean = amplitude.mean()
    if mean <= 0:
        raise ValueError(f"envelope mean must be positive, got {mean}")
    return float(100 * np.ptp(amplitude) / mean)


def relaxation_cycles(envelope):
    """Minima more than 1% of the mean below the maxima on both sides.

    Extrema are taken with a 1% hysteresis so that small wiggles near a deep minimum
    do not hide it. Neither end of the record counts as a maximum, because the
    envelope outside it is unknown.
    """
    amplitude = _series("envelope", envelope, minimum=3)
    mean = amplitude.mean()
    if mean <= 0:
        raise ValueError(f"envelope mean must be positive, got {mean}")
    delta = 0.01 * mean

    extrema = []
    high_index = low_index = 0
    seeking = None
    for index, value in enumerate(amplitude):
        if value > amplitude[high_index]:
            high_index = index
        if value < amplitude[low_index]:
            low_index = index
        if seeking != "minimum" and value < amplitude[high_index] - delta:
            extrema.append(("maximum", high_index))
            seeking, low_index = "minimum", index
        elif seeking != "maximum" and value > amplitude[low_index] + delta:
            extrema.append(("minimum", low_index))
            seeking, high_index = "maximum", index

    # extrema alternate, and a maximum is only confirmed by a later fall
    return sum(1 for position in range(1, len(extrema) - 1)
               if extrema[position][0] == "minimum" and extrema[position - 1][1] > 0)


# searches and extrapolation

def secant(function, x0, x1, target, tolerance, max_iterations, bracket=None, largest_ratio=None):
    """Root of function(x) = target, within tolerance of target, by at most
    max_iterations secant steps after the two starting points.

    With largest_ratio, x stays positive and each step moves x by at most that factor
    up or down, for functions that turn steeply past the root.
    Returns the root and the evaluated (x, function(x)) pairs in order.
    """
    target = _scalar("target", target)
    tolerance = _scalar("tolerance", tolerance)
    if tolerance <= 0:
        raise ValueError(f"tolerance must be positive, got {tolerance}")
    max_iterations = _count("max_iterations", max_iterations)
    x0, x1 = _scalar("x0", x0), _scalar("x1", x1)
    if x0 == x1:
        raise ValueError("the two starting points are equal")
    if bracket is not None:
        low, high = sorted((_scalar("bracket", bracket[0]), _scalar("bracket", bracket[1])))
    if largest_ratio is not None:
        largest_ratio = _scalar("largest_ratio", largest_ratio)
        if largest_ratio <= 1:
            raise ValueError(f"largest_ratio must exceed 1, got {largest_ratio}")
        if x0 <= 0 or x1 <= 0:
            raise ValueError("a step limited by ratio needs positive starting points")

    points = []

    def evaluate(x):
        if bracket is not None and not low <= x <= high:
            raise ValueError(f"secant point {x:g} lies outside the bracket [{low:g}, {high:g}]; "
                             f"points so far {points}")
        value = _scalar(f"function({x:g})", function(x))
        points.append((x, value))
        return value - target

    error0 = evaluate(x0)
    if abs(error0) <= tolerance:
        return x0, points
    error1 = evaluate(x1)
    for _ in range(max_iterations):
        if abs(error1) <= tolerance:
            return x1, points
        if error1 == error0:
            raise ValueError(f"secant is flat between {x0:g} and {x1:g}; points {points}")
        step = x1 - error1 * (x1 - x0) / (error1 - error0)
        if largest_ratio is not None:
            step = min(max(step, x1 / largest_ratio), x1 * largest_ratio)
        x0, x1, error0 = x1, step, error1
        error1 = evaluate(x1)
    if abs(error1) <= tolerance:
        return x1, points
    raise ValueError(
        f"secant did not reach {target:g} within {tolerance:g} in {max_iterations} steps; "
        f"points {points}")


def settled_value(samples):
    """Final value of an exponential approach from three equally spaced samples (Aitken)."""
    values = _series("samples", samples, minimum=3)
    if values.size != 3:
        raise ValueError(f"exactly three samples needed, got {values.size}")
    first, second = values[1] - values[0], values[2] - values[1]
    if first == 0 and second == 0:
        return float(values[2])
    if first == 0 or np.sign(first) != np.sign(second):
        raise ValueError(f"samples {values.tolist()} are not a monotonic approach")
    ratio = second / first
    if not 0 < ratio < 1:
        raise ValueError(
            f"samples {values.tolist()} do not converge (step ratio {ratio:.3g}, needs 0 to 1)")
    return float(values[2] - second * second / (second - first))


# loop stability

def _unity_crossing(frequency, loop_gain):
    axis = _series("frequency", frequency)
    gain = np.asarray(loop_gain, dtype=complex)
    if gain.shape != axis.shape:
        raise ValueError(f"{axis.size} frequencies but loop gain has shape {gain.shape}")
    if not np.all(np.isfinite(gain)):
        raise ValueError("loop gain holds NaN or infinite values")
    if np.any(axis <= 0) or np.any(np.diff(axis) <= 0):
        raise ValueError("frequency must be positive and strictly increasing")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise ValueError("loop gain is zero at some frequency")
    if magnitude[0] < 1:
        raise ValueError(f"|T| = {magnitude[0]:.3g} is below 1 at the lowest frequency")
    if gain[0].real <= 0:
        raise ValueError(
            f"T = {gain[0]:.3g} at the lowest frequency; negative feedback needs positive T")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise ValueError(f"|T| never falls below 1 up to {axis[-1]:g} Hz")
    index = below[0] - 1
    log_magnitude = np.log(magnitude)
    fraction = log_magnitude[index] / (log_magnitude[index] - log_magnitude[index + 1])
    return axis, gain, index, fraction


def crossover_frequency(frequency, loop_gain):
    axis, _, index, fraction = _unity_crossing(frequency, loop_gain)
    return float(10 ** (np.log10(axis[index])
                        + fraction * (np.log10(axis[index + 1]) - np.log10(axis[index]))))


def phase_margin(frequency, loop_gain):
    """180 + phase of T in degrees at the first |T| = 1, in (-180, 180].

    T is the return ratio with the sign chosen so that negative feedback gives
    positive T at low frequency (T = -v_return / v_injected in Tian's method).
    """
    _, gain, index, fraction = _unity_crossing(frequency, loop_gain)
    phase = np.degrees(np.unwrap(np.angle(gain[:index + 2])))
    at_crossing = phase[index] + fraction * (phase[index + 1] - phase[index])
    margin = 180.0 + at_crossing
    return float(180.0 - (180.0 - margin) % 360.0)


def worst(values, sense):
    if sense not in ("min", "max"):
        raise ValueError(f"sense must be 'min' or 'max', got {sense!r}")
    numbers = _series("values", values, minimum=1)
    return float(numbers.min() if sense == "min" else numbers.max())


# edges and windows of the benches

def crossings(t, v, threshold):
    """Interpolated times of rising and falling crossings of threshold."""
    time, values = _waveform(t, v)
    return _crossings(time, values, _scalar("threshold", threshold))


def full_swing_edges(t, v, low, high, start, stop, period):
    """Rising edges through the mid level between start and stop whose signal reaches below
    `low` within half a period before and above `high` within half a period after."""
    time, values = _waveform(t, v)
    low, high = _scalar("low", low), _scalar("high", high)
    start, stop, period = _scalar("start", start), _scalar("stop", stop), _scalar("period", period)
    if not low < high:
        raise ValueError(f"low level {low} must lie below high level {high}")
    if not start < stop:
        raise ValueError(f"window start {start} must come before its stop {stop}")
    rising, _ = _crossings(time, values, (low + high) / 2)
    count = 0
    for edge in rising[(rising >= start) & (rising <= stop)]:
        before = (time > edge - period / 2) & (time < edge)
        after = (time > edge) & (time < edge + period / 2)
        if before.any() and after.any() and values[before].min() < low and values[after].max() > high:
            count += 1
    return count


def window_means(t, v, period, periods, count=3):
    """Means over the last `count` consecutive windows of `periods` periods, oldest first."""
    time, values = _waveform(t, v)
    period = _scalar("period", period)
    periods = _count("periods", periods)
    count = _count("count", count)
    width = periods * period
    if time[-1] - time[0] < count * width * (1 - 1e-9):
        raise ValueError(f"record of {time[-1] - time[0]:.4g} s is shorter than {count} windows of {width:.4g} s")
    means = []
    for index in range(count, 0, -1):
        start, stop = time[-1] - index * width, time[-1] - (index - 1) * width
        grid = np.linspace(start, stop, 64 * periods + 1)
        means.append(float(np.trapezoid(np.interp(grid, time, values), grid) / width))
    return means


def driven_impedance(t, difference, current, frequency, periods):
    """Impedance seen by a source that injects current * sin(2 pi f t) into the first node,
    from the voltage between the nodes; a negative real part is negative resistance."""
    current = _scalar("current", current)
    if current == 0:
        raise ValueError("drive current must not be zero")
    phasor, _ = fundamental(t, difference, frequency, periods)
    # sin(w t) is Re(-j exp(j w t))
    return phasor / (-1j * current)
