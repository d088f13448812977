* TSPC feedback counter, divide by 8 to 12 (pulse swallow around a 2/3 prescaler)

.subckt counter vdd vss clk m0 m1 m2 m3 out

* prescaler flop a: pa <= nor(pa, swallow)
Npa1 pa_u1 pa vdd vdd pmos_lvt nfin=2          $ 2 fins: three-high stack at full clock rate
Npa2 pa_u2 swallow pa_u1 vdd pmos_lvt nfin=2   $ 2 fins: same stack
Npa3 pa_x clk pa_u2 vdd pmos_lvt nfin=2        $ 2 fins: same stack
Npa4 pa_x pa vss vss nmos_lvt nfin=1           $ 1 fin: single pull-down is fast enough
Npa5 pa_x swallow vss vss nmos_lvt nfin=1      $ 1 fin: as Npa4
Npa6 pa_y clk vdd vdd pmos_lvt nfin=1          $ 1 fin: precharge has half a period
Npa7 pa_y pa_x pa_d1 vss nmos_lvt nfin=2       $ 2 fins: evaluate must finish before pa_x moves
Npa8 pa_d1 clk vss vss nmos_lvt nfin=2         $ 2 fins: as Npa7
Npa9 pa pa_y vdd vdd pmos_lvt nfin=2           $ 2 fins: drives flop b, counter clock and the swallow loop
Npa10 pa clk pa_d2 vss nmos_lvt nfin=2         $ 2 fins: as Npa9
Npa11 pa_d2 pa_y vss vss nmos_lvt nfin=2       $ 2 fins: as Npa9

* prescaler flop b: pb <= not pa
Npb1 pb_u1 pa vdd vdd pmos_lvt nfin=2          $ 2 fins: two-high stack at full clock rate
Npb2 pb_x clk pb_u1 vdd pmos_lvt nfin=2        $ 2 fins: same stack
Npb3 pb_x pa vss vss nmos_lvt nfin=1           $ 1 fin: single pull-down
Npb4 pb_y clk vdd vdd pmos_lvt nfin=1          $ 1 fin: precharge has half a period
Npb5 pb_y pb_x pb_d1 vss nmos_lvt nfin=2       $ 2 fins: evaluate before pb_x moves
Npb6 pb_d1 clk vss vss nmos_lvt nfin=2         $ 2 fins: as Npb5
Npb7 pb pb_y vdd vdd pmos_lvt nfin=1           $ 1 fin: light load (swallow gate)
Npb8 pb clk pb_d2 vss nmos_lvt nfin=1          $ 1 fin: as Npb7
Npb9 pb_d2 pb_y vss vss nmos_lvt nfin=1        $ 1 fin: as Npb7

* swallow = mode and not pb, so the prescaler adds a clock in that cycle
Nsw1 sw_u1 mode_b vdd vdd pmos_lvt nfin=2      $ 2 fins: series pull-up in the prescaler loop
Nsw2 swallow pb sw_u1 vdd pmos_lvt nfin=2      $ 2 fins: as Nsw1
Nsw3 swallow mode_b vss vss nmos_lvt nfin=1    $ 1 fin: single pull-down
Nsw4 swallow pb vss vss nmos_lvt nfin=1        $ 1 fin: single pull-down

* cycle counter bit 0, toggles on each prescaler cycle
Nca1 ca_u1 c0 vdd vdd pmos_lvt nfin=1          $ 1 fin: runs at a third of the clock or less
Nca2 ca_x pa ca_u1 vdd pmos_lvt nfin=1         $ 1 fin: as Nca1
Nca3 ca_x c0 vss vss nmos_lvt nfin=1           $ 1 fin: as Nca1
Nca4 ca_y pa vdd vdd pmos_lvt nfin=1           $ 1 fin: as Nca1
Nca5 ca_y ca_x ca_d1 vss nmos_lvt nfin=1       $ 1 fin: as Nca1
Nca6 ca_d1 pa vss vss nmos_lvt nfin=1          $ 1 fin: as Nca1
Nca7 c0 ca_y vdd vdd pmos_lvt nfin=1           $ 1 fin: as Nca1
Nca8 c0 pa ca_d2 vss nmos_lvt nfin=1           $ 1 fin: as Nca1
Nca9 ca_d2 ca_y vss vss nmos_lvt nfin=1        $ 1 fin: as Nca1

