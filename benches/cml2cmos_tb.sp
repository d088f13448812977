* cml2cmos testbench: output buffer and divider converter from 2 to 8 GHz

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
save v(clk_out) v(clk) v(vdd) v(vddbuf) v(vddconv) v(xconv.a2) i(vsupbuf) i(vsupconv) v(xbuf.s1) v(xbuf.s2) v(xconv.s1) v(xconv.s2)
+ @n.xbuf.nt1[vdssat] @n.xbuf.nt2[vdssat] @n.xconv.nt1[vdssat] @n.xconv.nt2[vdssat]

* Both instances see the same frequency in each run. Each output is judged by
* counting its periods over the last 1.5 ns, so a stage that stops gives a
* wrong ratio rather than a failed measure. conv_fmax_ghz is the highest
* frequency below which the converter follows every input period rail to rail.
let freqs = vector(5)
let freqs[0] = 2e9
let freqs[1] = 4e9
let freqs[2] = 5e9
let freqs[3] = 6e9
let freqs[4] = 8e9
let conv_fmax_ghz = 0
let following = 1
let tail_margin_mv = 1e3
let k = 0
while k < 5
  let f = freqs[k]
  alter @vbufp[sin] = [ 0.42 0.0375 $&f 0 0 ]
  alter @vbufn[sin] = [ 0.42 -0.0375 $&f 0 0 ]
  alter @vconvp[sin] = [ 0.42 0.0375 $&f 0 0 ]
  alter @vconvn[sin] = [ 0.42 -0.0375 $&f 0 0 ]
  tran 0.5p 3n 0 0.5p
  echo
  let in_ghz = f/1e9
  let vh = mean(v(vdd))/2
  let v20 = mean(v(vdd))*0.2
  let v80 = mean(v(vdd))*0.8
  let late = time ge 1.5n

  * periods of each output over the last 1.5 ns, against the input's
  let n = length(time)
  let hb = v(clk_out) gt vh
  let bperiods = mean((hb[1,n-1] gt hb[0,n-2]) * late[1,n-1])*(n - 1)
  let hc = v(clk) gt vh
  let cperiods = mean((hc[1,n-1] gt hc[0,n-2]) * late[1,n-1])*(n - 1)
  let expected = f*1.5n
  meas tran clow min v(clk) from=1.5n to=3n
  meas tran chigh max v(clk) from=1.5n to=3n
  let rail = (clow lt v20) * (chigh gt v80)
  if abs(cperiods - expected) < 1.01
    if rail = 1
      if following = 1
        let conv_fmax_ghz = in_ghz
      end
    else
      let following = 0
    end
  else
    let following = 0
  end

  * buffer duty, edges and supply
  let buf_duty = 0
  let buf_rise = 0
  let buf_fall = 0
  if abs(bperiods - expected) < 1.01
    meas tran brise when v(clk_out)=$&vh rise=1 td=1.5n
    meas tran bfall when v(clk_out)=$&vh fall=1 td=$&brise
    meas tran bnext when v(clk_out)=$&vh rise=2 td=1.5n
    meas tran r20 when v(clk_out)=$&v20 rise=1 td=1.5n
    meas tran r80 when v(clk_out)=$&v80 rise=1 td=$&r20
    meas tran f80 when v(clk_out)=$&v80 fall=1 td=1.5n
    meas tran f20 when v(clk_out)=$&v20 fall=1 td=$&f80
    let buf_duty = 100*(bfall - brise)/(bnext - brise)
    let buf_rise = (r80 - r20)*1e12
    let buf_fall = (f20 - f80)*1e12
  end
  meas tran ibuf avg i(vsupbuf) from=1.5n to=3n
  let buf_power = -ibuf*mean(v(vddbuf))*1e3

  * converter duty and supply
  let conv_duty = 0
  if abs(cperiods - expected) < 1.01
    meas tran crise when v(clk)=$&vh rise=1 td=1.5n
    meas tran cfall when v(clk)=$&vh fall=1 td=$&crise
    meas tran cnext when v(clk)=$&vh rise=2 td=1.5n
    let conv_duty = 100*(cfall - crise)/(cnext - crise)
  end
  meas tran iconv avg i(vsupconv) from=1.5n to=3n
  let conv_power = -iconv*mean(v(vddconv))*1e3

  * tails: least Vds - Vdsat over the last 1.5 ns
  let m1 = vecmin((v(xbuf.s1) - @n.xbuf.nt1[vdssat])*late + 1 - late)
  let m2 = vecmin((v(xbuf.s2) - @n.xbuf.nt2[vdssat])*late + 1 - late)
  let m3 = vecmin((v(xconv.s1) - @n.xconv.nt1[vdssat])*late + 1 - late)
  let m4 = vecmin((v(xconv.s2) - @n.xconv.nt2[vdssat])*late + 1 - late)
  let margin = m1
  if m2 < margin
    let margin = m2
  end
  if m3 < margin
    let margin = m3
  end
  if m4 < margin
    let margin = m4
  end
  if margin*1e3 < tail_margin_mv
    let tail_margin_mv = margin*1e3
  end

  echo buf_duty_{$&in_ghz}g_pct = $&buf_duty
  echo buf_rise_{$&in_ghz}g_ps = $&buf_rise
  echo buf_fall_{$&in_ghz}g_ps = $&buf_fall
  echo buf_power_{$&in_ghz}g_mw = $&buf_power
  echo conv_duty_{$&in_ghz}g_pct = $&conv_duty
  echo conv_power_{$&in_ghz}g_mw = $&conv_power
  let k = k + 1
end
echo conv_fmax_ghz = $&conv_fmax_ghz
echo tail_margin_mv = $&tail_margin_mv

* rest level with the clock stopped
op
echo
let rest_out_v = v(clk)
let rest_a2_v = v(xconv.a2)
print rest_out_v rest_a2_v
rusage all
.endc
.end
