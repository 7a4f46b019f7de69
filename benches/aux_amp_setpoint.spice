* aux amp set point: PO's drop below vdd that it holds through PC

vdd vdd 0 {vdd}

* replica current from CR, with its source impedance
ireplica vdd iaux 3.75n
rreplica vdd iaux 1g
creplica iaux 0 0.2p

* eight PO units on vx, with their output resistance and drain capacitance
ipo vdd vx 30n
rpo vdd vx 1g
cpo vx 0 0.1p

xaux vdd 0 vx vcas iaux aux_amp

* PC as the next stage, into the crystal amplifier's drain
xpc iout vcas vx vdd sg13_lv_pmos w=8u l=1u ng=1 m=1
cxo iout 0 13.3p
vhold iout 0 0.4

.control
save v(vdd) v(vx) v(vcas) v(iaux) i(vhold)

setplot const
let current = vector(1)
let drop = vector(1)
let worst = vector(1)
let worst[0] = 0

foreach core 30 60 150 300 600
  let current[0] = $core * 1e-9 / 8
  alter ireplica dc = $&current
  let current[0] = $core * 1e-9
  alter ipo dc = $&current

  * xo at its DC level, then at the top of its swing
  foreach top 0.4 0.6
    alter vhold dc = $top
    op
    let drop[0] = (v(vdd) - v(vx)) * 1e3
    echo "drop_mv = $&drop"
    echo "drop_{$core}na_xo{$top}_mv = $&drop"
    if drop gt worst
      let worst[0] = drop
    end
  end
end

echo "drop_worst_mv = $&worst"
rusage time
.endc

.end
