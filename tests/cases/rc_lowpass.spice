rc lowpass for the wrdata reader
vin in 0 dc 0 ac 1 pulse(0 1 1u 1u 1u 20u 50u)
r1 in out 1k
c1 out 0 1n
.control
set wr_singlescale
set wr_vecnames
tran 1u 6u
wrdata rc_tran.wrdata v(in) v(out)
ac dec 1 1k 1meg
wrdata rc_ac.wrdata v(out) v(in)
.endc
.end
