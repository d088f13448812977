* Output buffer: CML-to-CMOS converter, AC-coupled and self-biased

.subckt cml2cmos vdd vss inp inn out ib_buf

* input coupling and self-bias
* 1 MOhm keeps the self-bias corner near 20 MHz, where the stage gain is still
* flat, so the load on the tank is a plain RC at every frequency. With 200 kOhm
* the corner sat near 1 GHz and the input looked inductive from 1 to 1.6 GHz.
Cca inp ga {40f*cap_scale}                     $ about 20 times the stage input
Ccb inn gb {40f*cap_scale}
Rfa ga a1 {1meg*res_scale}
Rfb gb b1 {1meg*res_scale}

* enable, high while the bias block drives ib_buf
* A current source under a self-biased inverter has no headroom at 0.665 V, so
* the stages run from switches and ib_buf only decides power-down.
Npd1 off_u1 ib_buf vdd vdd pmos_lvt nfin=1     $ three in series: about 1 uA against 10 uA
Npd2 off_u2 ib_buf off_u1 vdd pmos_lvt nfin=1
Npd3 off ib_buf off_u2 vdd pmos_lvt nfin=1
Nnd off ib_buf vss vss nmos_lvt nfin=2
Npon on off vdd vdd pmos_lvt nfin=1
Nnon on off vss vss nmos_lvt nfin=1

* first stage
Np1a a1 ga vdd vdd pmos_lvt nfin=12            $ 12 fins for offset under mismatch
Nn1a a1 ga s1 vss nmos_lvt nfin=12
Np1b b1 gb vdd vdd pmos_lvt nfin=12            $ loads inn like inp
Nn1b b1 gb s1 vss nmos_lvt nfin=12
Nsw1 s1 on vss vss nmos_lvt nfin=48

* second stage
* An exact copy of the first, so its output rests at the first stage's
* self-bias point without a second coupling capacitor.
Np2a a2 a1 vdd vdd pmos_lvt nfin=12
Nn2a a2 a1 s2 vss nmos_lvt nfin=12
Np2b b2 b1 vdd vdd pmos_lvt nfin=12
Nn2b b2 b1 s2 vss nmos_lvt nfin=12
Nsw2 s2 on vss vss nmos_lvt nfin=48
Nkeep a2 on vdd vdd pmos_lvt nfin=1            $ driver input high in power-down

* output driver
Np3 out a2 vdd vdd pmos_lvt nfin=10            $ rise matches fall into 12 fF at ss
Nn3 out a2 vss vss nmos_lvt nfin=8

* wires
Cw_inp inp vss {0.15f*wire_scale}
Cw_inn inn vss {0.15f*wire_scale}
Cw_ib_buf ib_buf vss {0.15f*wire_scale}
Cw_off_u1 off_u1 vss {0.15f*wire_scale}
Cw_off_u2 off_u2 vss {0.15f*wire_scale}
Cw_off off vss {0.15f*wire_scale}
Cw_on on vss {0.15f*wire_scale}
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
