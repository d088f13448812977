* rungyro top level: the PLL from reference input to clk_out
* Not a leaf: decks .include it after the leaf blocks.

.subckt rungyro vdd vss ref clk_out pd fast en hold
+ band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ m0 m1 m2 m3 icode0 icode1 icode2 icode3

xbias vdd vss pd fast ib_vco ib_cp vb_cml ib_buf bias

xvco vdd vss en vco_p vco_n vcp vcn band0 band1 band2 band3
+ trim0 trim1 trim2 trim3 trim4 ib_vco vco

* feedback divider
xdiv2 vdd vss vco_p vco_n div_p div_n vb_cml div2
xconv vdd vss div_p div_n div_clk ib_buf cml2cmos_fb
xcount vdd vss div_clk m0 m1 m2 m3 fb counter

* phase detector, pump and filter
xpfd vdd vss ref fb up upb dn dnb wide pfd
xcp vdd vss up upb dn dnb vcp vcn icode0 icode1 icode2 icode3 hold ib_cp cp
xfilter vcp vcn hold vdd vss filter

* output buffer
xbuf vdd vss vco_p vco_n clk_out ib_buf cml2cmos

* wires between blocks
cw_ib_vco ib_vco vss {1f*wire_scale}
cw_ib_cp ib_cp vss {1f*wire_scale}
cw_vb_cml vb_cml vss {1f*wire_scale}
cw_ib_buf ib_buf vss {1f*wire_scale}
cw_div_p div_p vss {1f*wire_scale}
cw_div_n div_n vss {1f*wire_scale}
cw_div_clk div_clk vss {1f*wire_scale}
cw_fb fb vss {1f*wire_scale}
cw_ref ref vss {1f*wire_scale}
cw_up up vss {1f*wire_scale}
cw_upb upb vss {1f*wire_scale}
cw_dn dn vss {1f*wire_scale}
cw_dnb dnb vss {1f*wire_scale}
cw_wide wide vss {1f*wire_scale}
cw_vcp vcp vss {1f*wire_scale}
cw_vcn vcn vss {1f*wire_scale}
cw_vco_p vco_p vss {2f*wire_scale}
cw_vco_n vco_n vss {2f*wire_scale}
cw_clk_out clk_out vss {2f*wire_scale}

* control and code nets from the logic
cw_pd pd vss {1f*wire_scale}
cw_fast fast vss {1f*wire_scale}
cw_en en vss {1f*wire_scale}
cw_hold hold vss {1f*wire_scale}
cw_band0 band0 vss {1f*wire_scale}
cw_band1 band1 vss {1f*wire_scale}
cw_band2 band2 vss {1f*wire_scale}
cw_band3 band3 vss {1f*wire_scale}
cw_trim0 trim0 vss {1f*wire_scale}
cw_trim1 trim1 vss {1f*wire_scale}
cw_trim2 trim2 vss {1f*wire_scale}
cw_trim3 trim3 vss {1f*wire_scale}
cw_trim4 trim4 vss {1f*wire_scale}
cw_m0 m0 vss {1f*wire_scale}
cw_m1 m1 vss {1f*wire_scale}
cw_m2 m2 vss {1f*wire_scale}
cw_m3 m3 vss {1f*wire_scale}
cw_icode0 icode0 vss {1f*wire_scale}
cw_icode1 icode1 vss {1f*wire_scale}
cw_icode2 icode2 vss {1f*wire_scale}
cw_icode3 icode3 vss {1f*wire_scale}
.ends rungyro
