* Gyrator-C active-inductor VCO with band legs, loss trim and V-to-I
.subckt vco vdd vss en outp outn vcp vcn band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 ib_vco

* enable buffers
Nen_bp en_b en vdd vdd pmos_lvt nfin=1
Nen_bn en_b en vss vss nmos_lvt nfin=1
Nen_fp en_buf en_b vdd vdd pmos_lvt nfin=1
Nen_fn en_buf en_b vss vss nmos_lvt nfin=1

* reference: ib_vco mirror plus vcp, less vcn
* The V-to-I resistors follow res_scale like the bias current does, so the
* fine range stays the same share of f at every corner.
Nref_sw ref_p_sw en ref_p vss nmos_lvt nfin=4          ; off when en is low
Nref_ib ref_p_sw ib_vco vss vss nmos_lvt nfin=5        ; 25 uA: lifts the ss bands to 5 GHz and sets Kvco/f near 0.58
Nvtoi_p ref_p_sw vcp vtoi_p vss nmos_lvt nfin=2
Rvtoi_p vtoi_p vss {20k*res_scale}
Nref_pd ref_p ref_p vdd vdd pmos_lvt nfin=4
Nref_pm ref ref_p vdd vdd pmos_lvt nfin=4
Nref_up ref_p en vdd vdd pmos_lvt nfin=1               ; holds the PMOS mirrors off
Nvtoi_n ref vcn vtoi_n vss nmos_lvt nfin=2
Rvtoi_n vtoi_n vss {20k*res_scale}
Nref_d ref ref vss vss nmos_lvt nfin=16                 ; 1.25 uA/fin, same density as the legs
Nref_off ref en_b vss vss nmos_lvt nfin=1

* band decoder
Nb3_p band3_b band3 vdd vdd pmos_lvt nfin=1
Nb3_n band3_b band3 vss vss nmos_lvt nfin=1
Nb2_p band2_b band2 vdd vdd pmos_lvt nfin=1
Nb2_n band2_b band2 vss vss nmos_lvt nfin=1
Nand10_pa and10_b band1 vdd vdd pmos_lvt nfin=1
Nand10_pb and10_b band0 vdd vdd pmos_lvt nfin=1
Nand10_na and10_b band1 and10_x vss nmos_lvt nfin=1
Nand10_nb and10_x band0 vss vss nmos_lvt nfin=1
Nand10_ip and10 and10_b vdd vdd pmos_lvt nfin=1
Nand10_in and10 and10_b vss vss nmos_lvt nfin=1
Nand21_pa and21_b band2 vdd vdd pmos_lvt nfin=1
Nand21_pb and21_b band1 vdd vdd pmos_lvt nfin=1
Nand21_na and21_b band2 and21_x vss nmos_lvt nfin=1
Nand21_nb and21_x band1 vss vss nmos_lvt nfin=1
Nand21_ip and21 and21_b vdd vdd pmos_lvt nfin=1
Nand21_in and21 and21_b vss vss nmos_lvt nfin=1
Nand210_pa and210_b and21 vdd vdd pmos_lvt nfin=1
Nand210_pb and210_b band0 vdd vdd pmos_lvt nfin=1
Nand210_na and210_b and21 and210_x vss nmos_lvt nfin=1
Nand210_nb and210_x band0 vss vss nmos_lvt nfin=1
Nand210_ip and210 and210_b vdd vdd pmos_lvt nfin=1
Nand210_in and210 and210_b vss vss nmos_lvt nfin=1
* and2or10 = band2 & (band1 | band0), as OAI21 and inverter
Noai_pc and2or10_b band2 vdd vdd pmos_lvt nfin=1
Noai_pa oai_y band1 vdd vdd pmos_lvt nfin=1
Noai_pb and2or10_b band0 oai_y vdd pmos_lvt nfin=1
Noai_na and2or10_b band1 oai_x vss nmos_lvt nfin=1
Noai_nb and2or10_b band0 oai_x vss nmos_lvt nfin=1
Noai_nc oai_x band2 vss vss nmos_lvt nfin=1
Noai_ip and2or10 and2or10_b vdd vdd pmos_lvt nfin=1
Noai_in and2or10 and2or10_b vss vss nmos_lvt nfin=1

