squarer bench: trip points, noise, skew, duty and supply current

.param vdd=1.2
.param cm=0.35
.param ramp=0.06
.param tramp=1m
.param tone=0
.param ampdiff=0.2
.param fx=32.768k
.param servo=0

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
vtone d ds dc 0 sin(0 {tone*ampdiff} {fx}) ac 1
eservo ds dr sf 0 1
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

* balance servo for the noise analysis alone: it moves the input until pa = pb, the latch's unstable
* middle point, and its 1e-7 Hz low-pass leaves the loop open at every noise frequency
bservo sr 0 v={servo}*1000*(v(xdut.pa)-v(xdut.pb))
rservo sr sf 1
cservo sf 0 1e6
.nodeset v(xdut.pa)=0.25 v(xdut.pb)=0.25

.control
set wr_singlescale

* slow triangle, 120 mV pp differential over 2 ms: trip points and edge count
tran 100n 2m
let vhalf = v(vdd)[0]/2
let vdiff = v(xi)-v(xo)
* clk_sq is high while xi is above xo: it rises on the up ramp and falls on the down ramp
meas tran trip_rise find vdiff when v(clk_sq)=$&vhalf rise=1
meas tran trip_fall find vdiff when v(clk_sq)=$&vhalf fall=1 td=1m
let trip_pos_mv = trip_rise*1000
let trip_neg_mv = -trip_fall*1000
* every crossing of mid-supply counts; one rise and one fall are expected, more is a runt pulse
let high = v(clk_sq) gt vhalf
let npts = length(high)
let step = high[1,npts-1] - high[0,npts-2]
let edges = mean(abs(step))*(npts-1)
echo "sq_trip_pos_mv = $&trip_pos_mv"
echo "sq_trip_neg_mv = $&trip_neg_mv"
echo "sq_ramp_edges = $&edges"
let hyst_min = trip_pos_mv
if trip_neg_mv < trip_pos_mv
  let hyst_min = trip_neg_mv
end
echo "sq_hyst_min_mv = $&hyst_min"
set hyst_min = $&hyst_min

* tone at 400 mV pp differential: skew and duty
alterparam ramp=0
alterparam tone=1
rusage time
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
echo "sq_skew_us = $&skew_us"
echo "sq_duty_pct = $&duty_pct"
echo "sq_supply_na = $&isq_total_na"

* input noise at the balance of the latch, xi = xo, pa-pb as the output
alterparam tone=0
alterparam servo=1
rusage time
reset
op
let unbalance_mv = 1000*abs(v(xdut.pa)-v(xdut.pb))
let offset_mv = 1000*(v(xi)-v(xo))
echo "sq_balance_mv = $&unbalance_mv"
echo "sq_offset_mv = $&offset_mv"
if unbalance_mv > 20
  echo "error: the operating point is latched, not balanced; no noise figure"
  quit 1
end
noise v(xdut.pa,xdut.pb) vtone dec 20 10 10meg
let output_rms = onoise_total
set output_rms = $&output_rms
setplot previous
let gain_lf = onoise_spectrum[0]/inoise_spectrum[0]
let noise_uv_rms = $output_rms/gain_lf*1e6
let hyst_noise_ratio = $hyst_min*1000/noise_uv_rms
echo "sq_noise_uv_rms = $&noise_uv_rms"
echo "sq_hyst_noise_ratio = $&hyst_noise_ratio"
rusage time
.endc

.end
