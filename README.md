# algtick

algtick is a 32.768 kHz amplitude-regulated Pierce crystal oscillator for the always-on
real-time clock of a battery power-management chip, on IHP SG13G2 with sg13_lv devices at
1.1 to 1.3 V. One NMOS amplifier drives the crystal. Its bias comes from a regulated PMOS
mirror, whose input is the current of Vittoz's weak-inversion amplitude regulator. At start-up
the regulator gives its full current, and as the gate amplitude grows its average current
falls, so the oscillator settles where it only just sustains a 70 kohm crystal. A comparator
between gate and drain squares the clock, and a counter releases it after a fixed number of
cycles.

```
             vdd ──────────────┬──────────────────────┬──────────────────┐
                               │                      │                  │
 iref ─► bias_splitter ──vcp──►│ core_mirror ◄─vcas── aux_amp ◄── vx     │
           │ vcn, istart,      │ PB PA PR, 8 x PO                        │
           │ isq, vbs          │ vbp           iout                      │
           ▼                   │               ▼                         │
        regulator ◄──── ia ────┘               xo ─┬─ crystal ─┬─ xi     │
        MA, 8 x MB, RB, R1, Cc, Cf                 pierce_amp (M1, C1, C2,
           ▲ xi through Cc                          gate-bias servo on vbs)
           │                                                             │
        squarer (xi against xo) ─► clk_sq ─► sg13g2_and2_1 ─► clk        │
                                      └─► clk_ready ─► ready ─┘          │
```

M1 is six 0.3 um by 0.13 um gates in series. On this kit the halo implant gives short gates
the highest threshold, so the stack needs about 0.49 V for its 500 nA peak at fast_hot
(a DC sweep of the stack alone, a scratch deck not kept in the project), and the crystal's
pins sit high enough for xi and xo to swing without reaching ground. C2 is
twice C1 at the same 7 pF load, so the drain swings about half as far as the gate. The
regulator's units, MA and the eight MB, are pairs of 0.5 um by 0.13 um gates in series for
the same reason: at fast_hot a long lv device conducts nanoamperes with no gate voltage, and
the regulator would lose its hold. RB is rppd, whose 10% spread keeps the start-up current
within 387 to 635 nA from slow_cold to fast_hot (``rneg`` on the schematic).

The specification asks for M1's gate to be biased from its drain through a weak-inversion
MOS pseudo-resistor. algtick departs from that. Its gate bias is a saturating weak-inversion
differential pair (MSA, MSB) that steers a fixed 2 nA tail into xi while xi sits below xo,
against a constant 1 nA sink (MND and ten series units MNS). The DC settles where xi spends
exactly half of each period below xo, which is also what the squarer compares, so the duty
cycle does not depend on the drain's harmonics. A single or anti-series MOS pseudo-resistor
rectifies the swing it sees: with the first such element xo sat 70 mV above xi and the
comparator's input spent 37% of each period above zero (``doc/failures.rst``, "Gate bias
rectified by the drain's harmonics", ``amplitude`` at tt). The pair's currents come from the
splitter, not from the core current, so its transconductance stays between 14 and 18 nS
at every corner and start-up current (``rneg`` prints it as ``servo_gm_ns``). R1, which biases MA's gate
from ia, is a linear 12 Mohm rhigh resistor rather than a pseudo-resistor, for the same
reason: it sees the full gate swing through Cc and must not shift MA's DC.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.1 to 1.3 V, analog and logic |
| vss | ground | substrate and every block but the oscillator's return |
| vss_xo | ground | source of M1 and bottom plates of C1 and C2, joined to vss off the IP |
| xi | analog | crystal pin at M1's gate |
| xo | analog | crystal pin at M1's drain |
| iref | input | 20 nA reference current from the power-management chip, sunk from vdd |
| ready | input of the clock gate | clock-ready flag from clk_ready |
| clk | output | the released clock, low until ready |
| clk_sq | output | the squared clock, to clk_ready |

clk_ready is a separate digital block (``rtl/clk_ready.sv``) with the inputs clk_sq and rst_n
and the output ready.

## Results

Figures from one whole `signoff run signoff/algtick.toml`, on the schematic with wire loads
(run before any block was drawn). The Verilog-A model, its startup bench and the pulling
bench are not built yet, so their rows have no figure.

Run: `.ci/run` on a clean clone of commit 6e5ff28, 2026-12-25, verdict SIGNOFF OPEN (every
failure is on the pending list). Schematic figures are simulated with junction areas and wire
loads; "logic" figures come from Icarus and the OpenROAD flow.

