cp_tb: charge pump with the bias block and the loop filter
* header and cells come from signoff

.param code0=0 code1=0 code2=0 code3=1 pre=1 pre3=1
.param dv=0.06 upon=1 dnon=0 rdiff=1 rcm=1e12
.param holdon=0 hstart=0 trel=1 tstep=1 tup=1
.param icm=0 idiff=0 cmstep=0 cmset=0
.param lock=0 lkstart=1 gridstart=1

* supply; hold rises from hstart to holdon in 20 ps and falls at trel
* The bias starts in the operating point; its own start-up is the bias bench's.
Vsup vdd 0 {vdd}
Vcp vdd_cp 0 {vdd}
Vpd pd 0 0
Vfast fast 0 0
Vrs rs 0 {res_scale}
Vvdd vddnom 0 {vdd}

Xbias vdd 0 pd fast ib_vco ib_cp vb_cml ib_buf bias
Cw_ib_cp ib_cp 0 {1f*wire_scale}

* icode, stepped from pre*code to code at tstep
Vic0 icode0 0 PWL(0 {vdd*code0*pre} {tstep} {vdd*code0*pre} {tstep+20p} {vdd*code0})
Vic1 icode1 0 PWL(0 {vdd*code1*pre} {tstep} {vdd*code1*pre} {tstep+20p} {vdd*code1})
Vic2 icode2 0 PWL(0 {vdd*code2*pre} {tstep} {vdd*code2*pre} {tstep+20p} {vdd*code2})
Vic3 icode3 0 PWL(0 {vdd*code3*pre3} {tstep} {vdd*code3*pre3} {tstep+20p} {vdd*code3})

* UP and DN through two bench inverters each, 20 ps edges behind 300 ohm
.subckt tbinv a y vdd
Nip y a vdd vdd pmos_lvt nfin=4
Nin y a 0 0 nmos_lvt nfin=2
Cw y 0 {0.15f*wire_scale}
.ends tbinv
* hold straight from its source, so that its edge is a breakpoint of the run
Vhold hold 0 PWL(0 {vdd*hstart} 20p {vdd*holdon} {trel} {vdd*holdon} {trel+50p} 0)
Cw_hold hold 0 {1f*wire_scale}
Vupin upsrc uplock PWL(0 {vdd*upon} {tup} {vdd*upon} {tup+20p} {vdd})
* lock: UP and DN together for 60 ps every 4 ns from lkstart, with corners
* every 10 ps for 170 ps after each edge so that the step stays short there
Vuplock uplock 0 PWL(0 0 20p {vdd*lock} 30p {vdd*lock} 40p {vdd*lock} 50p {vdd*lock}
+ 60p {vdd*lock} 70p {vdd*lock} 80p {vdd*lock} 100p 0 110p 0 120p 0 130p 0 140p 0
+ 150p 0 160p 0 170p 0 180p 0 190p 0 200p 0 210p 0 220p 0 240p 0 270p 0 4n 0 r=0 td={lkstart})
Rupin upsrc upin 300
Vdnin dnsrc dnlock {vdd*dnon}
Vdnlock dnlock 0 PWL(0 0 20p {vdd*lock} 30p {vdd*lock} 40p {vdd*lock} 50p {vdd*lock}
+ 60p {vdd*lock} 70p {vdd*lock} 80p {vdd*lock} 100p 0 110p 0 120p 0 130p 0 140p 0
+ 150p 0 160p 0 170p 0 180p 0 190p 0 200p 0 210p 0 220p 0 240p 0 270p 0 4n 0 r=0 td={lkstart})
Rdnin dnsrc dnin 300
xiu1 upin upb vdd tbinv
xiu2 upb up vdd tbinv
xid1 dnin dnb vdd tbinv
xid2 dnb dn vdd tbinv
Cw_up up 0 {1f*wire_scale}
Cw_upb upb 0 {1f*wire_scale}
Cw_dn dn 0 {1f*wire_scale}
Cw_dnb dnb 0 {1f*wire_scale}

