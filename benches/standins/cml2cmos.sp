* cml2cmos stand-in: a limiting amplifier with a little output resistance
.subckt cml2cmos vdd vss inp inn out ib_buf
bo o vss v = v(vdd)*(0.5 + 0.5*tanh((v(inp) - v(inn))/5m))
ro o out 500
.ends cml2cmos
