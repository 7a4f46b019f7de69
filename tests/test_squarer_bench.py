import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^(sq_\w+) =(.*)$", re.M)
TROUBLE = re.compile(r"error|failed|warning|timestep too small|singular matrix", re.I)
FIGURES = {"sq_trip_pos_mv", "sq_trip_neg_mv", "sq_ramp_edges", "sq_hyst_min_mv", "sq_skew_us",
           "sq_duty_pct", "sq_supply_na", "sq_balance_mv", "sq_offset_mv", "sq_noise_uv_rms",
           "sq_hyst_noise_ratio"}


def run_bench(tmp_path, **params):
    """benches/squarer.spice on the stand-in comparator, with its .params overridden.

    Returns every figure as printed, blank where ngspice had no value, and the whole output.
    """
    cells = (CASES / "squarer_standin.spice").read_text()
    for name, value in params.items():
        cells, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", cells, flags=re.M)
        assert count == 1, name
    body = (ROOT / "benches" / "squarer.spice").read_text().split("\n", 1)[1]
    deck = tmp_path / "squarer_test.sp"
    deck.write_text("squarer bench on a stand-in\n.param vdd=1.2\n.temp 27\n"
                    ".options reltol=1e-4 abstol=1e-13\n" + cells + body)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, f"ngspice exit code {result.returncode}\n{output[-3000:]}"
    return {name: text.strip() for name, text in FIGURE.findall(result.stdout)}, output


def clean_run(tmp_path, **params):
    """A run with no error, warning or failed measure, and a number for every figure."""
    printed, output = run_bench(tmp_path, **params)
    trouble = [line for line in output.splitlines() if TROUBLE.search(line)]
    assert not trouble, "\n".join(trouble)
    assert FIGURES <= set(printed), f"missing {sorted(FIGURES - set(printed))}"
    return {name: float(text) for name, text in printed.items()}


# the stand-in trips 0.35 mV inside offset +- hysteresis, where its loop gain reaches one
@pytest.mark.parametrize("offset, high, low", [("2m", 11.65, 7.65), ("-2m", 7.65, 11.65)])
def test_trip_points_and_worst_side(tmp_path, offset, high, low):
    figures = clean_run(tmp_path, offset=offset)
    assert figures["sq_trip_pos_mv"] == pytest.approx(high, abs=0.3)
    assert figures["sq_trip_neg_mv"] == pytest.approx(low, abs=0.3)
    assert figures["sq_hyst_min_mv"] == pytest.approx(7.65, abs=0.3)
    assert figures["sq_ramp_edges"] == 2
    assert figures["sq_offset_mv"] == pytest.approx(float(offset[:-1]), abs=0.05)


@pytest.mark.parametrize("offset, sign", [("2m", 1), ("-2m", -1)])
def test_skew_follows_the_later_edge(tmp_path, offset, sign):
    # asin(11.65/200) - asin(7.65/200) over 2 pi 32.768 kHz is 0.097 us
    figures = clean_run(tmp_path, offset=offset)
    assert 0.05 < sign * figures["sq_skew_us"] < 0.15


def test_noise_is_kt_over_c_of_the_pins(tmp_path):
    # 20 kohm into 15.2 pF on each pin: sqrt(2 kT / C) = 23.3 uV, 98% of it below 10 MHz
    figures = clean_run(tmp_path)
    assert figures["sq_noise_uv_rms"] == pytest.approx(22.9, rel=0.1)
    assert figures["sq_hyst_noise_ratio"] == pytest.approx(7650 / 22.9, rel=0.15)


def test_runt_pulse_is_counted(tmp_path):
    figures = clean_run(tmp_path, runt=1)
    assert figures["sq_ramp_edges"] == 4
    assert figures["sq_hyst_min_mv"] < 0


def test_comparator_that_never_toggles_prints_no_hysteresis(tmp_path):
    # ngspice exits 0 here: the trip measures fail, the lines that use them print blank,
    # and only the error output says why
    printed, output = run_bench(tmp_path, offset="100m")
    assert re.search(r"meas tran trip_rise .* failed!", output)
    assert re.search(r"meas tran trip_fall .* failed!", output)
    assert "Error: measure  trip_rise  find(AT) : out of interval" in output
    assert printed["sq_trip_pos_mv"] == printed["sq_trip_neg_mv"] == ""
    assert printed["sq_hyst_min_mv"] == printed["sq_hyst_noise_ratio"] == ""
    assert printed["sq_ramp_edges"] == "0"
    assert float(printed["sq_offset_mv"]) == pytest.approx(100, abs=0.1)
