* pfd stand-in: two event flip-flops with a 50 ps reset path
.subckt pfd vdd vss ref fb up upb dn dnb
aadc [ref fb] [r f] cmp
.model cmp adc_bridge(in_low={standin_half} in_high={standin_half} rise_delay=1e-12 fall_delay=1e-12)
aone one high
.model high d_pullup(load=1e-15)
azero zero low
.model low d_pulldown(load=1e-15)
aup one r zero rst u ub ff
adn one f zero rst d db ff
.model ff d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 rise_delay=5e-12 fall_delay=5e-12)
aand [u d] rst both
.model both d_and(rise_delay=50e-12 fall_delay=5e-12)
adac [u ub d db] [up upb dn dnb] cmos
.model cmos dac_bridge(out_low=0 out_high={standin_vdd} out_undef={standin_half} t_rise=15e-12 t_fall=15e-12)
.ends pfd
