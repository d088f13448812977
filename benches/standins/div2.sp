* div2 stand-in: comparator on the differential input and an event divider
.subckt div2 vdd vss inp inn outp outn vb_cml
bd d vss v = v(inp) - v(inn) + 0.35
aadc [d] [dd] cmp
.model cmp adc_bridge(in_low=0.349 in_high=0.351 rise_delay=1e-12 fall_delay=1e-12)
adiv dd q half
.model half d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=5e-12 fall_delay=5e-12)
ainv q qb inv
.model inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
adac [q qb] [outp outn] cml
.model cml dac_bridge(out_low=0.3 out_high=0.6 out_undef=0.45 t_rise=10e-12 t_fall=10e-12)
icml vdd vss 1m
.ends div2
