* auxiliary amplifier loop of the regulated core mirror, broken by Tian's method

* 10 pS from each node to ground, for Newton at slow_cold; no motional arm here
.options rshunt=1e11

vdd vdd 0 {vdd}

* reference current with its source impedance
iref vdd iref 20n
rref vdd iref 1g
cref vdd iref 0.5p
xbias vdd 0 iref vcn vcp start_sink squarer_bias servo_bias bias_splitter
vstart vbp start_sink 0
vsquarer squarer_bias 0 {vdd-0.45}

* mirror fed from the bench sink at vbp, ia held near MA's drain voltage
isink vbp 0 3.75n
xmirror vdd vbp ia iout vcp vcas_core vx iaux core_mirror
via ia 0 0.3
xaux vdd 0 vx vcas_aux iaux aux_amp

* break between the aux amp's output and PC's gate
vbreak vcas_core vcas_aux dc 0 ac 1
ibreak 0 vcas_aux dc 0 ac 0

* crystal amplifier's drain: load capacitance and drain resistance, DC held at 0.4 V
cxo iout 0 13.3p
rxo iout hold 100meg
lxo iout hold 1g
vhold hold 0 0.4

.control
save v(vdd) v(vx) v(vcn) v(vcp) v(ia) v(iaux) v(vcas_core) v(vcas_aux) i(vstart) i(vsquarer) i(vhold) i(vbreak)
save v(xmirror.diode_drain) v(xmirror.return_drain) v(xmirror.replica_drain)

* results are kept in the constants plot, which every analysis can see
setplot const
let supply = vector(1)
let headroom = vector(1)
let sink = vector(1)
let low = vector(1)
let ends = vector(2)
let end_index = vector(1)
let unit_vsd = vector(1)
let cascode_vsd = vector(1)
let unit_vsd[0] = 10
let cascode_vsd[0] = 10
let splitter = vector(4)
let margin = vector(5)
let crossing = vector(5)
let drop = vector(5)
let ratio = vector(5)
let compliance = vector(5)
let line = vector(5)
let point = vector(1)

* splitter outputs at the corner's supply
op
let supply[0] = v(vdd)
let headroom[0] = v(vdd) - 0.45
let splitter[0] = v(vcn)
let splitter[1] = v(vcp)
let splitter[2] = i(vstart) * 1e9
let splitter[3] = -i(vsquarer) * 1e9

foreach core 30 60 150 300 600
  * sink set twice so that PB carries core / 8 with the start-up current included
  op
  let sink[0] = $core * 1e-9 / 8 - i(vstart)
  alter isink dc = $&sink
  op
  let sink[0] = $core * 1e-9 / 8 - i(vstart)
  alter isink dc = $&sink
  op
  let drop[point] = (supply - v(vx)) * 1e3
  let ratio[point] = i(vhold) / (sink + i(vstart))
  let low[0] = i(vhold)

  * output held at the top of the drain swing
  alter vhold dc = $&headroom
  op
  let compliance[point] = 100 * (i(vhold) - low) / low
  alter vhold dc = 0.4

  * supply from 1.1 to 1.3 V, with the drain headroom of PB, PA, PR and of the cascodes CA, CR
  let end_index[0] = 0
  foreach level 1.1 1.3
    alter vdd dc = $level
    op
    let ends[end_index] = i(vhold) / (sink + i(vstart))
    let end_index[0] = 1
    let vsd = v(vdd) - v(xmirror.diode_drain)
    if vsd lt unit_vsd
      let unit_vsd[0] = vsd
    end
    let vsd = v(vdd) - v(xmirror.return_drain)
    if vsd lt unit_vsd
      let unit_vsd[0] = vsd
    end
    let vsd = v(vdd) - v(xmirror.replica_drain)
    if vsd lt unit_vsd
      let unit_vsd[0] = vsd
    end
    let vsd = v(xmirror.return_drain) - v(ia)
    if vsd lt cascode_vsd
      let cascode_vsd[0] = vsd
    end
    let vsd = v(xmirror.replica_drain) - v(iaux)
    if vsd lt cascode_vsd
      let cascode_vsd[0] = vsd
    end
  end
  let line[point] = 100 * abs(ends[1] - ends[0]) / ratio[point]
  alter vdd dc = $&supply

  * voltage injection, then current injection
  alter vbreak acmag = 1
  alter ibreak acmag = 0
  ac dec 40 10 1g
  set voltage_plot = $curplot
  let returned = -v(vcas_aux) / v(vcas_core)
  alter vbreak acmag = 0
  alter ibreak acmag = 1
  ac dec 40 10 1g
  let into_core = -i(vbreak)
  let voltage_gain = {$voltage_plot}.returned
  let current_gain = (1 - into_core) / into_core
  let loop = (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)
  let gain = mag(loop)
  let phase = cph(loop) * 180 / pi

  * exactly one unity crossing, from negative feedback at low frequency
  let last = length(gain) - 1
  let above = gain gt 1
  let steps = above[1,last] - above[0,last - 1]
  let changes = mean(abs(steps)) * last
  if gain[0] le 1 or abs(changes - 1) gt 0.5 or abs(phase[0]) gt 45
    echo "error: loop gain at $core nA does not cross unity once"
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
echo "phase_margin_deg = $&worst"
let worst = vecmax(line)
echo "line_pct = $&worst"
let worst = vecmax(abs(compliance))
echo "compliance_pct = $&worst"
let point[0] = 0
foreach core 30 60 150 300 600
  let value = margin[point]
  echo "phase_margin_{$core}na_deg = $&value"
  let value = crossing[point]
  echo "unity_gain_{$core}na_khz = $&value"
  let value = drop[point]
  echo "drop_{$core}na_mv = $&value"
  let value = ratio[point]
  echo "ratio_{$core}na = $&value"
  let value = compliance[point]
  echo "compliance_{$core}na_pct = $&value"
  let value = line[point]
  echo "line_{$core}na_pct = $&value"
  let point[0] = point + 1
end
let value = unit_vsd * 1e3
echo "unit_vsd_min_mv = $&value"
let value = cascode_vsd * 1e3
echo "cascode_vsd_min_mv = $&value"
let value = splitter[0]
echo "vcn_v = $&value"
let value = splitter[1]
echo "vcp_v = $&value"
let value = splitter[2]
echo "istart_na = $&value"
let value = splitter[3]
echo "isq_na = $&value"
rusage time
.endc

.end
