* vco block testbench: one band, one trim, control at the centre
.include header.spice
.include cells.spice

.param band=8 trim=24 vdiff=0

* The supply and every static level ramp up from 0 in 1 ns and the run starts
* with uic, like the loop bench.
vsupply vdd 0 pwl(0 0 1n {vdd})

* the real bias block, filter bypassed as in calibration
vpd pd 0 0
vfast fast 0 pwl(0 0 1n {vdd})
xbias vdd 0 pd fast ib_vco ib_cp vb_cml ib_buf bias
Cw_ib_vco ib_vco 0 {1f*wire_scale}

* control at 0.45 V common mode behind the filter's R1
vctl_p vcp_src 0 pwl(0 0 1n {0.45+vdiff/2})
vctl_n vcn_src 0 pwl(0 0 1n {0.45-vdiff/2})
Rctl_p vcp_src vcp {15k*res_scale}
Rctl_n vcn_src vcn {15k*res_scale}
Cctl_p vcp 0 {1f*wire_scale}
Cctl_n vcn 0 {1f*wire_scale}

* codes as static CMOS levels
venable en 0 pwl(0 0 12n 0 12.02n {vdd})
vb0 band0 0 pwl(0 0 1n {vdd*(band-2*floor(band/2))})
vb1 band1 0 pwl(0 0 1n {vdd*(floor(band/2)-2*floor(band/4))})
vb2 band2 0 pwl(0 0 1n {vdd*(floor(band/4)-2*floor(band/8))})
vb3 band3 0 pwl(0 0 1n {vdd*floor(band/8)})
vt0 trim0 0 pwl(0 0 1n {vdd*(trim-2*floor(trim/2))})
vt1 trim1 0 pwl(0 0 1n {vdd*(floor(trim/2)-2*floor(trim/4))})
vt2 trim2 0 pwl(0 0 1n {vdd*(floor(trim/4)-2*floor(trim/8))})
vt3 trim3 0 pwl(0 0 1n {vdd*(floor(trim/8)-2*floor(trim/16))})
vt4 trim4 0 pwl(0 0 1n {vdd*floor(trim/16)})

xvco vdd 0 en outp outn vcp vcn band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 ib_vco vco

* port load: wire, the divide-by-2 and the output buffer, biased by the bias block
Cw_outp outp 0 {2f*wire_scale}
Cw_outn outn 0 {2f*wire_scale}
xdiv vdd 0 outp outn div_p div_n vb_cml div2
Cw_div_p div_p 0 {1f*wire_scale}
Cw_div_n div_n 0 {1f*wire_scale}
xbuf vdd 0 outp outn clk_out ib_buf cml2cmos
Cw_clk_out clk_out 0 {10f*wire_scale}

.options acct method=trap
.control
tran 2p 34n 0 2p uic
let vd = v(outp) - v(outn)
* start: first time the swing passes 50 mV, from en
meas tran t_swing when vd=0.05 rise=1 td=12n
let start_ns = (t_swing - 12e-9)*1e9
meas tran t_first when vd=0 rise=1 td=31n
meas tran t_last when vd=0 rise=6 td=31n
let freq_ghz = 5/(t_last - t_first)/1e9
meas tran vd_max max vd from=32n to=34n
meas tran vd_min min vd from=32n to=34n
let amp_mvpp = (vd_max - vd_min)*1e3
meas tran isupply avg i(vsupply) from=32n to=34n
let supply_ua = -isupply*1e6
meas tran cm_v avg v(xvco.sense) from=32n to=34n
meas tran vtail avg v(xvco.tail) from=32n to=34n
meas tran vptail avg v(xvco.ptail) from=32n to=34n
meas tran vsup avg v(vdd) from=32n to=34n
* tail margin proxy: the smaller Vds of the NMOS and PMOS tails
let ptail_vds = vsup - vptail
let tail_margin_mv = vtail*1e3
if ptail_vds < vtail
  let tail_margin_mv = ptail_vds*1e3
end
print start_ns
print freq_ghz
print amp_mvpp
print supply_ua
print cm_v
print tail_margin_mv
.endc
.end
