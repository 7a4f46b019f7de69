* crystal amplifier alone: negative resistance at 32.768 kHz against its core current
.include benches/crystal.spice

vdd vdd 0 {vdd}
vxo vss_xo 0 0

* core current from a long PMOS copy of the mirror's output, fed by the bench source icore
xcore_diode core_gate core_gate vdd vdd sg13_lv_pmos w=8u l=10u ng=1 m=1
xcore xo core_gate vdd vdd sg13_lv_pmos w=8u l=10u ng=1 m=1
icore core_gate 0 100n
rcore core_gate 0 1g

* vbs from a copy of the splitter's diode PS on its 2 nA
xps vbs vbs vdd vdd sg13_lv_pmos w=1u l=20u ng=1 m=1
ips vbs 0 2n
rps vbs 0 1g
cps vbs 0 5f

xamp xi xo vss_xo 0 vdd vbs xo pierce_amp

* crystal shunt capacitance, pads and board
xshunt xi xo crystal_shunt
xpins xi xo 0 crystal_pins

* the regulator's coupling branch on xi, Cc to MA's gate and R1 to ia, which Cf holds
xcc xi ga cap_cmim w=33.7u l=33.7u m=1
xr1 ia ga 0 rhigh w=0.5u l=203u m=1 b=19
xma ia ga ma_mid 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xma2 ma_mid ga 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
vreg_ia ia 0 0.3

* squarer's input pair on its 20 nA tail
xsqa 0 xi sq_tail sq_tail sg13_lv_pmos w=4u l=2u ng=1 m=1
xsqb 0 xo sq_tail sq_tail sg13_lv_pmos w=4u l=2u ng=1 m=1
isq vdd sq_tail 20n

* test current in place of the motional arm
iarm xo xi dc 0 ac 1

.control
save v(xi) v(xo) i(vxo)

* each point prints its set and measured core current, then -Re(Z) and the active load
foreach set_na 40 60 80 100 140 200 280 400 560 800 1100 1500 2000
  let set_amps = $set_na * 1e-9
  alter icore dc = $&set_amps
  op
  let core_na = i(vxo) * 1e9
  let xi_dc = v(xi)
  * a copy pushed out of saturation would deliver less than the bench current
  if core_na lt 0.9 * $set_na
    echo "error: M1 carries $&core_na nA of $set_na nA"
    quit 1
  end
  echo "sweep_set_na = $set_na"
  echo "sweep_core_na = $&core_na"
  echo "sweep_xi_dc_v = $&xi_dc"

  ac lin 1 32768 32768
  let z = v(xi) - v(xo)
  let rneg_kohm = -real(z) / 1e3
  let load_pf = (-1 / (2 * pi * 32768 * imag(z)) - 1.3e-12) * 1e12
  echo "sweep_rneg_kohm = $&rneg_kohm"
  echo "sweep_load_pf = $&load_pf"
  destroy all
end
rusage time
.endc
.end
