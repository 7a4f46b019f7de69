"""Verilog-A model against the transistors: block fits at the corner, the model's steady
amplitude, and the transistors' own from the same search."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import amplitude_search  # noqa: E402
import fit  # noqa: E402
import search  # noqa: E402
import spice  # noqa: E402

# printed name, block, parameter and scale of every fitted parameter
PARAMETERS = [
    ("amp_specific_current_na", "amp", "specific_current", 1e9),
    ("amp_threshold_mv", "amp", "threshold", 1e3),
    ("amp_slope", "amp", "slope", 1),
    ("amp_dibl", "amp", "dibl", 1),
    ("amp_c1_pf", "amp", "c1", 1e12),
    ("amp_c2_pf", "amp", "c2", 1e12),
    ("amp_servo_tail_na", "amp", "servo_tail", 1e9),
    ("amp_servo_sink_na", "amp", "servo_sink", 1e9),
    ("amp_servo_slope", "amp", "servo_slope", 1),
    ("amp_servo_offset_mv", "amp", "servo_offset", 1e3),
    ("regulator_slope", "regulator", "slope", 1),
    ("regulator_unit_count", "regulator", "unit_count", 1),
    ("regulator_rb_mohm", "regulator", "rb", 1e-6),
    ("regulator_unit_current_fa", "regulator", "unit_current", 1e15),
    ("regulator_r1_mohm", "regulator", "r1", 1e-6),
    ("regulator_cc_pf", "regulator", "cc", 1e12),
    ("regulator_cga_pf", "regulator", "cga", 1e12),
    ("regulator_cf_pf", "regulator", "cf", 1e12),
    ("mirror_ratio", "mirror", "ratio", 1),
    ("mirror_return_ratio", "mirror", "return_ratio", 1),
    ("mirror_start_na", "mirror", "start", 1e9),
    ("mirror_compliance_mv", "mirror", "compliance", 1e3),
    ("mirror_diode_mv", "mirror", "diode", 1e3),
    ("squarer_hysteresis_mv", "squarer", "hysteresis", 1e3),
    ("squarer_offset_mv", "squarer", "offset", 1e3),
    ("squarer_delay_us", "squarer", "delay", 1e6),
]


def write_curve(path, curve, model_core):
    lines = ["# written by benches/model.py: the regulator block's core current against xi's amplitude, "
             "from its transistors and from the model's Bessel law with the fitted parameters",
             "gate_peak_mv,transistor_core_na,model_core_na"]
    for peak, measured, modelled in zip(curve["gate_peak"], curve["core"], model_core):
        lines.append(f"{1e3 * peak:.3f},{1e9 * measured:.4f},{1e9 * modelled:.4f}")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    settings = spice.context()

    # block fits
    report = {}
    parameters = fit.fit(settings, report)
    for name, block, key, scale in PARAMETERS:
        spice.figure(name, parameters[block][key] * scale)
    spice.figure("amp_fit_residual", report["amp_residual"])
    spice.figure("servo_fit_residual", report["servo_residual"])
    spice.figure("coupling_fit_residual", report["coupling_residual"])
    spice.figure("regulator_fit_residual", report["regulator_residual"])
    spice.figure("compliance_fit_residual", report["compliance_residual"])
    spice.figure("regulator_extrapolation_pct", 100 * report["regulator_extrapolated"])
    spice.figure("regulator_input_ff", 1e15 * report["regulator_cxi"])
    spice.figure("squarer_trip_up_mv", 1e3 * report["squarer_up"])
    spice.figure("squarer_trip_down_mv", 1e3 * report["squarer_down"])
    spice.figure("squarer_rises_with_xi", int(report["squarer_rises_with_xi"]))
    spice.figure("squarer_transistor_delay_us", 1e6 * report["squarer_delay"])
    spice.figure("squarer_fit_delay_us", 1e6 * report["squarer_fit_delay"])
    write_curve(settings["dir"] / "regulator_curve.csv", report["regulator_curve"], report["model_core"])

    # the model's squarer on the same tone, against the analytic delay
    delay = fit.model_squarer_delay(settings, parameters["squarer"], settings["vdd"],
                                    report["squarer_level"], report["squarer_tone"])
    spice.figure("squarer_model_delay_us", 1e6 * delay)

    # model, then transistors
    steady = amplitude_search.steady_amplitude(settings, parameters, settings["vdd"])
    spice.figure("model_gate_pp_mv", 1e3 * steady["gate_pp"])
    spice.figure("model_drive_ua", 1e6 * steady["drive_current"])
    spice.figure("model_core_steady_na", 1e9 * steady["core_current"])
    spice.figure("model_search_steps", len(steady["points"]))

    _, result, current, _ = search.steady_amplitude(settings)
    transistors = result["gate_pp"]
    spice.figure("transistor_gate_pp_mv", 1e3 * transistors)
    spice.figure("transistor_drive_ua", 1e6 * current)
    spice.figure("amplitude_error_pct", 100 * abs(steady["gate_pp"] - transistors) / transistors)
    spice.figure("cpu_s", spice.cpu_seconds())


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
