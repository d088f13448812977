* Constant-gm bias with start-up, filtered ib_vco and power-down

.subckt bias vdd vss pd fast ib_vco ib_cp vb_cml ib_buf

* control inverters
Nmpdinv pdb pd vss vss nmos_lvt nfin=1             $ drives one pull-up gate only
Nppdinv pdb pd vdd vdd pmos_lvt nfin=1
Nmfastinv fastb fast vss vss nmos_lvt nfin=1       $ edge speed does not matter
Npfastinv fastb fast vdd vdd pmos_lvt nfin=1

* constant-gm core, 20 uA a branch
* Nmref runs at 5 uA per fin like the output diodes, so Npmirror has the same
* Vds as the output mirrors and the copies match without cascodes.
Nmref nb nb vss vss nmos_lvt nfin=4                $ 5 uA per fin, same Vgs as the outputs
Nmwide pb nb ns vss nmos_lvt nfin=16               $ K = 4, about 70 mV of Vgs difference
Rcore ns vss {3.6k*res_scale}                      $ sets 20 uA at tt
Npdiode pb pb vdd vdd pmos_lvt nfin=4              $ 5 uA per fin
Npmirror nb pb vdd vdd pmos_lvt nfin=4

* start-up
* st rises only while nb is low, and the kick then feeds current from pb into nb.
* pd holds st low, so the start-up never fights power-down.
Rstart vdd st {2meg*res_scale}                     $ 0.35 uA, the only current left in power-down
Nmsense st nb vss vss nmos_lvt nfin=1              $ sinks microamps once nb is up, st near 5 mV
Nmkick pb st nb vss nmos_lvt nfin=1                $ self-limiting, off once nb rises
Nmstoff st pd vss vss nmos_lvt nfin=1

* power-down of the core
Nmpdcore nb pd vss vss nmos_lvt nfin=1
Nppdcore pb pdb vdd vdd pmos_lvt nfin=1            $ turns every PMOS mirror off

* ib_vco, 20 uA, through a 0.69 MHz low-pass with a bypass for start-up
* Power-down reaches the port through Nmpdlink and not through a pull-down to vss,
* because such a pull-down leaks 1.7 nA at 125 C and that drops across Rfilter.
Npvco ibv_raw pb vdd vdd pmos_lvt nfin=4           $ 1:1 copy of the core
Nmvco ibv_raw ibv_raw vss vss nmos_lvt nfin=4      $ 5 uA per fin
Rfilter ibv_raw ib_vco {192k*res_scale}            $ pole 0.52 to 0.96 MHz over the corners
Cfilter ib_vco vss {1.2p*cap_scale}                $ small enough to settle in 100 ns with the bypass
Nmbypass ibv_raw fast ib_vco vss nmos_lvt nfin=4   $ fewer NMOS fins to cancel charge injection
Npbypass ibv_raw fastb ib_vco vdd pmos_lvt nfin=10 $ low on-resistance near 0.35 V
Nmpdraw ibv_raw pd vss vss nmos_lvt nfin=1
Nmpdlink ibv_raw pd ib_vco vss nmos_lvt nfin=1

* ib_cp, 23 uA into a stacked diode, flat over temperature
* The core's copy rises with T and the Vsg of a PMOS across Rct falls with T;
* their sum holds the pump current times res_scale within a few percent. Both
* copies are stacked pairs, which halves the DIBL error they take from the supply.
Npcpa cpm pb vdd vdd pmos_lvt nfin=2               $ PTAT part, 4.5 uA at tt
Npcpb ib_cp pb cpm vdd pmos_lvt nfin=2
Rct vdd ctg {124k*res_scale}                      $ Vsg of Npct1 across it
Npct1 ctd ctg vdd vdd pmos_lvt nfin=5              $ 0.37 uA/fin, less curved than lower densities
Npct2 ctn ctd ctg vdd pmos_lvt nfin=4
Nmct1 ctn ctn vss vss nmos_lvt nfin=2
Nmct2 ctd ctn vss vss nmos_lvt nfin=2
Npctoa ctom ctg vdd vdd pmos_lvt nfin=124          $ CTAT part, 18.5 uA at tt
Npctob ib_cp ctg ctom vdd pmos_lvt nfin=124
Cct ctd vss {50f*cap_scale}                       $ dominant pole: the loop rings without it
Nmcps ibs vdd vss vss nmos_lvt nfin=70             $ copy of the pump's sink switch
Nmcpa ibm ib_cp ibs vss nmos_lvt nfin=18           $ stacked like the pump's legs
Nmcpb ib_cp ib_cp ibm vss nmos_lvt nfin=18
Nmpdcp ib_cp pd vss vss nmos_lvt nfin=1
* the inner nodes of the stacked copies would float in power-down
Npcpm cpm pdb vdd vdd pmos_lvt nfin=1
Npctom ctom pdb vdd vdd pmos_lvt nfin=1

* start-up of the Vsg loop, as for the core
Rkst vdd kst {2meg*res_scale}
Nksense kst ctn vss vss nmos_lvt nfin=1
Nkick ctd kst vss vss nmos_lvt nfin=1
Nkoff kst pd vss vss nmos_lvt nfin=1
Npctpd ctd pdb vdd vdd pmos_lvt nfin=1
Nmctpd ctn pd vss vss nmos_lvt nfin=1

* vb_cml, 20 uA
Npcml vb_cml pb vdd vdd pmos_lvt nfin=4
Nmcml vb_cml vb_cml vss vss nmos_lvt nfin=4
Nmpdcml vb_cml pd vss vss nmos_lvt nfin=1

* ib_buf, 10 uA
Npbuf ib_buf pb vdd vdd pmos_lvt nfin=2
Nmbuf ib_buf ib_buf vss vss nmos_lvt nfin=2
Nmpdbuf ib_buf pd vss vss nmos_lvt nfin=1

* wire load
Cw_pdb pdb vss {0.15f*wire_scale}
Cw_fastb fastb vss {0.15f*wire_scale}
Cw_nb nb vss {0.15f*wire_scale}
Cw_pb pb vss {0.15f*wire_scale}
Cw_ns ns vss {0.15f*wire_scale}
Cw_st st vss {0.15f*wire_scale}
Cw_ibv_raw ibv_raw vss {0.15f*wire_scale}
Cw_ctg ctg vss {0.15f*wire_scale}
Cw_ctd ctd vss {0.15f*wire_scale}
Cw_cpm cpm vss {0.15f*wire_scale}
Cw_ctom ctom vss {0.15f*wire_scale}
Cw_ctn ctn vss {0.15f*wire_scale}
Cw_kst kst vss {0.15f*wire_scale}
Cw_ibs ibs vss {0.15f*wire_scale}
Cw_ibm ibm vss {0.15f*wire_scale}

.ends bias
