* bias testbench: start-up, output currents, filter settling, power-down
* header and cells come from signoff

Vdd vdd 0 {vdd}
Vdrive vdrive 0 {vdd}
Vload vload 0 0.4 ac 1
Vrs rs 0 {res_scale}

* pd falls at 10 ns, fast at 200 ns, each through 300 ohm and a bench inverter
* Driving pd straight from the 300 ohm source stopped the run on a too-small timestep at reltol 1e-5.
Vpd pd_src 0 PULSE(0 {vdd} 10n 20p 20p 1 2)
Rpd pd_src pd_in 300
Npdp pd pd_in vdrive vdrive pmos_lvt nfin=2
Npdn pd pd_in 0 0 nmos_lvt nfin=2
Vfast fast_src 0 PULSE(0 {vdd} 200n 20p 20p 1 2)
Rfast fast_src fast_in 300
Nfastp fast fast_in vdrive vdrive pmos_lvt nfin=2
Nfastn fast fast_in 0 0 nmos_lvt nfin=2

Xbias vdd 0 pd fast ib_vco ib_cp vb_cml ib_buf bias

* receiving devices, as the blocks hang them on each port, drains held at 0.4 V
* ib_cp: the pump's three binary banks of stacked pairs (15 + 15 fins each) over 32-fin switches
* vb_cml: div2 tails 60 + 24 + 24 fins; ib_buf: two cml2cmos, 24 + 24 fins each
* ib_vco: the VCO's 16-fin reference mirror
Nlvco dvco ib_vco 0 0 nmos_lvt nfin=16
Vdvco vload dvco 0
Nlcpa1 lcp1 ib_cp lcs1 0 nmos_lvt nfin=15
Nlcpb1 dcp ib_cp lcp1 0 nmos_lvt nfin=15
Nlcps1 lcs1 vdd 0 0 nmos_lvt nfin=32
Nlcpa2 lcp2 ib_cp lcs2 0 nmos_lvt nfin=15
Nlcpb2 dcp2 ib_cp lcp2 0 nmos_lvt nfin=15
Nlcps2 lcs2 vdd 0 0 nmos_lvt nfin=32
Nlcpa3 lcp3 ib_cp lcs3 0 nmos_lvt nfin=15
Nlcpb3 dcp3 ib_cp lcp3 0 nmos_lvt nfin=15
Nlcps3 lcs3 vdd 0 0 nmos_lvt nfin=32
Vdcp vload dcp 0
Vdcp2 vload dcp2 0
Vdcp3 vload dcp3 0
Nlcml dcml vb_cml 0 0 nmos_lvt nfin=108
Vdcml vload dcml 0
Nlbuf dbuf ib_buf 0 0 nmos_lvt nfin=96
Vdbuf vload dbuf 0

* port wire load
Cw_pd pd 0 {1f*wire_scale}
Cw_fast fast 0 {1f*wire_scale}
Cw_ib_vco ib_vco 0 {1f*wire_scale}
Cw_ib_cp ib_cp 0 {1f*wire_scale}
Cw_vb_cml vb_cml 0 {1f*wire_scale}
Cw_ib_buf ib_buf 0 {1f*wire_scale}

* rshunt (0.1 nS on every node) lets the .op converge at ff and -40 C
.options acct method=trap reltol=1e-5 trtol=1 rshunt=1e10
.control
save all @n.xbias.nmwide[vdseff] @n.xbias.npmirror[vdseff] @n.xbias.npvco[vdseff]
save @n.xbias.npcpb[vdseff] @n.xbias.nsqp[vdseff] @n.xbias.npcml[vdseff] @n.xbias.npbuf[vdseff]
save @n.xbias.nsq4[vdseff] @n.xbias.ncpnb[vdseff]
tran 10p 1.5u 0 0.2n
rusage all

* output currents
let ivco = i(vdvco)
let icp = i(vdcp)
let icml = i(vdcml)
let ibuf = i(vdbuf)
meas tran ivco_end find ivco at=1.5u
meas tran icp_end find icp at=1.5u
meas tran icml_end find icml at=1.5u
meas tran ibuf_end find ibuf at=1.5u
let ib_vco_mirror_ua = ivco_end*1e6
let ib_cp_mirror_ua = icp_end*1e6
let vb_cml_mirror_ua = icml_end*1e6
let ib_buf_mirror_ua = ibuf_end*1e6
* ib_cp as the pump's icode 8 bank (8 of 15 fins), times res_scale
let ib_cp_icode8_r_ua = ib_cp_mirror_ua*8/15*v(rs)[0]
print ib_vco_mirror_ua ib_cp_mirror_ua vb_cml_mirror_ua ib_buf_mirror_ua ib_cp_icode8_r_ua

* supply
meas tran vdd_v avg v(vdd) from=1.4u to=1.5u
meas tran idd_on avg i(vdd) from=1.4u to=1.5u
meas tran idd_pd avg i(vdd) from=2n to=9n
let power_mw = -idd_on*vdd_v*1e3
let idd_pd_ua = -idd_pd*1e6
print power_mw idd_pd_ua

* start-up and settling of ib_vco with the bypass on
meas tran t_pd when v(pd)=0.3 fall=1
let ithr = 0.9*icp_end
meas tran t_up when icp=$&ithr rise=1
let start_ns = (t_up - t_pd)*1e9
let t100 = t_pd + 100n
meas tran ivco_100 find ivco at=$&t100
let ib_vco_err100_pct = (ivco_100/ivco_end - 1)*100
meas tran ivco_min_fil min ivco from=200n to=1.5u
meas tran ivco_max_fil max ivco from=200n to=1.5u
let ib_vco_dev_filter_pct = max(abs(ivco_min_fil/ivco_end - 1), abs(ivco_max_fil/ivco_end - 1))*100
print start_ns ib_vco_err100_pct ib_vco_dev_filter_pct

