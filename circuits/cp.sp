* Differential charge pump: rail-switched sources and sinks, off in hold and at icode 0, CMFB on the source line and in the UP and DN overlap, hold precharge

.subckt cp vdd vss up upb dn dnb outp outn icode0 icode1 icode2 icode3 hold ib_cp

* hold inverter
Nhinvp holdb hold vdd vdd pmos_lvt nfin=2
Nhinvn holdb hold vss vss nmos_lvt nfin=2

* DAC for the source line, icode x 1.25 uA
* Every binary bank copies the bias diode: stacked pairs at 1.25 uA/fin over an
* always-on or switched 32-fin NMOS, so the switch drop cancels at icode 8.
* At icode 0 the DAC runs at icode 8, so the line is already biased when the
* pump starts; the rail switches keep the pump itself off.
Nd0a dm0 ib_cp dsw vss nmos_lvt nfin=1
Nd0b dl0 ib_cp dm0 vss nmos_lvt nfin=1
Nd0s dacx icode0 dl0 vss nmos_lvt nfin=1
Nd1a dm1 ib_cp dsw vss nmos_lvt nfin=2
Nd1b dl1 ib_cp dm1 vss nmos_lvt nfin=2
Nd1s dacx icode1 dl1 vss nmos_lvt nfin=1
Nd2a dm2 ib_cp dsw vss nmos_lvt nfin=4
Nd2b dl2 ib_cp dm2 vss nmos_lvt nfin=4
Nd2s dacx icode2 dl2 vss nmos_lvt nfin=2
Nd3a dm3 ib_cp dsw vss nmos_lvt nfin=8
Nd3b dl3 ib_cp dm3 vss nmos_lvt nfin=8
Nd3s dacx icode3 dl3 vss nmos_lvt nfin=4
Nd3z dacx zero dl3 vss nmos_lvt nfin=4
Ndsw dsw vdd vss vss nmos_lvt nfin=32             $ copy of a sink switch

* source line, 1.78 Icp at balance
* One eighth of the reference is the diode. The rest drains 60 mV lower, through
* Rlift, at the Vsd of a pump source at the common mode; a plain diode sits at
* Vsg, which falls by 0.12 V from -40 to 125 C and moves the copy by 20 %.
Nrsw rsw vss vdd vdd pmos_lvt nfin=27             $ copy of the pump switch
Nrda rda dac rsw vdd pmos_lvt nfin=40             $ stacked pairs halve the DIBL error
Nrdb dac dac rda vdd pmos_lvt nfin=40
Nrma rma dac rsw vdd pmos_lvt nfin=280
Nrmb dacx dac rma vdd pmos_lvt nfin=280
Rlift dac dacx {28.8k*res_scale}                 $ 60 mV at icode 8
* When a rail switch closes, its source node rises by about 0.15 V and couples
* into the line through the source's gate; without this capacitor the line rose
* 33 mV in an 80 ps pulse and the sources gave 0.65 to 0.9 of the sinks' charge.
Cdac dac vdd {300f*cap_scale}

* CMFB tails, 0.67 Icp each at balance, from a copy of the source line
* The tails follow the line they steer (positive feedback, loop gain 0.8 at most).
Ntsw tsw vss vdd vdd pmos_lvt nfin=21
Ntca tca dac tsw vdd pmos_lvt nfin=256
Ntcb vtl dac tca vdd pmos_lvt nfin=256
Ntda tdm vtl vss vss nmos_lvt nfin=16
Ntdb vtl vtl tdm vss nmos_lvt nfin=16
Ntpa tpm vtl vss vss nmos_lvt nfin=8
Ntpb ctp vtl tpm vss nmos_lvt nfin=8
Ntna tnm vtl vss vss nmos_lvt nfin=8
Ntnb ctn vtl tnm vss nmos_lvt nfin=8

* CM reference, 0.643 vdd
Rvt vdd vref {500k*res_scale}
Rvb vref vss {900k*res_scale}

* CMFB, one NMOS pair per output against vref
* The vref halves draw from the source line, so a low CM raises the sources.
* 16 fins keep the pair's Vgs low enough for the tails at icode 15 and -40 C.
Ncp cmd outp ctp vss nmos_lvt nfin=16
Ncrp dacx vref ctp vss nmos_lvt nfin=16
Ncn cmd outn ctn vss nmos_lvt nfin=16
Ncrn dacx vref ctn vss nmos_lvt nfin=16
Ncmd cmd cmd vdd vdd pmos_lvt nfin=32            $ output halves at the Vds of the vref halves

