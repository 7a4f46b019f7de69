squarer bench: trip points, noise, skew, duty and supply current

.param vdd=1.2
.param cm=0.35
.param ramp=0.06
.param tramp=1m
.param tone=0
.param ampdiff=0.2
.param fx=32.768k
.param vbias=0
.param hold=0

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* bias current from the 20 nA sink of the splitter, with its output resistance and line capacitance
isq isq 0 20n
rsq isq 0 1g
csq isq 0 0.5p

* differential drive, slow triangle or tone, then the load capacitors of the core
vcm cm 0 {cm}
vramp dr 0 pwl(0 {-ramp} {tramp} {ramp} {2*tramp} {-ramp})
vtone d dr dc {vbias} sin(0 {tone*ampdiff} {fx}) ac 1
exis xis cm d 0 0.5
exos xos cm d 0 -0.5
rxi xis xi 20k
rxo xos xo 20k
cxi xi 0 14.8p
cxo xo 0 14.8p
cxx xi xo 0.2p

xdut vdd 0 xi xo isq clk_sq squarer

* next stage
xgate clk vddl clk_sq vddl 0 sg13g2_and2_1
xflop q clk_sq vddl vddl vddl 0 sg13g2_dfrbpq_1
cclk clk 0 5f
cq q 0 2f

* output held low for the noise analysis alone, open otherwise
rhold clk_sq 0 {1e15/(1+1e14*hold)}

* gear: trapezoidal integration stalls on the nanoampere nodes in some mismatch samples
.option method=gear

.control
set wr_singlescale

* slow triangle: trip points
tran 100n 2m
let vhalf = v(vdd)[0]/2
let vdiff = v(xi)-v(xo)
meas tran trip_up find vdiff when v(clk_sq)=$&vhalf rise=1
meas tran trip_down find vdiff when v(clk_sq)=$&vhalf fall=1
let hyst_pos_mv = trip_up*1000
let hyst_neg_mv = -trip_down*1000
print hyst_pos_mv hyst_neg_mv
let hyst_min = min(hyst_pos_mv, hyst_neg_mv)
set hyst_min = $&hyst_min

* tone at 400 mV pp differential: skew and duty
alterparam ramp=0
alterparam tone=1
reset
tran 20n 244.2u
let vhalf = v(vdd)[0]/2
let vdiff = v(xi)-v(xo)
meas tran cross_rise when vdiff=0 rise=1 td=114.4u
let window = cross_rise - 3u
meas tran edge_rise when v(clk_sq)=$&vhalf rise=1 td=$&window
meas tran cross_fall when vdiff=0 fall=1 td=$&cross_rise
let window = cross_fall - 3u
meas tran edge_fall when v(clk_sq)=$&vhalf fall=1 td=$&window
meas tran edge_next when v(clk_sq)=$&vhalf rise=1 td=$&edge_fall
meas tran idd avg i(vdd) from=edge_rise to=edge_next
let skew_us = ((edge_rise - cross_rise) - (edge_fall - cross_fall))*1e6
let duty_pct = 100*(edge_fall - edge_rise)/(edge_next - edge_rise)
let isq_total_na = -idd*1e9
print skew_us duty_pct isq_total_na

* noise at the decision point: output held low, input where co crosses mid-supply
alterparam tone=0
alterparam hold=1
reset
dc vtone -0.02 0.08 0.0002
let vhalf = v(vdd)[0]/2
meas dc vbal when v(xdut.co)=$&vhalf fall=1
alterparam vbias=$&vbal
reset
op
print v(xdut.co)
noise v(xdut.co) vtone dec 20 100 1meg
let output_rms = onoise_total
set output_rms = $&output_rms
setplot previous
let gain_lf = onoise_spectrum[0]/inoise_spectrum[0]
let noise_uv_rms = $output_rms/gain_lf*1e6
let hyst_noise_ratio = $hyst_min*1000/noise_uv_rms
print noise_uv_rms hyst_noise_ratio
.endc

.end