* upper legs take their gate from a rail that follows ref only while band3 is high
Nrail_pass ref band3 rail vss nmos_lvt nfin=1
Nrail_off rail band3_b vss vss nmos_lvt nfin=1

* band legs into band_p, total I0 * rho^b with rho = 1.117 (f goes as I^0.56)
Nleg_base band_p ref vss vss nmos_lvt nfin=44
Nleg0 leg0 ref vss vss nmos_lvt nfin=5
Nsw0a band_p band3 leg0 vss nmos_lvt nfin=2
Nsw0b band_p band2 leg0 vss nmos_lvt nfin=2
Nsw0c band_p band1 leg0 vss nmos_lvt nfin=2
Nsw0d band_p band0 leg0 vss nmos_lvt nfin=2
Nleg1 leg1 ref vss vss nmos_lvt nfin=6
Nsw1a band_p band3 leg1 vss nmos_lvt nfin=2
Nsw1b band_p band2 leg1 vss nmos_lvt nfin=2
Nsw1c band_p band1 leg1 vss nmos_lvt nfin=2
Nleg2 leg2 ref vss vss nmos_lvt nfin=6
Nsw2a band_p band3 leg2 vss nmos_lvt nfin=2
Nsw2b band_p band2 leg2 vss nmos_lvt nfin=2
Nsw2c band_p and10 leg2 vss nmos_lvt nfin=2
Nleg3 leg3 ref vss vss nmos_lvt nfin=7
Nsw3a band_p band3 leg3 vss nmos_lvt nfin=2
Nsw3b band_p band2 leg3 vss nmos_lvt nfin=2
Nleg4 leg4 ref vss vss nmos_lvt nfin=9
Nsw4a band_p band3 leg4 vss nmos_lvt nfin=2
Nsw4b band_p and2or10 leg4 vss nmos_lvt nfin=2
Nleg5 leg5 ref vss vss nmos_lvt nfin=8
Nsw5a band_p band3 leg5 vss nmos_lvt nfin=2
Nsw5b band_p and21 leg5 vss nmos_lvt nfin=2
Nleg6 leg6 ref vss vss nmos_lvt nfin=10
Nsw6a band_p band3 leg6 vss nmos_lvt nfin=2
Nsw6b band_p and210 leg6 vss nmos_lvt nfin=2
Nleg7 leg7 ref vss vss nmos_lvt nfin=12
Nsw7 band_p band3 leg7 vss nmos_lvt nfin=2
Nleg8 leg8 rail vss vss nmos_lvt nfin=12
Nsw8a band_p band2 leg8 vss nmos_lvt nfin=2
Nsw8b band_p band1 leg8 vss nmos_lvt nfin=2
Nsw8c band_p band0 leg8 vss nmos_lvt nfin=2
Nleg9 leg9 rail vss vss nmos_lvt nfin=14
Nsw9a band_p band2 leg9 vss nmos_lvt nfin=2
Nsw9b band_p band1 leg9 vss nmos_lvt nfin=2
Nleg10 leg10 rail vss vss nmos_lvt nfin=16
Nsw10a band_p band2 leg10 vss nmos_lvt nfin=2
Nsw10b band_p and10 leg10 vss nmos_lvt nfin=2
Nleg11 leg11 rail vss vss nmos_lvt nfin=17
Nsw11 band_p band2 leg11 vss nmos_lvt nfin=2
Nleg12 leg12 rail vss vss nmos_lvt nfin=19
Nsw12 band_p and2or10 leg12 vss nmos_lvt nfin=2
Nleg13 leg13 rail vss vss nmos_lvt nfin=22
Nsw13 band_p and21 leg13 vss nmos_lvt nfin=2
Nleg14 leg14 rail vss vss nmos_lvt nfin=24
Nsw14 band_p and210 leg14 vss nmos_lvt nfin=2