* pump enable, low in hold and at icode 0
* zero is a NOR of the icode bits. Each inner node of its PMOS chain has its own
* pull-down, because at icode 15 the chain floats and the operating point fails.
Nz0 z0 icode0 vdd vdd pmos_lvt nfin=1
Nz1 z1 icode1 z0 vdd pmos_lvt nfin=1
Nz2 z2 icode2 z1 vdd pmos_lvt nfin=1
Nz3 zero icode3 z2 vdd pmos_lvt nfin=1
Nz4 zero icode0 vss vss nmos_lvt nfin=1
Nz5 zero icode1 vss vss nmos_lvt nfin=1
Nz6 zero icode2 vss vss nmos_lvt nfin=1
Nz7 zero icode3 vss vss nmos_lvt nfin=1
Nzk0 z0 icode0 vss vss nmos_lvt nfin=1
Nzk1 z1 icode1 vss vss nmos_lvt nfin=1
Nzk2 z2 icode2 vss vss nmos_lvt nfin=1
Npe0 pem hold vdd vdd pmos_lvt nfin=4
Npe1 pe zero pem vdd pmos_lvt nfin=4
Npe2 pe hold vss vss nmos_lvt nfin=2
Npe3 pe zero vss vss nmos_lvt nfin=2
Npe4 peb pe vdd vdd pmos_lvt nfin=4
Npe5 peb pe vss vss nmos_lvt nfin=4

* rail switch drivers
* Each is an inverter whose far rail is pe or peb, so it can only turn its
* switch on while pe is high, and no node of a driver floats.
Nugp upg up vdd vdd pmos_lvt nfin=1
Nugn upg up peb vss nmos_lvt nfin=1
Nugk upg pe vdd vdd pmos_lvt nfin=1
Nunp ung upb pe vdd pmos_lvt nfin=2
Nunn ung upb vss vss nmos_lvt nfin=1
Nunk ung peb vss vss nmos_lvt nfin=1
Ndgp dng dn vdd vdd pmos_lvt nfin=1
Ndgn dng dn peb vss nmos_lvt nfin=1
Ndgk dng pe vdd vdd pmos_lvt nfin=1
Nnnp nng dnb pe vdd pmos_lvt nfin=2
Nnnn nng dnb vss vss nmos_lvt nfin=1
Nnnk nng peb vss vss nmos_lvt nfin=1

* UP: push into outp, pull from outn
* The rail switches keep their gate charge off the filter.
Nupsw upsrc upg vdd vdd pmos_lvt nfin=16          $ 3 mV drop at 10 uA
Nupa upm dac upsrc vdd pmos_lvt nfin=180          $ 180, not 192: source and sink within 9 % over PVT
Nupb outp dac upm vdd pmos_lvt nfin=180
Nu0a um0 ib_cp usw vss nmos_lvt nfin=1
Nu0b ul0 ib_cp um0 vss nmos_lvt nfin=1
Nu0s outn icode0 ul0 vss nmos_lvt nfin=1
Nu1a um1 ib_cp usw vss nmos_lvt nfin=2
Nu1b ul1 ib_cp um1 vss nmos_lvt nfin=2
Nu1s outn icode1 ul1 vss nmos_lvt nfin=1
Nu2a um2 ib_cp usw vss nmos_lvt nfin=4
Nu2b ul2 ib_cp um2 vss nmos_lvt nfin=4
Nu2s outn icode2 ul2 vss nmos_lvt nfin=2
Nu3a um3 ib_cp usw vss nmos_lvt nfin=8
Nu3b ul3 ib_cp um3 vss nmos_lvt nfin=8
Nu3s outn icode3 ul3 vss nmos_lvt nfin=4
Nupsw2 usw ung vss vss nmos_lvt nfin=32           $ 32: icode 15 within 3 % of icode 8

