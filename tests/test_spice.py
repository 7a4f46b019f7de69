import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402

DIVIDER = """* divider on the error amplifier's output
v1 top 0 1.2
r1 top mid 1k
r2 mid 0 3k
.options reltol=1e-4
.control
op
print all
.endc
.end
"""

LATE_MEASURE = """* measure past the end of the record
v1 top 0 pulse(0 1 1u 1u 1u 5u 20u)
r1 top 0 1k
.control
tran 0.1u 10u
meas tran late when v(top)=5 rise=1
echo "done = 1"
.endc
.end
"""

UNKNOWN_MODEL = """* device with no model
v1 top 0 1.2
m1 top top 0 0 nomodel
.control
op
.endc
.end
"""

QUIT_WITH_CODE = """* control block that quits with code 1
v1 top 0 1.2
r1 top 0 1k
.control
op
quit 1
.endc
.end
"""


# printed figures

def test_values_of_a_printed_log():
    log = "Doing analysis at TEMP = 27.000000\nidd_ua = 0.2295\nv(xi)[length(time)-1] = -3.1e-01\n"
    found = spice.values(log, ["IDD_UA", "v(xi)[length(time)-1]"])
    assert found == {"IDD_UA": 0.2295, "v(xi)[length(time)-1]": -0.31}


@pytest.mark.parametrize("log, value", [("x = 1\nx = 2\n", 2.0), ("x = 2\nx = 1\n", 1.0)])
def test_values_keeps_the_last_print(log, value):
    assert spice.values(log, ["x"]) == {"x": value}


@pytest.mark.parametrize("log", [
    "y = 1\n",
    "x = \n",
    "x = 1.2.3\n",
    "x = 4.5e\n",
    "x = nan\n",
    "x = 1 mV\n",
    "",
])
def test_values_missing_or_garbled_fails(log):
    with pytest.raises(RuntimeError, match="printed no value for x"):
        spice.values(log, ["x"])


def test_node_voltages_leave_out_device_nodes_and_branches():
    log = ("xi = 3.1653112490e-01\n"
           "n.xdut.xamp.xm1.nsg13_lv_nmos#gp = 3.1653112490e-01\n"
           "vdd#branch = -5.44731e-07\n"
           "xdut.ia = 2.0111740246e-01\n")
    assert spice.node_voltages(log) == {"xi": 0.3165311249, "xdut.ia": 0.20111740246}


def test_node_voltages_of_an_empty_log_fails():
    with pytest.raises(RuntimeError, match="no node voltages"):
        spice.node_voltages("Doing analysis at TEMP = 27.000000\nvdd#branch = -1e-07\n")


# ngspice runs

def test_run_of_a_divider(tmp_path):
    log = spice.run({"dir": tmp_path}, "divider", DIVIDER)
    assert spice.node_voltages(log) == {"mid": pytest.approx(0.9), "top": pytest.approx(1.2)}
    assert spice.values(log, ["mid", "v1#branch"]) == {
        "mid": pytest.approx(0.9), "v1#branch": pytest.approx(-0.3e-3)}
    assert (tmp_path / "divider.sp").read_text() == DIVIDER
    assert (tmp_path / "divider.log").read_text() == log


@pytest.mark.parametrize("deck, detail", [
    (UNKNOWN_MODEL, "Error on line 3"),
    (LATE_MEASURE, "Error: measure  late"),
    (QUIT_WITH_CODE, "exit code 1"),
])
def test_run_fails_on_an_ngspice_error(tmp_path, deck, detail):
    with pytest.raises(RuntimeError, match="ngspice failed") as error:
        spice.run({"dir": tmp_path}, "broken", deck)
    assert detail in str(error.value)
    assert (tmp_path / "broken.log").is_file()


@pytest.mark.parametrize("log, fatal", [
    ("Note: Starting source stepping\nWarning: singular matrix:  check node n.x1#GP\n"
     "Note: Source stepping completed\n", []),
    ("Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n",
     ["Note: Transient op started"]),
    ("Circuit: * error amplifier loop\nx = 1\n", []),
    ("Error: measure  late  when(WHEN) : out of interval\n", ["Error: measure  late  when(WHEN) : out of interval"]),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-3\n", ["doAnalyses: TRAN:  Timestep too small; time = 1e-3"]),
    ("singular matrix in the transient\n", ["singular matrix in the transient"]),
    ("/tmp/ci_run/clk_ready_8.vvp: Unable to open input file.\n",
     ["/tmp/ci_run/clk_ready_8.vvp: Unable to open input file."]),
    ("Instance: a.xlogic.adut   Message: Warning: mismatched XSPICE/co-simulator input counts: 2/0.\n",
     ["Instance: a.xlogic.adut   Message: Warning: mismatched XSPICE/co-simulator input counts: 2/0."]),
    ("Reducing trtol to 1 for xspice 'A' devices\n", []),
])
def test_fatal_lines(log, fatal):
    assert spice.fatal_lines(log) == fatal


