import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import circuit  # noqa: E402

PARAMETERS = {
    "amp": {"specific_current": 1e-7, "c1": 9e-12},
    "regulator": {"rb": 5e5},
    "mirror": {"ratio": 8.0},
    "squarer": {"hysteresis": 0.02},
}


def test_cards_name_every_block_and_parameter():
    text = circuit.cards(PARAMETERS)
    assert ".model amp_fit pierce_amp_model c1=9.000000e-12 specific_current=1.000000e-07" in text
    assert "nregulator xi ia bp 0 regulator_fit" in text
    assert "nmirror vdd bp ia xo 0 mirror_fit" in text
    assert "nsquarer vdd xi xo clk_sq 0 squarer_fit" in text


def test_testbench_without_the_squarer_leaves_clk_sq_out():
    partial = {block: values for block, values in PARAMETERS.items() if block != "squarer"}
    text = circuit.testbench(partial, 1.2, ["iarm xo xi dc 0 sin(0 1e-7 32768)"])
    assert "squarer" not in text
    assert "clk_sq" not in text
    assert "iarm xo xi" in text


@pytest.mark.parametrize("block", ["amp", "regulator", "mirror"])
def test_missing_block_fails(block):
    partial = {name: values for name, values in PARAMETERS.items() if name != block}
    with pytest.raises(ValueError, match=block):
        circuit.cards(partial)


def test_unknown_or_empty_block_fails():
    with pytest.raises(ValueError, match="divider"):
        circuit.cards(dict(PARAMETERS, divider={"a": 1}))
    with pytest.raises(ValueError, match="empty"):
        circuit.cards(dict(PARAMETERS, mirror={}))