* DN: push into outn, pull from outp
Ndnsw dnsrc dng vdd vdd pmos_lvt nfin=16
Ndna dnm dac dnsrc vdd pmos_lvt nfin=180
Ndnb outn dac dnm vdd pmos_lvt nfin=180
Nn0a nm0 ib_cp nsw vss nmos_lvt nfin=1
Nn0b nl0 ib_cp nm0 vss nmos_lvt nfin=1
Nn0s outp icode0 nl0 vss nmos_lvt nfin=1
Nn1a nm1 ib_cp nsw vss nmos_lvt nfin=2
Nn1b nl1 ib_cp nm1 vss nmos_lvt nfin=2
Nn1s outp icode1 nl1 vss nmos_lvt nfin=1
Nn2a nm2 ib_cp nsw vss nmos_lvt nfin=4
Nn2b nl2 ib_cp nm2 vss nmos_lvt nfin=4
Nn2s outp icode2 nl2 vss nmos_lvt nfin=2
Nn3a nm3 ib_cp nsw vss nmos_lvt nfin=8
Nn3b nl3 ib_cp nm3 vss nmos_lvt nfin=8
Nn3s outp icode3 nl3 vss nmos_lvt nfin=4
Ndnsw2 nsw nng vss vss nmos_lvt nfin=32

* hold: short the outputs and drive them from a low-impedance copy of vref
* The divider draws about 200 uA, only while hold is high. The output gates are
* small because the filter holds little CM charge; out of hold vpre floats near
* vdd, and 32-fin gates leaked 54 to 67 nA into each output from there at 125 C.
Nhp outp holdb outn vdd pmos_lvt nfin=32
Nhn outp hold outn vss nmos_lvt nfin=16
Npt pret holdb vdd vdd pmos_lvt nfin=96
Rpt pret vpre {1.2k*res_scale}
Rpb vpre preb {2.16k*res_scale}
Npb preb hold vss vss nmos_lvt nfin=48
Nppp outp holdb vpre vdd pmos_lvt nfin=2
Nppn outp hold vpre vss nmos_lvt nfin=1
Nnpp outn holdb vpre vdd pmos_lvt nfin=2
Nnpn outn hold vpre vss nmos_lvt nfin=1

