* algtick start-up growth of the whole circuit from a 1 mV preset
.include netlist/algtick_core.spice
.include benches/crystal.spice
.include benches/clk_ready_cosim.spice

vdd vdd 0 {vdd}
vxo vss_xo 0 0
xref vdd iref reference_source
xdut vdd 0 vss_xo xi xo iref ready clk clk_sq algtick_core
xload clk_q clk 0 rst_n vdd 0 sg13g2_dfrbpq_1
xshunt xi xo crystal_shunt
xpins xi xo 0 crystal_pins

* reset pulse from 2 to 10 us through a kit inverter to clk_ready and the clock load
* COUNT = 8192 never releases in 200 cycles
vrstb rst_b 0 pwl(0 0 2u 0 2.005u {vdd} 10u {vdd} 10.005u 0)
xrstinv rst_n rst_b vdd 0 sg13g2_inv_1
xlogic clk_sq rst_n ready vdd 0 clk_ready_count8192
.model clk_ready_vvp8192 d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/clk_ready_8192.vvp"]

* arm charged for about 1 mV at the gate, from the ratio of load to motional capacitance
xarm xi xo crystal_arm_preset vcm0=3.0

.options method=trap
* ngspice can't switch off the configuration's 100 Gohm rshunt, so it is raised out of reach.
* On the arm's inner nodes it acts as 26 Mohm in series with the arm and stops the growth.
.options rshunt=1e30
.control
tran 0.1u 6.1035m 0 0.1u
set wr_singlescale
set wr_vecnames
wrdata growth.txt v(xi) v(xo)
rusage time
.endc
.end
