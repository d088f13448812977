* bias stand-in: ideal currents into the same diodes the bias block presents
.subckt bias vdd vss pd fast ib_vco ib_cp vb_cml ib_buf
iv vdd ib_vco {20u/res_scale}
Nvco ib_vco ib_vco vss vss nmos_lvt nfin=4
ic vdd ib_cp {10u/res_scale}
Ncp ib_cp ib_cp vss vss nmos_lvt nfin=2
im vdd vb_cml {20u/res_scale}
Ncml vb_cml vb_cml vss vss nmos_lvt nfin=4
ib vdd ib_buf {10u/res_scale}
Nbuf ib_buf ib_buf vss vss nmos_lvt nfin=2
.ends bias
