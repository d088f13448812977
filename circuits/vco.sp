* Gyrator-C active-inductor VCO with band cascade, loss trim and V-to-I
.subckt vco vdd vss en outp outn vcp vcn band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 ib_vco

* enable
Nen_p en_b en vdd vdd pmos_lvt nfin=1
Nen_n en_b en vss vss nmos_lvt nfin=1

* chain rail
* vch is held one NMOS and one PMOS diode drop above ground (Nch_fb's gate on
* n0), so every mirror of the chain sits at about its own diode's Vds at any
* supply and temperature. Most of the sink follows n0, so vch also follows the
* control and the chain passes Kvco without compressing it.
Nch_pass vch chx vdd vdd pmos_lvt nfin=9               $ 9 fins: Nch_fb in saturation at ff, 125 C; in regulation at ss, 0.6475 V
Nch_fb chx n0 vch vch pmos_lvt nfin=2
Nch_sink chx ib_vco vss vss nmos_lvt nfin=1            $ starts the rail before n0 is up
Nch_sig chx n0 vss vss nmos_lvt nfin=5
Nch_off chx en vdd vdd pmos_lvt nfin=2
* Cch compensates the rail's loop and, returned to en_b, also pulls chx down as
* en rises. Returned to vdd, it left the sinks alone to open the pass, which
* took 4 ns at ss and -40 C, and the tank was not running 5 ns after en.
Cch chx en_b {20f*cap_scale}

* reference: ib_vco mirror, plus vcp, less vcn
Nref_ib p0 ib_vco vss vss nmos_lvt nfin=16             $ copy of the bias block's 16-fin diode
Np0 p0 p0 vch vch pmos_lvt nfin=16
Np0m n0 p0 vch vch pmos_lvt nfin=16
Nn0 n0 n0 vss vss nmos_lvt nfin=16
Nn0_dn n0 en_b vss vss nmos_lvt nfin=1

* V-to-I
* The degenerated devices drain into diodes on vdd, because the chain's nodes
* sit too low for them at 125 C. vcp's copy adds to n0 and vcn's copy takes
* from p0, so the supply's effect on the two copies cancels.
Nvtoi_p dvp vcp vtoi_p vss nmos_lvt nfin=2
Rvtoi_p vtoi_p vss {11k*res_scale}
Ndvp dvp dvp vdd vdd pmos_lvt nfin=16                  $ 16 : 7 copies keep the pole near 1 GHz
Nmvp n0 dvp vdd vdd pmos_lvt nfin=7
Nvtoi_n dvn vcn vtoi_n vss nmos_lvt nfin=2
Rvtoi_n vtoi_n vss {11k*res_scale}
Ndvn dvn dvn vdd vdd pmos_lvt nfin=16
Nmvn p0 dvn vdd vdd pmos_lvt nfin=7

* band cascade
* Bit k adds a leg to mirror k, so the tail current goes as about 1.10^band.
* Each leg is switched at its gate, so it sees the main device's Vds.
* Rb0 degenerates the first mirror's output. Its share of Vgs falls with
* temperature, so this stage adds about 10 % of current from -40 to 125 C
* after the control is summed in, and the reference can rise that much less.
Nb0_inv_p band0_b band0 vdd vdd pmos_lvt nfin=1
Nb0_inv_n band0_b band0 vss vss nmos_lvt nfin=1
Nb0m p1 n0 b0s vss nmos_lvt nfin=36
Nb0x p1 g0x b0s vss nmos_lvt nfin=10                   $ x 1.10 behind Rb0
Nb0_pass n0 band0 g0x vss nmos_lvt nfin=1
Nb0_off g0x band0_b vss vss nmos_lvt nfin=1
Rb0 b0s vss {3k*res_scale}
Np1 p1 p1 vch vch pmos_lvt nfin=20
Nb1m n2 p1 vch vch pmos_lvt nfin=20
Nb1x n2 g1x vch vch pmos_lvt nfin=5                    $ x 1.21
Nb1_pass p1 band1 g1x vss nmos_lvt nfin=1
Nb1_off g1x band1 vch vch pmos_lvt nfin=1
Nn2 n2 n2 vss vss nmos_lvt nfin=18
Nb2_inv_p band2_b band2 vdd vdd pmos_lvt nfin=1
Nb2_inv_n band2_b band2 vss vss nmos_lvt nfin=1
Nb2m p3 n2 vss vss nmos_lvt nfin=18
Nb2x p3 g2x vss vss nmos_lvt nfin=10                   $ x 1.49, where q_stop usually steps up
Nb2_pass n2 band2 g2x vss nmos_lvt nfin=1
Nb2_off g2x band2_b vss vss nmos_lvt nfin=1
Np3 p3 p3 vch vch pmos_lvt nfin=18
Nb3m n4 p3 vch vch pmos_lvt nfin=18
Nb3x n4 g3x vch vch pmos_lvt nfin=21                   $ x 2.10
Nb3_pass p3 band3 g3x vss nmos_lvt nfin=1
Nb3_off g3x band3 vch vch pmos_lvt nfin=1

