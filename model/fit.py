"""Parameters of the Verilog-A model from block simulations at the bench's corner."""
import re
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq, least_squares
from scipy.special import i0e

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.append(str(ROOT / "model"))

import circuit  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

VA = ROOT / "model" / "algtick.va"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "M": 1e6, "G": 1e9, "T": 1e12}


def va_defaults(module, path=VA):
    """Default values of a module's real parameters in the .va."""
    text = Path(path).read_text()
    match = re.search(rf"\bmodule\s+{module}\b(.*?)\bendmodule\b", text, re.S)
    if not match:
        raise ValueError(f"{path}: no module {module}")
    defaults = {}
    for name, value, suffix in re.findall(
            r"parameter\s+real\s+(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]?)",
            match.group(1)):
        if suffix and suffix not in SUFFIX:
            raise ValueError(f"{path}: {module}.{name} has an unknown scale '{suffix}'")
        defaults[name] = float(value) * SUFFIX.get(suffix, 1.0)
    if not defaults:
        raise ValueError(f"{path}: module {module} has no parameters")
    return defaults


# decks

def _block_preamble(settings, title):
    """spice.preamble at the supply of settings["vdd"], with the shunts of the op decks."""
    return spice.preamble(settings, title, supply=settings["vdd"]) + spice.SHUNT


def _splitter(settings, start_node="vbps"):
    """The bias splitter from the bench's reference, its squarer output into the squarer's diode."""
    return "\n".join([
        f"vdd vdd 0 {settings['vdd']:.6g}",
        "xref vdd iref reference_source",
        f"xbias vdd 0 iref vcn vcp {start_node} isq vbs bias_splitter",
        "xmpb isq isq vdd vdd sg13_lv_pmos w=1u l=4u",
        "",
    ])


def rest_deck(settings):
    deck = _block_preamble(settings, "algtick rest state for the model fit")
    deck += "\n".join([
        f"vdd vdd 0 {settings['vdd']:.6g}",
        "vxo vss_xo 0 0",
        "xref vdd iref reference_source",
        "xdut vdd 0 vss_xo xi xo iref ready clk clk_sq algtick_core",
        "xshunt xi xo crystal_shunt",
        "xpins xi xo 0 crystal_pins",
        "vready ready 0 0",
        ".control",
        "op",
        "let core_na = i(vxo) * 1e9",
        "let xi_v = v(xi)",
        "let xo_v = v(xo)",
        "let ia_v = v(xdut.ia)",
        "let vbp_v = v(xdut.vbp)",
        'echo "core_na = $&core_na"',
        'echo "xi_v = $&xi_v"',
        'echo "xo_v = $&xo_v"',
        'echo "ia_v = $&ia_v"',
        'echo "vbp_v = $&vbp_v"',
        ".endc",
        ".end",
        "",
    ])
    return deck


def rest_state(settings):
    log = spice.run(settings, "fit_rest", rest_deck(settings))
    values = spice.values(log, ["core_na", "xi_v", "xo_v", "ia_v", "vbp_v"])
    return {"core": values["core_na"] * 1e-9, "xi": values["xi_v"], "xo": values["xo_v"],
            "ia": values["ia_v"], "vbp": values["vbp_v"]}


AMP_XI = (0.30, 0.85, 0.005)
AMP_XO = (0.05, 1.0, 0.05)
SERVO_SPAN = 0.25


def amp_deck(settings, rest):
    """M1's DC sweeps, the servo's current into xi against xi - xo, and C1 and C2 at 32.768 kHz."""
    deck = _block_preamble(settings, "pierce_amp block fit")
    deck += _splitter(settings)
    deck += "\n".join([
        f"vstart vbps 0 {settings['vdd'] - 0.65:.6g}",
        "xamp xi xo sxo 0 vdd vbs xo pierce_amp",
        "vsxo sxo 0 0",
        f"vxi xi 0 dc {rest['xi']:.6f} ac 0",
        f"vxo xo 0 dc {rest['xo']:.6f} ac 0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vxi {AMP_XI[0]} {AMP_XI[1]} {AMP_XI[2]} vxo {AMP_XO[0]} {AMP_XO[1]} {AMP_XO[2]}",
        "wrdata fit_amp_drain.txt v(xo) i(vsxo)",
        f"alter vxo dc = {rest['xo']:.6f}",
        f"dc vxi {rest['xo'] - SERVO_SPAN:.6f} {rest['xo'] + SERVO_SPAN:.6f} 0.002",
        "wrdata fit_amp_servo.txt v(xo) i(vxi)",
        f"alter vxi dc = {rest['xi']:.6f}",
        "alter vxi ac = 1",
        f"ac lin 1 {spice.FREQUENCY} {spice.FREQUENCY}",
        "let c1_pf = imag(-i(vxi)) / (2 * pi * 32768) * 1e12",
        'echo "c1_pf = $&c1_pf"',
        "alter vxi ac = 0",
        "alter vxo ac = 1",
        f"ac lin 1 {spice.FREQUENCY} {spice.FREQUENCY}",
        "let c2_pf = imag(-i(vxo)) / (2 * pi * 32768) * 1e12",
        'echo "c2_pf = $&c2_pf"',
        ".endc",
        ".end",
        "",
    ])
    return deck


# fits

def _measured(name, values, minimum):
    return measure._series(name, values, minimum)


def _same_length(**arrays):
    sizes = {name: array.size for name, array in arrays.items()}
    if len(set(sizes.values())) != 1:
        raise ValueError(f"arrays of unequal length: {sizes}")


def _positive(name, value):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value}")
    return value


def _softplus(x):
    return np.logaddexp(0.0, x)


def ekv_current(gate, drain, specific_current, threshold, slope, dibl, thermal):
    """M1's drain current in the .va's form, source at zero."""
    pinch = (np.asarray(gate) - threshold + dibl * np.asarray(drain)) / slope
    forward = _softplus(pinch / (2 * thermal)) ** 2
    reverse = _softplus((pinch - np.asarray(drain)) / (2 * thermal)) ** 2
    return specific_current * (forward - reverse)


