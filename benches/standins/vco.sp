* vco stand-in: amplitude-limited quadrature oscillator, f = fc*rho^(band-b0)*(1 + kv*(vcp-vcn))
.subckt vco vdd vss en outp outn vcp vcn band0 band1 band2 band3
+ trim0 trim1 trim2 trim3 trim4 ib_vco
.param fc={standin_fc} kv={standin_kv} rho=1.064 b0={standin_band}
bw w vss v = 2*pi*fc*pow(rho, (v(band0)>0.35) + 2*(v(band1)>0.35) + 4*(v(band2)>0.35) + 8*(v(band3)>0.35) - b0)
+ * (1 + kv*(v(vcp)-v(vcn)))
bx vss x i = 1e-12*(-v(w)*v(y) + 2e9*(1 - v(x)*v(x) - v(y)*v(y))*v(x)) * (v(en) > 0.35)
+ + 1e-6*(v(en) > 0.35)
cx x vss 1p
rx x vss 1e12
by vss y i = 1e-12*(v(w)*v(x) + 2e9*(1 - v(x)*v(x) - v(y)*v(y))*v(y)) * (v(en) > 0.35)
cy y vss 1p
ry y vss 1e12
bp tp vss v = 0.42 + 0.1*v(x)
bn tn vss v = 0.42 - 0.1*v(x)
rp tp outp 200
rn tn outn 200
* supply draw of the core it stands for
icore vdd vss 3m
.ends vco
