* core mirror ratio from the reference on vbp to iout, PO's drain at the aux amp's set point

vdd vdd 0 {vdd}

* regulator's sink on vbp, with its source impedance
vsense vbp sink 0
isink sink 0 3.75n
rsink sink 0 1g
csink sink 0 0.5p

* vcp two unit diodes below vdd, as the splitter makes it
xpd1 mid mid vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=1
xpd2 vcp vcp mid mid sg13_lv_pmos w=1u l=10u ng=1 m=1
isplit vcp 0 5n
csplit vcp 0 5f

* the aux amp holds PO's drain one Vsg of PI at half the replica current below vdd
xpi setpoint setpoint vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
ihalf setpoint 0 1.875n

* PC's gate driven as from the aux amp's output
vcas drive 0 0.5
rcas drive vcas 100meg
ccas vcas 0 20f

xmirror vdd vbp ia iout vcp vcas vx iaux core_mirror

* next stages: MA as a diode on Cf, the aux amp's two diode stacks and PI's gate
xma ia ia 0 0 sg13_lv_nmos w=1u l=8u ng=1 m=1
cf ia 0 15p
xla1 iaux iaux load_a 0 sg13_lv_nmos w=1u l=5u ng=1 m=1
xla2 load_a iaux 0 0 sg13_lv_nmos w=1u l=5u ng=1 m=1
xlb1 iaux iaux load_b 0 sg13_lv_nmos w=1u l=5u ng=1 m=1
xlb2 load_b iaux 0 0 sg13_lv_nmos w=1u l=5u ng=1 m=1
cpi vx 0 40f

* crystal amplifier's drain: load capacitance and drain resistance, DC held at 0.4 V
cxo iout 0 13.3p
rxo iout hold 100meg
lxo iout hold 1g
vhold hold 0 0.4

.control
save v(vdd) v(vbp) v(vx) v(setpoint) v(ia) v(iaux) i(vsense) i(vhold)

* results are kept in the constants plot, which every analysis can see
setplot const
let reference = vector(1)
let drive = vector(1)
let previous = vector(1)
let error = vector(1)
let previous_error = vector(1)
let slope = vector(1)
let ratio = vector(1)
let lowest = vector(1)
let highest = vector(1)
let drop = vector(1)
let lowest[0] = 100
let highest[0] = 0

foreach core 30 150 600
  foreach level 1.1 1.2 1.3
    alter vdd dc = $level

    * sink set so that vbp carries core / 8 with the sink's own leakage
    let reference[0] = $core * 1e-9 / 8
    alter isink dc = $&reference
    alter ihalf dc = 0.5 * $&reference
    op
    let reference[0] = $core * 1e-9 / 8 - v(vbp) / 1e9
    alter isink dc = $&reference

    * secant search of vcas for PO's drain at the set point
    let drive[0] = $level - 0.65
    alter vcas dc = $&drive
    op
    let error[0] = v(vx) - v(setpoint)
    let slope[0] = 1
    repeat 8
      if abs(error) gt 1e-6
        let previous[0] = drive
        let previous_error[0] = error
        let drive[0] = drive - error / slope
        alter vcas dc = $&drive
        op
        let error[0] = v(vx) - v(setpoint)
        if abs(drive - previous) gt 1e-6
          let slope[0] = (error - previous_error) / (drive - previous)
        end
      end
    end
    if abs(error) gt 1e-4
      echo "error: PO's drain not at the set point at $core nA and $level V"
      quit 1
    end

    let ratio[0] = i(vhold) / i(vsense)
    let drop[0] = (v(vdd) - v(vx)) * 1e3
    echo "ratio = $&ratio"
    echo "ratio_{$core}na_{$level}v = $&ratio"
    echo "po_drop_{$core}na_{$level}v_mv = $&drop"
    if ratio lt lowest
      let lowest[0] = ratio
    end
    if ratio gt highest
      let highest[0] = ratio
    end
  end
end

echo "ratio_min = $&lowest"
echo "ratio_max = $&highest"
rusage time
.endc

.end
