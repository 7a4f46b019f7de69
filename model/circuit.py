"""The Verilog-A model around the bench's crystal, pins and load, as ngspice decks."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402

OSDI = ROOT / "build" / "model" / "algtick.osdi"

# instance, module, and the ports of each model block in algtick_core's net names
BLOCKS = {
    "amp": ("pierce_amp_model", "xi xo 0"),
    "regulator": ("regulator_model", "xi ia bp 0"),
    "mirror": ("core_mirror_model", "vdd bp ia xo 0"),
    "squarer": ("squarer_model", "vdd xi xo clk_sq 0"),
}

# the kit's and2 and flip-flop load clk_sq in the core; a few femtofarads stand for their gates
CLOCK_LOAD = "csq clk_sq 0 5f\n"


def cards(parameters):
    """One .model card and one instance a block, from {block: {parameter: value}}; the
    squarer may be left out."""
    missing = [block for block in BLOCKS if block not in parameters and block != "squarer"]
    if missing:
        raise ValueError(f"no parameters for {', '.join(missing)}")
    unknown = sorted(set(parameters) - set(BLOCKS))
    if unknown:
        raise ValueError(f"no model block named {', '.join(unknown)}")
    lines = []
    for block, (module, ports) in BLOCKS.items():
        if block not in parameters:
            continue
        values = parameters[block]
        if not values:
            raise ValueError(f"{block}: empty parameter set")
        text = " ".join(f"{name}={float(value):.6e}" for name, value in sorted(values.items()))
        lines.append(f".model {block}_fit {module} {text}")
        lines.append(f"n{block} {ports} {block}_fit")
    return "\n".join(lines) + "\n"


def preamble(settings, title):
    """Title, the compiled model, the corner's temperature and the crystal; the model holds
    no kit device, so the kit's libraries are not read."""
    if not OSDI.is_file():
        raise RuntimeError(f"{OSDI} is not built; run make model")
    return "\n".join([
        f"* {title}",
        ".control",
        "set num_threads=1",
        f"pre_osdi {OSDI}",
        ".endc",
        f".temp {settings['temp']:.6g}",
        f".include {ROOT}/benches/crystal.spice",
        "",
    ])


def testbench(parameters, vdd, arm_lines):
    """Supply, model blocks, C0 and the pins around the arm given."""
    lines = [f"vdd vdd 0 {vdd:.6g}", cards(parameters).rstrip()]
    if "squarer" in parameters:
        lines.append(CLOCK_LOAD.rstrip())
    lines += ["xshunt xi xo crystal_shunt", "xpins xi xo 0 crystal_pins"]
    lines += list(arm_lines)
    return "\n".join(lines) + "\n"


def run(settings, name, deck):
    return spice.run(settings, name, deck)