* tail reference
* Nrep is one pair device at the pair's density with its gate at the CM
* reference, so Nn4 sees about the tail's own Vds.
Nrep n4 cmref xr vss nmos_lvt nfin=29
Nn4 xr n4 vss vss nmos_lvt nfin=30

* NMOS path
Ntail tail n4 vss vss nmos_lvt nfin=1000               $ 30 times the reference, 0.25 to 1.1 uA a fin
Npair_p inner_p outp tail vss nmos_lvt nfin=480        $ low density: f goes as I^0.75
Npair_n inner_n outn tail vss nmos_lvt nfin=480
Nld_p inner_p inner_p vdd vdd pmos_lvt nfin=100
Nld_n inner_n inner_n vdd vdd pmos_lvt nfin=100
Nlx_p inner_p inner_n vdd vdd pmos_lvt nfin=380        $ -G_i about 0.5 gm of the pair
Nlx_n inner_n inner_p vdd vdd pmos_lvt nfin=380
Nmp_p outn inner_p vdd vdd pmos_lvt nfin=480           $ 1:1 with the inner loads
Nmp_n outp inner_n vdd vdd pmos_lvt nfin=480

* PMOS path, DC-coupled through NMOS followers
Nsf_p vdd outp gp_p vss nmos_lvt nfin=400              $ wide, so the PMOS pair keeps its Vds
Nsf_n vdd outn gp_n vss nmos_lvt nfin=400
Nsfs_p gp_p n4 vss vss nmos_lvt nfin=100              $ light, so gp stays high through the swing
Nsfs_n gp_n n4 vss vss nmos_lvt nfin=100
Nppair_p comp_p gp_p ptail vdd pmos_lvt nfin=160
Nppair_n comp_n gp_n ptail vdd pmos_lvt nfin=160
Ncd_p comp_p comp_p vss vss nmos_lvt nfin=280          $ no cross load: G_c keeps d > 0 at q = 31
Ncd_n comp_n comp_n vss vss nmos_lvt nfin=280
Nmn_p outn comp_p vss vss nmos_lvt nfin=960            $ 3.4 times the comp diode: P_p about 0.3 P_n
Nmn_n outp comp_n vss vss nmos_lvt nfin=960            $ wide, so the comp nodes sit low

* PMOS tail
* Nptf copies the inner loads' current, so the PMOS tail follows band and
* control at once; it gives about 88 % of the comp current and the CM loop
* the rest.
Nptf_p ptail inner_p vdd vdd pmos_lvt nfin=120
Nptf_n ptail inner_n vdd vdd pmos_lvt nfin=120