* pump, ammeters, filter
xcp vdd_cp 0 up upb dn dnb outp outn icode0 icode1 icode2 icode3 hold ib_cp cp
Cw_outp outp 0 {1f*wire_scale}
Cw_outn outn 0 {1f*wire_scale}
Vmp outp filp 0
Vmn outn filn 0
xf filp filn hold vdd 0 filter

* control held 2 dv apart (rdiff=1) with its common mode left to the CMFB
* (rcm=1e12) or held at cmset (rcm=1); open otherwise (rdiff=1e12)
Vdiff dfa filn {2*dv}
Rdiff filp dfa {rdiff}
Rcm filn cmsrc {rcm}
Vcmset cmsrc 0 {cmset-dv}

* Breakpoints every 5 ps for 20 ns from gridstart. The precharge run needs them
* while the outputs rise from 0 V: with 1 ns steps Newton diverged there.
Vgrid grid 0 PULSE(0 1 {gridstart} 5p 5p 5p 20p 1000)
Rgrid grid 0 1k

.ic v(filp)={(0.643*vdd+cmstep)*icm+idiff} v(filn)={(0.643*vdd+cmstep)*icm-idiff}
+ v(xf.c1p)={(0.643*vdd+cmstep)*icm+idiff} v(xf.c1n)={(0.643*vdd+cmstep)*icm-idiff}

* The pump's rail nodes and the stack nodes above them float while their switch
* is off, and the operating point often fails to find them without a start.
.nodeset v(xcp.usw)={0.36*vdd} v(xcp.nsw)={0.36*vdd}
+ v(xcp.um0)={0.36*vdd} v(xcp.um1)={0.36*vdd} v(xcp.um2)={0.36*vdd} v(xcp.um3)={0.36*vdd}
+ v(xcp.nm0)={0.36*vdd} v(xcp.nm1)={0.36*vdd} v(xcp.nm2)={0.36*vdd} v(xcp.nm3)={0.36*vdd}
+ v(xcp.upsrc)={0.7*vdd} v(xcp.dnsrc)={0.7*vdd}

.options acct method=trap
.control
set noaskquit
let vds_least = 1
let istep_ref = 0
let cm_lock_err = 0
let cm_lock_move = 0
let cm_lock_drift = 0
let cm_last = 0
let lock_vds_least = 1

* Icp at icode 8 (the reset code), 10 and 15, UP and DN, control at +-dv,
* CM left to the CMFB
let icp_r_err = 0
let icp15_err = 0
let cm_err = 0
foreach code 8 10 15
  foreach dir 1 2
    foreach d 0.06 -0.06
      alterparam code0=0
      alterparam code1=0
      alterparam code2=0
      if $code = 10
        alterparam code1=1
      end
      if $code = 15
        alterparam code0=1
        alterparam code1=1
        alterparam code2=1
      end
      if $dir = 1
        alterparam upon=1
        alterparam dnon=0
      else
        alterparam upon=0
        alterparam dnon=1
      end
      alterparam dv=$d
      reset
      op
      let icp = abs(i(vdiff))
      let rsv = v(rs)
      let err_r = abs(icp*rsv/({$code}*1.25e-6) - 1)*100
      if $code < 15
        if err_r > icp_r_err
          let icp_r_err = err_r
        end
        let cme = abs((v(outp)+v(outn))/2 - v(xcp.vref))*1e3
        if cme > cm_err
          let cm_err = cme
        end
      else
        if err_r > icp15_err
          let icp15_err = err_r
        end
      end
      echo icp_{$code}_dir{$dir}_dv{$d} $&icp
      * headroom of the current sources that conduct
      if $dir = 1
        let m1 = v(xcp.upm) - v(outp) - @n.xcp.nupb[vdssat]
        let m2 = v(xcp.ul3) - v(xcp.um3) - @n.xcp.nu3b[vdssat]
      else
        let m1 = v(xcp.dnm) - v(outn) - @n.xcp.ndnb[vdssat]
        let m2 = v(xcp.nl3) - v(xcp.nm3) - @n.xcp.nn3b[vdssat]
      end
      let m3 = v(xcp.dl3) - v(xcp.dm3) - @n.xcp.nd3b[vdssat]
      let m4 = v(xcp.ctp) - v(xcp.tpm) - @n.xcp.ntpb[vdssat]
      let m5 = v(xcp.tca) - v(xcp.vtl) - @n.xcp.ntcb[vdssat]
      foreach m m1 m2 m3 m4 m5
        if $m < vds_least
          let vds_least = $m
        end
      end
    end
  end
