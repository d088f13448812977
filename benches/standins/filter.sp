* filter stand-in: the planned values, each side
.subckt filter outp outn vss
r1p outp zp {15k*res_scale}
c1p zp vss {8p*cap_scale}
c2p outp vss {0.4p*cap_scale}
r1n outn zn {15k*res_scale}
c1n zn vss {8p*cap_scale}
c2n outn vss {0.4p*cap_scale}
.ends filter
