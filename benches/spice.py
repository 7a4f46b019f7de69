"""Deck assembly and ngspice runs for the command benches."""
import os
import re
import resource
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 32768.0
PERIOD = 1.0 / FREQUENCY
LM = 7866.40
CM = 3.0e-15
RM = 70e3
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def context():
    """Corner settings that signoff hands a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"not run by signoff: {', '.join(missing)} unset")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise SystemExit(f"{name} names no file: {os.environ[name]}")
    return {
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "corner": os.environ["SIGNOFF_CORNER"],
    }


def preamble(settings, title, supply=None):
    """Title, the corner's header and cells, the core and the crystal; with supply, the
    header's vdd is replaced, so that a bench can run its blocks at another supply."""
    return "\n".join([
        f"* {title}",
        f".include {settings['header']}",
        *([f".param vdd={supply:.6g}"] if supply is not None else []),
        f".include {settings['netlist']}",
        f".include {ROOT}/netlist/algtick_core.spice",
        f".include {ROOT}/benches/crystal.spice",
        "",
    ])


# 10 pS from every node to ground: without it Newton often fell back to a transient operating
# point at slow_cold. Decks with the crystal's motional arm must go without it, because the arm's
# inner nodes swing by hundreds of volts and the shunts would drain the resonator.
SHUNT = ".options rshunt=1e11\n"



def clk_ready_model(settings, count):
    """d_cosim model of clk_ready's COUNT build, copied into the bench's folder.

    ngspice lower-cases sim_args, so a .vvp under a folder with capital letters is not found.
    The copy is named by its lower-case file name alone, which ngspice opens in the folder
    that it runs in.
    """
    build = ROOT / "build" / "logic" / f"clk_ready_{count}.vvp"
    if not build.is_file():
        raise RuntimeError(f"{build} is missing: make logic builds it")
    shutil.copyfile(build, Path(settings["dir"]) / build.name)
    return f'.model clk_ready_vvp{count} d_cosim simulation="ivlng" sim_args=["./{build.name}"]'


def current_cpu():
    """The processor this process last ran on, from /proc/self/stat."""
    fields = Path("/proc/self/stat").read_text().rsplit(")", 1)[1].split()
    return int(fields[36])


def run(settings, name, deck, single_core=False):
    """Run one deck in the bench's folder and return its output; any ngspice error raises.

    With single_core, ngspice and its co-simulation thread are held on the processor that
    the bench runs on. d_cosim hands every time step to Icarus's thread and waits for it,
    and a hand-off between two cores took four times as long as the simulation itself.
    """
    folder = settings["dir"]
    path = folder / f"{name}.sp"
    path.write_text(deck)
    pin = None
    if single_core:
        cpu = current_cpu()
        pin = lambda: os.sched_setaffinity(0, {cpu})  # noqa: E731
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            preexec_fn=pin)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    fatal = fatal_lines(log)
    if result.returncode != 0 or fatal:
        detail = fatal[0] if fatal else f"exit code {result.returncode}"
        raise RuntimeError(f"ngspice failed on {path}: {detail}")
    return log


def fatal_lines(log):
    """Lines of an ngspice log that void its run.

    An operating point that falls back to a transient stops after a few microseconds in a
    state that need not be a solution, so it voids the run. A singular matrix met while gmin
    or source stepping still completes is a warning only; if stepping fails, the fallback
    to a transient follows and voids the run. A co-simulation whose image was not opened runs
    on with no logic, so it voids the run too.
    """
    fatal = []
    for line in log.splitlines():
        # ngspice echoes the title after "Circuit:", and a title may name an error amplifier
        if line.startswith("Circuit:") or "no error" in line.lower():
            continue
        if line.startswith("Warning: singular matrix"):
            continue
        if re.search(r"\berror\b|timestep too small|singular matrix|aborted|transient op started"
                     r"|unable to open|mismatched xspice/co-simulator", line, re.I):
            fatal.append(line)
    return fatal


def values(log, names):
    """Figures printed as 'name = number'; a missing one raises."""
    found = {}
    for line in log.splitlines():
        match = re.match(rf"^\s*([\w.()\[\]#-]+)\s*=\s*({NUMBER})\s*$", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise RuntimeError(f"ngspice printed no value for {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def node_voltages(log):
    """Node voltages from 'print all' after an operating point, inner device nodes left out."""
    nodes = {}
    for line in log.splitlines():
        match = re.match(rf"^\s*([\w.]+)\s*=\s*({NUMBER})\s*$", line)
        if match and "#" not in match.group(1):
            nodes[match.group(1)] = float(match.group(2))
    if not nodes:
        raise RuntimeError("no node voltages in the operating point")
    return nodes


def thermal_voltage(temperature):
    """kT/q in volts at a temperature in degrees Celsius."""
    kelvin = float(temperature) + 273.15
    if not kelvin > 0:
        raise ValueError(f"temperature {temperature} C lies at or below absolute zero")
    return 1.380649e-23 * kelvin / 1.602176634e-19


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}", flush=True)


def cpu_seconds():
    """CPU time of this bench and of the simulations it ran."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
