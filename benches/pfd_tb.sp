* pfd testbench: up and dn widths at three phase offsets, reset pulse, gain, power and the wide flag
* header and cells come from signoff

.param offset=0
.param edge=20p
.param tref=1n

* supplies, the pfd on its own so its current can be read
* Every run starts from zero on every node with the supply ramping in 100 ps,
* because the DC operating point of the dynamic nodes need not converge.
Vsupply vdd 0 PWL(0 0 100p {vdd})
Vpfd vdd_pfd 0 PWL(0 0 100p {vdd})

* ref and fb at 250 MHz, 20 ps edges behind 300 ohm; positive offset delays fb
Vref ref_source 0 PULSE(0 {vdd} {tref} {edge} {edge} {2n-edge} 4n)
Rref ref_source ref 300
Vfb fb_source 0 PULSE(0 {vdd} {tref+offset} {edge} {edge} {2n-edge} 4n)
Rfb fb_source fb 300
Cw_ref ref 0 {1f*wire_scale}
Cw_fb fb 0 {1f*wire_scale}

Xpfd vdd_pfd 0 ref fb up upb dn dnb wide pfd

* pump switch gates and the wires to them
Cup up 0 1f
Cupb upb 0 1f
Cdn dn 0 1f
Cdnb dnb 0 1f
Cw_up up 0 {1f*wire_scale}
Cw_upb upb 0 {1f*wire_scale}
Cw_dn dn 0 {1f*wire_scale}
Cw_dnb dnb 0 {1f*wire_scale}
Cw_wide wide 0 {1f*wire_scale}
Cwide_in wide 0 0.5f

.options acct method=trap

.control

* cases: ref leads by 100 ps, no offset, ref lags by 100 ps, ref leads by 2.5 ns
* The last one holds up across the low half of ref, which checks that the
* dynamic nodes keep their state for the longest pulse in acquisition.
foreach case 1 2 3 4
  if $case = 1
    set name = lead
    set offset = 100p
  end
  if $case = 2
    set name = zero
    set offset = 0
  end
  if $case = 3
    set name = lag
    set offset = -100p
  end
  if $case = 4
    set name = long
    set offset = 2.5n
  end
  alterparam offset = $offset
  reset
  tran 1p 13.5n 0 2p uic

  * the third reference edge, at 9 ns, is measured
  meas tran vsup find v(vdd) at=0.5n > /dev/null
  let vmid = vsup/2
  meas tran ref_edge when v(ref)=$&vmid rise=1 td=8.5n > /dev/null
  meas tran fb_edge when v(fb)=$&vmid rise=1 td=8.5n > /dev/null
  meas tran up_rise when v(up)=$&vmid rise=1 td=8.5n > /dev/null
  meas tran up_fall when v(up)=$&vmid fall=1 td=$&up_rise > /dev/null
  meas tran dn_rise when v(dn)=$&vmid rise=1 td=8.5n > /dev/null
  meas tran dn_fall when v(dn)=$&vmid fall=1 td=$&dn_rise > /dev/null
  meas tran upb_fall when v(upb)=$&vmid fall=1 td=8.5n > /dev/null
  meas tran dnb_fall when v(dnb)=$&vmid fall=1 td=8.5n > /dev/null
  let up_ps = (up_fall - up_rise)*1e12
  let dn_ps = (dn_fall - dn_rise)*1e12
  let net_ps = up_ps - dn_ps
  let input_ps = (fb_edge - ref_edge)*1e12
  echo {$name}_offset_ps = $&input_ps
  echo {$name}_up_ps = $&up_ps
  echo {$name}_dn_ps = $&dn_ps
  echo {$name}_up_minus_dn_ps = $&net_ps

  * reset pulse, delays and power at zero offset, gain elsewhere
  if $case = 2
    * reset pulse is the overlap of up and dn
    let overlap_start = up_rise
    if dn_rise > up_rise
      let overlap_start = dn_rise
    end
    let overlap_end = up_fall
    if dn_fall < up_fall
      let overlap_end = dn_fall
    end
    let reset_ps = (overlap_end - overlap_start)*1e12
    let delay_ps = (up_rise - ref_edge)*1e12
    let up_skew_ps = (upb_fall - up_rise)*1e12
    let dn_skew_ps = (dnb_fall - dn_rise)*1e12
    meas tran iavg avg i(vpfd) from=5n to=13n > /dev/null
    let power_uw = -iavg*vsup*1e6
    echo reset_ps = $&reset_ps
    set reset_keep = "$&reset_ps"
    set vsup_keep = "$&vsup"
    echo ref_to_up_ps = $&delay_ps
    echo up_to_upb_skew_ps = $&up_skew_ps
    echo dn_to_dnb_skew_ps = $&dn_skew_ps
    echo power_uw = $&power_uw
  else
    let gain = net_ps/input_ps
    echo {$name}_gain = $&gain
  end
end

* wide: pulses of 100 and 400 ps on either side, from the reset width above
* The offset is the pulse width less the reset width; ref leads for up.
* Each tran starts a new plot and leaves the vectors of
* the last one out of reach, so values that must last go through variables.
foreach width 100 400
  foreach side 1 2
    let woff = ($width - $reset_keep)*1e-12
    if $side = 2
      let woff = -woff
    end
    set woff_keep = "$&woff"
    alterparam offset = $woff_keep
    reset
    tran 1p 8n 0 2p uic
    let vmid = $vsup_keep/2
    meas tran wide_end find v(wide) at=7.9n > /dev/null
    let bit = wide_end gt vmid
    if $side = 1
      meas tran p_rise when v(up)=$&vmid rise=1 td=4.5n > /dev/null
      meas tran p_fall when v(up)=$&vmid fall=1 td=$&p_rise > /dev/null
    else
      meas tran p_rise when v(dn)=$&vmid rise=1 td=4.5n > /dev/null
      meas tran p_fall when v(dn)=$&vmid fall=1 td=$&p_rise > /dev/null
    end
    let pw = (p_fall - p_rise)*1e12
    echo wide_{$width}ps_side{$side}_pulse_ps = $&pw
    echo wide_at_{$width}ps = $&bit
  end
end

* threshold: the up pulse width where wide turns on, by bisection of the offset
let lo = (100 - $reset_keep)*1e-12
let hi = (400 - $reset_keep)*1e-12
set lo_keep = "$&lo"
set hi_keep = "$&hi"
set pwlo_keep = 0
set pwhi_keep = 0
foreach step 1 2 3 4 5 6 7 8
  let woff = ($lo_keep + $hi_keep)/2
  set woff_keep = "$&woff"
  alterparam offset = $woff_keep
  reset
  tran 1p 8n 0 2p uic
  let vmid = $vsup_keep/2
  meas tran wide_end find v(wide) at=7.9n > /dev/null
  meas tran p_rise when v(up)=$&vmid rise=1 td=4.5n > /dev/null
  meas tran p_fall when v(up)=$&vmid fall=1 td=$&p_rise > /dev/null
  let pw = (p_fall - p_rise)*1e12
  if wide_end gt vmid
    set hi_keep = $woff_keep
    set pwhi_keep = "$&pw"
  else
    set lo_keep = $woff_keep
    set pwlo_keep = "$&pw"
  end
end
let wide_threshold_ps = ($pwlo_keep + $pwhi_keep)/2
echo wide_threshold_ps = $&wide_threshold_ps

rusage tranpoints trantime
.endc
.end