AMP_LOWEST = 10e-9
AMP_HIGHEST = 1e-6
AMP_GATE = (0.35, 0.8)
# rms of ln(current) over the fitted points, about 20% of current
AMP_RESIDUAL = 0.2


def fit_amp(gate, drain, current, thermal):
    """EKV parameters of M1 from DC points, by least squares on ln(current) over the points
    between AMP_LOWEST and AMP_HIGHEST with the gate inside AMP_GATE."""
    gate = _measured("gate", gate, 20)
    drain = _measured("drain", drain, 20)
    current = _measured("current", current, 20)
    _same_length(gate=gate, drain=drain, current=current)
    thermal = _positive("thermal", thermal)
    chosen = ((current >= AMP_LOWEST) & (current <= AMP_HIGHEST)
              & (gate >= AMP_GATE[0]) & (gate <= AMP_GATE[1]) & (drain > 0))
    if np.count_nonzero(chosen) < 20:
        raise ValueError(f"{np.count_nonzero(chosen)} points lie in the fitted range, at least 20 needed")
    if np.ptp(drain[chosen]) < 4 * thermal:
        raise ValueError("the drain voltage hardly varies, so triode and DIBL cannot be told apart")
    gate, drain, logarithm = gate[chosen], drain[chosen], np.log(current[chosen])

    def residual(vector):
        specific, threshold, slope, dibl = vector
        model = ekv_current(gate, drain, np.exp(specific), threshold, slope, dibl, thermal)
        return np.log(np.maximum(model, 1e-30)) - logarithm

    start = [np.log(100e-9), float(np.median(gate)), 1.4, 0.02]
    solution = least_squares(residual, start, bounds=([np.log(1e-12), -0.5, 1.0, 0.0],
                                                      [np.log(1e-3), 1.5, 4.0, 0.5]), x_scale=[1, 0.1, 0.1, 0.01])
    if not solution.success:
        raise RuntimeError(f"amplifier fit did not converge: {solution.message}")
    rms = float(np.sqrt(np.mean(solution.fun ** 2)))
    if rms > AMP_RESIDUAL:
        raise RuntimeError(f"amplifier fit leaves {rms:.3g} rms in ln(current), more than {AMP_RESIDUAL}")
    specific, threshold, slope, dibl = solution.x
    return {"specific_current": float(np.exp(specific)), "threshold": float(threshold),
            "slope": float(slope), "dibl": float(dibl)}, rms


def servo_current(difference, servo_tail, servo_sink, servo_slope, servo_offset, thermal):
    """Current drawn from xi by the gate-bias servo in the .va's form."""
    argument = np.clip((np.asarray(difference) - servo_offset) / (servo_slope * thermal), -200, 200)
    return servo_sink - servo_tail / (1 + np.exp(argument))


# rms misfit of the servo's current as a share of its tail
SERVO_RESIDUAL = 0.05


def fit_servo(difference, current, thermal):
    """Tail, sink, slope and offset of the servo from its current into xi against xi - xo;
    the sweep must reach both saturated ends."""
    difference = _measured("difference", difference, 10)
    current = _measured("current", current, 10)
    _same_length(difference=difference, current=current)
    thermal = _positive("thermal", thermal)
    if np.any(np.diff(difference) <= 0):
        raise ValueError("xi - xo must rise through the sweep")
    low, high = float(np.mean(current[:3])), float(np.mean(current[-3:]))
    if not high - low > 0:
        raise ValueError(f"the servo's current does not rise with xi - xo ({low:.3g} to {high:.3g} A)")
    middle = float(np.interp((low + high) / 2, current, difference)) if np.all(np.diff(current) >= 0) \
        else float(difference[np.argmin(np.abs(current - (low + high) / 2))])
    scale = high - low

    def residual(vector):
        tail, sink, slope, offset = vector
        return (servo_current(difference, tail * scale, sink * scale, slope, offset, thermal) - current) / scale

    solution = least_squares(residual, [1.0, high / scale, 1.5, middle],
                             bounds=([0.1, -10, 0.3, difference[0]], [10, 10, 20, difference[-1]]))
    if not solution.success:
        raise RuntimeError(f"servo fit did not converge: {solution.message}")
    rms = float(np.sqrt(np.mean(solution.fun ** 2)))
    if rms > SERVO_RESIDUAL:
        raise RuntimeError(f"servo fit leaves {rms:.3g} of its tail rms, more than {SERVO_RESIDUAL}")
    tail, sink, slope, offset = solution.x
    return {"servo_tail": float(tail * scale), "servo_sink": float(sink * scale),
            "servo_slope": float(slope), "servo_offset": float(offset)}, rms


# gate peaks of the transistors' own search (amplitude bench, gate_pp_mv / 2), which set the
# range of the regulator's sweep and the squarer's tone
GATE_PEAK = {"tt": 0.141, "slow_cold": 0.110, "fast_hot": 0.178}
REGULATOR_SHARES = (0.0, 0.3, 0.5, 0.65, 0.75, 0.85, 0.92, 1.0, 1.08, 1.2)
# periods a segment: the loop's conductance at ia is MA's gm less MB's degenerated gm, so it
# slows down as the branch current falls, and the top segments are the longest
REGULATOR_PERIODS = (4, 14, 14, 14, 15, 18, 22, 26, 30, 36)
REGULATOR_RAMP = 2
REGULATOR_STEPS = 64


