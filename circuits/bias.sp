* Constant-gm bias on its own rail, with start-up, the VCO's law, filtered ib_vco and power-down

.subckt bias vdd vss pd fast ib_vco ib_cp vb_cml ib_buf

* control inverters
Nmpdinv pdb pd vss vss nmos_lvt nfin=1             $ drives pull-up gates only
Nppdinv pdb pd vdd vdd pmos_lvt nfin=1
Nmfastinv fastb fast vss vss nmos_lvt nfin=1       $ edge speed does not matter
Npfastinv fastb fast vdd vdd pmos_lvt nfin=1

* core rail
* vbr is held one PMOS diode drop above nb, so the core and its copies sit at
* their diodes' Vds whatever the supply does. Nrkick opens the pass while the
* core is still off, before Nrsink has any current.
Nrpass vbr rgx vdd vdd pmos_lvt nfin=12            $ in regulation at ss, 0.6475 V
Nrfb rgx nb vbr vbr pmos_lvt nfin=2                $ Npdiode's density
Nrsink rgx nb vss vss nmos_lvt nfin=2
Nroff rgx pdb vdd vdd pmos_lvt nfin=1
Crg rgx vdd {20f*cap_scale}

* constant-gm core, 20 uA a branch
Nmref nb nb vss vss nmos_lvt nfin=16               $ 1.25 uA per fin, low enough for vbr at 0.665 V
Nmwide pb nb ns vss nmos_lvt nfin=64               $ K = 4
Rcore ns vss {2.5k*res_scale}
Npdiode pb pb vbr vbr pmos_lvt nfin=16
Npmirror nb pb vbr vbr pmos_lvt nfin=16

* start-up
* st rises only while nb is low, and the kick then feeds current from pb into nb.
* pd holds st low, so the start-up never fights power-down.
Rstart vdd st {2meg*res_scale}
Nmsense st nb vss vss nmos_lvt nfin=1
Nmkick pb st nb vss nmos_lvt nfin=1                $ self-limiting, off once nb rises
Nmstoff st pd vss vss nmos_lvt nfin=1
Nrkick rgx st vss vss nmos_lvt nfin=1

* power-down of the core
Nmpdcore nb pd vss vss nmos_lvt nfin=1
Nppdcore pb pdb vbr vbr pmos_lvt nfin=1

* CTAT loop, the Vsg of Npct1 across Rct
Rct vdd ctg {124k*res_scale}
Npct1 ctd ctg vdd vdd pmos_lvt nfin=5
Npct2 ctn ctd ctg vdd pmos_lvt nfin=4
Nmct1 ctn ctn vss vss nmos_lvt nfin=2
Nmct2 ctd ctn vss vss nmos_lvt nfin=2
Cct ctd vss {50f*cap_scale}                       $ dominant pole: the loop rings without it
Rkst vdd kst {2meg*res_scale}
Nksense kst ctn vss vss nmos_lvt nfin=1
Nkick ctd kst vss vss nmos_lvt nfin=1
Nkoff kst pd vss vss nmos_lvt nfin=1
Npctpd ctd pdb vdd vdd pmos_lvt nfin=1
Nmctpd ctn pd vss vss nmos_lvt nfin=1

* squarer
* Nsq1 to Nsq4 close a loop of four weak-inversion gate voltages, so Nsq4
* carries X = Px^2 / Cx, with Px a copy of the core and Cx of the CTAT loop.
Nsqp sqb pb vbr vbr pmos_lvt nfin=2
Nsq2 sqb sqb sqa vss nmos_lvt nfin=32              $ low density, so sqb leaves Nsqp room at ss
Nsq1 sqa sqa vss vss nmos_lvt nfin=32
Nsq3 vbr sqb sqc vss nmos_lvt nfin=32
Nsqc sqc ctn vss vss nmos_lvt nfin=4
Nsq4 ibv_raw sqc vss vss nmos_lvt nfin=94          $ sets the law's bend: X is 26 % of ib_vco at tt, 25 C

* the VCO's law
* ib_vco is a copy of the core less X. X grows as about T^3.4, so the law rises
* 16 % from -40 to 25 C and falls 9 % from 25 to 125 C (tt). The VCO's
* degenerated first mirror adds the rising part that the oscillator still needs.
Npvco ibv_raw pb vbr vbr pmos_lvt nfin=20
Nmvco ibv_raw ibv_raw vss vss nmos_lvt nfin=32     $ 0.6 uA per fin, the VCO chain's density

