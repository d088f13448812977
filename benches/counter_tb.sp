* counter testbench: ratio, out pulse width, clock to out delay, power and top clock

.param fclk=2.5e9
.param bit0=0 bit1=0 bit2=0
.param edge=20p

* supplies, the counter on its own so its current can be read
* Every run starts from zero on every node with the supply ramping in 100 ps,
* because the DC operating point of the dynamic nodes does not converge.
Vsupply vdd 0 PWL(0 0 100p {vdd})
Vcounter vdd_counter 0 PWL(0 0 100p {vdd})

* clock from the converter, 20 ps edges behind 200 ohm
Vclock clk_source 0 PULSE(0 {vdd} 200p {edge} {edge} {0.5/fclk-edge} {1/fclk})
Rclock clk_source clk 200
Cw_clk clk 0 {1f*wire_scale}

* ratio code, static levels from the logic
Vm0 m0 0 {vdd*bit0}
Vm1 m1 0 {vdd*bit1}
Vm2 m2 0 {vdd*bit2}
Vm3 m3 0 {vdd}
Cw_m0 m0 0 {1f*wire_scale}
Cw_m1 m1 0 {1f*wire_scale}
Cw_m2 m2 0 {1f*wire_scale}
Cw_m3 m3 0 {1f*wire_scale}

Xcounter vdd_counter 0 clk m0 m1 m2 m3 out counter

* fb input of the pfd and the wire to it
Cfb out 0 1f
Cw_out out 0 {1f*wire_scale}

.options acct method=trap

.control

* Cases 1 to 3 are the lock clock (2.5 GHz) and the slow clock (1.25 GHz,
* where c1 holds its charge for 4.8 ns). Cases 4 to 9 climb from 6 to
* 8 GHz with M = 8 and 12; fmax_ghz is the highest clock below which both
* ratios divide. Every case counts its own output edges, so a counter that
* stops gives a ratio of 0 rather than a failed measure.
let fmax_ghz = 0
let dividing = 1
* width_min_ps starts at 0 and takes the width of the first case that
* divides, because a large start value would pass the pulse row when none does
let width_min_ps = 0
let lock_case_errors = 0
foreach case 1 2 3 4 5 6 7 8 9
  set step = 2p
  if $case < 3
    set step = 4p
  end
  if $case = 1
    set name = m8_2g5
    set fclk = 2.5e9
    set ratio = 8
  end
  if $case = 2
    set name = m12_2g5
    set fclk = 2.5e9
    set ratio = 12
  end
  if $case = 3
    set name = m12_1g25
    set fclk = 1.25e9
    set ratio = 12
    set step = 4p
  end
  if $case = 4
    set name = m8_6g
    set fclk = 6e9
    set ratio = 8
  end
  if $case = 5
    set name = m12_6g
    set fclk = 6e9
    set ratio = 12
  end
  if $case = 6
    set name = m8_7g
    set fclk = 7e9
    set ratio = 8
  end
  if $case = 7
    set name = m12_7g
    set fclk = 7e9
    set ratio = 12
  end
  if $case = 8
    set name = m8_8g
    set fclk = 8e9
    set ratio = 8
  end
  if $case = 9
    set name = m12_8g
    set fclk = 8e9
    set ratio = 12
  end
  let bit0 = $ratio - 2*floor($ratio/2)
  let bit1 = floor($ratio/2) - 2*floor($ratio/4)
  let bit2 = floor($ratio/4) - 2*floor($ratio/8)
  alterparam fclk = $fclk
  alterparam bit0 = $&bit0
  alterparam bit1 = $&bit1
  alterparam bit2 = $&bit2
  reset

  * start-up, then four measured output periods
  let tstop = 5.5*$ratio/$fclk + 1.2n
  tran 1p $&tstop 0 $step uic

  * supply and clock period as applied
  meas tran vsup find v(vdd) at=0.5n > /dev/null
  let vmid = vsup/2
  meas tran tc1 when v(clk)=$&vmid rise=5 > /dev/null
  meas tran tc2 when v(clk)=$&vmid rise=25 > /dev/null
  let period = (tc2 - tc1)/20

  * output edges after the start-up period, which can hold a runt pulse
  let settle = $ratio*period + 1n
  let high = v(out) gt vmid
  let late = time ge settle
  let n = length(high)
  let rises = (high[1,n-1] gt high[0,n-2]) * late[1,n-1]
  let edges = mean(rises)*length(rises)
  let measured = 0
  let spread = 1
  let width_ps = 0
  let delay_ps = 0
  let power_uw = 0
  if edges > 3
    meas tran t2 when v(out)=$&vmid rise=1 td=$&settle > /dev/null
    meas tran t3 when v(out)=$&vmid rise=2 td=$&settle > /dev/null
    meas tran t4 when v(out)=$&vmid rise=3 td=$&settle > /dev/null
    meas tran t5 when v(out)=$&vmid rise=4 td=$&settle > /dev/null
    let measured = (t5 - t2)/(3*period)
    let spans = vector(3)
    let spans[0] = t3 - t2
    let spans[1] = t4 - t3
    let spans[2] = t5 - t4
    let spread = (vecmax(spans) - vecmin(spans))/period

    * pulse width and clock to out delay at the first measured edge
    meas tran tfall when v(out)=$&vmid fall=1 td=$&t2 > /dev/null
    let width_ps = (tfall - t2)*1e12
    let before = t2 - period
    meas tran tclk when v(clk)=$&vmid rise=1 td=$&before > /dev/null
    let delay_ps = (t2 - tclk)*1e12

    * counter supply power over the three periods
    meas tran iavg avg i(vcounter) from=$&t2 to=$&t5 > /dev/null
    let power_uw = -iavg*vsup*1e6
  end

  * judged: the case divides, with one period the same as the next
  let fclk_ghz = 1e-9/period
  let good = (abs(measured - $ratio) lt 0.01) * (spread lt 0.01)
  if good = 1
    if width_min_ps = 0
      let width_min_ps = width_ps
    end
    if width_ps < width_min_ps
      let width_min_ps = width_ps
    end
  else
    let dividing = 0
    if $case < 4
      let lock_case_errors = lock_case_errors + 1
    end
  end
  if $case > 3
    if dividing = 1
      let fmax_ghz = fclk_ghz
    end
  end
  echo {$name}_fclk_ghz = $&fclk_ghz
  echo {$name}_ratio = $&measured
  echo {$name}_ratio_spread = $&spread
  echo {$name}_width_ps = $&width_ps
  echo {$name}_delay_ps = $&delay_ps
  echo {$name}_power_uw = $&power_uw
end
echo fmax_ghz = $&fmax_ghz
echo width_min_ps = $&width_min_ps
echo lock_case_errors = $&lock_case_errors

rusage tranpoints trantime
.endc
.end
