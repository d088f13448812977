cp_tb: differential charge pump with the loop filter
.include header.spice
.include cells.spice

.param code0=0 code1=0 code2=0 code3=1
.param vop=0.45 von={0.9-vop} vstart_cm=0 rforce=1e12 hold_on=0
.param up_amp=1 up_delay=1n up_width=20n dn_amp=0 dn_delay=1n dn_width=20n period=100n

* supplies, cp supply kept apart for the power figure
Vsup vdd 0 {vdd}
Vcp vdd_cp 0 {vdd}

* bias stand-in, what the bias block presents on ib_cp
Ibias vdd ib_cp 20u
Nbias ib_cp ib_cp 0 0 nmos_lvt nfin=4
Cw_ib_cp ib_cp 0 {1f*wire_scale}

* UP and DN through two bench inverters each
.subckt tbinv a y vdd
Nip y a vdd vdd pmos_lvt nfin=4
Nin y a 0 0 nmos_lvt nfin=2
Cw y 0 {0.15f*wire_scale}
.ends tbinv
Vupin upin 0 PULSE(0 {vdd*up_amp} {up_delay} 20p 20p {up_width} {period})
Vdnin dnin 0 PULSE(0 {vdd*dn_amp} {dn_delay} 20p 20p {dn_width} {period})
xiu1 upin upb vdd tbinv
xiu2 upb up vdd tbinv
xid1 dnin dnb vdd tbinv
xid2 dnb dn vdd tbinv
Cw_up up 0 {1f*wire_scale}
Cw_upb upb 0 {1f*wire_scale}
Cw_dn dn 0 {1f*wire_scale}
Cw_dnb dnb 0 {1f*wire_scale}

* static controls
Vic0 icode0 0 {vdd*code0}
Vic1 icode1 0 {vdd*code1}
Vic2 icode2 0 {vdd*code2}
Vic3 icode3 0 {vdd*code3}
Vhold hold 0 {vdd*hold_on}

* pump, ammeters, filter
xcp vdd_cp 0 up upb dn dnb outp outn icode0 icode1 icode2 icode3 hold ib_cp cp
Cw_outp outp 0 {1f*wire_scale}
Cw_outn outn 0 {1f*wire_scale}
Vmp outp filp 0
Vmn outn filn 0
xf filp filn 0 filter

* output forcing for the Icp sweep, open (1e12) otherwise
Rfp filp fop {rforce}
Rfn filn fon {rforce}
Vfp fop 0 {vop}
Vfn fon 0 {von}

.ic v(filp)={vop-vstart_cm} v(filn)={von-vstart_cm} v(xf.c1p)={vop-vstart_cm} v(xf.c1n)={von-vstart_cm}

.options acct method=trap
.control
set noaskquit

* Icp with the outputs forced: UP on for 20 ns from 1 ns,
* pump current = mean over 12..21 ns minus mean over 0.5..1 ns
let worst_err_pct = 0
let margin_pump_8_mv = 1000
let margin_pump_15_mv = 1000
foreach code 8 15
  if $code = 8
    alterparam code0=0
    alterparam code1=0
    alterparam code2=0
  else
    alterparam code0=1
    alterparam code1=1
    alterparam code2=1
  end
  foreach pt 39 45 51
    alterparam vop=0.$pt
    alterparam rforce=1
    reset
    tran 1p 21n 0 20p
    meas tran ip_on avg i(vmp) from=12n to=21n
    meas tran ip_off avg i(vmp) from=0.5n to=1n
    meas tran in_on avg i(vmn) from=12n to=21n
    meas tran in_off avg i(vmn) from=0.5n to=1n
    let push_{$code}_{$pt}_ua = (ip_on - ip_off)*1e6
    let pull_{$code}_{$pt}_ua = (in_off - in_on)*1e6
    let icp_{$code}_{$pt}_ua = (push_{$code}_{$pt}_ua + pull_{$code}_{$pt}_ua)/2
    print push_{$code}_{$pt}_ua pull_{$code}_{$pt}_ua icp_{$code}_{$pt}_ua
    let last = length(time) - 1
    let m_src = (v(xcp.upsrc)[last] - v(outp)[last] - @n.xcp.nupsrc[vdssat])*1e3
    let m_snk = (v(outn)[last] - v(xcp.upsnk)[last] - @n.xcp.nupsnk[vdssat])*1e3
    let m_pump = m_src
    if m_snk < m_src
      let m_pump = m_snk
    end
    if $code = 8
      if m_pump < margin_pump_8_mv
        let margin_pump_8_mv = m_pump
      end
    else
      if m_pump < margin_pump_15_mv
        let margin_pump_15_mv = m_pump
      end
    end
    if $code = 8
      let err = abs(icp_{$code}_{$pt}_ua - 10)*10
      if err > worst_err_pct
        let worst_err_pct = err
      end
    end
  end
