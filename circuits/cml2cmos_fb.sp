* CML-to-CMOS converter behind the divide-by-2, DC-coupled with a set offset

.subckt cml2cmos_fb vdd vss inp inn out ib_buf

* input pair and mirror
* The pair is 2 : 1 and the mirror 2 : 3, so with equal inputs the mirror
* sources three times what Nneg sinks and mid rests high. inn must exceed inp
* by about 40 mV before mid falls, an offset that follows temperature like
* the divider swing does. A stopped divider therefore holds out where it is,
* and noise at zero input cannot toggle it.
Ntail tail ib_buf vss vss nmos_lvt nfin=16     $ 80 uA
Npos mir inp tail vss nmos_lvt nfin=48         $ wide, so that mismatch stays well below the offset
Nneg mid inn tail vss nmos_lvt nfin=24
Nmd mir mir vdd vdd pmos_lvt nfin=12
Nmo mid mir vdd vdd pmos_lvt nfin=18

* restoring inverters
* mid swings from about 0.25 V (the tail sits near vdd less one Vgs) to vdd,
* so the first inverter trips near 0.42 V.
Np1 mid_b mid vdd vdd pmos_lvt nfin=8
Nn1 mid_b mid vss vss nmos_lvt nfin=1
Np2 out mid_b vdd vdd pmos_lvt nfin=6
Nn2 out mid_b vss vss nmos_lvt nfin=4

* wires
Cw_inp inp vss {0.15f*wire_scale}
Cw_inn inn vss {0.15f*wire_scale}
Cw_ib_buf ib_buf vss {0.15f*wire_scale}
Cw_tail tail vss {0.15f*wire_scale}
Cw_mir mir vss {0.15f*wire_scale}
Cw_mid mid vss {0.15f*wire_scale}
Cw_mid_b mid_b vss {0.15f*wire_scale}
Cw_out out vss {0.15f*wire_scale}

.ends cml2cmos_fb