def regulator_schedule(peaks, lengths=REGULATOR_PERIODS):
    """Start and end of each segment of the staircase, in seconds, and the envelope's PWL points;
    each step is a ramp over REGULATOR_RAMP periods so that the drive has no jump."""
    if len(peaks) != len(lengths):
        raise ValueError(f"{len(peaks)} amplitudes but {len(lengths)} segment lengths")
    times, envelope, segments = [0.0], [peaks[0]], []
    start = 0.0
    for index, (peak, periods) in enumerate(zip(peaks, lengths)):
        if index:
            times.append(start + REGULATOR_RAMP * spice.PERIOD)
            envelope.append(peak)
        stop = start + periods * spice.PERIOD
        segments.append((start, stop))
        times.append(stop)
        envelope.append(peak)
        start = stop
    return segments, list(zip(times, envelope))


def regulator_deck(settings, rest, peaks):
    """The regulator with its mirror, aux amp and splitter, xi driven through 10 kohm by a sine
    whose amplitude steps through peaks, the core's output held at xo's rest level."""
    segments, envelope = regulator_schedule(peaks)
    stop = segments[-1][1]
    points = " ".join(f"{time:.6e} {value:.6e}" for time, value in envelope)
    step = spice.PERIOD / REGULATOR_STEPS
    deck = _block_preamble(settings, "regulator block fit")
    deck += _splitter(settings)
    deck += "\n".join([
        "vstart vbp vbps 0",
        "vbranch vbp vbpr 0",
        "xreg xi ia vbpr vcn 0 regulator",
        "xmirror vdd vbp ia iout vcp vcas vx iaux core_mirror",
        "xaux vdd 0 vx vcas iaux aux_amp",
        f"vout iout 0 {rest['xo']:.6f}",
        f"venvelope envelope 0 pwl({points})",
        f"bdrive drive 0 v={rest['xi']:.6f} + v(envelope) * sin(2 * pi * {spice.FREQUENCY} * time)",
        "rdrive drive xi 10k",
        "cxi xi 0 10p",
        ".options method=gear",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
        "wrdata fit_regulator.txt v(xi) v(xreg.ga) v(ia) i(vbranch) i(vout) i(vstart)",
        ".endc",
        ".end",
        "",
    ])
    return deck, segments


REGULATOR_NAMES = ("v(xi)", "v(xreg.ga)", "v(ia)", "i(vbranch)", "i(vout)", "i(vstart)")
# change between the last two windows of a segment, as a share of the current (of 100 mV for
# ia), below which the last window stands as settled; above it the three are extrapolated
REGULATOR_SETTLED = 0.01


