import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import startup  # noqa: E402

FREQUENCY = 32768.0
VDD = 1.2


def record(length, envelope, ready_at, threshold=10e-3, dc=0.5):
    """Gate at `envelope(t)` peak, clk_sq high while the gate sits below its DC once the
    envelope passes `threshold`, ready stepping up at `ready_at`."""
    time = np.arange(int(length * FREQUENCY * 64) + 1) / (FREQUENCY * 64)
    amplitude = envelope(time)
    gate = dc + amplitude * np.sin(2 * np.pi * FREQUENCY * time)
    below = np.sin(2 * np.pi * FREQUENCY * time) < 0
    clock = np.where((amplitude > threshold) & below, VDD, 0.0)
    ready = np.where(time >= ready_at, VDD, 0.0)
    return time, gate, clock, ready


def growing(steady, rate, start):
    return lambda time: steady / (1 + (steady / start - 1) * np.exp(-rate * time))


def test_figures_of_a_clean_start():
    envelope = growing(0.14, 60.0, 1e-5)
    time, gate, clock, ready = record(0.4, envelope, ready_at=0.33)
    figures, middle, values = startup.startup_figures(time, gate, clock, ready, VDD)
    assert figures["ready_s"] == pytest.approx(0.33, abs=2 / FREQUENCY)
    assert figures["ready_envelope_pct"] == pytest.approx(100 * envelope(0.33) / 0.14, abs=0.5)
    assert figures["steady_gate_pp_mv"] == pytest.approx(280, rel=1e-2)
    assert figures["first_toggle_gate_mv"] == pytest.approx(20, rel=0.05)
    assert figures["start_gate_uv"] == pytest.approx(10, rel=0.05)
    assert figures["relaxation_cycles"] == 0
    assert figures["ripple_pct"] < 1
    assert values.size == middle.size


def test_early_ready_reads_a_small_envelope():
    envelope = growing(0.14, 60.0, 1e-5)
    time, gate, clock, ready = record(0.4, envelope, ready_at=0.15)
    figures, _, _ = startup.startup_figures(time, gate, clock, ready, VDD)
    assert figures["ready_envelope_pct"] == pytest.approx(100 * envelope(0.15) / 0.14, abs=0.5)
    assert figures["ready_envelope_pct"] < 50
    # the envelope still grows after ready, which counts as ripple
    assert figures["ripple_pct"] > 50


def test_slow_envelope_oscillation_after_ready():
    def envelope(time):
        base = growing(0.14, 60.0, 1e-5)(time)
        return base * (1 + 0.05 * np.sin(2 * np.pi * 40 * time) * (time > 0.3))

    time, gate, clock, ready = record(0.45, envelope, ready_at=0.3)
    figures, _, _ = startup.startup_figures(time, gate, clock, ready, VDD)
    assert figures["ripple_pct"] == pytest.approx(10, abs=1)
    # 40 Hz over 0.15 s: six minima, the first and the last fall at the window's ends
    assert 4 <= figures["relaxation_cycles"] <= 6


def test_ready_that_never_rises_fails():
    time, gate, clock, ready = record(0.2, growing(0.14, 60.0, 1e-5), ready_at=1.0)
    with pytest.raises(RuntimeError, match="ready rose 0 times"):
        startup.startup_figures(time, gate, clock, ready, VDD)


def test_ready_too_close_to_the_end_fails():
    time, gate, clock, ready = record(0.2, growing(0.14, 60.0, 1e-5), ready_at=0.18)
    with pytest.raises(RuntimeError, match="too late"):
        startup.startup_figures(time, gate, clock, ready, VDD)


def test_clock_resting_mid_supply_fails():
    time, gate, clock, ready = record(0.2, growing(0.14, 60.0, 1e-5), ready_at=0.1)
    clock[:] = VDD / 2
    with pytest.raises(RuntimeError, match="not at a rail"):
        startup.startup_figures(time, gate, clock, ready, VDD)


def test_clock_that_never_toggles_fails():
    time, gate, clock, ready = record(0.2, growing(0.14, 60.0, 1e-5), ready_at=0.1)
    clock[:] = 0.0
    with pytest.raises(RuntimeError, match="never toggled"):
        startup.startup_figures(time, gate, clock, ready, VDD)


def test_arm_charge_scales_with_the_gate_capacitance():
    small = startup.arm_charge({"amp": {"c1": 8.5e-12}}, 10e-6)
    large = startup.arm_charge({"amp": {"c1": 18.5e-12}}, 10e-6)
    assert large == pytest.approx(2 * small)
    assert small == pytest.approx(10e-6 * 10e-12 / 3.0e-15)


# binary raw files

def raw_bytes(names, table, flags="real", points=None):
    header = ["Title: * test", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = b"".join(struct.pack("<" + "d" * len(row), *row) for row in table)
    return ("\n".join(header) + "\nBinary:\n").encode() + body


def test_raw_file_round_trip(tmp_path):
    table = [(0.0, 1.0, -1.0), (1e-6, 2.0, -2.0), (2e-6, 3.0, -3.5)]
    path = tmp_path / "a.raw"
    path.write_bytes(raw_bytes(["time", "v(a)", "v(b)"], table))
    waves = measure.read_raw(path, ["v(b)", "v(a)"])
    assert list(waves["time"]) == [0.0, 1e-6, 2e-6]
    assert list(waves["v(a)"]) == [1.0, 2.0, 3.0]
    assert list(waves["v(b)"]) == [-1.0, -2.0, -3.5]


def test_raw_file_cut_short_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(raw_bytes(["time", "v(a)"], [(0.0, 1.0), (1e-6, 2.0)], points=3))
    with pytest.raises(ValueError, match="bytes of data"):
        measure.read_raw(path, ["v(a)"])


def test_raw_file_without_the_vector_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(raw_bytes(["time", "v(a)"], [(0.0, 1.0), (1e-6, 2.0)]))
    with pytest.raises(ValueError, match="no vector v\\(b\\)"):
        measure.read_raw(path, ["v(b)"])


def test_complex_raw_file_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(raw_bytes(["frequency", "v(a)"], [(1.0, 1.0), (2.0, 2.0)], flags="complex"))
    with pytest.raises(ValueError, match="complex"):
        measure.read_raw(path, ["v(a)"])


def test_ascii_or_missing_raw_file_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("Title: * test\nValues:\n 0 0.0\n")
    with pytest.raises(ValueError, match="Binary"):
        measure.read_raw(path, ["v(a)"])
    with pytest.raises(ValueError, match="no such raw file"):
        measure.read_raw(tmp_path / "none.raw", ["v(a)"])


def test_ripple_counts_only_the_50_ms_after_ready():
    def envelope(time):
        base = growing(0.14, 60.0, 1e-5)(time)
        return base * np.where(time > 0.38, 0.9, 1.0)

    time, gate, clock, ready = record(0.45, envelope, ready_at=0.3)
    figures, _, _ = startup.startup_figures(time, gate, clock, ready, VDD)
    assert figures["ripple_pct"] < 1
    # the settled reference is the record's last 50 ms
    assert figures["ready_envelope_pct"] == pytest.approx(100 / 0.9, abs=0.5)
