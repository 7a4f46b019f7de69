* algtick negative resistance at 32.768 kHz, regulator at start-up current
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

* test current in place of the motional arm
iarm xo xi dc 0 ac 1

* a second crystal amplifier with its pins held at 0.5 V and its servo units biased at the
* splitter's 2 nA through a copy of its diode PS: the servo's transconductance at 32.768 kHz
xservo servo_xi servo_xo 0 0 vdd vbs_servo servo_sense pierce_amp
xps_servo vbs_servo vbs_servo vdd vdd sg13_lv_pmos w=1u l=20u
ips_servo vbs_servo 0 2n
vservo_xi servo_xi 0 0.5
vservo_xo servo_xo 0 0.5
vservo_sense servo_sense 0 0.5 ac 1

.control
op
let core_na = i(vxo) * 1e9
let xi_dc = v(xi)
let vcn = v(xdut.vcn)
let vcp = v(xdut.vcp)
echo "core_start_na = $&core_na"
echo "xi_dc_v = $&xi_dc"
echo "vcn_v = $&vcn"
echo "vcp_v = $&vcp"
let istart_na = @n.xdut.xbias.xns10.nsg13_lv_nmos[ids] * 1e9
let isq_na = @n.xdut.xbias.xnqk.nsg13_lv_nmos[ids] * 1e9
echo "istart_na = $&istart_na"
echo "isq_na = $&isq_na"

* negative resistance with the regulator at its start-up state
ac lin 1 32768 32768
let z = v(xi) - v(xo)
let rneg_kohm = -real(z) / 1e3
let load = -1 / (2 * pi * 32768 * imag(z)) - 1.3e-12
let load_active_pf = load * 1e12
echo "rneg_kohm = $&rneg_kohm"
echo "load_active_pf = $&load_active_pf"
let servo_gm_ns = real(i(vservo_xi)) * 1e9
echo "servo_gm_ns = $&servo_gm_ns"

* passive load with the supply off, so M1 adds no gm
alter vdd dc = 0
op
ac lin 1 32768 32768
let zp = v(xi) - v(xo)
let loadp = (-1 / (2 * pi * 32768 * imag(zp)) - 1.3e-12) * 1e12
echo "load_pf = $&loadp"
rusage time
.endc
.end