def segment_values(time, waves, segments, frequency=spice.FREQUENCY):
    """Per segment: xi's amplitude, and the settled means of the branch, core and start-up
    currents and of ia, from three windows that together span the segment's second half.

    Returns a dict of arrays (gate_peak, branch, core, start, ia) and the largest share by
    which an extrapolation moved the branch current."""
    period = 1.0 / frequency
    rows = {name: [] for name in ("gate_peak", "branch", "core", "start", "ia")}
    largest = 0.0
    for start, stop in segments:
        chosen = (time >= start - 1e-12) & (time <= stop + 1e-12)
        span = time[chosen]
        periods = int(round((stop - start) * frequency))
        width = max(1, periods // 6)
        amplitude, _ = measure.fundamental(span, waves["v(xi)"][chosen], frequency, min(width, 5))
        rows["gate_peak"].append(abs(amplitude))
        for key, name in (("branch", "i(vbranch)"), ("core", "i(vout)"), ("start", "i(vstart)"), ("ia", "v(ia)")):
            means = np.array(measure.window_means(span, waves[name][chosen], period, width, 3))
            value = means[-1]
            if key in ("branch", "ia", "core"):
                drift = abs(means[-1] - means[-2]) / (abs(means[-1]) if key != "ia" else 0.1)
                if drift > REGULATOR_SETTLED:
                    value = _settled(means, drift, f"{key} at {abs(amplitude) * 1e3:.1f} mV")
                    if key == "branch":
                        largest = max(largest, abs(value - means[-1]) / abs(means[-1]))
            rows[key].append(value)
    return {key: np.array(values) for key, values in rows.items()}, largest


def _settled(means, drift, what):
    """Aitken's estimate of a geometric approach; a ringing one that has nearly settled stands
    as its last mean."""
    try:
        return measure.settled_value(means)
    except ValueError as error:
        if drift < 3 * REGULATOR_SETTLED:
            return means[-1]
        raise RuntimeError(f"regulator: {what} has not settled: {error}") from None


def regulator_ac_deck(settings, rest):
    """Transfer from xi to MA's gate and xi's admittance with ia held at AC ground, then the
    admittance at ia, both through a 1 uF fixture on ia that is open at DC."""
    deck = _block_preamble(settings, "regulator small-signal fit")
    deck += _splitter(settings)
    deck += "\n".join([
        "vstart vbp vbps 0",
        "xreg xi ia vbp vcn 0 regulator",
        "xmirror vdd vbp ia iout vcp vcas vx iaux core_mirror",
        "xaux vdd 0 vx vcas iaux aux_amp",
        f"vout iout 0 {rest['xo']:.6f}",
        f"vxi xi 0 dc {rest['xi']:.6f} ac 1",
        "cinject inject ia 1u",
        "vinject inject 0 dc 0 ac 0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"ac dec 20 {REGULATOR_AC[0]:g} {REGULATOR_AC[1]:g}",
        "let gain = v(xreg.ga)",
        "let admittance = -i(vxi)",
        "wrdata fit_regulator_ac.txt gain admittance",
        "alter vxi ac = 0",
        "alter vinject ac = 1",
        f"ac lin 1 {spice.FREQUENCY} {spice.FREQUENCY}",
        "let ia_pf = imag(-i(vinject) / v(ia)) / (2 * pi * 32768) * 1e12",
        "let ia_us = real(-i(vinject) / v(ia)) * 1e6",
        'echo "ia_pf = $&ia_pf"',
        'echo "ia_us = $&ia_us"',
        ".endc",
        ".end",
        "",
    ])
    return deck


REGULATOR_AC = (3e3, 1e6)
MIRROR_CURRENTS = (1e-9, 150e-9, 1e-9)


def mirror_deck(settings, rest, branch):
    """core_mirror with its aux amp and the splitter's start-up sink, a bench current drawn
    from vbp; a sweep of that current, then of iout's voltage towards vdd at `branch`."""
    vdd = settings["vdd"]
    deck = _block_preamble(settings, "core_mirror block fit")
    deck += _splitter(settings)
    deck += "\n".join([
        "vstart vbp vbps 0",
        "xmirror vdd vbp ia iout vcp vcas vx iaux core_mirror",
        "xaux vdd 0 vx vcas iaux aux_amp",
        "vsense vbp sink 0",
        f"isink sink 0 {branch:.6e}",
        "rsink sink 0 1g",
        "csink sink 0 0.5p",
        f"via ia 0 {rest['ia']:.6f}",
        f"vout iout 0 {rest['xo']:.6f}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc isink {MIRROR_CURRENTS[0]:.3e} {MIRROR_CURRENTS[1]:.3e} {MIRROR_CURRENTS[2]:.3e}",
        "let diode = v(vdd) - v(vbp)",
        "wrdata fit_mirror_ratio.txt i(vsense) i(vstart) i(via) i(vout) diode",
        f"alter isink dc = {branch:.6e}",
        f"dc vout {rest['xo']:.6f} {vdd:.6f} 0.002",
        "wrdata fit_mirror_compliance.txt i(vsense) i(vstart) i(vout)",
        ".endc",
        ".end",
        "",
    ])
    return deck


SQUARER_RAMP = 0.06
SQUARER_RAMP_TIME = 1e-3
SQUARER_TONE_PERIODS = 8
# xi's DC at the steady amplitude sits about 1.18 gate peaks below its rest level at every corner
SQUARER_SHIFT = 1.18


def squarer_deck(settings, level, amplitude, tone):
    """The squarer with the splitter's bias, xi and xo driven through 20 kohm onto the pins'
    capacitance, xo opposite to xi at half its swing: a slow triangle of xi - xo from
    -SQUARER_RAMP to SQUARER_RAMP and back, or a tone of `amplitude` at 32.768 kHz."""
    vdd = settings["vdd"]
    deck = _block_preamble(settings, f"squarer block fit, {'tone' if tone else 'ramp'}")
    deck += _splitter(settings).replace("xmpb isq isq vdd vdd sg13_lv_pmos w=1u l=4u\n", "")
    if tone:
        drive = [f"vxi xis 0 sin({level:.6f} {2 * amplitude / 3:.6e} {spice.FREQUENCY})",
                 f"vxo xos 0 sin({level:.6f} {-amplitude / 3:.6e} {spice.FREQUENCY})"]
        analysis = f"tran 20n {SQUARER_TONE_PERIODS * spice.PERIOD:.6e} 0 20n"
    else:
        ramp = SQUARER_RAMP
        points = [(0, -ramp), (SQUARER_RAMP_TIME, ramp), (2 * SQUARER_RAMP_TIME, -ramp)]
        drive = [
            "vxi xis 0 pwl(" + " ".join(f"{t:.6e} {level + 2 * d / 3:.6f}" for t, d in points) + ")",
            "vxo xos 0 pwl(" + " ".join(f"{t:.6e} {level - d / 3:.6f}" for t, d in points) + ")"]
        analysis = f"tran 100n {2 * SQUARER_RAMP_TIME:.6e} 0 100n"
    deck += "\n".join(drive + [
        "rxi xis xi 20k",
        "rxo xos xo 20k",
        "cxi xi 0 10p",
        "cxo xo 0 19p",
        "cxx xi xo 1.5p",
        "xsquarer vdd 0 xi xo isq clk_sq squarer",
        "xgate clk clk_sq 0 vdd 0 sg13g2_and2_1",
        "xflop q clk_sq 0 vdd vdd 0 sg13g2_dfrbpq_1",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        analysis,
        f"wrdata fit_squarer_{'tone' if tone else 'ramp'}.txt v(xi) v(xo) v(clk_sq)",
        ".endc",
        ".end",
        "",
    ])
    return deck


def coupling(frequency, r1, cc, cga):
    """Transfer from xi to MA's gate in the model, with ia held by Cf."""
    omega = 2j * np.pi * np.asarray(frequency, dtype=float)
    return omega * cc / (omega * (cc + cga) + 1 / r1)


def gate_admittance(frequency, r1, cc, cga, cxi=0.0):
    """Admittance at xi of the model's Cc branch, with cxi to ground beside it."""
    omega = 2j * np.pi * np.asarray(frequency, dtype=float)
    return omega * cc * (1 - coupling(frequency, r1, cc, cga)) + omega * cxi


# rms relative misfit of the transfer and the admittance together
COUPLING_RESIDUAL = 0.05


def fit_coupling(frequency, gain, admittance):
    """R1, Cc and Cga from the transfer xi to ga and the admittance at xi over frequency, and
    the block's own capacitance from xi to ground (cxi), which the model carries in C1."""
    frequency = _measured("frequency", frequency, 5)
    try:
        gain = np.asarray(gain, dtype=complex)
        admittance = np.asarray(admittance, dtype=complex)
    except (TypeError, ValueError) as error:
        raise ValueError(f"transfer or admittance not numeric ({error})") from None
    if gain.shape != frequency.shape or admittance.shape != frequency.shape:
        raise ValueError(f"{frequency.size} frequencies, transfer {gain.shape}, admittance {admittance.shape}")
    if not (np.all(np.isfinite(gain)) and np.all(np.isfinite(admittance))):
        raise ValueError("transfer or admittance holds NaN or infinite values")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and rising")
    if np.any(np.abs(gain) == 0) or np.any(np.abs(admittance) == 0):
        raise ValueError("transfer or admittance is zero at some frequency")

    top = float(np.abs(gain[-1]))
    if not 0 < top < 1:
        raise ValueError(f"transfer at {frequency[-1]:g} Hz is {top:.3g}, not a capacitive divider")
    # the phase lead of the transfer is 1 / (w R1 (Cc + Cga)) well above the corner, and the
    # conductance at xi tends to |H|^2 / R1
    omega = 2 * np.pi * frequency[-1]
    r1_start = top ** 2 / max(float(np.real(admittance[-1])), 1e-15)
    total = 1 / max(omega * r1_start * np.tan(np.angle(gain[-1])), 1e-30)
    cc_start, cga_start = top * total, (1 - top) * total
    cxi_start = max(float(np.imag(admittance[-1])) / omega - cc_start * (1 - top), 1e-16)

    def residual(vector):
        r1, cc, cga, cxi = np.exp(vector)
        first = (coupling(frequency, r1, cc, cga) - gain) / np.abs(gain)
        second = (gate_admittance(frequency, r1, cc, cga, cxi) - admittance) / np.abs(admittance)
        return np.concatenate([first.real, first.imag, second.real, second.imag])

    solution = least_squares(residual, np.log([r1_start, cc_start, cga_start, cxi_start]))
    if not solution.success:
        raise RuntimeError(f"coupling fit did not converge: {solution.message}")
    rms = float(np.sqrt(np.mean(solution.fun ** 2) * 2))
    if rms > COUPLING_RESIDUAL:
        raise RuntimeError(f"coupling fit leaves {rms:.3g} rms, more than {COUPLING_RESIDUAL}")
    r1, cc, cga, cxi = np.exp(solution.x)
    return {"r1": float(r1), "cc": float(cc), "cga": float(cga)}, float(cxi), rms


def filter_capacitance(admittance_pf, r1, cc, cga, frequency=spice.FREQUENCY):
    """Cf from the capacitance seen at ia, less what the model's own R1 branch to MA's gate
    and xi adds there."""
    measured = float(admittance_pf) * 1e-12
    if not np.isfinite(measured) or measured <= 0:
        raise ValueError(f"capacitance at ia of {admittance_pf} pF is not positive")
    omega = 2 * np.pi * frequency
    branch = 1 / (r1 + 1 / (1j * omega * (cc + cga)))
    cf = measured - branch.imag / omega
    if cf <= 0:
        raise ValueError(f"capacitance at ia of {admittance_pf} pF is all R1's branch")
    return cf


def branch_current(gate_peak, slope, unit_count, rb, start, return_ratio, gain, thermal):
    """The model's settled branch current at a gate amplitude, from its Bessel law.

    MA's average current is Iu exp(Vga / n UT) I0(x) with x = |H| Va / (n UT) and equals
    return_ratio (I + start); MB carries I = K Iu exp(Via / n UT) exp(-rb I / UT) with
    Vga = Via in DC. Dividing the two gives rb I / UT = ln(K return_ratio / I0(x)) + ln(1 + start / I),
    whose left side rises and right side falls with I, so the root is unique."""
    peaks = np.atleast_1d(np.asarray(gate_peak, dtype=float))
    result = []
    for peak in peaks:
        x = abs(gain) * peak / (slope * thermal)
        log_bessel = np.log(i0e(x)) + x
        constant = np.log(unit_count * return_ratio) - log_bessel

        def balance(logarithm):
            current = np.exp(logarithm)
            return rb * current / thermal - constant - np.log1p(start / current)

        low, high = np.log(1e-18), np.log(max(10 * thermal / rb, 1e-6))
        result.append(np.exp(brentq(balance, low, high, xtol=1e-10)))
    result = np.array(result)
    return result if np.ndim(gate_peak) else float(result[0])


# rms of the weighted misfit of ln(branch current)
REGULATOR_RESIDUAL = 0.1
# points whose branch current lies in this band count REGULATOR_WEIGHT times, because the
# steady amplitude is where the core current has fallen to that level
REGULATOR_BAND = (2e-9, 25e-9)
REGULATOR_WEIGHT = 3.0


def fit_regulator(gate_peak, branch, start, return_ratio, gain, thermal):
    """slope, unit_count and rb of the regulator from its settled branch current against xi's
    amplitude, by least squares on ln(current) weighted toward the steady region."""
    gate_peak = _measured("gate_peak", gate_peak, 4)
    branch = _measured("branch", branch, 4)
    _same_length(gate_peak=gate_peak, branch=branch)
    start = float(start)
    if not np.isfinite(start) or start < 0:
        raise ValueError(f"start-up current {start} is negative or not finite")
    return_ratio = _positive("return_ratio", return_ratio)
    gain = _positive("gain", abs(gain))
    thermal = _positive("thermal", thermal)
    if np.any(branch <= 0):
        raise ValueError("branch current must be positive at every amplitude")
    if np.any(np.diff(gate_peak) <= 0):
        raise ValueError("amplitudes must rise through the sweep")
    if not branch[-1] < 0.5 * branch[0]:
        raise ValueError("the branch current hardly falls over the sweep; the regulator does not regulate")
    weight = np.where((branch >= REGULATOR_BAND[0]) & (branch <= REGULATOR_BAND[1]), REGULATOR_WEIGHT, 1.0)
    weight = np.sqrt(weight / weight.mean())
    rb_start = thermal * np.log(8) / branch[0]

    def residual(vector):
        slope, count, rb = vector[0], np.exp(vector[1]), np.exp(vector[2])
        model = branch_current(gate_peak, slope, count, rb, start, return_ratio, gain, thermal)
        return weight * (np.log(model) - np.log(branch))

    solution = least_squares(residual, [1.4, np.log(8), np.log(rb_start)],
                             bounds=([1.0, np.log(1.01), np.log(rb_start / 30)], [4.0, np.log(1e4), np.log(rb_start * 30)]),
                             x_scale=[0.1, 0.3, 0.3])
    if not solution.success:
        raise RuntimeError(f"regulator fit did not converge: {solution.message}")
    rms = float(np.sqrt(np.mean(solution.fun ** 2)))
    if rms > REGULATOR_RESIDUAL:
        raise RuntimeError(f"regulator fit leaves {rms:.3g} rms in ln(current), more than {REGULATOR_RESIDUAL}")
    slope, count, rb = solution.x[0], np.exp(solution.x[1]), np.exp(solution.x[2])
    return {"slope": float(slope), "unit_count": float(count), "rb": float(rb)}, rms


def unit_current(ia, branch, start, return_ratio, slope, thermal, gate_peak=0.0, gain=1.0):
    """MA's unit current that puts ia where it was measured at a gate amplitude, MA carrying
    return_ratio (branch + start) on average.

    The fitted slope is an effective one for the Bessel law, and it sets how far ia moves with
    the current as well, so the level is anchored at the steady amplitude, where MA's
    drain voltage matters most."""
    ia = _positive("ia", ia)
    current = return_ratio * (_positive("branch", branch) + start)
    x = abs(gain) * float(gate_peak) / (slope * thermal)
    return current / i0e(x) * np.exp(-x - ia / (slope * thermal)) / (1 - np.exp(-ia / thermal))


def fit_mirror(bench, start, returned, output, diode, at):
    """ratio and return_ratio at PB's current `at` (bench plus start-up sink), and the
    start-up sink there, from a sweep of the bench current drawn from vbp."""
    bench = _measured("bench", bench, 5)
    start = _measured("start", start, 5)
    returned = _measured("returned", returned, 5)
    output = _measured("output", output, 5)
    diode = _measured("diode", diode, 5)
    _same_length(bench=bench, start=start, returned=returned, output=output, diode=diode)
    at = _positive("at", at)
    total = bench + start
    if np.any(total <= 0) or np.any(np.diff(total) <= 0):
        raise ValueError("PB's current must be positive and rise with the bench current")
    if not total[0] <= at <= total[-1]:
        raise ValueError(f"{at:.3g} A lies outside the sweep of PB's current ({total[0]:.3g} to {total[-1]:.3g} A)")
    ratio = float(np.interp(at, total, output / total))
    return_ratio = float(np.interp(at, total, returned / total))
    sink = float(np.interp(at, total, start))
    for name, value in (("ratio", ratio), ("return_ratio", return_ratio)):
        if not value > 0:
            raise ValueError(f"mirror {name} {value:.3g} is not positive")
    if sink < 0:
        raise ValueError(f"start-up sink of {sink:.3g} A flows the wrong way")
    return {"ratio": ratio, "return_ratio": return_ratio, "start": sink}


def diode_drop(drop, current, sense):
    """The model's diode parameter that puts bp at the measured drop below vdd at `current`."""
    value = float(drop) - float(current) * float(sense)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"diode drop {drop} V at {current:.3g} A leaves no diode voltage")
    return value