# clk_ready through d_cosim from a folder with capital letters

COUNTER = """* clk_ready at COUNT = 8 on a 100 kHz clock, reset released at 2 us
.param vdd=1.2
.include {root}/benches/clk_ready_cosim.spice
{model}
vdd vdd 0 1.2
vclk clk 0 pulse(0 1.2 1u 10n 10n 5u 10u)
vrst rst 0 pwl(0 0 2u 0 2.01u 1.2)
xlogic clk rst ready vdd 0 clk_ready_count8
.control
tran 0.1u 200u
meas tran ready_s when v(ready)=0.6 rise=1
.endc
.end
"""


def test_clk_ready_runs_from_a_folder_with_capital_letters(tmp_path):
    folder = tmp_path / "Run_Folder"
    folder.mkdir()
    settings = {"dir": folder}
    model = spice.clk_ready_model(settings, 8)
    assert (folder / "clk_ready_8.vvp").is_file()
    log = spice.run(settings, "counter", COUNTER.format(root=spice.ROOT, model=model))
    # rising edges from 11 us after the release, the 8th at 81 us, ready on the next falling edge
    assert spice.values(log, ["ready_s"])["ready_s"] == pytest.approx(86e-6, abs=0.2e-6)


def test_clk_ready_model_without_its_build_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    with pytest.raises(RuntimeError, match="clk_ready_8.vvp is missing"):
        spice.clk_ready_model({"dir": tmp_path}, 8)



# crystal arm against the shunt of the operating-point decks

ARM = """* preset arm held by the pins' capacitors
.include {root}/benches/crystal.spice
xarm xi xo crystal_arm_preset vcm0=600
c1 xi 0 10p
c2 xo 0 19p
r1 xi 0 1g
r2 xo 0 1g
.options method=trap
{shunt}.control
tran 76.3n 91.55u 0 76.3n
let motional = v(xarm.xb) - v(xarm.xc)
meas tran first max motional from=0 to=30.5u
meas tran last max motional from=61u to=91.55u
let kept = last / first
print kept
.endc
.end
"""


@pytest.mark.parametrize("shunt, low, high", [("", 0.998, 1.001), (spice.SHUNT, 0.87, 0.93)])
def test_arm_keeps_its_charge_only_without_the_shunt(tmp_path, shunt, low, high):
    # 100 Gohm on the arm's inner node loses about 5% of the swing a period, 10% over the record
    log = spice.run({"dir": tmp_path}, "arm", ARM.format(root=ROOT, shunt=shunt))
    assert low < spice.values(log, ["kept"])["kept"] < high


# stalled transient

@pytest.mark.parametrize("returncode", [0, 1])
def test_stalled_transient_fails(monkeypatch, tmp_path, returncode):
    # the stop is found in the log, whatever the exit code
    log = ('doAnalyses: TRAN:  Timestep too small; time = 0.000168547, timestep = 2.35e-19: '
           'trouble with node "xo"\ntran simulation(s) aborted\n')

    def stalled(command, **options):
        return subprocess.CompletedProcess(command, returncode, log, "")
    monkeypatch.setattr(spice.subprocess, "run", stalled)
    with pytest.raises(RuntimeError, match="Timestep too small; time = 0.000168547"):
        spice.run({"dir": tmp_path}, "steady", "* stalled\n.end\n")
    assert (tmp_path / "steady.log").read_text() == log


# settings from signoff

def test_context_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                 "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp")
    with pytest.raises(SystemExit, match="SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_CORNER unset"):
        spice.context()


def test_context_with_a_missing_header_fails(monkeypatch, tmp_path):
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(SystemExit, match="SIGNOFF_HEADER names no file"):
        spice.context()


# thermal voltage

@pytest.mark.parametrize("temperature, volts", [(26.85, 0.0258520), (0.0, 0.0235382), (70.0, 0.0295704)])
def test_thermal_voltage(temperature, volts):
    assert spice.thermal_voltage(temperature) == pytest.approx(volts, rel=1e-5)


@pytest.mark.parametrize("temperature", [-273.15, -300.0, "warm"])
def test_thermal_voltage_refuses_impossible_temperatures(temperature):
    with pytest.raises(ValueError):
        spice.thermal_voltage(temperature)
