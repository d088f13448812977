* cml2cmos testbench: output buffer and feedback converter from 2 to 8 GHz, converter offset and noise, loads on a tank at rest

vsup vdd 0 {vdd}
vsupbuf vddbuf 0 {vdd}
vsupconv vddconv 0 {vdd}

* bias block, powered up with its filter in
vpd pd 0 0
xbias vdd 0 pd 0 ib_vco ib_cp vb_cml ib_buf bias
Cw_ib_vco ib_vco 0 {1f*wire_scale}
Cw_ib_cp ib_cp 0 {1f*wire_scale}
Cw_vb_cml vb_cml 0 {1f*wire_scale}
Cw_ib_buf ib_buf 0 {1f*wire_scale}

* output buffer: 150 mVpp differential at 0.42 V behind 100 ohm a side
vbufp srcbufp 0 SIN(0.42 0.0375 4e9 0 0)
vbufn srcbufn 0 SIN(0.42 -0.0375 4e9 0 0)
Rbufp srcbufp bufp 100
Rbufn srcbufn bufn 100
Cw_bufp bufp 0 {2f*wire_scale}
Cw_bufn bufn 0 {2f*wire_scale}
xbuf vddbuf 0 bufp bufn clk_out ib_buf cml2cmos
Cw_clk_out clk_out 0 {2f*wire_scale}
Cload_clk_out clk_out 0 10f

* feedback converter, driven like the divide-by-2 output: 0.2 V below vdd
* (the smallest divider swing, at ss and -40 C) behind the divider's 2.5 kOhm
vconvp srcconvp vdd PULSE(0 -0.2 0 25p 25p 225p 500p)
vconvn srcconvn vdd PULSE(-0.2 0 0 25p 25p 225p 500p)
Rconvp srcconvp convp {2.5k*res_scale}
Rconvn srcconvn convn {2.5k*res_scale}
Cw_convp convp 0 {1f*wire_scale}
Cw_convn convn 0 {1f*wire_scale}
xconv vddconv 0 convp convn div_clk ib_buf cml2cmos_fb
Cw_div_clk div_clk 0 {1f*wire_scale}
Cload_div_clk div_clk 0 1f

* feedback converter on its own, for its offset and noise: inn at the divider
* output common mode, inp swept
vcmn cmn vdd -0.1
vnoise nzp cmn DC 0 AC 1
Cw_nzp nzp 0 {1f*wire_scale}
Cw_cmn cmn 0 {1f*wire_scale}
xconvn vdd 0 nzp cmn nz_out ib_buf cml2cmos_fb
Cload_nz_out nz_out 0 2f

* tank at rest: 200 fF and 2 kOhm a side at 0.42 V, with its loads (output
* buffer, divide-by-2 and the converter behind it) and a small kick
vtcm tcm 0 0.42
Rtankp tankp tcm 2k
Rtankn tankn tcm 2k
Ctankp tankp 0 200f
Ctankn tankn 0 200f
Cw_tankp tankp 0 {2f*wire_scale}
Cw_tankn tankn 0 {2f*wire_scale}
ikick tankn tankp DC 0 AC 1 PULSE(0 10u 0.2n 10p 10p 10p 100n)
* the same tank bare, for its own admittance
Rrefp refp tcm 2k
Rrefn refn tcm 2k
Crefp refp 0 200f
Crefn refn 0 200f
Cw_refp refp 0 {2f*wire_scale}
Cw_refn refn 0 {2f*wire_scale}
iref refn refp DC 0 AC 1
xbuft vdd 0 tankp tankn clk_rest ib_buf cml2cmos
Cw_clk_rest clk_rest 0 {2f*wire_scale}
Cload_clk_rest clk_rest 0 10f
xdivt vdd 0 tankp tankn divt_p divt_n vb_cml div2
Cw_divt_p divt_p 0 {1f*wire_scale}
Cw_divt_n divt_n 0 {1f*wire_scale}
xconvt vdd 0 divt_p divt_n div_clk_rest ib_buf cml2cmos_fb
Cw_div_clk_rest div_clk_rest 0 {1f*wire_scale}
Cload_div_clk_rest div_clk_rest 0 1f
* The preamplifier of the divide-by-2 is bistable, and a symmetric netlist
* finds its balanced operating point, which is not a state it rests in and
* holds a real right-half-plane pole of its own. 5 uA out of one output (a few
* mV of its swing) leaves the latched states as the only operating points, so
* the small-signal runs see the tank as it rests.
iselect xdivt.cn 0 5u
.ic v(divt_p)=0.7 v(divt_n)=0.4

.options acct method=trap

.control
* Converter offset: the input difference at which its output crosses vdd/2.
* The noise is the output noise at that point over the low-frequency gain
* there, so the ratio tells how far zero input sits from a noise edge. Noise
* runs before the save list, which would leave it no vectors.
dc vnoise -0.25 0.25 0.5m
let vhalf = mean(v(vdd))/2
let vout = v(nz_out)
meas dc conv_offset when vout=$&vhalf
meas dc conv_rest_out_v find vout at=0
set offset_v = "$&conv_offset"
echo conv_rest_out_v = $&conv_rest_out_v
alter vnoise dc = $offset_v
noise v(nz_out) vnoise dec 20 1meg 100g
setplot noise1
let conv_gain = abs(onoise_spectrum[0]/inoise_spectrum[0])
set gain_v = "$&conv_gain"
setplot noise2
let conv_offset_mv = $offset_v*1e3
let conv_noise_uv = onoise_total/$gain_v*1e6
let conv_offset_over_noise = abs(conv_offset_mv)*1e3/conv_noise_uv
echo conv_offset_mv = $&conv_offset_mv
echo conv_gain = $gain_v
echo conv_noise_uv = $&conv_noise_uv
echo conv_offset_over_noise = $&conv_offset_over_noise
setplot const