# rms misfit of the normalized output current
COMPLIANCE_RESIDUAL = 0.05


def fit_compliance(headroom, current):
    """compliance of full (1 - exp(-headroom / compliance)) against the output current over
    vdd - V(iout), both fitted, the current normalized to its value at the largest headroom."""
    headroom = _measured("headroom", headroom, 5)
    current = _measured("current", current, 5)
    _same_length(headroom=headroom, current=current)
    order = np.argsort(headroom)
    headroom, current = headroom[order], current[order]
    if headroom[0] < -1e-9:
        raise ValueError("headroom must not be negative")
    full = current[-1]
    if not full > 0:
        raise ValueError("no output current at the largest headroom")
    share = current / full
    if share.min() > 0.5:
        raise ValueError("the sweep does not reach the mirror's compliance")

    def residual(vector):
        return vector[1] * (1 - np.exp(-headroom / np.exp(vector[0]))) - share

    guess = float(np.interp(1 - np.exp(-1), share, headroom))
    solution = least_squares(residual, [np.log(max(guess, 1e-3)), 1.0])
    if not solution.success:
        raise RuntimeError(f"compliance fit did not converge: {solution.message}")
    rms = float(np.sqrt(np.mean(solution.fun ** 2)))
    if rms > COMPLIANCE_RESIDUAL:
        raise RuntimeError(f"compliance fit leaves {rms:.3g} rms, more than {COMPLIANCE_RESIDUAL}")
    return float(np.exp(solution.x[0])), rms


