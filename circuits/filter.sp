* Loop filter, one second-order RC section per side, with R1 bypassed in hold

* Zero at 1/(2 pi R1 C1) = 1.33 MHz, pole at 1/(2 pi R1 C1 C2/(C1+C2)) = 27.9 MHz at tt.
.subckt filter outp outn hold vdd vss

R1p outp c1p {15k*res_scale}
C1p c1p vss {8p*cap_scale}
C2p outp vss {0.4p*cap_scale}

R1n outn c1n {15k*res_scale}
C1n c1n vss {8p*cap_scale}
C2n outn vss {0.4p*cap_scale}

* hold bypass
* While hold is high the pump drives outp and outn to the common mode; the gates
* short R1 so that C1 follows within 0.1 us instead of R1 C1 (0.12 us) per e-fold.
Nhinvp holdb hold vdd vdd pmos_lvt nfin=1
Nhinvn holdb hold vss vss nmos_lvt nfin=1
Nbpp outp holdb c1p vdd pmos_lvt nfin=16
Nbpn outp hold c1p vss nmos_lvt nfin=8
Nbnp outn holdb c1n vdd pmos_lvt nfin=16
Nbnn outn hold c1n vss nmos_lvt nfin=8

* wires
Cw_outp outp vss {1f*wire_scale}
Cw_outn outn vss {1f*wire_scale}
Cw_c1p c1p vss {0.15f*wire_scale}
Cw_c1n c1n vss {0.15f*wire_scale}
Cw_hold hold vss {0.15f*wire_scale}
Cw_holdb holdb vss {0.15f*wire_scale}

.ends filter
