* gate-bias servo loop of the crystal amplifier, broken at the servo's sense input by Tian's method
.include benches/crystal.spice

* 10 pS from each node to ground, for Newton at slow_cold; no motional arm here
.options rshunt=1e11

vdd vdd 0 {vdd}
vxo vss_xo 0 0

* reference current with its source impedance
iref vdd iref 20n
rref vdd iref 1g
cref vdd iref 0.5p
xbias vdd 0 iref vcn vcp start_sink isq vbs bias_splitter
vstart vbp start_sink 0

* core current from a bench sink on vbp in place of the regulator
isink vbp 0 3.75n
xmirror vdd vbp mirror_ia xo vcp vcas vx iaux core_mirror
vmirror_ia mirror_ia 0 0.3
xaux vdd 0 vx vcas iaux aux_amp

* regulator as the load of xi, its branches held near their levels
xreg xi reg_ia reg_bp vcn 0 regulator
vreg_ia reg_ia 0 0.3
vreg_bp reg_bp 0 {vdd-0.45}

* crystal amplifier, its servo sense broken from xo
xamp xi xo vss_xo 0 vdd vbs sense pierce_amp
vbreak sense xo dc 0 ac 1
ibreak 0 xo dc 0 ac 0

* squarer, shunt capacitance and pins; the motional arm is left out
xsquarer vdd 0 xi xo isq clk_sq squarer
xshunt xi xo crystal_shunt
xpins xi xo 0 crystal_pins

.control
save v(xi) v(xo) v(sense) i(vstart) i(vxo) i(vbreak)

setplot const
let sink = vector(1)
let margin = vector(5)
let crossing = vector(5)
let core = vector(5)
let xi_level = vector(5)
let point = vector(1)

foreach current 60 120 250 500 1000
  * sink set twice so that PB carries current / 8 with the start-up current included
  op
  let sink[0] = $current * 1e-9 / 8 - i(vstart)
  alter isink dc = $&sink
  op
  let sink[0] = $current * 1e-9 / 8 - i(vstart)
  alter isink dc = $&sink
  op
  let core[point] = i(vxo) * 1e9
  let xi_level[point] = v(xi)

  * voltage injection, then current injection
  alter vbreak acmag = 1
  alter ibreak acmag = 0
  ac dec 40 1 10meg
  set voltage_plot = $curplot
  let returned = -v(xo) / v(sense)
  alter vbreak acmag = 0
  alter ibreak acmag = 1
  ac dec 40 1 10meg
  let into_sense = -i(vbreak)
  let voltage_gain = {$voltage_plot}.returned
  let current_gain = (1 - into_sense) / into_sense
  let loop = (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)
  let gain = mag(loop)
  let phase = cph(loop) * 180 / pi

  * exactly one unity crossing, from negative feedback at low frequency
  let last = length(gain) - 1
  let above = gain gt 1
  let steps = above[1,last] - above[0,last - 1]
  let changes = mean(abs(steps)) * last
  if gain[0] le 1 or abs(changes - 1) gt 0.5 or abs(phase[0]) gt 45
    echo "error: servo loop gain at $current nA does not cross unity once"
    quit 1
  end

  * log-linear interpolation between the points around the crossing
  let k = floor(mean(above) * length(above) + 0.5) - 1
  let part = ln(gain[k]) / (ln(gain[k]) - ln(gain[k + 1]))
  let logf = ln(real(frequency))
  let margin[point] = 180 + phase[k] + part * (phase[k + 1] - phase[k])
  let crossing[point] = exp(logf[k] + part * (logf[k + 1] - logf[k])) / 1e3
  let point[0] = point + 1
end

let worst = vecmin(margin)
echo "servo_phase_margin_deg = $&worst"
let worst = vecmax(crossing)
echo "servo_crossover_max_khz = $&worst"
let ratio = 32.768 / worst
echo "oscillation_over_crossover = $&ratio"
let point[0] = 0
foreach current 60 120 250 500 1000
  let value = margin[point]
  echo "servo_margin_{$current}na_deg = $&value"
  let value = crossing[point]
  echo "servo_crossover_{$current}na_khz = $&value"
  let value = core[point]
  echo "core_{$current}na = $&value"
  let value = xi_level[point]
  echo "xi_dc_{$current}na_v = $&value"
  let point[0] = point + 1
end
rusage time
.endc

.end