def trip_points(difference, output, threshold):
    """xi - xo where the output crosses threshold on a slow up and down ramp: the crossing on
    the way up and the one on the way down, and whether the output rises on the way up."""
    difference = _measured("difference", difference, 10)
    output = _measured("output", output, 10)
    _same_length(difference=difference, output=output)
    turn = int(np.argmax(difference))
    if turn in (0, difference.size - 1):
        raise ValueError("the ramp has no turning point")
    found = []
    for part in (slice(0, turn + 1), slice(turn, None)):
        values, levels = output[part], difference[part]
        above = values >= threshold
        changes = np.flatnonzero(above[1:] != above[:-1])
        if changes.size != 1:
            raise ValueError(f"{changes.size} output crossings on one side of the ramp, one expected")
        index = changes[0]
        fraction = (threshold - values[index]) / (values[index + 1] - values[index])
        found.append((levels[index] + fraction * (levels[index + 1] - levels[index]), bool(above[index + 1])))
    (up, rises), (down, _) = found
    return up, down, rises


def squarer_state_delay(delay, hysteresis, offset, width, amplitude, frequency=spice.FREQUENCY, periods=6):
    """Mean time from a zero crossing of xi - xo = amplitude sin(w t) to the zero crossing of
    the .va's squarer state, from its own equation integrated over `periods` periods."""
    omega = 2 * np.pi * frequency

    def slope(time, state):
        difference = amplitude * np.sin(omega * time)
        return [(np.tanh((difference - offset + hysteresis * state[0]) / width) - state[0]) / delay]

    end = periods / frequency
    solution = solve_ivp(slope, (0, end), [1.0], method="LSODA", max_step=1 / (frequency * 2000),
                         rtol=1e-7, atol=1e-9, dense_output=True)
    if not solution.success:
        raise RuntimeError(f"squarer state did not integrate: {solution.message}")
    time = np.linspace(0, end, periods * 20000 + 1)
    state = solution.sol(time)[0]
    return tone_delay(time, amplitude * np.sin(omega * time), state, 0.0)


