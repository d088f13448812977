* rungyro behavioural model: the PLL pin for pin, and with its calibration logic
* Include a parameter file written by model/fit.py for the corner first; it
* defines the .param values below and the oscillator card vco_fit. The
* oscillator needs build/model/vco.osdi loaded (pre_osdi or .spiceinit).
* rungyro_pll and rungyro_core also need the logic's card in the deck:
*   .model rungyro_logic d_cosim simulation="<path>/build/cosim/rungyro_cosim.so" delay=20p
* The logic thresholds of the pins are taken against ground, so vss must be 0.

* Every analog output of XSPICE costs time at every time point, so the loop
* keeps its monitors and register port digital, and the wrappers bridge them.
.model rungyro_drive dac_bridge(out_low=0 out_high={vdd} out_undef=0 input_load=0 t_rise=20p t_fall=20p)
.model rungyro_monitor dac_bridge(out_low=0 out_high={vdd} out_undef=0 input_load=0 t_rise=1p t_fall=1p)

* The analog blocks, with fb, up, dn and wide as digital nodes
.subckt rungyro_analog vdd vss ref clk_out pd fast en hold
+ band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ m0 m1 m2 m3 icode0 icode1 icode2 icode3 fb_d up_d dn_d wide_d

* pins to logic levels
.model pin_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-13 fall_delay=1e-13)
apins [ref pd en m0 m1 m2] [ref_d pd_d en_d m0_d m1_d m2_d] pin_in
apull one pull_up
.model pull_up d_pullup(load=0)

* Every delay that no bench times is 0.1 ps, so that XSPICE's 1 ns default
* never enters. The timed ones are the parameters.
.model gate_inv d_inverter(rise_delay=1e-13 fall_delay=1e-13 input_load=0)
.model gate_and d_and(rise_delay=1e-13 fall_delay=1e-13 input_load=0)
.model gate_or d_or(rise_delay=1e-13 fall_delay=1e-13 input_load=0)
.model gate_nor d_nor(rise_delay=1e-13 fall_delay=1e-13 input_load=0)
.model gate_nand d_nand(rise_delay=1e-13 fall_delay=1e-13 input_load=0)
.model flop d_dff(clk_delay=1e-13 set_delay=1e-13 reset_delay=1e-13 ic=0
+ rise_delay=1e-13 fall_delay=1e-13 data_load=0 clk_load=0 set_load=0 reset_load=0)

* oscillator, enabled by en while pd is low
ainv_pd pd_d pd_b gate_inv
aen_vco [en_d pd_b] en_vco_d gate_and
.model en_drive dac_bridge(out_low=0 out_high={vdd} out_undef=0 input_load=0 t_rise=20p t_fall=20p)
aen_out [en_vco_d] [en_vco] en_drive
nvco vdd vss en_vco vco_p vco_n vcp_vco vcn_vco band0 band1 band2 band3
+ trim0 trim1 trim2 trim3 trim4 ib_vco vco_fit

* The VCO's f follows the control's common mode as well. cm_ratio turns the
* common mode's move into the differential control that moves f as much.
bvco_p vcp_vco vss v=v(vcp,vss)+0.5*{cm_ratio}*v(cm_move,vss)
bvco_n vcn_vco vss v=v(vcn,vss)-0.5*{cm_ratio}*v(cm_move,vss)

* Divider input: the tank must swing past vco_threshold either way to move
* the latch, so a decayed tank stops the count as the transistor divider does.
bsense_p vco_hi_a 0 v=v(vco_p)-v(vco_n)
bsense_n vco_lo_a 0 v=v(vco_n)-v(vco_p)
.model vco_sense adc_bridge(in_low={vco_threshold} in_high={vco_threshold} rise_delay=1e-13 fall_delay=1e-13)
asense [vco_hi_a vco_lo_a] [vco_hi vco_lo] vco_sense
alatch vco_hi vco_lo one null null vco_d vco_db sense_latch
.model sense_latch d_srlatch(sr_delay=1e-13 enable_delay=1e-13 set_delay=1e-13 reset_delay=1e-13
+ ic=0 sr_load=0 enable_load=0 set_load=0 reset_load=0 rise_delay=1e-13 fall_delay=1e-13)

* divide-by-2, VCO crossing to the counter clock
* The delay follows the toggle flop on a line of equal edges. As the flop's own
* clock delay it would exceed the VCO period above 1/div2_delay, and the flop
* would then miss every other toggle.
adiv div_b vco_d null null div_t div_b flop
adiv_delay div_t div_clk div2_line
.model div2_line d_buffer(rise_delay={div2_delay} fall_delay={div2_delay} input_load=0)