end
let icp_r_err_pct = icp_r_err
let icp15_r_err_pct = icp15_err
let cm_err_mv = cm_err
print icp_r_err_pct icp15_r_err_pct cm_err_mv

* reference for the icode step: DN on at icode 8, control held 60 mV apart
alterparam code0=0
alterparam code1=0
alterparam code2=0
alterparam upon=0
alterparam dnon=1
alterparam dv=0.03
reset
op
let istep_ref = abs(i(vdiff))

* start-up under hold: filter from 0 V, hold kept high to 3.3 us, DN held
* Hold rises 20 ps into the run; with hold already high the operating point
* fights the precharge against the 0 V of the filter and need not converge.
alterparam rdiff=1e12
alterparam holdon=1
alterparam dv=0.06
alterparam gridstart=20p
reset
tran 1n 3.3u 0 1n
let cmerr = max(abs(v(filp) - v(xcp.vref)), abs(v(filn) - v(xcp.vref)))
let cmerr = max(cmerr, abs(v(xf.c1p) - v(xcp.vref)))
let cmerr = max(cmerr, abs(v(xf.c1n) - v(xcp.vref)))
meas tran hold_err_200ns find cmerr at=200n
meas tran hold_err_rel find cmerr at=3.3u
let hold_err_200ns_mv = hold_err_200ns*1e3
let hold_err_release_mv = hold_err_rel*1e3
meas tran ihold avg i(vcp) from=3.0u to=3.3u
let hold_power_uw = -ihold*v(vddnom)[0]*1e6
print hold_err_200ns_mv hold_err_release_mv hold_power_uw

* hold released at 2 ns from a filter at vref, DN held high and the control
* held at zero difference: the CM over the next 40 ns
* The step is bounded at 5 ps in every run with a pump edge in it. With longer
* steps Newton can diverge at a rail switch edge and the run stops (design notes).
alterparam gridstart=1
alterparam trel=2n
alterparam hstart=1
alterparam icm=1
alterparam rdiff=1
alterparam dv=0
reset
tran 1p 42n 0 5p
let vcm = (v(filp) + v(filn))/2
meas tran cm_rel find vcm at=2n
meas tran cm_after find vcm at=42n
let release_cm_step_mv = (cm_after - cm_rel)*1e3
print release_cm_step_mv

* pre-roll: icode 0, hold low, DN held high, filter preset 60 mV apart; 40 ns
* with no edge, so the step may grow
alterparam holdon=0
alterparam hstart=0
alterparam trel=1
alterparam rdiff=1e12
alterparam dv=0.06
alterparam pre=0
alterparam pre3=0
alterparam tstep=1
alterparam idiff=0.03
reset
tran 10p 40n 0 0.5n
let vdiff = v(filp) - v(filn)
let vcm = (v(filp) + v(filn))/2
meas tran d0 find vdiff at=0.5n
meas tran d40 find vdiff at=40n
meas tran c0 find vcm at=0.5n
meas tran c40 find vcm at=40n
let icode0_diff_drift_mv = (d40 - d0)*1e3
let icode0_cm_drift_mv = (c40 - c0)*1e3
let icode0_drift_mv = abs(icode0_diff_drift_mv)
print icode0_diff_drift_mv icode0_cm_drift_mv icode0_drift_mv

* icode 0 to 8 at 1 ns with DN held and the control held 60 mV apart, then UP
* on over the held DN at 6 ns; the current against its operating point
alterparam rdiff=1
alterparam dv=0.03
alterparam tstep=1n
alterparam tup=6n
reset
tran 1p 8n 0 5p
let istep = abs(i(vdiff))
meas tran ip_1ns find istep at=2n
meas tran ip_3ns find istep at=4n
let icode_step_1ns_pct = (ip_1ns/istep_ref - 1)*100
let icode_step_3ns_pct = (ip_3ns/istep_ref - 1)*100
let icode_step_pct = abs(icode_step_1ns_pct)
print icode_step_1ns_pct icode_step_3ns_pct icode_step_pct
meas tran ipow avg i(vcp) from=5n to=6n
let power_dn_uw = -ipow*v(vddnom)[0]*1e6
print power_dn_uw