# the state must still reach this share of full swing each half period, so that clk_sq
# swings as a clock; it caps the delay that the first-order state can give
SQUARER_SWING = 0.9


def fit_squarer(up, down, delay, amplitude, width=1e-3, frequency=spice.FREQUENCY):
    """hysteresis, offset and delay of the model's squarer from the transistors' trip points on
    a ramp (xi - xo on the way up and on the way down) and their mean delay from a zero
    crossing of xi - xo to the output's mid-supply crossing for a tone of `amplitude`.

    The .va's state flips when xi - xo passes offset + hysteresis upward or offset -
    hysteresis downward. On a tone it does not settle between flips, so its zero crossing comes
    at most a quarter period after the flip; the delay parameter is solved from the state's
    own equation and is capped where the swing falls to SQUARER_SWING. Returns the parameters
    and the model's delay on that tone."""
    up, down, delay = float(up), float(down), float(delay)
    for name, value in (("up", up), ("down", down), ("delay", delay)):
        if not np.isfinite(value):
            raise ValueError(f"{name} is not finite")
    amplitude = _positive("amplitude", amplitude)
    if not up > down:
        raise ValueError(f"trip on the way up ({up:.3g} V) lies below the one on the way down ({down:.3g} V)")
    if not delay > 0:
        raise ValueError(f"delay {delay:.3g} s is not positive")
    hysteresis = (up - down) / 2
    offset = (up + down) / 2
    if max(abs(up), abs(down)) >= amplitude:
        raise ValueError(f"trip points lie beyond the tone's {amplitude:.3g} V")

    def model(tau):
        return squarer_state_delay(tau, hysteresis, offset, width, amplitude, frequency)

    period = 1 / frequency
    longest = period / (4 * np.arctanh(SQUARER_SWING))
    shortest = period * 1e-3
    if model(shortest) >= delay:
        raise ValueError(f"delay {delay:.3g} s is shorter than the time to the trip points")
    if model(longest) <= delay:
        tau = longest
    else:
        tau = brentq(lambda tau: model(tau) - delay, shortest, longest, xtol=1e-10)
    return {"hysteresis": hysteresis, "offset": offset, "delay": float(tau)}, model(tau)


def tone_delay(time, difference, output, threshold):
    """Mean delay from each zero crossing of xi - xo to the output's next crossing of
    threshold, over every crossing after the first period."""

    time, difference = measure._waveform(time, difference, 10)
    output = _measured("output", output, 10)
    _same_length(time=time, output=output)
    zero_up, zero_down = measure.crossings(time, difference, 0.0)
    out_up, out_down = measure.crossings(time, output, threshold)
    edges = np.sort(np.concatenate([out_up, out_down]))
    zeros = np.sort(np.concatenate([zero_up, zero_down]))
    zeros = zeros[zeros > time[0] + spice.PERIOD]
    delays = []
    for zero in zeros:
        later = edges[edges > zero]
        if later.size and later[0] - zero < spice.PERIOD / 2:
            delays.append(later[0] - zero)
    if len(delays) < 4:
        raise ValueError(f"{len(delays)} output edges follow the tone's zero crossings, at least 4 needed")
    return float(np.mean(delays))


def _read(settings, name, vectors):
    return measure.read_wrdata(settings["dir"] / name, vectors)


