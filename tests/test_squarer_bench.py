import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^(sq_\w+) = (\S+)\s*$", re.M)


def run_bench(tmp_path, **params):
    """benches/squarer.spice on the stand-in comparator, with its .params overridden."""
    cells = (CASES / "squarer_standin.spice").read_text()
    for name, value in params.items():
        cells, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", cells, flags=re.M)
        assert count == 1, name
    body = (ROOT / "benches" / "squarer.spice").read_text().split("\n", 1)[1]
    deck = tmp_path / "squarer_test.sp"
    deck.write_text("squarer bench on a stand-in\n.param vdd=1.2\n.temp 27\n"
                    ".options reltol=1e-4 abstol=1e-13\n" + cells + body)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    figures = {}
    for name, value in FIGURE.findall(result.stdout):
        try:
            figures[name] = float(value)
        except ValueError:
            pass
    return figures, result.stdout


# the stand-in trips 0.35 mV inside offset +- hysteresis, where its loop gain reaches one
@pytest.mark.parametrize("offset, high, low", [("2m", 11.65, 7.65), ("-2m", 7.65, 11.65)])
def test_trip_points_and_worst_side(tmp_path, offset, high, low):
    figures, _ = run_bench(tmp_path, offset=offset)
    assert figures["sq_trip_pos_mv"] == pytest.approx(high, abs=0.3)
    assert figures["sq_trip_neg_mv"] == pytest.approx(low, abs=0.3)
    assert figures["sq_hyst_min_mv"] == pytest.approx(7.65, abs=0.3)
    assert figures["sq_ramp_edges"] == 2
    assert figures["sq_offset_mv"] == pytest.approx(float(offset[:-1]), abs=0.05)


@pytest.mark.parametrize("offset, sign", [("2m", 1), ("-2m", -1)])
def test_skew_follows_the_later_edge(tmp_path, offset, sign):
    # asin(11.65/200) - asin(7.65/200) over 2 pi 32.768 kHz is 0.097 us
    figures, _ = run_bench(tmp_path, offset=offset)
    assert 0.05 < sign * figures["sq_skew_us"] < 0.15


def test_noise_is_kt_over_c_of_the_pins(tmp_path):
    # 20 kohm into 15.2 pF on each pin: sqrt(2 kT / C) = 23.3 uV, 98% of it below 10 MHz
    figures, _ = run_bench(tmp_path)
    assert figures["sq_noise_uv_rms"] == pytest.approx(22.9, rel=0.1)
    assert figures["sq_hyst_noise_ratio"] == pytest.approx(7650 / 22.9, rel=0.15)


def test_runt_pulse_is_counted(tmp_path):
    figures, _ = run_bench(tmp_path, runt=1)
    assert figures["sq_ramp_edges"] == 4
    assert figures["sq_hyst_min_mv"] < 0


def test_comparator_that_never_toggles_prints_no_hysteresis(tmp_path):
    figures, output = run_bench(tmp_path, offset="100m")
    assert "sq_hyst_min_mv" not in figures
    assert "sq_hyst_noise_ratio" not in figures
    assert "failed" in output
