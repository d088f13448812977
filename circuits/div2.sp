* CML divide-by-2, two latches in a loop behind a clock preamplifier

.subckt div2 vdd vss inp inn outp outn vb_cml

* clock preamplifier
* The latches need near full clock steering, which 100 mVpp from the tank
* cannot give, so the clock is amplified first.
Nptail ptail vb_cml vss vss nmos_lvt nfin=60   $ 300 uA nominal
Nppos cn inp ptail vss nmos_lvt nfin=30        $ near 5 uA per fin, best gm/I
Npneg cp inn ptail vss nmos_lvt nfin=30
Rppos vdd cp {1.7k*res_scale}                  $ output CM near 0.45 V
Rpneg vdd cn {1.7k*res_scale}

* master latch, transparent while cp is high
* The hold side of each clock pair has four times the fins of the track side.
* With a static clock the cross-coupled pair then takes 80 % of the tail and
* every latch holds, so the loop cannot ring on its own.
Nmtail mtail vb_cml vss vss nmos_lvt nfin=24   $ 120 uA
Nmtrack mtrack cp mtail vss nmos_lvt nfin=6
Nmhold mhold cn mtail vss nmos_lvt nfin=24
Nmdpos mn outn mtrack vss nmos_lvt nfin=16     $ low Vgs keeps the clock pair saturated
Nmdneg mp outp mtrack vss nmos_lvt nfin=16
Nmxpos mn mp mhold vss nmos_lvt nfin=24        $ 96 uA in hold at about 4 uA per fin
Nmxneg mp mn mhold vss nmos_lvt nfin=24
Rmpos vdd mp {4k*res_scale}                    $ 0.48 V full swing
Rmneg vdd mn {4k*res_scale}

* slave latch, transparent while cn is high
Nstail stail vb_cml vss vss nmos_lvt nfin=24
Nstrack strack cn stail vss nmos_lvt nfin=6
Nshold shold cp stail vss nmos_lvt nfin=24
Nsdpos outn mp strack vss nmos_lvt nfin=16
Nsdneg outp mn strack vss nmos_lvt nfin=16
Nsxpos outn outp shold vss nmos_lvt nfin=24
Nsxneg outp outn shold vss nmos_lvt nfin=24
Rspos vdd outp {4k*res_scale}
Rsneg vdd outn {4k*res_scale}

* wires
Cw_inp inp vss {0.15f*wire_scale}
Cw_inn inn vss {0.15f*wire_scale}
Cw_vb_cml vb_cml vss {0.15f*wire_scale}
Cw_ptail ptail vss {0.15f*wire_scale}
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
