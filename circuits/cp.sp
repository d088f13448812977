* Differential charge pump with CMFB on the filter nodes and a hold short

.subckt cp vdd vss up upb dn dnb outp outn icode0 icode1 icode2 icode3 hold ib_cp

* unit bias for the CMFB, 1.25 uA per fin
Nbin pbu ib_cp vss vss nmos_lvt nfin=1 $ 5 uA from the 5 uA/fin line
Nbpd pbu pbu vdd vdd pmos_lvt nfin=4 $ 1.25 uA/fin
Nbpo vbn pbu vdd vdd pmos_lvt nfin=4 $ 5 uA copy
Nbnd vbn vbn vss vss nmos_lvt nfin=4 $ 1.25 uA/fin on vbn

* current DAC, icode x 5 uA straight from ib_cp
Ns0 dac icode0 dsw0 vss nmos_lvt nfin=2 $ switch at least as wide as its leg
Nd0 dsw0 ib_cp vss vss nmos_lvt nfin=1 $ 5 uA
Ns1 dac icode1 dsw1 vss nmos_lvt nfin=2
Nd1 dsw1 ib_cp vss vss nmos_lvt nfin=2 $ 10 uA
Ns2 dac icode2 dsw2 vss nmos_lvt nfin=4
Nd2 dsw2 ib_cp vss vss nmos_lvt nfin=4 $ 20 uA
Ns3 dac icode3 dsw3 vss nmos_lvt nfin=8
Nd3 dsw3 ib_cp vss vss nmos_lvt nfin=8 $ 40 uA

* pump bias lines at icode x 1.25 uA
* Each reference carries a copy of the pump switch with its on-resistance scaled to its
* current, because a few mV at a subthreshold source moves the current by 10 %.
* The follower lifts the NMOS reference drain to about 0.45 V, where the pump outputs sit.
Nrrs rps vss vdd vdd pmos_lvt nfin=80 $ 16 fins per 10 uA, as the pump switch
Nrpd dac dac rps vdd pmos_lvt nfin=420 $ 4 x the source for 5 to 1.25 uA, plus 9 % for its low Vsd
Nrpo rd dac rps vdd pmos_lvt nfin=96 $ replica of the pump source
Nrnd rd vbn2 rns vss nmos_lvt nfin=16 $ replica of the pump sink
Nrrn rns vdd vss vss nmos_lvt nfin=8 $ 8 fins per 10 uA, as the sink switch
Nrsf vdd rd vbn2 vss nmos_lvt nfin=16 $ low Vgs keeps rd near 0.45 V
Nrsb vbn2 vbn vss vss nmos_lvt nfin=1 $ 1.25 uA follower bias

* UP: push into outp, pull from outn
* The switches sit at the rails, so their gate charge never reaches the filter.
Nupsw upsrc upb vdd vdd pmos_lvt nfin=16 $ 4 mV drop at 10 uA, tt
Nupsrc outp dac upsrc vdd pmos_lvt nfin=96 $ 0.1 uA/fin, Vdsat low enough for 0.51 V at ss
Nupsnk outn vbn2 upsnk vss nmos_lvt nfin=16 $ 0.6 uA/fin
Nupsw2 upsnk up vss vss nmos_lvt nfin=8 $ 5 mV drop at 10 uA, tt

* DN: push into outn, pull from outp
Ndnsw dnsrc dnb vdd vdd pmos_lvt nfin=16
Ndnsrc outn dac dnsrc vdd pmos_lvt nfin=96
Ndnsnk outp vbn2 dnsnk vss nmos_lvt nfin=16
Ndnsw2 dnsnk dn vss vss nmos_lvt nfin=8

* CM reference, 0.643 vdd, 0.5 uA
Rref1 vdd vref {500k*res_scale}
Rref2 vref vss {900k*res_scale}