end
print worst_err_pct margin_pump_8_mv margin_pump_15_mv

* the same UP step into the real filter from CM, code 8; the outputs leave
* the 0.39..0.51 V range after a few ns, so this is a cross-check only
alterparam code0=0
alterparam code1=0
alterparam code2=0
alterparam vop=0.45
alterparam rforce=1e12
reset
tran 1p 21n 0 20p
meas tran qstep_p integ i(vmp) from=1n to=21n
meas tran qstep_n integ i(vmn) from=1n to=21n
meas tran vstep_p find v(outp) at=21n
meas tran vstep_n find v(outn) at=21n
meas tran vslope_p0 find v(outp) at=18n
meas tran vslope_n0 find v(outn) at=18n
let step_icp_ua = (qstep_p - qstep_n)/2/20e-9*1e6
let step_diff_mv = (vstep_p - vstep_n)*1e3
let step_slope_mv_ns = ((vstep_p - vstep_n) - (vslope_p0 - vslope_n0))*1e3/3
print step_icp_ua step_diff_mv step_slope_mv_ns

* locked state: UP and DN 60 ps together every 4 ns, real filter,
* at the centre and at the top of the control range
alterparam code0=0
alterparam code1=0
alterparam code2=0
alterparam rforce=1e12
alterparam up_amp=1
alterparam dn_amp=1
alterparam up_width=40p
alterparam dn_width=40p
alterparam period=4n
foreach pt 45 51
  alterparam vop=0.$pt
  reset
  tran 1p 41n 0 20p
  meas tran qp integ i(vmp) from=9n to=41n
  meas tran qn integ i(vmn) from=9n to=41n
  let qdiff_{$pt}_fc = (qp - qn)/2/8*1e15
  let qcm_{$pt}_fc = (qp + qn)/2/8*1e15
  let spur_est_{$pt}_dbc = 20*log10(2.9e9*2*abs(qdiff_{$pt}_fc)*1e-15/(pi*0.4e-12)/(2*250e6) + 1e-12)
  meas tran cm_p find v(outp) at=40.9n
  meas tran cm_n find v(outn) at=40.9n
  let cm_end_{$pt}_v = (cm_p + cm_n)/2
  print qdiff_{$pt}_fc qcm_{$pt}_fc spur_est_{$pt}_dbc cm_end_{$pt}_v
  if $pt = 51
    let last = length(time) - 1
    let m_kp = (v(vdd_cp)[last] - v(outp)[last] - @n.xcp.nckp[vdssat])*1e3
    let m_kn = (v(outn)[last] - @n.xcp.nsnn[vdssat])*1e3
    let margin_keeper_mv = m_kp
    if m_kn < m_kp
      let margin_keeper_mv = m_kn
    end
    print margin_keeper_mv
  end
  if $pt = 45
    meas tran icp_supply avg i(vcp) from=9n to=41n
    let power_uw = -icp_supply*v(vdd_cp)[0]*1e6
    print power_uw
  end
end

* hold from an offset start, DN stuck high as with the reference held
alterparam hold_on=1
alterparam up_amp=0
alterparam dn_delay=0.1n
alterparam dn_width=100n
alterparam period=200n
alterparam vop=0.51
reset
tran 1p 20n 0 20p
meas tran hold_p find v(outp) at=20n
meas tran hold_n find v(outn) at=20n
let hold_diff_mv = (hold_p - hold_n)*1e3
let hold_cm_v = (hold_p + hold_n)/2
print hold_diff_mv hold_cm_v

* CMFB settling from a CM 50 mV low, no pump activity
alterparam hold_on=0
alterparam dn_amp=0
alterparam vop=0.45
alterparam vstart_cm=0.05
reset
tran 1p 3u 0 2n
meas tran cms_p1 find v(outp) at=1u
meas tran cms_n1 find v(outn) at=1u
meas tran cms_p3 find v(outp) at=3u
meas tran cms_n3 find v(outn) at=3u
let cm_settle_1us_v = (cms_p1 + cms_n1)/2
let cm_settle_3us_v = (cms_p3 + cms_n3)/2
print cm_settle_1us_v cm_settle_3us_v
rusage tranpoints tranaccept time
.endc
.end