* band current to the NMOS tail, x0.5 then x7
Nband_d band_p band_p vdd vdd pmos_lvt nfin=64
Nband_up band_p en vdd vdd pmos_lvt nfin=1
Ntail_pm tail_ref band_p vdd vdd pmos_lvt nfin=32
Ntail_d tail_ref tail_ref vss vss nmos_lvt nfin=32
Ntail_off tail_ref en_b vss vss nmos_lvt nfin=1
Ntail tail tail_ref vss vss nmos_lvt nfin=224           ; large, so Vdsat stays under the 0.1 V left below the pair

* NMOS pair and its PMOS diode and cross-coupled loads
* Npair_p is 2 fins wider than Npair_n: the imbalance that starts the tank.
Npair_p inner_p outp tail vss nmos_lvt nfin=102
Npair_n inner_n outn tail vss nmos_lvt nfin=100
Nload_dp inner_p inner_p vdd vdd pmos_lvt nfin=44
Nload_dn inner_n inner_n vdd vdd pmos_lvt nfin=44
Nload_xp inner_p inner_n vdd vdd pmos_lvt nfin=96      ; about 2.2x the diode: negative conductance for the trim to cancel
Nload_xn inner_n inner_p vdd vdd pmos_lvt nfin=96
* Bands 8 to 15 add 12 fins a side, which the ss corner needs to start.
* The lower bands do not get them, because at 108 fins they latch.
Nload_xhp inner_p inner_n xhi vdd pmos_lvt nfin=12
Nload_xhn inner_n inner_p xhi vdd pmos_lvt nfin=12
Nxhi_sw xhi band3_b vdd vdd pmos_lvt nfin=16

* loss trim, PMOS triode across the inner nodes, on while its bit is low
* A 1-fin device alone is worth about two codes of the core's excess, so the
* three low bits are stacks of 8, 4 and 2 fins in series.
Ntrim0a inner_p trim0 trim0_1 vdd pmos_lvt nfin=1
Ntrim0b trim0_1 trim0 trim0_2 vdd pmos_lvt nfin=1
Ntrim0c trim0_2 trim0 trim0_3 vdd pmos_lvt nfin=1
Ntrim0d trim0_3 trim0 trim0_4 vdd pmos_lvt nfin=1
Ntrim0e trim0_4 trim0 trim0_5 vdd pmos_lvt nfin=1
Ntrim0f trim0_5 trim0 trim0_6 vdd pmos_lvt nfin=1
Ntrim0g trim0_6 trim0 trim0_7 vdd pmos_lvt nfin=1
Ntrim0h trim0_7 trim0 inner_n vdd pmos_lvt nfin=1
Ntrim1a inner_p trim1 trim1_1 vdd pmos_lvt nfin=1
Ntrim1b trim1_1 trim1 trim1_2 vdd pmos_lvt nfin=1
Ntrim1c trim1_2 trim1 trim1_3 vdd pmos_lvt nfin=1
Ntrim1d trim1_3 trim1 inner_n vdd pmos_lvt nfin=1
Ntrim2a inner_p trim2 trim2_1 vdd pmos_lvt nfin=1
Ntrim2b trim2_1 trim2 inner_n vdd pmos_lvt nfin=1
Ntrim3 inner_p trim3 inner_n vdd pmos_lvt nfin=1
Ntrim4 inner_p trim4 inner_n vdd pmos_lvt nfin=2

* merging stage into the tank, PMOS side
Nmerge_pp outn inner_p vdd vdd pmos_lvt nfin=55
Nmerge_pn outp inner_n vdd vdd pmos_lvt nfin=55

