# algtick

algtick is a 32.768 kHz amplitude-regulated Pierce crystal oscillator for the always-on
real-time clock of a battery power-management chip, on IHP SG13G2 with sg13_lv devices at
1.1 to 1.3 V. A single NMOS drives the crystal. Its bias comes from a regulated PMOS mirror,
whose input is the current of Vittoz's weak-inversion amplitude regulator. At start-up the
regulator gives its full current, and as the gate amplitude grows its average current falls,
so the oscillator settles where it only just sustains a 70 kohm crystal. A comparator between
gate and drain squares the clock, and a counter releases it after a fixed number of cycles.

```
             vdd ──────────────┬──────────────────────┬──────────────────┐
                               │                      │                  │
 iref ─► bias_splitter ──vcp──►│ core_mirror ◄─vcas── aux_amp ◄── vx     │
           │ vcn, istart, isq  │ PB PA PR, 8 x PO                        │
           ▼                   │ vbp           iout                      │
        regulator ◄──── ia ────┘               ▼                         │
        MA, 22 x MB, RB, R1, Cc, Cf            xo ─┬─ crystal ─┬─ xi     │
           ▲ xi through Cc                         pierce_amp (M1, C1, C2,
           │                                        gate-bias servo)     │
        squarer (xi against xo) ─► clk_sq ─► sg13g2_and2_1 ─► clk        │
                                      └─► clk_ready ─► ready ─┘          │
```

## Results

Figures from one whole `signoff run signoff/algtick.toml`, on the schematic with wire loads
(no block is drawn yet). The Verilog-A model, its startup bench and the pulling bench are not
built yet, so their rows have no figure.

RESULTS_TABLE

## Use

The main job, a typical whole-circuit bench, runs with

    make steady

and the tests with

    make test

`make all` builds the Python environment, the schematics and their netlists, and the logic's
co-simulation objects. `make signoff` runs `signoff run` on every configuration in
`signoff/`. Items not met yet are listed, with their reasons, in `signoff/pending`.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: `signoff run signoff/algtick.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 with OSDI and XSPICE | every bench |
| xschem | netlists of the leaf schematics |
| Icarus Verilog | clk_ready in the benches through d_cosim, and its own testbenches in tb/ |
| OpenROAD-flow-scripts in `$FLOW_HOME` (Yosys with read_slang, OpenROAD) | clk_ready through the kit's stock flow (`make flow`) |
| Python 3.11 with numpy, scipy, matplotlib and pytest | benches, measurements, tests; installed from requirements.txt |
| IHP SG13G2 kit 0.3.0 in `$PDK_ROOT` | devices, standard cells, xschem symbols |

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf device lists (`.dev`), the schematics typed out from them by `gen_sch.py` |
| netlist/ | `algtick_core.spice`, the hand-written level above the leaves |
| rtl/ | clk_ready |
| tb/ | clk_ready's self-checking testbench and its reset test |
| flow/ | clk_ready's flow configuration, constraints and timing script |
| benches/ | ngspice decks, the crystal model, command benches and the measurement code |
| signoff/ | configuration, the locked limits copy and the pending list |
| tests/ | tests of the measurement code, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | design review, design failures, CPU record |
