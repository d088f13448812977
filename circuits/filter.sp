* Loop filter, one second-order RC section per side

* Zero at 1/(2 pi R1 C1) = 1.33 MHz, pole at 1/(2 pi R1 C1 C2/(C1+C2)) = 27.9 MHz at tt.
.subckt filter outp outn vss

R1p outp c1p {15k*res_scale}
C1p c1p vss {8p*cap_scale}
C2p outp vss {0.4p*cap_scale}

R1n outn c1n {15k*res_scale}
C1n c1n vss {8p*cap_scale}
C2n outn vss {0.4p*cap_scale}

* wires
Cw_outp outp vss {1f*wire_scale}
Cw_outn outn vss {1f*wire_scale}
Cw_c1p c1p vss {0.15f*wire_scale}
Cw_c1n c1n vss {0.15f*wire_scale}

.ends filter
