* div2 testbench: 100 mVpp clock at 3, 8 and 8.5 GHz, then a stopped clock
.include header.spice
.include cells.spice

vsup vdd 0 {vdd}
vsupdiv vdddiv 0 {vdd}

* bias stand-in
ibias vdd vb_cml 20u
Nbias vb_cml vb_cml 0 0 nmos_lvt nfin=4
Cw_vb_cml vb_cml 0 {1f*wire_scale}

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
xconv vdd 0 outp outn clk vb_cml cml2cmos
Cw_clk clk 0 {1f*wire_scale}
Cload_clk clk 0 1f

* The loop is symmetric, so a noiseless run from the DC point would sit at
* balance forever. Start it from one state.
.ic v(outp)=0.6 v(outn)=0.5

.options acct method=trap

.control
let freqs = vector(3)
let freqs[0] = 3e9
let freqs[1] = 8e9
let freqs[2] = 8.5e9
let k = 0
while k < 3
  let f = freqs[k]
  alter @vclkp[sin] = [ 0.42 0.025 $&f 0 0 ]
  alter @vclkn[sin] = [ 0.42 -0.025 $&f 0 0 ]
  tran 1p 4n 0 1p
  echo
  let d = v(outp) - v(outn)
  meas tran t1 when d=0 rise=2
  meas tran t2 when d=0 rise=4
  meas tran dmax max d from=2n to=4n
  meas tran dmin min d from=2n to=4n
  meas tran isup avg i(vsupdiv) from=2n to=4n
  let fout_ghz = 2/(t2 - t1)/1e9
  let ratio = f/(fout_ghz*1e9)
  let swing_diff_vpp = dmax - dmin
  let power_mw = -isup*mean(v(vdddiv))*1e3
  if k = 0
    let fout_3g_ghz = fout_ghz
    let ratio_3g = ratio
    let swing_3g_vpp = swing_diff_vpp
    print fout_3g_ghz ratio_3g swing_3g_vpp
  end
  if k = 1
    let fout_8g_ghz = fout_ghz
    let ratio_8g = ratio
    let swing_8g_vpp = swing_diff_vpp
    let power_8g_mw = power_mw
    print fout_8g_ghz ratio_8g swing_8g_vpp power_8g_mw
  end
  if k = 2
    let fout_8g5_ghz = fout_ghz
    let ratio_8g5 = ratio
    let swing_8g5_vpp = swing_diff_vpp
    print fout_8g5_ghz ratio_8g5 swing_8g5_vpp
  end
  let k = k + 1
end

* stopped clock: 3 GHz dying out within 1 ns, then 5 ns counted
alter @vclkp[sin] = [ 0.42 0.025 3e9 0 5e9 ]
alter @vclkn[sin] = [ 0.42 -0.025 3e9 0 5e9 ]
tran 1p 6.5n 1.5n 1p
echo
let d = v(outp) - v(outn)
let high = d gt 0
let n = length(high)
let steps = high[1,n-1] - high[0,n-2]
let toggles_zero_input = mean(abs(steps))*length(steps)
meas tran dzero avg d
let zero_state_v = dzero

print toggles_zero_input zero_state_v
rusage all
.endc
.end