* counter: a 2/3 prescaler and two ripple bits, as in the transistor counter
anor_a [pa swallow] pa_next gate_nor
aflop_a pa_next div_clk null null pa pa_b flop
aflop_b pa_b div_clk null null pb pb_b flop
anor_sw [mode_b pb] swallow gate_nor
aflop_c0 c0_b pa null null c0 c0_b flop
aflop_c1 c1_b c0 null null c1 c1_b flop
aand_m1 [m1_d c1] mode_1 gate_and
aand_m0 [m0_d c0 c1_b] mode_0 gate_and
anor_mode [m2_d mode_1 mode_0] mode_b gate_nor
anand_out [c1 c0] held_next gate_nand
aflop_out held_next div_clk null null held fb_d out_flop
.model out_flop d_dff(clk_delay={counter_delay} set_delay=1e-13 reset_delay=1e-13 ic=1
+ rise_delay=1e-13 fall_delay=1e-13 data_load=0 clk_load=0 set_load=0 reset_load=0)

* tri-state PFD with its reset pulse
aflop_up one ref_d null reset up_d up_b pfd_flop
aflop_dn one fb_d null reset dn_d dn_b pfd_flop
aand_reset [up_d dn_d] reset reset_gate
.model pfd_flop d_dff(clk_delay={pfd_delay} set_delay=1e-13 reset_delay=1e-13 ic=0
+ rise_delay=1e-13 fall_delay=1e-13 data_load=0 clk_load=0 set_load=0 reset_load=0)
.model reset_gate d_and(rise_delay={pfd_reset-2e-13} fall_delay=1e-13 input_load=0)

* wide: the up or dn pulse that just ended lasted longer than wide_delay
* late is any delayed by wide_delay on both edges, so long holds whether any
* was still high wide_delay into the pulse, and wide takes it over when late
* falls, wide_delay after the pulse has ended. Both delays are equal because
* an inertial line (a shorter fall delay) loses its cancelled edges when
* XSPICE backs up a rejected time step.
aor_any [up_d dn_d] any gate_or
aline any late wide_line
.model wide_line d_buffer(rise_delay={wide_delay} fall_delay={wide_delay} input_load=0)
aflop_long any late null null long long_b flop
ainv_late late late_b gate_inv
aflop_wide long late_b null null wide_d wide_b flop

* pump: Icp = icode x unit, off in hold and power-down
aup_delay up_d up_pump pump_gate
adn_delay dn_d dn_pump pump_gate
.model pump_gate d_buffer(rise_delay={pump_delay} fall_delay={pump_delay} input_load=0)
.model pump_drive dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=0 t_rise={pump_edge} t_fall={pump_edge})
apump [up_pump dn_pump] [up_a dn_a] pump_drive
bcode icp_ua 0 v={1e6*icp_unit}*(u(v(icode0,vss)-{0.5*vdd})+2*u(v(icode1,vss)-{0.5*vdd})
+ +4*u(v(icode2,vss)-{0.5*vdd})+8*u(v(icode3,vss)-{0.5*vdd}))
+ *(1+{icp_slope}*v(vcp,vcn))*(1-u(v(hold,vss)-{0.5*vdd}))*(1-u(v(pd,vss)-{0.5*vdd}))
* While up or dn is on alone, the pump first gives more than Icp, and the
* excess turns into a deficit after pump_bump_time, as its mirrors ring when
* one switch opens. lag1 and lag2 follow the lone drive through two lags of
* pump_bump_time, and the excess is pump_bump (1 - 2 lag1 + lag2) of Icp, so a
* lone pulse of width w gains pump_bump Icp w exp(-w/pump_bump_time).
blone lone vss v=abs(v(up_a)-v(dn_a))
rlag1 lone lag1 1k
clag1 lag1 vss {pump_bump_time/1k}
bbuffer lag1_b vss v=v(lag1)
rlag2 lag1_b lag2 1k
clag2 lag2 vss {pump_bump_time/1k}
bpush vss vcp i=1e-6*v(icp_ua)*(v(up_a)-v(dn_a))*(1+{pump_bump}*(1-2*v(lag1)+v(lag2)))
bpull vcn vss i=1e-6*v(icp_ua)*(v(up_a)-v(dn_a))*(1+{pump_bump}*(1-2*v(lag1)+v(lag2)))

* hold: outputs shorted and precharged to the pump's common mode
bhold vcp vcn i=u(v(hold,vss)-{0.5*vdd})*v(vcp,vcn)/{hold_ohms}
bpre_p vcp vss i=u(v(hold,vss)-{0.5*vdd})*(v(vcp,vss)-{pump_cm})/{precharge_ohms}
bpre_n vcn vss i=u(v(hold,vss)-{0.5*vdd})*(v(vcn,vss)-{pump_cm})/{precharge_ohms}
bcm_p vss vcp i={cm_gain}*({pump_cm}-0.5*(v(vcp,vss)+v(vcn,vss)))
bcm_n vss vcn i={cm_gain}*({pump_cm}-0.5*(v(vcp,vss)+v(vcn,vss)))

