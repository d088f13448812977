* CML-to-CMOS converter, AC-coupled and self-biased

.subckt cml2cmos vdd vss inp inn out ib_buf

* input coupling and self-bias
Cca inp ga {40f*cap_scale}                     $ about 20 times the stage input
Ccb inn gb {40f*cap_scale}
Rfa ga a1 {200k*res_scale}                     $ high-pass corner near 100 MHz
Rfb gb b1 {200k*res_scale}

* first stage
* Both inverters share one tail from ib_buf, so the pair rejects common mode
* and draws nothing when the bias is off.
Np1a a1 ga vdd vdd pmos_lvt nfin=12            $ 12 fins for offset under mismatch
Nn1a a1 ga s1 vss nmos_lvt nfin=12
Np1b b1 gb vdd vdd pmos_lvt nfin=12
Nn1b b1 gb s1 vss nmos_lvt nfin=12
Nt1 s1 ib_buf vss vss nmos_lvt nfin=24         $ wide, so it costs little headroom

* second stage
* An exact copy of the first, so its output rests at the first stage's
* self-bias point without a second coupling capacitor.
Np2a a2 a1 vdd vdd pmos_lvt nfin=12
Nn2a a2 a1 s2 vss nmos_lvt nfin=12
Np2b b2 b1 vdd vdd pmos_lvt nfin=12
Nn2b b2 b1 s2 vss nmos_lvt nfin=12
Nt2 s2 ib_buf vss vss nmos_lvt nfin=24

* output driver
Np3 out a2 vdd vdd pmos_lvt nfin=10            $ rise matches fall into 12 fF at ss
Nn3 out a2 vss vss nmos_lvt nfin=8             $ about 20 ps edges into 12 fF at tt

* wires
Cw_inp inp vss {0.15f*wire_scale}
Cw_inn inn vss {0.15f*wire_scale}
Cw_ib_buf ib_buf vss {0.15f*wire_scale}
Cw_ga ga vss {0.15f*wire_scale}
Cw_gb gb vss {0.15f*wire_scale}
Cw_a1 a1 vss {0.15f*wire_scale}
Cw_b1 b1 vss {0.15f*wire_scale}
Cw_s1 s1 vss {0.15f*wire_scale}
Cw_a2 a2 vss {0.15f*wire_scale}
Cw_b2 b2 vss {0.15f*wire_scale}
Cw_s2 s2 vss {0.15f*wire_scale}
Cw_out out vss {0.15f*wire_scale}

.ends cml2cmos