* ib_vco, 20 uA, through a 0.69 MHz low-pass with a bypass for start-up
* The VCO copies half of it. At 10 uA the bypass took 30 ns to charge Cfilter.
* Power-down reaches the port through Nmpdlink and not through a pull-down to vss,
* because such a pull-down leaks 1.7 nA at 125 C and that drops across Rfilter.
Rfilter ibv_raw ib_vco {192k*res_scale}            $ pole 0.52 to 0.96 MHz over the corners
Cfilter ib_vco vss {1.2p*cap_scale}                $ small enough to settle in 100 ns with the bypass
Nmbypass ibv_raw fast ib_vco vss nmos_lvt nfin=4   $ fewer NMOS fins to cancel charge injection
Npbypass ibv_raw fastb ib_vco vdd pmos_lvt nfin=10 $ low on-resistance near 0.25 V
Nmpdraw ibv_raw pd vss vss nmos_lvt nfin=1
Nmpdlink ibv_raw pd ib_vco vss nmos_lvt nfin=1

* ib_cp, a copy of ib_vco at 19 uA into a stacked diode
* Icp then rises with the VCO's reference as Kvco/f falls, so Icp times Kvco
* holds over temperature. Every copy on vdd is a stacked pair, which halves the
* error it takes from the supply.
Ncpna cpnm ibv_raw vss vss nmos_lvt nfin=78
Ncpnb cpd ibv_raw cpnm vss nmos_lvt nfin=78
Ncpda cpdm cpd vdd vdd pmos_lvt nfin=8
Ncpdb cpd cpd cpdm vdd pmos_lvt nfin=8
Npcpa cpm cpd vdd vdd pmos_lvt nfin=8
Npcpb ib_cp cpd cpm vdd pmos_lvt nfin=8
Nmcps ibs vdd vss vss nmos_lvt nfin=70             $ copy of the pump's sink switch
Nmcpa ibm ib_cp ibs vss nmos_lvt nfin=18           $ stacked like the pump's legs
Nmcpb ib_cp ib_cp ibm vss nmos_lvt nfin=18
Nmpdcp ib_cp pd vss vss nmos_lvt nfin=1
* the inner nodes of the stacked copies would float in power-down
Npcpm cpm pdb vdd vdd pmos_lvt nfin=1
Npcpdm cpdm pdb vdd vdd pmos_lvt nfin=1

* vb_cml and ib_buf, from vdd
* Their diodes run at 5 uA per fin, too high a Vgs to sit under vbr at ss, so
* they are fed from a PMOS line on vdd as before.
Nmcb cbd nb vss vss nmos_lvt nfin=16
Npcb cbd cbd vdd vdd pmos_lvt nfin=4
Nppdcb cbd pdb vdd vdd pmos_lvt nfin=1

* vb_cml, 20 uA
Npcml vb_cml cbd vdd vdd pmos_lvt nfin=4
Nmcml vb_cml vb_cml vss vss nmos_lvt nfin=4
Nmpdcml vb_cml pd vss vss nmos_lvt nfin=1

* ib_buf, 10 uA
Npbuf ib_buf cbd vdd vdd pmos_lvt nfin=2
Nmbuf ib_buf ib_buf vss vss nmos_lvt nfin=2
Nmpdbuf ib_buf pd vss vss nmos_lvt nfin=1

* wire load
Cw_pdb pdb vss {0.15f*wire_scale}
Cw_fastb fastb vss {0.15f*wire_scale}
Cw_vbr vbr vss {0.15f*wire_scale}
Cw_rgx rgx vss {0.15f*wire_scale}
Cw_nb nb vss {0.15f*wire_scale}
Cw_pb pb vss {0.15f*wire_scale}
Cw_ns ns vss {0.15f*wire_scale}
Cw_st st vss {0.15f*wire_scale}
Cw_ctg ctg vss {0.15f*wire_scale}
Cw_ctd ctd vss {0.15f*wire_scale}
Cw_ctn ctn vss {0.15f*wire_scale}
Cw_kst kst vss {0.15f*wire_scale}
Cw_sqa sqa vss {0.15f*wire_scale}
Cw_sqb sqb vss {0.15f*wire_scale}
Cw_sqc sqc vss {0.15f*wire_scale}
Cw_ibv_raw ibv_raw vss {0.15f*wire_scale}
Cw_cpnm cpnm vss {0.15f*wire_scale}
Cw_cpd cpd vss {0.15f*wire_scale}
Cw_cpdm cpdm vss {0.15f*wire_scale}
Cw_cpm cpm vss {0.15f*wire_scale}
Cw_cbd cbd vss {0.15f*wire_scale}
Cw_ibs ibs vss {0.15f*wire_scale}
Cw_ibm ibm vss {0.15f*wire_scale}

.ends bias
