cp_dc_tb: pump current and icode-0 drift, the short part of cp_tb for the temperature ends
* header and cells come from signoff

.param code0=0 code1=0 code2=0 code3=1 pre=1
.param dv=0.06 upon=1 dnon=0 rdiff=1 rcm=1e12
.param idiff=0

Vsup vdd 0 {vdd}
Vcp vdd_cp 0 {vdd}
Vpd pd 0 0
Vfast fast 0 0
Vrs rs 0 {res_scale}
Vhold hold 0 0

Xbias vdd 0 pd fast ib_vco ib_cp vb_cml ib_buf bias
Cw_ib_cp ib_cp 0 {1f*wire_scale}

Vic0 icode0 0 {vdd*code0*pre}
Vic1 icode1 0 {vdd*code1*pre}
Vic2 icode2 0 {vdd*code2*pre}
Vic3 icode3 0 {vdd*code3*pre}

* UP and DN through two bench inverters each, as in cp_tb
.subckt tbinv a y vdd
Nip y a vdd vdd pmos_lvt nfin=4
Nin y a 0 0 nmos_lvt nfin=2
Cw y 0 {0.15f*wire_scale}
.ends tbinv
Vupin upsrc 0 {vdd*upon}
Rupin upsrc upin 300
Vdnin dnsrc 0 {vdd*dnon}
Rdnin dnsrc dnin 300
xiu1 upin upb vdd tbinv
xiu2 upb up vdd tbinv
xid1 dnin dnb vdd tbinv
xid2 dnb dn vdd tbinv
Cw_up up 0 {1f*wire_scale}
Cw_upb upb 0 {1f*wire_scale}
Cw_dn dn 0 {1f*wire_scale}
Cw_dnb dnb 0 {1f*wire_scale}

xcp vdd_cp 0 up upb dn dnb outp outn icode0 icode1 icode2 icode3 hold ib_cp cp
Cw_outp outp 0 {1f*wire_scale}
Cw_outn outn 0 {1f*wire_scale}
Cw_hold hold 0 {1f*wire_scale}
Vmp outp filp 0
Vmn outn filn 0
xf filp filn hold vdd 0 filter

Vdiff dfa filn {2*dv}
Rdiff filp dfa {rdiff}
Rcm filn 0 {rcm}

.ic v(filp)={0.643*vdd+idiff} v(filn)={0.643*vdd-idiff}
+ v(xf.c1p)={0.643*vdd+idiff} v(xf.c1n)={0.643*vdd-idiff}

* The pump's rail nodes and the stack nodes above them float while their switch
* is off, and the operating point often fails to find them without a start.
.nodeset v(xcp.usw)={0.36*vdd} v(xcp.nsw)={0.36*vdd}
+ v(xcp.um0)={0.36*vdd} v(xcp.um1)={0.36*vdd} v(xcp.um2)={0.36*vdd} v(xcp.um3)={0.36*vdd}
+ v(xcp.nm0)={0.36*vdd} v(xcp.nm1)={0.36*vdd} v(xcp.nm2)={0.36*vdd} v(xcp.nm3)={0.36*vdd}
+ v(xcp.upsrc)={0.7*vdd} v(xcp.dnsrc)={0.7*vdd}

.options acct method=trap
.control
set noaskquit

* Icp at icode 8 and 15, UP and DN, control at +-dv, CM left to the CMFB
let icp_r_err = 0
let icp15_err = 0
let cm_err = 0
foreach code 8 15
  foreach dir 1 2
    foreach d 0.06 -0.06
      alterparam code0=0
      alterparam code1=0
      alterparam code2=0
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
      let err_r = abs(icp*v(rs)/({$code}*1.25e-6) - 1)*100
      if $code = 8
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
    end
  end
end
let icp_r_err_pct = icp_r_err
let icp15_r_err_pct = icp15_err
let cm_err_mv = cm_err
print icp_r_err_pct icp15_r_err_pct cm_err_mv

* icode 0, DN held high, filter preset 60 mV apart and left open for 40 ns
alterparam code0=0
alterparam code1=0
alterparam code2=0
alterparam pre=0
alterparam upon=0
alterparam dnon=1
alterparam rdiff=1e12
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
rusage all
.endc
.end