* headroom: Vdsat from vdseff, inverting Vdseff = Vds/(1+(Vds/Vdsat)^mexp)^(1/mexp)
let vds_wide = v(xbias.pb) - v(xbias.ns)
let vds_pmirror = v(xbias.vbr) - v(xbias.nb)
let vds_pvco = v(xbias.vbr) - v(xbias.ibv_raw)
let vds_pcp = v(xbias.cpm) - v(ib_cp)
let vds_sqp = v(xbias.vbr) - v(xbias.sqb)
let vds_pcml = v(vdd) - v(vb_cml)
let vds_pbuf = v(vdd) - v(ib_buf)
let vdsat_wide = vds_wide/((vds_wide/@n.xbias.nmwide[vdseff])^4 - 1)^(1/4)
let vdsat_pmirror = vds_pmirror/((vds_pmirror/abs(@n.xbias.npmirror[vdseff]))^2.491 - 1)^(1/2.491)
let vdsat_pvco = vds_pvco/((vds_pvco/abs(@n.xbias.npvco[vdseff]))^2.491 - 1)^(1/2.491)
let vdsat_pcp = vds_pcp/((vds_pcp/abs(@n.xbias.npcpb[vdseff]))^2.491 - 1)^(1/2.491)
let vdsat_sqp = vds_sqp/((vds_sqp/abs(@n.xbias.nsqp[vdseff]))^2.491 - 1)^(1/2.491)
let vdsat_pcml = vds_pcml/((vds_pcml/abs(@n.xbias.npcml[vdseff]))^2.491 - 1)^(1/2.491)
let vdsat_pbuf = vds_pbuf/((vds_pbuf/abs(@n.xbias.npbuf[vdseff]))^2.491 - 1)^(1/2.491)
let m_wide = 1e3*(vds_wide - vdsat_wide)
let m_pmirror = 1e3*(vds_pmirror - vdsat_pmirror)
let m_pvco = 1e3*(vds_pvco - vdsat_pvco)
let m_pcp = 1e3*(vds_pcp - vdsat_pcp)
let m_sqp = 1e3*(vds_sqp - vdsat_sqp)
let m_pcml = 1e3*(vds_pcml - vdsat_pcml)
let m_pbuf = 1e3*(vds_pbuf - vdsat_pbuf)
meas tran margin_wide_mv find m_wide at=1.5u
meas tran margin_pmirror_mv find m_pmirror at=1.5u
meas tran margin_pvco_mv find m_pvco at=1.5u
meas tran margin_pcp_mv find m_pcp at=1.5u
meas tran margin_sqp_mv find m_sqp at=1.5u
meas tran margin_pcml_mv find m_pcml at=1.5u
meas tran margin_pbuf_mv find m_pbuf at=1.5u
* the squarer's output and the ib_cp copy rest near 0 V in power-down, so they are taken at the end only
let ds_sq4 = v(xbias.ibv_raw)
let ds_cpn = v(xbias.cpd) - v(xbias.cpnm)
let eff_sq4 = @n.xbias.nsq4[vdseff]
let eff_cpn = @n.xbias.ncpnb[vdseff]
meas tran vds_sq4 find ds_sq4 at=1.5u
meas tran vds_cpn find ds_cpn at=1.5u
meas tran vdseff_sq4 find eff_sq4 at=1.5u
meas tran vdseff_cpn find eff_cpn at=1.5u
let margin_sq4_mv = 1e3*(vds_sq4 - vds_sq4/((vds_sq4/vdseff_sq4)^4 - 1)^(1/4))
let margin_cpn_mv = 1e3*(vds_cpn - vds_cpn/((vds_cpn/vdseff_cpn)^4 - 1)^(1/4))
let margins = vector(9)
let margins[0] = margin_wide_mv
let margins[1] = margin_pmirror_mv
let margins[2] = margin_pvco_mv
let margins[3] = margin_pcp_mv
let margins[4] = margin_pcml_mv
let margins[5] = margin_pbuf_mv
let margins[6] = margin_sqp_mv
let margins[7] = margin_sq4_mv
let margins[8] = margin_cpn_mv
let margin_min_mv = vecmin(margins)
print margin_min_mv

* noise at ib_vco with pd and fast low, as relative current noise of the VCO's mirror
alter @vpd[pulse] = [ $&vdd_v $&vdd_v 10n 20p 20p 1 2 ]
alter @vfast[pulse] = [ $&vdd_v $&vdd_v 10n 20p 20p 1 2 ]
op
let op_ib_vco_ua = i(vdvco)*1e6
let gm_over_i = @nlvco[gm]/@nlvco[ids]
* constant-gm check: gm of the ib_vco diode times the core resistor
let gm_r = @n.xbias.nmvco[gm]*v(xbias.ns)/@n.xbias.nmwide[ids]
noise v(ib_vco) vload dec 10 10k 100meg
noise v(xbias.ibv_raw) vload dec 10 10k 100meg
let vn_filtered = noise1.onoise_spectrum
let vn_raw = noise3.onoise_spectrum
let rin_vco_1meg = vn_filtered[20]*op1.gm_over_i
let rin_vco_10meg = vn_filtered[30]*op1.gm_over_i
let rin_raw_1meg = vn_raw[20]*op1.gm_over_i
let rin_raw_10meg = vn_raw[30]*op1.gm_over_i
let op_ib_vco_ua = op1.op_ib_vco_ua
let gm_r_vco_diode = op1.gm_r
print op_ib_vco_ua gm_r_vco_diode rin_vco_1meg rin_vco_10meg rin_raw_1meg rin_raw_10meg
.endc
.end