* cycle counter bit 1, toggles on c0 rising
Ncb1 cb_u1 c1 vdd vdd pmos_lvt nfin=1          $ 1 fin: runs at a sixth of the clock or less
Ncb2 cb_x c0 cb_u1 vdd pmos_lvt nfin=1         $ 1 fin: as Ncb1
Ncb3 cb_x c1 vss vss nmos_lvt nfin=1           $ 1 fin: as Ncb1
Ncb4 cb_y c0 vdd vdd pmos_lvt nfin=1           $ 1 fin: as Ncb1
Ncb5 cb_y cb_x cb_d1 vss nmos_lvt nfin=1       $ 1 fin: as Ncb1
Ncb6 cb_d1 c0 vss vss nmos_lvt nfin=1          $ 1 fin: as Ncb1
Ncb7 c1 cb_y vdd vdd pmos_lvt nfin=1           $ 1 fin: as Ncb1
Ncb8 c1 c0 cb_d2 vss nmos_lvt nfin=1           $ 1 fin: as Ncb1
Ncb9 cb_d2 cb_y vss vss nmos_lvt nfin=1        $ 1 fin: as Ncb1
Ncb10 c1_b c1 vdd vdd pmos_lvt nfin=1          $ 1 fin: static, slow path
Ncb11 c1_b c1 vss vss nmos_lvt nfin=1          $ 1 fin: static, slow path

* mode_b = not (m2 or m1.c1 or m0.c0.c1_b); m3 is 1 in every ratio from 8 to 12
Nmd1 md_u1 m2 vdd vdd pmos_lvt nfin=1          $ 1 fin: has at least two clocks to settle
Nmd2 md_u2 m1 md_u1 vdd pmos_lvt nfin=1        $ 1 fin: as Nmd1
Nmd3 md_u2 c1 md_u1 vdd pmos_lvt nfin=1        $ 1 fin: as Nmd1
Nmd4 mode_b m0 md_u2 vdd pmos_lvt nfin=1       $ 1 fin: as Nmd1
Nmd5 mode_b c0 md_u2 vdd pmos_lvt nfin=1       $ 1 fin: as Nmd1
Nmd6 mode_b c1_b md_u2 vdd pmos_lvt nfin=1     $ 1 fin: as Nmd1
Nmd7 mode_b m2 vss vss nmos_lvt nfin=1         $ 1 fin: as Nmd1
Nmd8 mode_b m1 md_d1 vss nmos_lvt nfin=1       $ 1 fin: as Nmd1
Nmd9 md_d1 c1 vss vss nmos_lvt nfin=1          $ 1 fin: as Nmd1
Nmd10 mode_b m0 md_d2 vss nmos_lvt nfin=1      $ 1 fin: as Nmd1
Nmd11 md_d2 c0 md_d3 vss nmos_lvt nfin=1       $ 1 fin: as Nmd1
Nmd12 md_d3 c1_b vss vss nmos_lvt nfin=1       $ 1 fin: as Nmd1

* output retime: held <= nand(c1, c0), one clock after the counter reaches 11
Nrt1 rt_u1 c1 vdd vdd pmos_lvt nfin=1          $ 1 fin: decode has a whole clock to settle
Nrt2 rt_u1 c0 vdd vdd pmos_lvt nfin=1          $ 1 fin: as Nrt1
Nrt3 rt_x clk rt_u1 vdd pmos_lvt nfin=1        $ 1 fin: as Nrt1
Nrt4 rt_x c1 rt_d1 vss nmos_lvt nfin=1         $ 1 fin: as Nrt1
Nrt5 rt_d1 c0 vss vss nmos_lvt nfin=1          $ 1 fin: as Nrt1
Nrt6 rt_y clk vdd vdd pmos_lvt nfin=1          $ 1 fin: precharge has half a period
Nrt7 rt_y rt_x rt_d2 vss nmos_lvt nfin=4       $ 4 fins: rt_y must fall before held does, or out glitches on every clock
Nrt8 rt_d2 clk vss vss nmos_lvt nfin=4        $ 4 fins: as Nrt7
Nrt9 held rt_y vdd vdd pmos_lvt nfin=1         $ 1 fin: pulls up on the falling edge of out only
Nrt10 held clk rt_d3 vss nmos_lvt nfin=2       $ 2 fins: clock to out timing edge
Nrt11 rt_d3 rt_y vss vss nmos_lvt nfin=2       $ 2 fins: as Nrt10