* PMOS pair, AC-coupled from the tank
Ccouple_p outp gate_p {6f*cap_scale}
Ccouple_n outn gate_n {6f*cap_scale}
* The gate corner sits near 400 MHz. With 500k the amplitude squegged at
* 140 to 250 MHz, because the gate bias followed the swing too slowly.
Rgate_p gate_p pbias {60k*res_scale}
Rgate_n gate_n pbias {60k*res_scale}
Rpbias_t en_buf pbias {250k*res_scale}
Rpbias_b pbias vss {100k*res_scale}
Nppair_p comp_p gate_p ptail vdd pmos_lvt nfin=60
Nppair_n comp_n gate_n ptail vdd pmos_lvt nfin=60
Ncomp_dp comp_p comp_p vss vss nmos_lvt nfin=24
Ncomp_dn comp_n comp_n vss vss nmos_lvt nfin=24
Ncomp_xp comp_p comp_n vss vss nmos_lvt nfin=24
Ncomp_xn comp_n comp_p vss vss nmos_lvt nfin=24

* merging stage into the tank, NMOS side
Nmerge_np outn comp_p vss vss nmos_lvt nfin=40
Nmerge_nn outp comp_n vss vss nmos_lvt nfin=40

* tank common mode: the sense device sets the PMOS tail, which sets the NMOS merge current
Rsense_p outp sense {50k*res_scale}
Rsense_n outn sense {50k*res_scale}
Nsense psense sense sense_sw vss nmos_lvt nfin=1
Nsense_sw sense_sw en vss vss nmos_lvt nfin=2
Npsense_d psense psense vdd vdd pmos_lvt nfin=2
Npsense_up psense en vdd vdd pmos_lvt nfin=1           ; keeps the PMOS tail off while en is low, or the tank can latch near 0.1 V
* The PMOS tail must grow with the band current for the same sense current,
* or the tank common mode climbs to 0.5 V and the NMOS pair loses its Vds.
* Steps: 40 fins in bands 0 to 3, 64 in 4 to 7, 84 in 8 to 11, 168 in 12 to 15.
Nptail ptail psense vdd vdd pmos_lvt nfin=40
Nptail_mid ptail psense ptail_mid vdd pmos_lvt nfin=24
Nptail_swm ptail_mid band2_b vdd vdd pmos_lvt nfin=12
Nptail_hi ptail psense ptail_sw vdd pmos_lvt nfin=44
Nptail_sw ptail_sw band3_b vdd vdd pmos_lvt nfin=30
Nptail_top ptail psense ptail_top vdd pmos_lvt nfin=60
Nptail_swt ptail_top band2_b ptail_sw vdd pmos_lvt nfin=30

* capacitors: NMOS held off with source and drain at vdd, flat over the swing
Ncap_tp vdd outp vdd vss nmos_lvt nfin=4000
Ncap_tn vdd outn vdd vss nmos_lvt nfin=4000
Ncap_ip vdd inner_p vdd vss nmos_lvt nfin=4000
Ncap_in vdd inner_n vdd vss nmos_lvt nfin=4000
Ncap_cp vdd comp_p vdd vss nmos_lvt nfin=2000
Ncap_cn vdd comp_n vdd vss nmos_lvt nfin=2000

