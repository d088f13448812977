* counter stand-in: event divider by {standin_m} (the m pins are read when the deck is written)
.subckt counter vdd vss clk m0 m1 m2 m3 out
aadc [clk] [c] cmp
.model cmp adc_bridge(in_low={standin_half} in_high={standin_half} rise_delay=1e-12 fall_delay=1e-12)
adiv c q divm
.model divm d_fdiv(div_factor={standin_m} high_cycles=1 i_count=0 rise_delay=20e-12 fall_delay=20e-12)
adac [q] [out] cmos
.model cmos dac_bridge(out_low=0 out_high={standin_vdd} out_undef={standin_half} t_rise=15e-12 t_fall=15e-12)
.ends counter