| Row | Limit | tt | slow_cold | fast_hot | From |
|---|---|---|---|---|---|
| rneg (start-up negative resistance) | at least 350 kohm | 497.5 | 412.0 | 409.3 | schematic |
| startup_growth (whole circuit from 1 mV) | at least 350 kohm | 497.2 | not run | not run | schematic |
| amplitude (gate, peak to peak) | 200 to 500 mV | 316.3 | 256.5 | 419.8 | schematic |
| duty | 40 to 60 % | 51.71 | 48.10 | 54.69 | schematic |
| duty_mismatch (10 samples at tt) | 40 to 60 % | 48.66 to 56.16 | | | schematic |
| supply_current | at most 1.0 uA | 0.2295 | not run | not run | schematic |
| clock (full-swing cycles after ready) | 16 | 16 | 16 | 16 | schematic |
| bias_line | at most 2 % | 0.234 | 0.275 | 0.202 | schematic |
| aux_phase_margin | at least 50 deg | 73.9 | 74.1 | 74.5 | schematic |
| powerup (ramp against preset) | 95 to 105 % | 100.0 | 100.0 | 100.0 | schematic |
| regulator_ringing (own row) | at most 50 % | 28.7 | 29.9 | 26.5 | schematic |
| squarer_hysteresis (own row, 30 samples at tt) | at least 5 mV | 18.25 to 22.36 | | | schematic |
| squarer_noise_margin (own row, 30 samples at tt) | at least 6 | 161 to 192 | | | schematic |
| squarer_single_edges (own row) | exactly 2 | 2 | 2 | 2 | schematic |
| squarer_skew (own row) | -1.5 to 1.5 us | -1.09 | -0.98 | -1.14 | schematic |
| logic_bench | 0 failures | 0 | | | logic |
| logic_reset | 0 unknown outputs | 0 | | | logic |
| flow_routing | 0 violations | 0 | | | logic |
| flow_setup (worst of slow and fast, 5% derate) | at least 0 ns | 98.98 | | | logic |
| flow_hold (worst of slow and fast, 5% derate) | at least 0 ns | 0.130 | | | logic |
| ready_time, ready_envelope, envelope_ripple, relaxation | | no figure | | | model not built |
| model_agreement | | no figure | | | model not built |
| pulling (stretch) | | no figure | | | not built |

core_mirror and aux_amp have since been drawn, and `signoff/core_mirror.toml` and
`signoff/aux_amp.toml` sign them off (DRC, LVS, extraction and one row each, SIGNOFF PASS on
a clean clone of commit 1ec743e). Every bench of algtick now simulates their extracted
netlists. On that clone, aux_phase_margin was 74.46, 74.42 and 75.26 degrees at tt,
slow_cold and fast_hot, and bias_line 0.234 % at tt. The table above still holds the
schematic run. The layout and its figures are in `doc/layout.rst`.

pierce_amp has been drawn since, and `signoff/pierce_amp.toml` signs it off with its own
negative-resistance row (SIGNOFF PASS at commit dcecd8e). In `signoff sim signoff/algtick.toml`
on that commit, with the extracted netlist of pierce_amp, rneg was 506.9, 388.0 and
654.1 kohm and servo_phase_margin 52.2, 50.0 and 54.5 degrees at tt, slow_cold and fast_hot.
The regulator is drawn too, and `signoff/regulator.toml` signs it off on its start-up branch
current (SIGNOFF PASS on a clean clone of commit 658a1b0). rneg, regulator_ringing and
bias_line on its extracted netlist are in `doc/layout.rst`.

supply_current and startup_growth are judged at tt alone, as their locked rows set. The
planted fault `ready_on_rising_edge` is caught by logic_bench. The planted fault
`no_start_current` is not caught, because the regulator starts from leakage at every corner
without its start-up sink, so it stays listed as a miss. CPU time of each bench is in
`doc/cpu.rst`.

## Use

The main job, a typical whole-circuit bench, runs with

    make steady

and the tests with

    make test

`make all` builds the Python environment, the schematics and their netlists, the logic's
co-simulation objects, and the GDS of the drawn blocks (`make layout`). `make signoff` runs
`signoff run` on every configuration in `signoff/`. Items not met yet are listed, with their
reasons, in `signoff/pending`. Two longer jobs run outside CI: `make crossings` runs the
shortest bench of each block and the whole circuit at the corner crossings of
`crossings/crossings.toml` and writes `doc/crossings.rst`, and `make layout-png` draws the
pictures in `doc/layout/`.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: `signoff run signoff/algtick.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with OSDI and XSPICE | every bench |
| xschem | netlists of the leaf schematics |
| KLayout 0.30 with the kit's PCells | layout scripts of the drawn blocks, and the kit's DRC deck in signoff |
| Magic and netgen | extraction and LVS of the drawn blocks in signoff |
| Icarus Verilog | clk_ready in the benches through d_cosim, and its own testbenches in tb/ |
| OpenROAD-flow-scripts in `$FLOW_HOME` (Yosys with read_slang, OpenROAD) | clk_ready through the kit's stock flow (`make flow`) |
| Python 3.11 with numpy, scipy, matplotlib, pytest and klayout | benches, measurements, the own layout-rule checks and pictures, tests; installed from requirements.txt |
| IHP SG13G2 kit 0.3.0 in `$PDK_ROOT` | devices, standard cells, xschem symbols |

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf device lists (`.dev`), the schematics typed out from them by `gen_sch.py` |
| netlist/ | `algtick_core.spice`, the hand-written level above the leaves |
| layout/ | KLayout scripts of the drawn blocks, their drawing primitives and make fragment |
| crossings/ | the configuration of the corner crossings, run by `make crossings` |
| tools/ | gm/ID tables, the own layout-rule checks, the layout pictures, the crossings report and the CPU record |
| rtl/ | clk_ready |
| tb/ | clk_ready's self-checking testbench and its reset test |
| flow/ | clk_ready's flow configuration, constraints and timing script |
| benches/ | ngspice decks, the crystal model, command benches and the measurement code |
| signoff/ | configuration, the locked limits copy and the pending list |
| tests/ | tests of the measurement code, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | design review, design failures, corner crossings, CPU record, layout and its pictures |
