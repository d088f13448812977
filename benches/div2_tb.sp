* div2 testbench: 100 mVpp clock from 3 to 16 GHz, then a stopped clock

vsup vdd 0 {vdd}
vsupdiv vdddiv 0 {vdd}

* bias block, powered up with its filter in
xbias vdd 0 0 0 ib_vco ib_cp vb_cml ib_buf bias
Cw_ib_vco ib_vco 0 {1f*wire_scale}
Cw_ib_cp ib_cp 0 {1f*wire_scale}
Cw_vb_cml vb_cml 0 {1f*wire_scale}
Cw_ib_buf ib_buf 0 {1f*wire_scale}

* clock from the tank, 0.42 V common mode, 75 ohm a side
vclkp srcp 0 SIN(0.42 0.025 3e9 0 0)
vclkn srcn 0 SIN(0.42 -0.025 3e9 0 0)
Rsrcp srcp inp 75
Rsrcn srcn inn 75
Cw_inp inp 0 {2f*wire_scale}
Cw_inn inn 0 {2f*wire_scale}

xdiv vdddiv 0 inp inn outp outn vb_cml div2
Cw_outp outp 0 {1f*wire_scale}
Cw_outn outn 0 {1f*wire_scale}

* next stage: converter into the counter clock input
xconv vdd 0 outp outn div_clk ib_buf cml2cmos_fb
Cw_div_clk div_clk 0 {1f*wire_scale}
Cload_div_clk div_clk 0 1f

* The loop is symmetric, so a noiseless run from the DC point would sit at
* balance forever. Start it from one state.
.ic v(outp)=0.6 v(outn)=0.5

.options acct method=trap

.control
save v(outp) v(outn) v(div_clk) v(vdddiv) i(vsupdiv)
+ v(xdiv.ptail) v(xdiv.rtail) v(xdiv.mtail) v(xdiv.stail)
+ @n.xdiv.nptail[vdssat] @n.xdiv.nrtail[vdssat] @n.xdiv.nmtail[vdssat] @n.xdiv.nstail[vdssat]

* Each frequency is judged by counting output periods, so a divider that
* stops or runs wild gives a wrong ratio rather than a failed measure.
* fmax_ghz is the highest frequency below which every point divides by 2.
let freqs = vector(7)
let freqs[0] = 3e9
let freqs[1] = 5e9
let freqs[2] = 8e9
let freqs[3] = 10e9
let freqs[4] = 12e9
let freqs[5] = 14e9
let freqs[6] = 16e9
let fmax_ghz = 0
let dividing = 1
let tail_margin_mv = 1e3
let preamp_margin_mv = 1e3
let master_margin_mv = 1e3
let slave_margin_mv = 1e3
let k = 0
while k < 7
  let f = freqs[k]
  alter @vclkp[sin] = [ 0.42 0.025 $&f 0 0 ]
  alter @vclkn[sin] = [ 0.42 -0.025 $&f 0 0 ]
  tran 1p 4n 0 1p
  echo

  * output periods over the last 2 ns against input periods
  let d = v(outp) - v(outn)
  let late = time ge 2n
  let high = d gt 0
  let n = length(high)
  let rises = (high[1,n-1] gt high[0,n-2]) * late[1,n-1]
  let periods = mean(rises)*length(rises)
  let ratio = 0
  if periods > 2
    meas tran tfirst when d=0 rise=1 td=2n
    meas tran tlast when d=0 rise=last
    let ratio = f*(tlast - tfirst)/(periods - 1)
  end
  let in_ghz = f/1e9
  if abs(ratio - 2) < 0.01
    if dividing = 1
      let fmax_ghz = in_ghz
    end
  else
    let dividing = 0
  end
  meas tran dmax max d from=2n to=4n
  meas tran dmin min d from=2n to=4n
  let swing_vpp = dmax - dmin
  meas tran isup avg i(vsupdiv) from=2n to=4n
  let power_mw = -isup*mean(v(vdddiv))*1e3

  * tails: least Vds - Vdsat over the last 2 ns
  let margin_p = vecmin((v(xdiv.ptail) - @n.xdiv.nptail[vdssat])*late + 1 - late)
  let margin_r = vecmin((v(xdiv.rtail) - @n.xdiv.nrtail[vdssat])*late + 1 - late)
  if margin_r < margin_p
    let margin_p = margin_r
  end
  let margin_m = vecmin((v(xdiv.mtail) - @n.xdiv.nmtail[vdssat])*late + 1 - late)
  let margin_s = vecmin((v(xdiv.stail) - @n.xdiv.nstail[vdssat])*late + 1 - late)
  if margin_p*1e3 < preamp_margin_mv
    let preamp_margin_mv = margin_p*1e3
  end
  if margin_m*1e3 < master_margin_mv
    let master_margin_mv = margin_m*1e3
  end
  if margin_s*1e3 < slave_margin_mv
    let slave_margin_mv = margin_s*1e3
  end
  let margin = margin_p
  if margin_m < margin
    let margin = margin_m
  end
  if margin_s < margin
    let margin = margin_s
  end
  let margin_mv = 1e3*margin
  if margin_mv < tail_margin_mv
    let tail_margin_mv = margin_mv
  end

  echo ratio_{$&in_ghz}g = $&ratio
  echo swing_{$&in_ghz}g_vpp = $&swing_vpp
  echo power_{$&in_ghz}g_mw = $&power_mw
  echo tail_margin_{$&in_ghz}g_mv = $&margin_mv
  let k = k + 1
end
echo fmax_ghz = $&fmax_ghz
echo tail_margin_mv = $&tail_margin_mv
echo preamp_tail_margin_mv = $&preamp_margin_mv
echo master_tail_margin_mv = $&master_margin_mv
echo slave_tail_margin_mv = $&slave_margin_mv

* stopped clock: 3 GHz dying out within 1 ns, then 5 ns counted at the
* divider output and at the converter behind it
alter @vclkp[sin] = [ 0.42 0.025 3e9 0 5e9 ]
alter @vclkn[sin] = [ 0.42 -0.025 3e9 0 5e9 ]
tran 1p 6.5n 1.5n 1p
echo
let d = v(outp) - v(outn)
let high = d gt 0
let n = length(high)
let steps = high[1,n-1] - high[0,n-2]
let toggles_zero_input = mean(abs(steps))*length(steps)
let chigh = v(div_clk) gt mean(v(vdddiv))/2
let csteps = chigh[1,n-1] - chigh[0,n-2]
let div_clk_edges_zero_input = mean(abs(csteps))*length(csteps)
print toggles_zero_input div_clk_edges_zero_input
rusage all
.endc
.end
