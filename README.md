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
the highest threshold, so the stack's gate rests at 0.51 V at fast_hot with 635 nA of
start-up core current, 0.58 V at tt and 0.65 V at slow_cold (``rneg`` in the CI run of
ea83c69, extracted), and the crystal's pins sit high enough for xi and xo to swing without
reaching ground. C2 is
twice C1 at the same 7 pF load, so the drain swings about half as far as the gate. The
regulator's units, MA and the eight MB, are pairs of 0.5 um by 0.13 um gates in series for
the same reason: at fast_hot a long lv device conducts nanoamperes with no gate voltage, and
the regulator would lose its hold. RB is rppd, whose 10% spread keeps the start-up current
within 387 to 635 nA from slow_cold to fast_hot (``rneg`` in the same run).

The specification asks for M1's gate to be biased from its drain through a weak-inversion
MOS pseudo-resistor. algtick departs from that. Its gate bias is a saturating weak-inversion
differential pair (MSA, MSB) that steers a fixed 2 nA tail into xi while xi sits below xo,
against a constant 1 nA sink (MND and ten series units MNS). The DC settles where xi spends
exactly half of each period below xo, which is also what the squarer compares, so the duty
cycle does not depend on the drain's harmonics. A single or anti-series MOS pseudo-resistor
rectifies the swing it sees: with the first such element xo sat 70 mV above xi and the
comparator's input spent 37% of each period above zero (``doc/failures.rst``, "Gate bias
rectified by the drain's harmonics", ``amplitude`` at tt). The pair's currents come from the
splitter, not from the core current, so its transconductance does not follow the core
current: 16.3, 17.9 and 14.7 nS at tt, slow_cold and fast_hot (``rneg`` prints it as
``servo_gm_ns``, in the same run). R1, which biases MA's gate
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

Figures from `.ci/run` on a clean clone of commit ea83c69, 2026-12-25: `signoff run
signoff/algtick.toml` gave SIGNOFF OPEN (every failure is on the pending list), and the four
block configurations gave SIGNOFF PASS. The run took 26 minutes on 8 cores. pierce_amp,
regulator, core_mirror and aux_amp are drawn, and every bench simulates their extracted
netlists (capacitance only); bias_splitter, squarer and the logic cells are simulated from
their schematics with junction areas and wire loads. "extracted" below marks a figure from a
bench with the drawn blocks in it. "logic" figures come from Icarus and the OpenROAD flow.
The Verilog-A model, its startup bench and the pulling bench are not built yet, so their rows
have no figure.

| Row | Limit | tt | slow_cold | fast_hot | From |
|---|---|---|---|---|---|
| rneg (start-up negative resistance) | at least 350 kohm | 506.0 | 387.4 | 652.7 | extracted |
| startup_growth (whole circuit from 1 mV) | at least 350 kohm | 504.1 | not run | not run | extracted |
| amplitude (gate, peak to peak) | 200 to 500 mV | 282.3 | 220.9 | 357.0 | extracted |
| duty | 40 to 60 % | 53.91 | 53.87 | 50.95 | extracted |
| duty_mismatch (10 samples at tt) | 40 to 60 % | 52.64 to 55.94 | | | extracted |
| supply_current | at most 1.0 uA | 0.2367 | not run | not run | extracted |
| clock (full-swing cycles after ready) | 16 | 16 | 16 | 16 | extracted |
| bias_line | at most 2 % | 0.430 | 0.439 | 0.409 | extracted |
| aux_phase_margin | at least 50 deg | 74.45 | 74.42 | 75.25 | extracted |
| powerup (ramp against preset) | 95 to 105 % | 100.0 | 100.0 | 100.0 | extracted |
| regulator_ringing (own row) | at most 50 % | 31.58 | 42.25 | 19.37 | extracted |
| drain_minimum (own row, xo's lowest) | at least 100 mV | 326.4 | 454.8 | 193.8 | extracted |
| regulator_headroom (own row, MA's drain) | at least 4 UT | 9.98 | 15.68 | 4.65 | extracted |
| gate_minimum (own row, xi's lowest) | at least 4 UT | 10.60 | 17.23 | 4.03 | extracted |
| sink_diode (own row, MND's drain) | at least 4 UT | 8.53 | 11.54 | 5.46 | extracted |
| servo_phase_margin (own row) | at least 45 deg | 52.17 | 50.00 | 54.51 | extracted |
| squarer_hysteresis (own row, 30 samples at tt) | at least 5 mV | 18.25 to 22.36 | | | schematic |
| squarer_noise_margin (own row, 30 samples at tt) | at least 6 | 161 to 192 | | | schematic |
| squarer_single_edges (own row) | exactly 2 | 2 | 2 | 2 | schematic |
| squarer_skew (own row) | -1.5 to 1.5 us | -1.07 | -0.96 | -1.12 | schematic |
| rule_latchup_tie (own row, drawn blocks) | 0 violations | 0 | | | layout |
| rule_wide_metal_space (own row, drawn blocks) | 0 violations | 0 | | | layout |
| logic_bench | 0 failures | 0 | | | logic |
| logic_reset | 0 unknown outputs | 0 | | | logic |
| flow_routing | 0 violations | 0 | | | logic |
| flow_setup (worst of slow and fast, 5% derate) | at least 0 ns | 98.98 | | | logic |
| flow_hold (worst of slow and fast, 5% derate) | at least 0 ns | 0.130 | | | logic |
| ready_time, ready_envelope, envelope_ripple, relaxation | | no figure | | | model not built |
| model_agreement | | no figure | | | model not built |
| pulling (stretch) | | no figure | | | not built |

The four block configurations in the same run, each with DRC, LVS, extraction and one row on
its extracted netlist alone:

| Configuration | Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| pierce_amp (30469 um2) | pierce_amp_rneg | at least 350 kohm | 395.7 | 369.2 | 421.4 |
| regulator (33116 um2) | regulator_start | at least 43.7 nA | 62.4 | 48.3 | 78.6 |
| core_mirror (1024 um2) | core_mirror_ratio, worst of its sweep | at least 7.25 | 7.970 | 7.980 | 7.670 |
| aux_amp (335 um2) | aux_amp_setpoint, worst of its sweep | at most 400 mV | 291.6 | 357.5 | 206.5 |

The limits of regulator_start and core_mirror_ratio were raised after that run, from 43.5 nA
and 7.0, to follow rneg's extracted worst at slow_cold (`doc/layout.rst`). `.ci/run` on a clean
clone of a73884c, with the new limits and changes to comments and docs only, gave the same
figures in every row above and SIGNOFF PASS on the four blocks, in 23 minutes.

supply_current and startup_growth are judged at tt alone, as their locked rows set. The
planted faults `filter_capacitor_half` (regulator_ringing 87.96 % at slow_cold),
`mirror_seven_units`, `mirror_gate_line_short` and `ready_on_rising_edge` are caught. The
planted fault `no_start_current` is not caught, because the regulator starts from leakage at
every corner without its start-up sink, so it stays listed as a miss. gate_minimum holds at
fast_hot by 0.03 UT. The six corner crossings are in `doc/crossings.rst`, the CPU time of
each bench in `doc/cpu.rst`, and the layouts in `doc/layout.rst`.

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
