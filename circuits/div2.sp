* CML divide-by-2, two latches in a loop behind a clock preamplifier

.subckt div2 vdd vss inp inn outp outn vb_cml

* input coupling
* The tank common mode moves with band and corner, so the preamplifier is
* AC-coupled and its gates sit at its own output common mode. That keeps its
* tail and the latch tails in saturation at 0.665 V.
Ccp inp gp {20f*cap_scale}                     $ about 15 times the gate
Ccn inn gn {20f*cap_scale}
Rbp gp cm {50k*res_scale}                      $ high-pass corner near 150 MHz
Rbn gn cm {50k*res_scale}
Rcmp cp cm {20k*res_scale}
Rcmn cn cm {20k*res_scale}

* tail bias at 2.5 uA per fin
* Half the density of vb_cml lowers Vdsat by about 25 mV, which the tails
* need at 0.665 V.
Nbm bmir vb_cml vss vss nmos_lvt nfin=4        $ 20 uA
Nbpd bmir bmir vdd vdd pmos_lvt nfin=4
Nbpm vbl bmir vdd vdd pmos_lvt nfin=4
Nbnd vbl vbl vss vss nmos_lvt nfin=8

* clock preamplifier
* The latches need a clock that steers their whole tail, which 100 mVpp from
* the tank cannot give, so the clock is amplified first. A weak cross-coupled
* pair makes the preamplifier bistable: with the tank stopped it rests at
* full swing one way, so one latch holds and the loop cannot ring.
Nptail ptail vbl vss vss nmos_lvt nfin=80      $ 200 uA
Nppos cn gp ptail vss nmos_lvt nfin=40         $ 2.5 uA per fin, low Vgs
Npneg cp gn ptail vss nmos_lvt nfin=40
Nrtail rtail vbl vss vss nmos_lvt nfin=56      $ 140 uA, about 5 mV of hysteresis
Nrpos cp cn rtail vss nmos_lvt nfin=28
Nrneg cn cp rtail vss nmos_lvt nfin=28
Rppos vdd cp {1.1k*res_scale}                  $ 0.36 V swing
Rpneg vdd cn {1.1k*res_scale}

* master latch, transparent while cp is high
Nmtail mtail vbl vss vss nmos_lvt nfin=48      $ 120 uA
Nmtrack mtrack cp mtail vss nmos_lvt nfin=36   $ a switch at full clock swing
Nmhold mhold cn mtail vss nmos_lvt nfin=36
Nmdpos mn outn mtrack vss nmos_lvt nfin=24
Nmdneg mp outp mtrack vss nmos_lvt nfin=24
Nmxpos mn mp mhold vss nmos_lvt nfin=24
Nmxneg mp mn mhold vss nmos_lvt nfin=24
Rmpos vdd mp {2.5k*res_scale}                  $ 0.3 V full swing
Rmneg vdd mn {2.5k*res_scale}

* slave latch, transparent while cn is high
Nstail stail vbl vss vss nmos_lvt nfin=48
Nstrack strack cn stail vss nmos_lvt nfin=36
Nshold shold cp stail vss nmos_lvt nfin=36
Nsdpos outn mp strack vss nmos_lvt nfin=24
Nsdneg outp mn strack vss nmos_lvt nfin=24
Nsxpos outn outp shold vss nmos_lvt nfin=24
Nsxneg outp outn shold vss nmos_lvt nfin=24
Rspos vdd outp {2.5k*res_scale}
Rsneg vdd outn {2.5k*res_scale}

* wires
Cw_inp inp vss {0.15f*wire_scale}
Cw_inn inn vss {0.15f*wire_scale}
Cw_gp gp vss {0.15f*wire_scale}
Cw_gn gn vss {0.15f*wire_scale}
Cw_cm cm vss {0.15f*wire_scale}
Cw_vb_cml vb_cml vss {0.15f*wire_scale}
Cw_bmir bmir vss {0.15f*wire_scale}
Cw_vbl vbl vss {0.15f*wire_scale}
Cw_ptail ptail vss {0.15f*wire_scale}
Cw_rtail rtail vss {0.15f*wire_scale}
Cw_cp cp vss {0.15f*wire_scale}
Cw_cn cn vss {0.15f*wire_scale}
Cw_mtail mtail vss {0.15f*wire_scale}
Cw_mtrack mtrack vss {0.15f*wire_scale}
Cw_mhold mhold vss {0.15f*wire_scale}
Cw_mp mp vss {0.15f*wire_scale}
Cw_mn mn vss {0.15f*wire_scale}
Cw_stail stail vss {0.15f*wire_scale}
Cw_strack strack vss {0.15f*wire_scale}
Cw_shold shold vss {0.15f*wire_scale}
Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}

.ends div2