* CM correction in the overlap
* In lock the pump conducts only for the PFD's reset overlap, and there the
* sources' charge exceeds the sinks' by up to 25 % over the corners, more than
* the source line corrects within an overlap, and the filter leaves only 0.1 pF
* of CM to take it. A second pair per output sets a sink on each output that
* conducts only while the UP and DN sinks are both on, and only once the CM is
* above vref.
Nkpa kpm vtl vss vss nmos_lvt nfin=16
Nkpb ktp vtl kpm vss nmos_lvt nfin=16
Nkna knm vtl vss vss nmos_lvt nfin=16
Nknb ktn vtl knm vss nmos_lvt nfin=16
Nksp ksd outp ktp vss nmos_lvt nfin=16
Nkrp ksr vref ktp vss nmos_lvt nfin=16
Nksn ksd outn ktn vss nmos_lvt nfin=16
Nkrn ksr vref ktn vss nmos_lvt nfin=16
Nkmd ksd ksd vdd vdd pmos_lvt nfin=8
Nkmr ksr ksr vdd vdd pmos_lvt nfin=8
Nkco kx ksd vdd vdd pmos_lvt nfin=8
Nkcr ky ksr vdd vdd pmos_lvt nfin=8
Nkyd ky ky vss vss nmos_lvt nfin=16
Nkym kx ky vss vss nmos_lvt nfin=17               $ one fin more than Nkyd, so the correction starts near vref
Nkd kx kx vss vss nmos_lvt nfin=2
* The correction sinks' gates kick kx down as their switches close.
Ckx kx vss {30f*cap_scale}
* Each pulse empties the node under a correction sink, and the sink refills it
* from the output. With 64 fins that charge held the CM 19 mV low at ff and
* 125 C; with 32 the CM sat 4 mV above vref at ss, where the sources have
* about 8 mV of headroom to spare.
Nkpo outp kx kpc vss nmos_lvt nfin=48
Nkpu kpc ung kpd vss nmos_lvt nfin=4
Nkpd kpd nng vss vss nmos_lvt nfin=4
Nkno outn kx knc vss nmos_lvt nfin=48
Nknu knc ung knd vss nmos_lvt nfin=4
Nknd knd nng vss vss nmos_lvt nfin=4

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
Cw_ib_cp ib_cp vss {0.15f*wire_scale}
Cw_ctn ctn vss {0.15f*wire_scale}
Cw_cmd cmd vss {0.15f*wire_scale}
Cw_ctp ctp vss {0.15f*wire_scale}
Cw_dac dac vss {0.15f*wire_scale}
Cw_dacx dacx vss {0.15f*wire_scale}
Cw_dl0 dl0 vss {0.15f*wire_scale}
Cw_dl1 dl1 vss {0.15f*wire_scale}
Cw_dl2 dl2 vss {0.15f*wire_scale}
Cw_dl3 dl3 vss {0.15f*wire_scale}
Cw_dm0 dm0 vss {0.15f*wire_scale}
Cw_dm1 dm1 vss {0.15f*wire_scale}
Cw_dm2 dm2 vss {0.15f*wire_scale}
Cw_dm3 dm3 vss {0.15f*wire_scale}
Cw_dnm dnm vss {0.15f*wire_scale}
Cw_dnsrc dnsrc vss {0.15f*wire_scale}
Cw_dsw dsw vss {0.15f*wire_scale}
Cw_holdb holdb vss {0.15f*wire_scale}
Cw_nl0 nl0 vss {0.15f*wire_scale}
Cw_nl1 nl1 vss {0.15f*wire_scale}
Cw_nl2 nl2 vss {0.15f*wire_scale}
Cw_nl3 nl3 vss {0.15f*wire_scale}
Cw_nm0 nm0 vss {0.15f*wire_scale}
Cw_nm1 nm1 vss {0.15f*wire_scale}
Cw_nm2 nm2 vss {0.15f*wire_scale}
Cw_nm3 nm3 vss {0.15f*wire_scale}
Cw_nsw nsw vss {0.15f*wire_scale}
Cw_preb preb vss {0.15f*wire_scale}
Cw_pret pret vss {0.15f*wire_scale}
Cw_rda rda vss {0.15f*wire_scale}
Cw_rma rma vss {0.15f*wire_scale}
Cw_rsw rsw vss {0.15f*wire_scale}
Cw_tca tca vss {0.15f*wire_scale}
Cw_tdm tdm vss {0.15f*wire_scale}
Cw_tnm tnm vss {0.15f*wire_scale}
Cw_tpm tpm vss {0.15f*wire_scale}
Cw_tsw tsw vss {0.15f*wire_scale}
Cw_ul0 ul0 vss {0.15f*wire_scale}
Cw_ul1 ul1 vss {0.15f*wire_scale}
Cw_ul2 ul2 vss {0.15f*wire_scale}
Cw_ul3 ul3 vss {0.15f*wire_scale}
Cw_um0 um0 vss {0.15f*wire_scale}
Cw_um1 um1 vss {0.15f*wire_scale}
Cw_um2 um2 vss {0.15f*wire_scale}
Cw_um3 um3 vss {0.15f*wire_scale}
Cw_upm upm vss {0.15f*wire_scale}
Cw_upsrc upsrc vss {0.15f*wire_scale}
Cw_usw usw vss {0.15f*wire_scale}
Cw_vpre vpre vss {0.15f*wire_scale}
Cw_vref vref vss {0.15f*wire_scale}
Cw_vtl vtl vss {0.15f*wire_scale}
Cw_z0 z0 vss {0.15f*wire_scale}
Cw_z1 z1 vss {0.15f*wire_scale}
Cw_z2 z2 vss {0.15f*wire_scale}
Cw_zero zero vss {0.15f*wire_scale}
Cw_pem pem vss {0.15f*wire_scale}
Cw_pe pe vss {0.15f*wire_scale}
Cw_peb peb vss {0.15f*wire_scale}
Cw_upg upg vss {0.15f*wire_scale}
Cw_ung ung vss {0.15f*wire_scale}
Cw_dng dng vss {0.15f*wire_scale}
Cw_nng nng vss {0.15f*wire_scale}
Cw_kpm kpm vss {0.15f*wire_scale}
Cw_knm knm vss {0.15f*wire_scale}
Cw_ktp ktp vss {0.15f*wire_scale}
Cw_ktn ktn vss {0.15f*wire_scale}
Cw_ksd ksd vss {0.15f*wire_scale}
Cw_ksr ksr vss {0.15f*wire_scale}
Cw_kx kx vss {0.15f*wire_scale}
Cw_ky ky vss {0.15f*wire_scale}
Cw_kpc kpc vss {0.15f*wire_scale}
Cw_kpd kpd vss {0.15f*wire_scale}
Cw_knc knc vss {0.15f*wire_scale}
Cw_knd knd vss {0.15f*wire_scale}
.ends cp