* tank common mode
* The sense pair steers a band-scaled current into cmd, and cmd feeds the comp
* nodes directly, so a high tank always reaches the NMOS merges even with the
* PMOS pair cut off. With no fixed share in cmd, a tank stuck low turns every
* pull-down off.
Rs_p outp sense {100k*res_scale}
Rs_n outn sense {100k*res_scale}
Rref_t vdd cmref {70k*res_scale}                       $ CM reference 0.65 vdd
Rref_m cmref cmlo {6k*res_scale}                       $ 20 mV start imbalance
Rref_b cmlo vss {124k*res_scale}
Ncm_t cmt n4 vss vss nmos_lvt nfin=32
Ncm_s cmd sense cmt vss nmos_lvt nfin=60
Ncm_r vdd cmref cmt vss nmos_lvt nfin=60
Ncm_d cmd cmd vdd vdd pmos_lvt nfin=40
Ncm_up cmd en vdd vdd pmos_lvt nfin=1
Ncmc_p comp_p cmd vdd vdd pmos_lvt nfin=40                $ CM loop near 1 GHz, damping 0.5
Ncmc_n comp_n cmd vdd vdd pmos_lvt nfin=40
Npu_p outp rt1 vdd vdd pmos_lvt nfin=24                $ no low state: lifts a tank with the pairs off
Npu_n outn rt1 vdd vdd pmos_lvt nfin=24
* Ncl turns on only with the tank well below its CM: it holds the tank up
* against the merges' leakage while en is low at 125 C.
Ncl_p outp sense vdd vdd pmos_lvt nfin=1
Ncl_n outn sense vdd vdd pmos_lvt nfin=1

* reset while en is low
* The tank rests at cmref and cmlo, so en releases it with a fixed 20 mV.
* The inner and comp pairs are shorted, so no offset survives a restart.
Nrs_tp outp en_b cmref vss nmos_lvt nfin=4
Nrs_tn outn en_b cmlo vss nmos_lvt nfin=4
Nrs_i inner_p en inner_n vdd pmos_lvt nfin=2
Nrs_c comp_p en_b comp_n vss nmos_lvt nfin=2

* loss trim
* Each bit switches a PMOS and an NMOS triode device across the inner nodes,
* both on while the bit is low. The PMOS gate sits at von, two load-like
* diodes below vdd, so its conductance follows the loads over band and
* process; the NMOS gate is at vdd. The mix holds q_stop over process.
Nrt1 rt1 rt1 vdd vdd pmos_lvt nfin=24                  $ inner load density at half the current
Nrt2 von von rt1 vdd pmos_lvt nfin=24
Nrts von n4 vss vss nmos_lvt nfin=12
Nt0_inv_p tb0 trim0 vdd vdd pmos_lvt nfin=1
Nt0_inv_n tb0 trim0 vss vss nmos_lvt nfin=1
Nt0_on tg0 tb0 von vss nmos_lvt nfin=1
Nt0_off tg0 tb0 vdd vdd pmos_lvt nfin=1
Nt1_inv_p tb1 trim1 vdd vdd pmos_lvt nfin=1
Nt1_inv_n tb1 trim1 vss vss nmos_lvt nfin=1
Nt1_on tg1 tb1 von vss nmos_lvt nfin=1
Nt1_off tg1 tb1 vdd vdd pmos_lvt nfin=1
Nt2_inv_p tb2 trim2 vdd vdd pmos_lvt nfin=1
Nt2_inv_n tb2 trim2 vss vss nmos_lvt nfin=1
Nt2_on tg2 tb2 von vss nmos_lvt nfin=1
Nt2_off tg2 tb2 vdd vdd pmos_lvt nfin=1
Nt3_inv_p tb3 trim3 vdd vdd pmos_lvt nfin=1
Nt3_inv_n tb3 trim3 vss vss nmos_lvt nfin=1
Nt3_on tg3 tb3 von vss nmos_lvt nfin=1
Nt3_off tg3 tb3 vdd vdd pmos_lvt nfin=1
Nt4_inv_p tb4 trim4 vdd vdd pmos_lvt nfin=1
Nt4_inv_n tb4 trim4 vss vss nmos_lvt nfin=1
Nt4_on tg4 tb4 von vss nmos_lvt nfin=1
Nt4_off tg4 tb4 vdd vdd pmos_lvt nfin=1
Ntp0 inner_p tg0 inner_n vdd pmos_lvt nfin=7           $ fine unit: a few % of f a code
Ntp1 inner_p tg1 inner_n vdd pmos_lvt nfin=14
Ntp2 inner_p tg2 inner_n vdd pmos_lvt nfin=29
Ntp3 inner_p tg3 inner_n vdd pmos_lvt nfin=58
Ntp4 inner_p tg4 inner_n vdd pmos_lvt nfin=115
Ntn0 inner_p tb0 inner_n vss nmos_lvt nfin=2
Ntn1 inner_p tb1 inner_n vss nmos_lvt nfin=4
Ntn2 inner_p tb2 inner_n vss nmos_lvt nfin=7
Ntn3 inner_p tb3 inner_n vss nmos_lvt nfin=14
Ntn4 inner_p tb4 inner_n vss nmos_lvt nfin=29

