* algtick regulator response to a 5 mV step of the crystal gate, gate otherwise held
.include netlist/algtick_core.spice
.include benches/crystal.spice

* 10 pS from each node to ground, for Newton at slow_cold; no motional arm here
.options rshunt=1e11

vdd vdd 0 {vdd}
vxo vss_xo 0 0
xref vdd iref reference_source
xdut vdd 0 vss_xo xi xo iref ready clk clk_sq algtick_core
vready ready 0 0
xload clk_q clk 0 vdd vdd 0 sg13g2_dfrbpq_1
xpins xi xo 0 crystal_pins

* gate held near its rest level through 10 kohm; the step reaches MA's gate through Cc
vgate hold 0 pwl(0 0.3 100u 0.3 100.1u 0.305)
rgate hold xi 10k

.options method=gear reltol=1e-4
.control
tran 0.1u 1.1m 0 0.5u
let ia = v(xdut.ia)
meas tran ia_rest avg ia from=60u to=99u
meas tran ia_high max ia from=100u to=1.1m
meas tran ia_low min ia from=100u to=1.1m
meas tran ia_end avg ia from=1.0m to=1.1m
let rise = ia_high - ia_rest
let fall = ia_rest - ia_low
let larger = rise
if fall > rise
  let larger = fall
end
let settle_mv = 1e3 * abs(ia_end - ia_rest)
let peak_mv = 1e3 * larger
echo "reg_peak_mv = $&peak_mv"
echo "reg_residual_mv = $&settle_mv"
set wr_singlescale
set wr_vecnames
wrdata reg_step.txt v(xdut.ia) v(hold)
rusage time
.endc
.end
