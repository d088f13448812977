* ngspice cost per device-timepoint: 21-stage ring of LVT inverters

.param fins=2
vdd vdd 0 {vdd}
.subckt stage a y vdd
Nmp y a vdd vdd pmos_lvt nfin=2
Nmn y a 0 0 nmos_lvt nfin=2
cw y 0 {0.15f*wire_scale}
.ends
x0 n0 n1 vdd stage
x1 n1 n2 vdd stage
x2 n2 n3 vdd stage
x3 n3 n4 vdd stage
x4 n4 n5 vdd stage
x5 n5 n6 vdd stage
x6 n6 n7 vdd stage
x7 n7 n8 vdd stage
x8 n8 n9 vdd stage
x9 n9 n10 vdd stage
x10 n10 n11 vdd stage
x11 n11 n12 vdd stage
x12 n12 n13 vdd stage
x13 n13 n14 vdd stage
x14 n14 n15 vdd stage
x15 n15 n16 vdd stage
x16 n16 n17 vdd stage
x17 n17 n18 vdd stage
x18 n18 n19 vdd stage
x19 n19 n20 vdd stage
x20 n20 n0 vdd stage
.ic v(n0)=0 v(n1)=0.7
.options acct method=trap
.control
tran 1p 4n uic
meas tran t1 when v(n0)=0.35 rise=2
meas tran t2 when v(n0)=0.35 rise=6
rusage all
let period_ps = (t2-t1)/4*1e12
print period_ps
.endc
.end