save v(clk_out) v(div_clk) v(vdd) i(vsupbuf) i(vsupconv) v(xconv.tail) @n.xconv.ntail[vdssat]
+ v(tankp) v(tankn) v(refp) v(refn) v(clk_rest) v(div_clk_rest) v(nz_out)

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
  let half = 0.5/f - 25p
  let period = 1/f
  alter @vbufp[sin] = [ 0.42 0.0375 $&f 0 0 ]
  alter @vbufn[sin] = [ 0.42 -0.0375 $&f 0 0 ]
  alter @vconvp[pulse] = [ 0 -0.2 0 25p 25p $&half $&period ]
  alter @vconvn[pulse] = [ -0.2 0 0 25p 25p $&half $&period ]
  tran 1p 3n 0 1p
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
  let hc = v(div_clk) gt vh
  let cperiods = mean((hc[1,n-1] gt hc[0,n-2]) * late[1,n-1])*(n - 1)
  let expected = f*1.5n
  meas tran clow min v(div_clk) from=1.5n to=3n
  meas tran chigh max v(div_clk) from=1.5n to=3n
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
  let buf_power = -ibuf*mean(v(vdd))*1e3

  * converter duty and supply
  let conv_duty = 0
  if abs(cperiods - expected) < 1.01
    meas tran crise when v(div_clk)=$&vh rise=1 td=1.5n
    meas tran cfall when v(div_clk)=$&vh fall=1 td=$&crise
    meas tran cnext when v(div_clk)=$&vh rise=2 td=1.5n
    let conv_duty = 100*(cfall - crise)/(cnext - crise)
  end
  meas tran iconv avg i(vsupconv) from=1.5n to=3n
  let conv_power = -iconv*mean(v(vdd))*1e3

  * converter tail: least Vds - Vdsat over the last 1.5 ns
  let margin = vecmin((v(xconv.tail) - @n.xconv.ntail[vdssat])*late + 1 - late)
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

* Loads on the tank at rest. The differential admittance of the tank with
* its loads, less that of the bare copy, is what the loads add.
* A load conductance above zero at every frequency means the loads absorb
* power, so with a tank at rest they cannot make a mode grow.
ac dec 40 10meg 50g
let ztank = v(tankp) - v(tankn)
let yload = 1/ztank - 1/(v(refp) - v(refn))
let gload = real(yload)*1e6
let cload = imag(yload)/(2*pi*real(frequency))*1e15
let load_conductance_min_us = vecmin(gload)
let load_capacitance_min_ff = vecmin(cload)
let load_capacitance_max_ff = vecmax(cload)
echo load_conductance_min_us = $&load_conductance_min_us
echo load_capacitance_min_ff = $&load_capacitance_min_ff
echo load_capacitance_max_ff = $&load_capacitance_max_ff

* The kick leaves about 2 mV across the tank, which may toggle the outputs
* once. Rail crossings count outputs that pass 20 % and 80 % of vdd after
* 2 ns, when the tank should be back at rest.
tran 1p 4n 0 1p
echo
let dt = abs(v(tankp) - v(tankn))
meas tran early max dt from=0.4n to=1.2n
meas tran later max dt from=3.2n to=4n
let tank_decay = later/early
let n = length(time)
let v20 = mean(v(vdd))*0.2
let v80 = mean(v(vdd))*0.8
let hr = v(clk_rest) gt v80
let lr = v(clk_rest) lt v20
let hd = v(div_clk_rest) gt v80
let ld = v(div_clk_rest) lt v20
let start = time ge 2n
let crossings = (hr[1,n-1] gt hr[0,n-2]) + (lr[1,n-1] gt lr[0,n-2])
let buf_rest_crossings = mean(crossings*start[1,n-1])*(n - 1)
let crossings = (hd[1,n-1] gt hd[0,n-2]) + (ld[1,n-1] gt ld[0,n-2])
let conv_rest_crossings = mean(crossings*start[1,n-1])*(n - 1)
let rest_crossings = buf_rest_crossings + conv_rest_crossings
let tank_kick_mv = early*1e3
echo tank_kick_mv = $&tank_kick_mv
echo tank_decay = $&tank_decay
echo buf_rest_crossings = $&buf_rest_crossings
echo conv_rest_crossings = $&conv_rest_crossings
echo rest_crossings = $&rest_crossings

* power-down: supply current of each instance with the bias block off
alter vpd dc = 0.7
op
let buf_pd_ua = -i(vsupbuf)*1e6
let conv_pd_ua = -i(vsupconv)*1e6
echo buf_pd_ua = $&buf_pd_ua
echo conv_pd_ua = $&conv_pd_ua
rusage all
.endc
.end