* CMFB, one NMOS pair per output against vref
* Two pairs keep the sensed CM right while the outputs sit 120 mV apart.
Nctp ctp vbn vss vss nmos_lvt nfin=1 $ 1.25 uA tail
Ncap sense outp ctp vss nmos_lvt nfin=2 $ subthreshold, gm near its maximum
Ncar cmfb vref ctp vss nmos_lvt nfin=2
Nctn ctn vbn vss vss nmos_lvt nfin=1
Ncan sense outn ctn vss nmos_lvt nfin=2
Ncbr cmfb vref ctn vss nmos_lvt nfin=2
Ncls sense sense vdd vdd pmos_lvt nfin=4 $ matches the cmfb load
Nclf cmfb cmfb vdd vdd pmos_lvt nfin=4 $ 1.25 uA at balance, mirrored 1:1 below

* CM keepers, 1.25 uA each side at balance
Nckp outp cmfb vdd vdd pmos_lvt nfin=4 $ 0.3 uA/fin for headroom at 0.51 V
Nckn outn cmfb vdd vdd pmos_lvt nfin=4
Nsnp outp vbn vss vss nmos_lvt nfin=1 $ 1.25 uA
Nsnn outn vbn vss vss nmos_lvt nfin=1

* hold: short the outputs, turn off the pump currents
Nhinvp holdb hold vdd vdd pmos_lvt nfin=2
Nhinvn holdb hold vss vss nmos_lvt nfin=2
Nhp outp holdb outn vdd pmos_lvt nfin=32 $ with Nhn about 300 ohm, small against 2 R1
Nhn outp hold outn vss nmos_lvt nfin=16
Nhoffp dac holdb vdd vdd pmos_lvt nfin=32 $ holds dac within 30 mV of vdd against 75 uA
Nhoffn rd hold vss vss nmos_lvt nfin=2 $ stops the follower, so vbn2 falls to vss

* wires
Cw_up up vss {0.15f*wire_scale}
Cw_upb upb vss {0.15f*wire_scale}
Cw_dn dn vss {0.15f*wire_scale}
Cw_dnb dnb vss {0.15f*wire_scale}
Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}
Cw_icode0 icode0 vss {0.15f*wire_scale}
Cw_icode1 icode1 vss {0.15f*wire_scale}
Cw_icode2 icode2 vss {0.15f*wire_scale}
Cw_icode3 icode3 vss {0.15f*wire_scale}
Cw_hold hold vss {0.15f*wire_scale}
Cw_holdb holdb vss {0.15f*wire_scale}
Cw_ib_cp ib_cp vss {0.15f*wire_scale}
Cw_pbu pbu vss {0.15f*wire_scale}
Cw_vbn vbn vss {0.15f*wire_scale}
Cw_dac dac vss {0.15f*wire_scale}
Cw_dsw0 dsw0 vss {0.15f*wire_scale}
Cw_dsw1 dsw1 vss {0.15f*wire_scale}
Cw_dsw2 dsw2 vss {0.15f*wire_scale}
Cw_dsw3 dsw3 vss {0.15f*wire_scale}
Cw_rps rps vss {0.15f*wire_scale}
Cw_rd rd vss {0.15f*wire_scale}
Cw_rns rns vss {0.15f*wire_scale}
Cw_vbn2 vbn2 vss {0.15f*wire_scale}
Cw_upsrc upsrc vss {0.15f*wire_scale}
Cw_upsnk upsnk vss {0.15f*wire_scale}
Cw_dnsrc dnsrc vss {0.15f*wire_scale}
Cw_dnsnk dnsnk vss {0.15f*wire_scale}
Cw_vref vref vss {0.15f*wire_scale}
Cw_ctp ctp vss {0.15f*wire_scale}
Cw_ctn ctn vss {0.15f*wire_scale}
Cw_sense sense vss {0.15f*wire_scale}
Cw_cmfb cmfb vss {0.15f*wire_scale}

.ends cp