let vds_margin_mv = vds_least*1e3
print vds_margin_mv

* locked pulses at icode 8 and 15: the control preset 120 mV apart and open,
* its CM preset 30 mV above vref, 28 reference cycles. The CM is read 0.1 ns
* before each pulse; its move is the peak to peak within each of the last four
* cycles, and its drift the largest change between those cycles' readings.
alterparam tup=1
alterparam tstep=1
alterparam upon=0
alterparam dnon=0
alterparam rdiff=1e12
alterparam idiff=0.06
alterparam cmstep=0.03
alterparam lock=1
alterparam lkstart=1n
foreach code 8 15
  alterparam code0=0
  alterparam code1=0
  alterparam code2=0
  alterparam code3=1
  alterparam pre=1
  alterparam pre3=1
  if $code = 15
    alterparam code0=1
    alterparam code1=1
    alterparam code2=1
  end
  alterparam lock=1
  alterparam rdiff=1e12
  alterparam rcm=1e12
  alterparam icm=1
  reset
  tran 1p 113n 0 100p
  let vcm = (v(filp) + v(filn))/2
  let vref_lock = v(xcp.vref)[length(time) - 1]
  let k = 24
  while k < 28
    let t_read = 1n + k*4n - 0.1n
    let t_end = t_read + 4n
    meas tran cm_read find vcm at=$&t_read
    meas tran cm_pp pp vcm from=$&t_read to=$&t_end
    if k > 24
      let step_mv = abs(cm_read - cm_last)*1e3
      if step_mv > cm_lock_drift
        let cm_lock_drift = step_mv
      end
    end
    if cm_pp*1e3 > cm_lock_move
      let cm_lock_move = cm_pp*1e3
    end
    let cm_last = cm_read
    let k = k + 1
  end
  let cm_lock_mv = (cm_last - vref_lock)*1e3
  echo cm_lock_{$code}_mv = $&cm_lock_mv
  if abs(cm_lock_mv) > cm_lock_err
    let cm_lock_err = abs(cm_lock_mv)
  end

  * headroom of the conducting sources with the outputs at the lock CM +-dv
  alterparam lock=0
  alterparam rdiff=1
  alterparam rcm=1
  alterparam icm=0
  alterparam cmset=$&cm_last
  foreach dir 1 2
    foreach d 0.06 -0.06
      if $dir = 1
        alterparam upon=1
        alterparam dnon=0
      else
        alterparam upon=0
        alterparam dnon=1
      end
      alterparam dv=$d
      reset
      op
      if $dir = 1
        let m1 = v(xcp.upm) - v(outp) - @n.xcp.nupb[vdssat]
        let m2 = v(xcp.ul3) - v(xcp.um3) - @n.xcp.nu3b[vdssat]
      else
        let m1 = v(xcp.dnm) - v(outn) - @n.xcp.ndnb[vdssat]
        let m2 = v(xcp.nl3) - v(xcp.nm3) - @n.xcp.nn3b[vdssat]
      end
      let m3 = v(xcp.dl3) - v(xcp.dm3) - @n.xcp.nd3b[vdssat]
      let m4 = v(xcp.ctp) - v(xcp.tpm) - @n.xcp.ntpb[vdssat]
      let m5 = v(xcp.tca) - v(xcp.vtl) - @n.xcp.ntcb[vdssat]
      foreach m m1 m2 m3 m4 m5
        if $m < lock_vds_least
          let lock_vds_least = $m
        end
      end
    end
  end
  alterparam upon=0
  alterparam dnon=0
  alterparam dv=0.06
  alterparam cmset=0
end
let cm_lock_err_mv = cm_lock_err
let cm_lock_move_mv = cm_lock_move
let cm_lock_drift_mv = cm_lock_drift
let lock_vds_margin_mv = lock_vds_least*1e3
print cm_lock_err_mv cm_lock_move_mv cm_lock_drift_mv lock_vds_margin_mv
rusage all
.endc
.end
