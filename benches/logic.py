"""Clock-ready logic in Icarus, against its reference model and under reset."""
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "clk_ready.sv"

# name, top, testbench, parameters, summary lines
BENCHES = [
    ("clk_ready_tb_8", "clk_ready_tb", "tb/clk_ready_tb.sv", {"COUNT": 8}, ("checks", "failures")),
    ("clk_ready_tb_8192", "clk_ready_tb", "tb/clk_ready_tb.sv", {}, ("checks", "failures")),
    ("clk_ready_reset_tb", "clk_ready_reset_tb", "tb/clk_ready_reset_tb.sv", {},
     ("samples", "unknown_outputs", "failures")),
]
SUMMARY = re.compile(r"^summary\s+(\S+)\s+(.*)$")


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH, so clk_ready can't be simulated")
    return path


def run(command, log):
    """Run one tool, keep its output in log, and fail on a non-zero exit.

    The testbenches end themselves after a fixed number of clock cycles.
    """
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]} could not start: {error}")
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}:\n  "
                         + "\n  ".join(tail))
    return result.stdout


def parse_summary(text, names, source="bench"):
    """Each name once as 'summary NAME VALUE', VALUE a whole number of zero or more."""
    found = {}
    for line in text.splitlines():
        match = SUMMARY.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name not in names:
            continue
        if name in found:
            raise BenchError(f"{source}: summary line '{name}' printed twice")
        if not re.fullmatch(r"\d+", value.strip()):
            raise BenchError(f"{source}: summary line '{name}' has no whole number: {value.strip()!r}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source}: no summary line for {', '.join(missing)}, the bench did not finish")
    return found


def simulate(folder, name, top, testbench, parameters, names):
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    image = folder / f"{name}.vvp"
    command = [iverilog, "-g2012", "-s", top, "-o", str(image)]
    command += [f"-P{top}.{key}={value}" for key, value in parameters.items()]
    command += [str(RTL), str(ROOT / testbench)]
    run(command, folder / f"{name}.build.log")

    output = run([vvp, "-n", str(image)], folder / f"{name}.log")
    summary = parse_summary(output, names, name)
    for line in output.splitlines():
        if line and not SUMMARY.match(line) and "$finish" not in line:
            print(f"{name}: {line}")
    return summary


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    totals = {"failures": 0, "unknown_outputs": 0, "checks": 0, "samples": 0}
    for name, top, testbench, parameters, names in BENCHES:
        summary = simulate(folder, name, top, testbench, parameters, names)
        for key, value in summary.items():
            totals[key] += value

    # a bench that compared nothing has not run
    if totals["checks"] == 0 or totals["samples"] == 0:
        raise BenchError("the benches made no comparison")

    for key, value in totals.items():
        print(f"{key} = {value}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(item.ru_utime + item.ru_stime for item in usage):.3g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
