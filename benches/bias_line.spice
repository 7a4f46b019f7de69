* algtick core bias current over the supply range, oscillation stopped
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
xshunt xi xo crystal_shunt
xpins xi xo 0 crystal_pins

.control
dc vdd 1.1 1.3 0.01
let core = i(vxo)
meas dc core_mid find core at=1.2
let spread = vecmax(core) - vecmin(core)
let line_pct = 100 * spread / core_mid
let low_na = core[0] * 1e9
let high_na = core[length(core) - 1] * 1e9
echo "line_pct = $&line_pct"
echo "core_1v1_na = $&low_na"
echo "core_1v3_na = $&high_na"
rusage time
.endc
.end
