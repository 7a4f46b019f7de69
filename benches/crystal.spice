* crystal bench model: 32.768 kHz tuning fork, 7 pF load class
* motional capacitance and load option as in the ACT 3 x 8 Series watch crystal datasheet
* (Parameters Specification table: C1 3.0 fF typical, CL 7.0 pF option); ESR 70 kohm max and
* C0 1.3 pF are the specification's figures, not that datasheet's
* lm tunes the arm to 32.768 kHz with C0 plus the rated 7 pF load

.subckt crystal_arm xi xo
rm xi xa 70k
lm xa xb 7866.40
cm xb xo 3.0f
.ends crystal_arm

.subckt crystal_shunt xi xo
c0 xi xo 1.3p
.ends crystal_shunt

* pad and ESD 1.0 pF, board 0.5 pF on each pin, 0.2 pF between the pins
.subckt crystal_pins xi xo vss
cpadi xi vss 1.0p
cpado xo vss 1.0p
cbrdi xi vss 0.5p
cbrdo xo vss 0.5p
cpins xi xo 0.2p
.ends crystal_pins

* reference current from the power-management chip: 20 nA with 1 Gohm and 0.5 pF across it
.subckt reference_source vdd out
iref vdd out 20n
rref vdd out 1g
cref vdd out 0.5p
.ends reference_source

* arm with its capacitor preset to vcm0 at the start of a transient: the series source
* holds -vcm0 through the operating point and steps to zero in 1 ns, which leaves the
* charge on cm and moves the arm current by well under a picoampere
.subckt crystal_arm_preset xi xo vcm0=0
rm xi xa 70k
lm xa xb 7866.40
cm xb xc 3.0f
vpre xc xo pwl(0 {-vcm0} 1n 0)
.ends crystal_arm_preset
