* stand-in cells for the tests of benches/squarer.spice: a comparator with a known offset and
* hysteresis, linear pa and pb around the offset, and passive kit cells
.param offset=2m
.param hyst=10m
.param runt=0

.subckt squarer vdd vss xi xo isq clk_sq
bcmp s vss v={1.2/2*(1+tanh(1e4*(v(xi)-v(xo)-offset+hyst*(2*v(q)/1.2-1))))}
rstate s q 1k
cstate q vss 1p
vrunt glitch vss pwl(0 0 300u 0 300.01u {runt*1.2} 301u {runt*1.2} 301.01u 0)
bout clk_sq vss v={max(v(q), v(glitch))}
epa pa vss vol={0.3-10*(v(xi)-v(xo)-offset)}
epb pb vss vol={0.3+10*(v(xi)-v(xo)-offset)}
rsq isq vss 1meg
.ends

.subckt sg13g2_and2_1 x a b vdd vss
rx x vss 1meg
ra a vss 1g
rb b vss 1g
.ends

.subckt sg13g2_dfrbpq_1 q clk d reset_b vdd vss
rq q vss 1meg
rc clk vss 1g
.ends
