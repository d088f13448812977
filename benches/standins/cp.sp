* cp stand-in: switched currents, a CMFB conductance and a hold conductance
.subckt cp vdd vss up upb dn dnb outp outn icode0 icode1 icode2 icode3 hold ib_cp
.param iu=1.25u
bcode k vss v = (v(icode0)>0.35) + 2*(v(icode1)>0.35) + 4*(v(icode2)>0.35) + 8*(v(icode3)>0.35)
bp vss outp i = iu*v(k)*((v(up) - v(dn))/v(vdd)) + 20u*(0.45 - 0.5*(v(outp) + v(outn)))
+ - 1m*(v(hold)/v(vdd))*(v(outp) - v(outn))
bn vss outn i = -iu*v(k)*((v(up) - v(dn))/v(vdd)) + 20u*(0.45 - 0.5*(v(outp) + v(outn)))
+ + 1m*(v(hold)/v(vdd))*(v(outp) - v(outn))
.ends cp