* common-mode move of each side: lone pulses take charge from both sides, more
* in their first cm_time, and the pump pulls it back in the reset overlap. The
* per-side filter below rests its common mode on C1, so the move is carried on
* a node of its own. The pull is the held run's mean pull a cycle, given only
* in the overlap (cm_pull_gain is the cycle over the overlap), since it acts
* on the dip that the lone pulse has just left.
rcm_lag lone cm_lag 1k
ccm_lag cm_lag vss {cm_time/1k}
bcm_lone vss cm_move i=({cm_lone_up}+{cm_fresh_up}*(1-v(cm_lag)))*v(up_a)*(1-v(dn_a))
+ +({cm_lone_dn}+{cm_fresh_dn}*(1-v(cm_lag)))*v(dn_a)*(1-v(up_a))
+ +{cm_pull_gain}*v(up_a)*v(dn_a)*pwl(v(cm_move,vss),{cm_level_0},{cm_pull_0},{cm_level_1},{cm_pull_1},{cm_level_2},{cm_pull_2},
+ {cm_level_3},{cm_pull_3},{cm_level_4},{cm_pull_4})
ccm_move cm_move vss {cm_cap+1f*wire_scale}
rcm_move cm_move vss 1g

* loop filter, each side as fitted to circuits/filter.sp at the corner, R1
* bypassed while hold is high
r1_p vcp c1p {filter_r1_p}
c1_p c1p vss {filter_c1_p}
c2_p vcp vss {filter_c2_p}
bbypass_p vcp c1p i=u(v(hold,vss)-{0.5*vdd})*v(vcp,c1p)/{filter_bypass_p}
r1_n vcn c1n {filter_r1_n}
c1_n c1n vss {filter_c1_n}
c2_n vcn vss {filter_c2_n}
bbypass_n vcn c1n i=u(v(hold,vss)-{0.5*vdd})*v(vcn,c1n)/{filter_bypass_n}

* output buffer
abuf vco_d clk_d buffer_gate
.model buffer_gate d_buffer(rise_delay={buffer_delay} fall_delay={buffer_delay} input_load=0)
aclk [clk_d] [clk_out] rungyro_drive

* wires between blocks
cw_vcp vcp vss {1f*wire_scale}
cw_vcn vcn vss {1f*wire_scale}
cw_vco_p vco_p vss {2f*wire_scale}
cw_vco_n vco_n vss {2f*wire_scale}
cw_clk_out clk_out vss {2f*wire_scale}
.ends rungyro_analog


* The PLL with the pins of the transistor top level, and its monitors
* (fb, up, dn and wide) under the transistor top level's names
.subckt rungyro vdd vss ref clk_out pd fast en hold
+ band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ m0 m1 m2 m3 icode0 icode1 icode2 icode3
xanalog vdd vss ref clk_out pd fast en hold band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ m0 m1 m2 m3 icode0 icode1 icode2 icode3 fb_d up_d dn_d wide_d rungyro_analog
amonitor [fb_d up_d dn_d wide_d] [fb up dn wide] rungyro_monitor
.ends rungyro


* The PLL with its calibration logic (rtl/, through d_cosim), with the register
* read port and the monitors left digital; the model's lock runs use it
.subckt rungyro_core vdd vss ref clk_out rst_n wr addr3 addr2 addr1 addr0
+ wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0
+ r7_l r6_l r5_l r4_l r3_l r2_l r1_l r0_l lock cal_done cal_fail fb_d up_d dn_d wide_d

.model port_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-13 fall_delay=1e-13)
aport [ref rst_n wr addr3 addr2 addr1 addr0 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0]
+ [ref_l rst_l wr_l a3_l a2_l a1_l a0_l d7_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l] port_in

* din and dout as rtl/rungyro_cosim.v packs them, most significant bit first
alogic [ref_l rst_l fb_d wide_d wr_l a3_l a2_l a1_l a0_l d7_l d6_l d5_l d4_l d3_l d2_l d1_l d0_l]
+ [b3_l b2_l b1_l b0_l q4_l q3_l q2_l q1_l q0_l m3_l m2_l m1_l m0_l i3_l i2_l i1_l i0_l
+ hold_l en_l pd_l fast_l lock_l done_l fail_l r7_l r6_l r5_l r4_l r3_l r2_l r1_l r0_l] rungyro_logic

acodes [b3_l b2_l b1_l b0_l q4_l q3_l q2_l q1_l q0_l m3_l m2_l m1_l m0_l i3_l i2_l i1_l i0_l
+ hold_l en_l pd_l fast_l lock_l done_l fail_l]
+ [band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 m3 m2 m1 m0 icode3 icode2 icode1 icode0
+ hold en pd fast lock cal_done cal_fail] rungyro_drive

xanalog vdd vss ref clk_out pd fast en hold band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ m0 m1 m2 m3 icode0 icode1 icode2 icode3 fb_d up_d dn_d wide_d rungyro_analog
.ends rungyro_core


* The PLL with its calibration logic, register port and monitors, pin for pin
.subckt rungyro_pll vdd vss ref clk_out rst_n wr addr3 addr2 addr1 addr0
+ wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0
+ rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 lock cal_done cal_fail
xcore vdd vss ref clk_out rst_n wr addr3 addr2 addr1 addr0 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0
+ r7_l r6_l r5_l r4_l r3_l r2_l r1_l r0_l lock cal_done cal_fail fb_d up_d dn_d wide_d rungyro_core
aread [r7_l r6_l r5_l r4_l r3_l r2_l r1_l r0_l] [rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0]
+ rungyro_drive
amonitor [fb_d up_d dn_d wide_d] [fb up dn wide] rungyro_monitor
.ends rungyro_pll