* output driver
Nout1 out held vdd vdd pmos_lvt nfin=3         $ 3 fins: 2 fF load, short rising edge
Nout2 out held vss vss nmos_lvt nfin=2         $ 2 fins: falling edge is not timed

* wires
Cw_clk clk vss {0.15f*wire_scale}
Cw_m0 m0 vss {0.15f*wire_scale}
Cw_m1 m1 vss {0.15f*wire_scale}
Cw_m2 m2 vss {0.15f*wire_scale}
Cw_m3 m3 vss {0.15f*wire_scale}
Cw_out out vss {0.15f*wire_scale}
Cw_pa pa vss {0.15f*wire_scale}
Cw_pa_u1 pa_u1 vss {0.15f*wire_scale}
Cw_pa_u2 pa_u2 vss {0.15f*wire_scale}
Cw_pa_x pa_x vss {0.15f*wire_scale}
Cw_pa_y pa_y vss {0.15f*wire_scale}
Cw_pa_d1 pa_d1 vss {0.15f*wire_scale}
Cw_pa_d2 pa_d2 vss {0.15f*wire_scale}
Cw_pb pb vss {0.15f*wire_scale}
Cw_pb_u1 pb_u1 vss {0.15f*wire_scale}
Cw_pb_x pb_x vss {0.15f*wire_scale}
Cw_pb_y pb_y vss {0.15f*wire_scale}
Cw_pb_d1 pb_d1 vss {0.15f*wire_scale}
Cw_pb_d2 pb_d2 vss {0.15f*wire_scale}
Cw_swallow swallow vss {0.15f*wire_scale}
Cw_sw_u1 sw_u1 vss {0.15f*wire_scale}
Cw_c0 c0 vss {0.15f*wire_scale}
Cw_ca_u1 ca_u1 vss {0.15f*wire_scale}
Cw_ca_x ca_x vss {0.15f*wire_scale}
Cw_ca_y ca_y vss {0.15f*wire_scale}
Cw_ca_d1 ca_d1 vss {0.15f*wire_scale}
Cw_ca_d2 ca_d2 vss {0.15f*wire_scale}
Cw_c1 c1 vss {0.15f*wire_scale}
Cw_c1_b c1_b vss {0.15f*wire_scale}
Cw_cb_u1 cb_u1 vss {0.15f*wire_scale}
Cw_cb_x cb_x vss {0.15f*wire_scale}
Cw_cb_y cb_y vss {0.15f*wire_scale}
Cw_cb_d1 cb_d1 vss {0.15f*wire_scale}
Cw_cb_d2 cb_d2 vss {0.15f*wire_scale}
Cw_mode_b mode_b vss {0.15f*wire_scale}
Cw_md_u1 md_u1 vss {0.15f*wire_scale}
Cw_md_u2 md_u2 vss {0.15f*wire_scale}
Cw_md_d1 md_d1 vss {0.15f*wire_scale}
Cw_md_d2 md_d2 vss {0.15f*wire_scale}
Cw_md_d3 md_d3 vss {0.15f*wire_scale}
Cw_held held vss {0.15f*wire_scale}
Cw_rt_u1 rt_u1 vss {0.15f*wire_scale}
Cw_rt_x rt_x vss {0.15f*wire_scale}
Cw_rt_y rt_y vss {0.15f*wire_scale}
Cw_rt_d1 rt_d1 vss {0.15f*wire_scale}
Cw_rt_d2 rt_d2 vss {0.15f*wire_scale}
Cw_rt_d3 rt_d3 vss {0.15f*wire_scale}

.ends counter