def fit(settings, report=None, squarer=True):
    """The four blocks' parameters, keyed as the .va names them, from block simulations at
    the corner of settings (spice.context(): dir, header, netlist, vdd, temp, corner).
    Decks are written to settings["dir"] as fit_*.sp. With a dict as report, the fits'
    residuals, the measured trip points and delay, and the regulator's curve are put in it.
    With squarer=False the squarer is not fitted and has no entry; the model's squarer
    draws no current from xi or xo, so a steady amplitude does not need it."""
    report = {} if report is None else report
    thermal = spice.thermal_voltage(settings["temp"])
    gate_peak = GATE_PEAK.get(settings.get("corner"), GATE_PEAK["tt"])
    rest = rest_state(settings)
    report["rest"] = rest

    # pierce_amp
    log = spice.run(settings, "fit_amp", amp_deck(settings, rest))
    drain = _read(settings, "fit_amp_drain.txt", ["v(xo)", "i(vsxo)"])
    amp, report["amp_residual"] = fit_amp(drain["v-sweep"], drain["v(xo)"], drain["i(vsxo)"], thermal)
    servo = _read(settings, "fit_amp_servo.txt", ["v(xo)", "i(vxi)"])
    found, report["servo_residual"] = fit_servo(servo["v-sweep"] - servo["v(xo)"], -servo["i(vxi)"], thermal)
    amp.update(found)
    capacitance = spice.values(log, ["c1_pf", "c2_pf"])
    amp["c1"] = _positive("c1", capacitance["c1_pf"]) * 1e-12
    amp["c2"] = _positive("c2", capacitance["c2_pf"]) * 1e-12

    # regulator, small signal
    log = spice.run(settings, "fit_regulator_ac", regulator_ac_deck(settings, rest))
    ac = _read(settings, "fit_regulator_ac.txt", ["gain", "admittance"])
    regulator, report["regulator_cxi"], report["coupling_residual"] = fit_coupling(
        ac["frequency"], ac["gain"], ac["admittance"])
    amp["c1"] += report["regulator_cxi"]
    regulator["cf"] = filter_capacitance(spice.values(log, ["ia_pf"])["ia_pf"], **regulator)

    # regulator driven through the staircase
    peaks = [share * gate_peak for share in REGULATOR_SHARES]
    deck, segments = regulator_deck(settings, rest, peaks)
    spice.run(settings, "fit_regulator", deck)
    waves = _read(settings, "fit_regulator.txt", list(REGULATOR_NAMES))
    curve, report["regulator_extrapolated"] = segment_values(waves["time"], waves, segments)
    report["regulator_curve"] = curve

    # core_mirror at the branch current of the steady amplitude and at start-up
    steady = REGULATOR_SHARES.index(1.0)
    deck = mirror_deck(settings, rest, curve["branch"][0])
    spice.run(settings, "fit_mirror", deck)
    sweep = _read(settings, "fit_mirror_ratio.txt", ["i(vsense)", "i(vstart)", "i(via)", "i(vout)", "diode"])
    mirror = fit_mirror(sweep["i(vsense)"], sweep["i(vstart)"], sweep["i(via)"], sweep["i(vout)"],
                        sweep["diode"], curve["branch"][steady] + curve["start"][steady])
    total = sweep["i(vsense)"] + sweep["i(vstart)"]
    drop = float(np.interp(curve["branch"][0] + curve["start"][0], total, sweep["diode"]))
    sense = va_defaults("core_mirror_model")["sense"]
    mirror["diode"] = diode_drop(drop, curve["branch"][0], sense)
    compliance = _read(settings, "fit_mirror_compliance.txt", ["i(vout)"])
    mirror["compliance"], report["compliance_residual"] = fit_compliance(
        settings["vdd"] - compliance["v-sweep"], compliance["i(vout)"])

    # regulator, large signal
    gain = abs(coupling(spice.FREQUENCY, regulator["r1"], regulator["cc"], regulator["cga"]))
    found, report["regulator_residual"] = fit_regulator(
        curve["gate_peak"], curve["branch"], mirror["start"], mirror["return_ratio"], gain, thermal)
    regulator.update(found)
    regulator["unit_current"] = unit_current(curve["ia"][steady], curve["branch"][steady], mirror["start"],
                                             mirror["return_ratio"], regulator["slope"], thermal,
                                             curve["gate_peak"][steady], gain)
    report["regulator_gain"] = gain
    report["model_branch"] = branch_current(curve["gate_peak"], regulator["slope"], regulator["unit_count"],
                                            regulator["rb"], mirror["start"], mirror["return_ratio"], gain, thermal)
    report["model_core"] = mirror["ratio"] * (report["model_branch"] + mirror["start"])

    if not squarer:
        return {"amp": amp, "regulator": regulator, "mirror": mirror}

    # squarer
    level = rest["xi"] - SQUARER_SHIFT * gate_peak
    threshold = settings["vdd"] / 2
    spice.run(settings, "fit_squarer_ramp", squarer_deck(settings, level, 0, tone=False))
    ramp = _read(settings, "fit_squarer_ramp.txt", ["v(xi)", "v(xo)", "v(clk_sq)"])
    up, down, rises = trip_points(ramp["v(xi)"] - ramp["v(xo)"], ramp["v(clk_sq)"], threshold)
    if not rises:
        raise RuntimeError("the squarer's clk_sq falls as xi rises above xo, the model's rises")
    tone_amplitude = 1.5 * gate_peak
    spice.run(settings, "fit_squarer_tone", squarer_deck(settings, level, tone_amplitude, tone=True))
    tone = _read(settings, "fit_squarer_tone.txt", ["v(xi)", "v(xo)", "v(clk_sq)"])
    difference = tone["v(xi)"] - tone["v(xo)"]
    delay = tone_delay(tone["time"], difference, tone["v(clk_sq)"], threshold)
    amplitude = abs(measure.fundamental(tone["time"], difference, spice.FREQUENCY, 4)[0])
    squarer, report["squarer_fit_delay"] = fit_squarer(up, down, delay, amplitude)
    report.update({"squarer_up": up, "squarer_down": down, "squarer_rises_with_xi": rises,
                   "squarer_delay": delay, "squarer_tone": amplitude, "squarer_level": level})

    return {"amp": amp, "regulator": regulator, "mirror": mirror, "squarer": squarer}


def model_squarer_deck(settings, squarer, vdd, level, amplitude):
    """The model's squarer alone on the tone of squarer_deck, for its delay."""
    text = " ".join(f"{name}={float(value):.6e}" for name, value in sorted(squarer.items()))
    deck = circuit.preamble(settings, "model squarer on the fit's tone")
    deck += "\n".join([
        f"vdd vdd 0 {vdd:.6g}",
        f"vxi xi 0 sin({level:.6f} {2 * amplitude / 3:.6e} {spice.FREQUENCY})",
        f"vxo xo 0 sin({level:.6f} {-amplitude / 3:.6e} {spice.FREQUENCY})",
        f".model squarer_fit squarer_model {text}",
        "nsquarer vdd xi xo clk_sq 0 squarer_fit",
        circuit.CLOCK_LOAD.rstrip(),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 20n {SQUARER_TONE_PERIODS * spice.PERIOD:.6e} 0 20n",
        "wrdata model_squarer.txt v(xi) v(xo) v(clk_sq)",
        ".endc",
        ".end",
        "",
    ])
    return deck


def model_squarer_delay(settings, squarer, vdd, level, amplitude):
    """Mean delay of the model's squarer on the fit's tone, by the transistors' measure."""
    spice.run(settings, "model_squarer", model_squarer_deck(settings, squarer, vdd, level, amplitude))
    tone = _read(settings, "model_squarer.txt", ["v(xi)", "v(xo)", "v(clk_sq)"])
    return tone_delay(tone["time"], tone["v(xi)"] - tone["v(xo)"], tone["v(clk_sq)"], vdd / 2)
