* regulator start-up branch current, returned 1:1 into ia by a cascoded PMOS mirror

vdd vdd 0 {vdd}

* vcp two unit diodes below vdd, as the splitter makes it
xpd1 mid mid vdd vdd sg13_lv_pmos w=1u l=10u ng=1 m=1
xpd2 vcp vcp mid mid sg13_lv_pmos w=1u l=10u ng=1 m=1
isplit vcp 0 5n
csplit vcp 0 5f

* vcn from the splitter's stack on 5 nA, behind PM's output resistance
ivcn vdd vcn 5n
rvcn vdd vcn 10g
xpn vcn_low vcn_low vcn vcn sg13_lv_pmos w=0.5u l=40u ng=1 m=1
xnn vcn_low vcn_low 0 0 sg13_lv_nmos w=1u l=40u ng=1 m=1
cvcn vcn 0 5f

* PB's cascoded diode on vbp and PA's return into ia, unit devices of core_mirror
vpb vdd pb_source 0
xpb diode_drain vbp pb_source vdd sg13_lv_pmos w=1u l=10u ng=1 m=1
xcb vbp vcp diode_drain vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
vpa vdd pa_source 0
xpa return_drain vbp pa_source vdd sg13_lv_pmos w=1u l=10u ng=1 m=1
xca ia vcp return_drain vdd sg13_lv_pmos w=4u l=2u ng=1 m=1

* the splitter's start-up sink, and the gates of PR and the eight PO units on vbp
istart vbp 0 0.5n
cvbp vbp 0 0.2p

* crystal gate at its DC level behind the pins and the gate-bias servo
vgate hold 0 0.55
rgate hold xi 100meg
cgate xi 0 8.5p

xreg xi ia vbp vcn 0 regulator

.control
save v(ia) v(xi) v(vbp) v(vcn) v(xreg.sb) i(vpb) i(vpa)

* results are kept in the constants plot, which every analysis can see
setplot const
let branch = vector(1)
let returned = vector(1)
let ia_mv = vector(1)
let sb_mv = vector(1)
let vbp_v = vector(1)
let vcn_v = vector(1)
let settled = vector(1)
let drift = vector(1)
let ia_start = vector(1)
let xi_start = vector(1)
let moved = vector(1)

op
let branch[0] = i(vpb) * 1e9
let returned[0] = i(vpa) * 1e9
let ia_mv[0] = v(ia) * 1e3
let sb_mv[0] = v(xreg.sb) * 1e3
let vbp_v[0] = v(vbp)
let vcn_v[0] = v(vcn)
let ia_start[0] = v(ia)
let xi_start[0] = v(xi)

* a failed operating point becomes a transient one, which need not be a DC solution at all,
* so the point must stay where it is for 2 ms of transient, current and the slow nodes alike
tran 5u 2m
let last = length(time) - 1
let settled[0] = i(vpb)[last] * 1e9
let drift[0] = abs(settled - branch) / branch
let moved[0] = max(abs(v(ia)[last] - ia_start), abs(v(xi)[last] - xi_start))
if drift gt 0.01 or moved gt 1e-3
  echo "error: the operating point is no equilibrium, branch $&branch to $&settled nA, nodes moved $&moved V"
  quit 1
end

echo "branch_na = $&settled"
echo "return_na = $&returned"
echo "ia_mv = $&ia_mv"
echo "sb_mv = $&sb_mv"
echo "vbp_v = $&vbp_v"
echo "vcn_v = $&vcn_v"
rusage time
.endc

.end
