* cml2cmos testbench: output buffer at 4 and 6 GHz, divider converter at 2 GHz
.include header.spice
.include cells.spice

vsup vdd 0 {vdd}
vsupbuf vddbuf 0 {vdd}
vsupconv vddconv 0 {vdd}

* bias stand-in
ibias vdd ib_buf 20u
Nbias ib_buf ib_buf 0 0 nmos_lvt nfin=4
Cw_ib_buf ib_buf 0 {1f*wire_scale}

* 150 mVpp differential at 0.42 V behind 100 ohm, one pair for each instance
vbufp srcbufp 0 SIN(0.42 0.0375 4e9 0 0)
vbufn srcbufn 0 SIN(0.42 -0.0375 4e9 0 0)
Rbufp srcbufp bufp 100
Rbufn srcbufn bufn 100
Cw_bufp bufp 0 {2f*wire_scale}
Cw_bufn bufn 0 {2f*wire_scale}

vconvp srcconvp 0 SIN(0.42 0.0375 2e9 0 0)
vconvn srcconvn 0 SIN(0.42 -0.0375 2e9 0 0)
Rconvp srcconvp convp 100
Rconvn srcconvn convn 100
Cw_convp convp 0 {1f*wire_scale}
Cw_convn convn 0 {1f*wire_scale}

* output buffer into clk_out
xbuf vddbuf 0 bufp bufn clk_out ib_buf cml2cmos
Cw_clk_out clk_out 0 {2f*wire_scale}
Cload_clk_out clk_out 0 10f

* divider converter into the counter clock input
xconv vddconv 0 convp convn clk ib_buf cml2cmos
Cw_clk clk 0 {1f*wire_scale}
Cload_clk clk 0 1f

.options acct method=trap

.control
let freqs = vector(3)
let freqs[0] = 4e9
let freqs[1] = 6e9
let freqs[2] = 2e9
let k = 0
while k < 3
  let f = freqs[k]
  alter @vbufp[sin] = [ 0.42 0.0375 $&f 0 0 ]
  alter @vbufn[sin] = [ 0.42 -0.0375 $&f 0 0 ]
  alter @vconvp[sin] = [ 0.42 0.0375 $&f 0 0 ]
  alter @vconvn[sin] = [ 0.42 -0.0375 $&f 0 0 ]
  tran 0.5p 3n 0 0.5p
  echo
  let vh = mean(v(vdd))/2
  let v20 = mean(v(vdd))*0.2
  let v80 = mean(v(vdd))*0.8

  * buffer duty, edges and supply
  meas tran brise when v(clk_out)=$&vh rise=4
  meas tran bfall when v(clk_out)=$&vh fall=1 td=$&brise
  meas tran bnext when v(clk_out)=$&vh rise=5
  meas tran r20 when v(clk_out)=$&v20 rise=4
  meas tran r80 when v(clk_out)=$&v80 rise=4
  meas tran f80 when v(clk_out)=$&v80 fall=4
  meas tran f20 when v(clk_out)=$&v20 fall=4
  meas tran ibuf avg i(vsupbuf) from=1.5n to=3n
  let buf_duty = 100*(bfall - brise)/(bnext - brise)
  let buf_rise = (r80 - r20)*1e12
  let buf_fall = (f20 - f80)*1e12
  let buf_power = -ibuf*mean(v(vddbuf))*1e3

  * converter duty and supply
  meas tran crise when v(clk)=$&vh rise=4
  meas tran cfall when v(clk)=$&vh fall=1 td=$&crise
  meas tran cnext when v(clk)=$&vh rise=5
  meas tran iconv avg i(vsupconv) from=1.5n to=3n
  let conv_duty = 100*(cfall - crise)/(cnext - crise)
  let conv_power = -iconv*mean(v(vddconv))*1e3

  if k = 0
    let buf_duty_4g_pct = buf_duty
    let buf_rise_4g_ps = buf_rise
    let buf_fall_4g_ps = buf_fall
    let buf_power_4g_mw = buf_power
    let conv_duty_4g_pct = conv_duty
    let conv_power_4g_mw = conv_power
    print buf_duty_4g_pct buf_rise_4g_ps buf_fall_4g_ps buf_power_4g_mw conv_duty_4g_pct conv_power_4g_mw
  end
  if k = 1
    let buf_duty_6g_pct = buf_duty
    let buf_rise_6g_ps = buf_rise
    let buf_fall_6g_ps = buf_fall
    let buf_power_6g_mw = buf_power
    print buf_duty_6g_pct buf_rise_6g_ps buf_fall_6g_ps buf_power_6g_mw
  end
  if k = 2
    let conv_duty_2g_pct = conv_duty
    let conv_power_2g_mw = conv_power
    print conv_duty_2g_pct conv_power_2g_mw
  end
  let k = k + 1
end

* rest level with the clock stopped
op
echo
let rest_out_v = v(clk)
let rest_a2_v = v(xconv.a2)
print rest_out_v rest_a2_v
rusage all
.endc
.end
