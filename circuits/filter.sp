* Loop filter, floating C1 and C2 between the sides, R1 bypassed in hold

* For differential signals each side is R1 = 4.8k, C1 = 17p and C2 = 0.4p to
* a virtual ground: zero at 1.95 MHz, pole at 85 MHz at tt. The capacitors add
* up to 8.85 pF. ccm is the common mode's only load: without it the pump's CM
* loop alternated between +18 and -90 mV from one locked cycle to the next.
* r1 and c1 were 11.5k and 3.85p before the oscillator's Kvco/f rose to 0.8
* (ss) to 1.4 (ff) per volt. With 11.5k the loop reached 47 MHz and 29 deg at
* ff. 4.8k brings the widest loop to 23 MHz, and c1 2.2 times as large keeps the
* margin at 50 deg or more where the loop is narrowest (ss, 5.25 MHz).
.subckt filter outp outn hold vdd vss r1=4.8k c1=8.5p c2=0.15p ccm=0.1p

R1p outp c1p {r1*res_scale}
R1n outn c1n {r1*res_scale}
C1 c1p c1n {c1*cap_scale}

* c2 + ccm/2 = 0.2p between the sides
C2 outp outn {c2*cap_scale}
Ccmp outp vss {ccm*cap_scale}
Ccmn outn vss {ccm*cap_scale}

* hold bypass
* While hold is high the pump shorts outp to outn and drives them to the common
* mode; the gates short R1, so that C1 loses its charge at once instead of
* through 2 R1 C1 (0.12 us) per e-fold.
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