* wire load
Cw_en_b en_b vss {0.15f*wire_scale}
Cw_en_buf en_buf vss {0.15f*wire_scale}
Cw_ref_p ref_p vss {0.15f*wire_scale}
Cw_ref_p_sw ref_p_sw vss {0.15f*wire_scale}
Cw_vtoi_p vtoi_p vss {0.15f*wire_scale}
Cw_vtoi_n vtoi_n vss {0.15f*wire_scale}
Cw_ref ref vss {0.15f*wire_scale}
Cw_band3_b band3_b vss {0.15f*wire_scale}
Cw_and10_b and10_b vss {0.15f*wire_scale}
Cw_and10_x and10_x vss {0.15f*wire_scale}
Cw_and10 and10 vss {0.15f*wire_scale}
Cw_and21_b and21_b vss {0.15f*wire_scale}
Cw_and21_x and21_x vss {0.15f*wire_scale}
Cw_and21 and21 vss {0.15f*wire_scale}
Cw_and210_b and210_b vss {0.15f*wire_scale}
Cw_and210_x and210_x vss {0.15f*wire_scale}
Cw_and210 and210 vss {0.15f*wire_scale}
Cw_and2or10_b and2or10_b vss {0.15f*wire_scale}
Cw_oai_x oai_x vss {0.15f*wire_scale}
Cw_oai_y oai_y vss {0.15f*wire_scale}
Cw_and2or10 and2or10 vss {0.15f*wire_scale}
Cw_rail rail vss {0.15f*wire_scale}
Cw_band_p band_p vss {0.15f*wire_scale}
Cw_leg0 leg0 vss {0.15f*wire_scale}
Cw_leg1 leg1 vss {0.15f*wire_scale}
Cw_leg2 leg2 vss {0.15f*wire_scale}
Cw_leg3 leg3 vss {0.15f*wire_scale}
Cw_leg4 leg4 vss {0.15f*wire_scale}
Cw_leg5 leg5 vss {0.15f*wire_scale}
Cw_leg6 leg6 vss {0.15f*wire_scale}
Cw_leg7 leg7 vss {0.15f*wire_scale}
Cw_leg8 leg8 vss {0.15f*wire_scale}
Cw_leg9 leg9 vss {0.15f*wire_scale}
Cw_leg10 leg10 vss {0.15f*wire_scale}
Cw_leg11 leg11 vss {0.15f*wire_scale}
Cw_leg12 leg12 vss {0.15f*wire_scale}
Cw_leg13 leg13 vss {0.15f*wire_scale}
Cw_leg14 leg14 vss {0.15f*wire_scale}
Cw_tail_ref tail_ref vss {0.15f*wire_scale}
Cw_tail tail vss {0.15f*wire_scale}
Cw_xhi xhi vss {0.15f*wire_scale}
Cw_inner_p inner_p vss {0.15f*wire_scale}
Cw_inner_n inner_n vss {0.15f*wire_scale}
Cw_trim0_1 trim0_1 vss {0.15f*wire_scale}
Cw_trim0_2 trim0_2 vss {0.15f*wire_scale}
Cw_trim0_3 trim0_3 vss {0.15f*wire_scale}
Cw_trim0_4 trim0_4 vss {0.15f*wire_scale}
Cw_trim0_5 trim0_5 vss {0.15f*wire_scale}
Cw_trim0_6 trim0_6 vss {0.15f*wire_scale}
Cw_trim0_7 trim0_7 vss {0.15f*wire_scale}
Cw_trim1_1 trim1_1 vss {0.15f*wire_scale}
Cw_trim1_2 trim1_2 vss {0.15f*wire_scale}
Cw_trim1_3 trim1_3 vss {0.15f*wire_scale}
Cw_trim2_1 trim2_1 vss {0.15f*wire_scale}
Cw_outp outp vss {0.15f*wire_scale}
Cw_outn outn vss {0.15f*wire_scale}
Cw_gate_p gate_p vss {0.15f*wire_scale}
Cw_gate_n gate_n vss {0.15f*wire_scale}
Cw_pbias pbias vss {0.15f*wire_scale}
Cw_ptail ptail vss {0.15f*wire_scale}
Cw_comp_p comp_p vss {0.15f*wire_scale}
Cw_comp_n comp_n vss {0.15f*wire_scale}
Cw_sense sense vss {0.15f*wire_scale}
Cw_sense_sw sense_sw vss {0.15f*wire_scale}
Cw_ptail_sw ptail_sw vss {0.15f*wire_scale}
Cw_ptail_top ptail_top vss {0.15f*wire_scale}
Cw_ptail_mid ptail_mid vss {0.15f*wire_scale}
Cw_band2_b band2_b vss {0.15f*wire_scale}
Cw_psense psense vss {0.15f*wire_scale}
.ends vco