* capacitors: off-state NMOS, 21 to 24 aF a fin over the corners
Nc_tp vdd outp vdd vss nmos_lvt nfin=8600
Nc_tn vdd outn vdd vss nmos_lvt nfin=8600
Nc_ip vdd inner_p vdd vss nmos_lvt nfin=8600
Nc_in vdd inner_n vdd vss nmos_lvt nfin=8600
Nc_cp vdd comp_p vdd vss nmos_lvt nfin=8600
Nc_cn vdd comp_n vdd vss nmos_lvt nfin=8600

* wire load
Cw_en_b en_b vss {0.15f*wire_scale}
Cw_vch vch vss {0.15f*wire_scale}
Cw_chx chx vss {0.15f*wire_scale}
Cw_dvp dvp vss {0.15f*wire_scale}
Cw_dvn dvn vss {0.15f*wire_scale}
Cw_p0 p0 vss {0.15f*wire_scale}
Cw_b0s b0s vss {0.15f*wire_scale}
Cw_vtoi_p vtoi_p vss {0.15f*wire_scale}
Cw_vtoi_n vtoi_n vss {0.15f*wire_scale}
Cw_n0 n0 vss {0.15f*wire_scale}
Cw_band0_b band0_b vss {0.15f*wire_scale}
Cw_band2_b band2_b vss {0.15f*wire_scale}
Cw_g0x g0x vss {0.15f*wire_scale}
Cw_g1x g1x vss {0.15f*wire_scale}
Cw_g2x g2x vss {0.15f*wire_scale}
Cw_g3x g3x vss {0.15f*wire_scale}
Cw_p1 p1 vss {0.15f*wire_scale}
Cw_n2 n2 vss {0.15f*wire_scale}
Cw_p3 p3 vss {0.15f*wire_scale}
Cw_n4 n4 vss {0.15f*wire_scale}
Cw_xr xr vss {0.15f*wire_scale}
Cw_tail tail vss {0.15f*wire_scale}
Cw_inner_p inner_p vss {0.15f*wire_scale}
Cw_inner_n inner_n vss {0.15f*wire_scale}
Cw_gp_p gp_p vss {0.15f*wire_scale}
Cw_gp_n gp_n vss {0.15f*wire_scale}
Cw_comp_p comp_p vss {0.15f*wire_scale}
Cw_comp_n comp_n vss {0.15f*wire_scale}
Cw_ptail ptail vss {0.15f*wire_scale}
Cw_sense sense vss {0.15f*wire_scale}
Cw_cmref cmref vss {0.15f*wire_scale}
Cw_cmlo cmlo vss {0.15f*wire_scale}
Cw_cmt cmt vss {0.15f*wire_scale}
Cw_cmd cmd vss {0.15f*wire_scale}
Cw_rt1 rt1 vss {0.15f*wire_scale}
Cw_von von vss {0.15f*wire_scale}
Cw_tb0 tb0 vss {0.15f*wire_scale}
Cw_tb1 tb1 vss {0.15f*wire_scale}
Cw_tb2 tb2 vss {0.15f*wire_scale}
Cw_tb3 tb3 vss {0.15f*wire_scale}
Cw_tb4 tb4 vss {0.15f*wire_scale}
Cw_tg0 tg0 vss {0.15f*wire_scale}
Cw_tg1 tg1 vss {0.15f*wire_scale}
Cw_tg2 tg2 vss {0.15f*wire_scale}
Cw_tg3 tg3 vss {0.15f*wire_scale}
Cw_tg4 tg4 vss {0.15f*wire_scale}

.ends vco
