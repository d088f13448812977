* Tri-state PFD: dynamic edge stages and a delayed NAND reset

.subckt pfd vdd vss ref fb up upb dn dnb wide

* ref edge stage: up_y precharges while ref is low, up_n falls on the ref edge
Nu1 up_y ref vdd vdd pmos_lvt nfin=1          $ 1 fin: must lose to Nu2 when reset meets a low ref
Nu2 up_y reset vss vss nmos_lvt nfin=2        $ 2 fins: beats Nu1 and sets the reset edge
Nu3 up_n up_y vdd vdd pmos_lvt nfin=2         $ 2 fins: clears up_n inside the reset pulse
Nu4 up_n ref up_s vss nmos_lvt nfin=2         $ 2 fins: ref to up is the timed edge
Nu5 up_s up_y vss vss nmos_lvt nfin=2         $ 2 fins: as Nu4

* up outputs; upb goes through one fast extra inverter, so it lags up by a few ps
Nu6 up up_n vdd vdd pmos_lvt nfin=3           $ 3 fins: 2 fF pump switch and wire
Nu7 up up_n vss vss nmos_lvt nfin=2           $ 2 fins: NMOS is the stronger, matches Nu6
Nu8 up_p up_n vdd vdd pmos_lvt nfin=2         $ 2 fins: short step before upb, drives upb and the reset gate
Nu9 up_p up_n vss vss nmos_lvt nfin=2         $ 2 fins: as Nu8
Nu10 upb up_p vdd vdd pmos_lvt nfin=3         $ 3 fins: as Nu6
Nu11 upb up_p vss vss nmos_lvt nfin=2         $ 2 fins: as Nu7

* fb edge stage, the same as the ref side
Nd1 dn_y fb vdd vdd pmos_lvt nfin=1           $ 1 fin: as Nu1
Nd2 dn_y reset vss vss nmos_lvt nfin=2        $ 2 fins: as Nu2
Nd3 dn_n dn_y vdd vdd pmos_lvt nfin=2         $ 2 fins: as Nu3
Nd4 dn_n fb dn_s vss nmos_lvt nfin=2          $ 2 fins: as Nu4
Nd5 dn_s dn_y vss vss nmos_lvt nfin=2         $ 2 fins: as Nu4

* dn outputs, as on the up side
Nd6 dn dn_n vdd vdd pmos_lvt nfin=3           $ 3 fins: as Nu6
Nd7 dn dn_n vss vss nmos_lvt nfin=2           $ 2 fins: as Nu7
Nd8 dn_p dn_n vdd vdd pmos_lvt nfin=2         $ 2 fins: as Nu8
Nd9 dn_p dn_n vss vss nmos_lvt nfin=2         $ 2 fins: as Nu8
Nd10 dnb dn_p vdd vdd pmos_lvt nfin=3         $ 3 fins: as Nu6
Nd11 dnb dn_p vss vss nmos_lvt nfin=2         $ 2 fins: as Nu7

* reset = up_p and dn_p, delayed against the dead zone
* Most of the delay is an RC (resistor into the inverter gate), because a
* resistor spreads less over the corners than a chain of gates.
Nr1 both_b up_p vdd vdd pmos_lvt nfin=1       $ 1 fin: release edge is not timed
Nr2 both_b dn_p vdd vdd pmos_lvt nfin=1       $ 1 fin: as Nr1
Nr3 both_b up_p both_s vss nmos_lvt nfin=2    $ 2 fins: series pull-down starts the reset
Nr4 both_s dn_p vss vss nmos_lvt nfin=2       $ 2 fins: as Nr3
Rdelay both_b both_slow {26k*res_scale}
Nr5 reset both_slow vdd vdd pmos_lvt nfin=8   $ 8 fins: its gate, not the wire, sets the RC
Nr6 reset both_slow vss vss nmos_lvt nfin=8   $ 8 fins: as Nr5

* wide: the pulse of this cycle outlasted the delay line (Tref/16 at tt)
* any is high while up or dn is; a flip-flop samples any, delayed by an RC
* into an inverter gate, on the falling edge of any, and holds the result
* until the next pulse ends. One-fin gates keep the load on up_p and dn_p small.
Nw1 any_b up_p vdd_w vdd pmos_lvt nfin=1
Nw2 vdd_w dn_p vdd vdd pmos_lvt nfin=1
Nw3 any_b up_p vss vss nmos_lvt nfin=1
Nw4 any_b dn_p vss vss nmos_lvt nfin=1
Nw5 any any_b vdd vdd pmos_lvt nfin=2
Nw6 any any_b vss vss nmos_lvt nfin=1
Rwide any any_rc {250k*res_scale}
Nw7 late_b any_rc vdd vdd pmos_lvt nfin=8          $ its gate sets the RC
Nw8 late_b any_rc vss vss nmos_lvt nfin=8
Nw9 late late_b vdd vdd pmos_lvt nfin=1
Nw10 late late_b vss vss nmos_lvt nfin=1

* master, transparent while any is high
Nm1 late any_b m_a vdd pmos_lvt nfin=1            $ transmission gate, on while any is high
Nm2 late any m_a vss nmos_lvt nfin=1
Nm3 m_b m_a vdd vdd pmos_lvt nfin=1
Nm4 m_b m_a vss vss nmos_lvt nfin=1
Nm5 m_f m_b vdd vdd pmos_lvt nfin=1
Nm6 m_f m_b vss vss nmos_lvt nfin=1
Nm7 m_f any m_a vdd pmos_lvt nfin=1                $ feedback, on while any is low
Nm8 m_f any_b m_a vss nmos_lvt nfin=1

* slave, transparent while any is low
Ns1 m_b any s_a vdd pmos_lvt nfin=1
Ns2 m_b any_b s_a vss nmos_lvt nfin=1
Ns3 wide s_a vdd vdd pmos_lvt nfin=2
Ns4 wide s_a vss vss nmos_lvt nfin=1
Ns5 s_f wide vdd vdd pmos_lvt nfin=1
Ns6 s_f wide vss vss nmos_lvt nfin=1
Ns7 s_f any_b s_a vdd pmos_lvt nfin=1
Ns8 s_f any s_a vss nmos_lvt nfin=1

* wires
Cw_ref ref vss {0.15f*wire_scale}
Cw_fb fb vss {0.15f*wire_scale}
Cw_up up vss {0.15f*wire_scale}
Cw_upb upb vss {0.15f*wire_scale}
Cw_dn dn vss {0.15f*wire_scale}
Cw_dnb dnb vss {0.15f*wire_scale}
Cw_up_y up_y vss {0.15f*wire_scale}
Cw_up_n up_n vss {0.15f*wire_scale}
Cw_up_s up_s vss {0.15f*wire_scale}
Cw_up_p up_p vss {0.15f*wire_scale}
Cw_dn_y dn_y vss {0.15f*wire_scale}
Cw_dn_n dn_n vss {0.15f*wire_scale}
Cw_dn_s dn_s vss {0.15f*wire_scale}
Cw_dn_p dn_p vss {0.15f*wire_scale}
Cw_both_b both_b vss {0.15f*wire_scale}
Cw_both_s both_s vss {0.15f*wire_scale}
Cw_both_slow both_slow vss {0.15f*wire_scale}
Cw_reset reset vss {0.15f*wire_scale}
Cw_wide wide vss {0.15f*wire_scale}
Cw_vdd_w vdd_w vss {0.15f*wire_scale}
Cw_any_b any_b vss {0.15f*wire_scale}
Cw_any any vss {0.15f*wire_scale}
Cw_any_rc any_rc vss {0.15f*wire_scale}
Cw_late_b late_b vss {0.15f*wire_scale}
Cw_late late vss {0.15f*wire_scale}
Cw_m_a m_a vss {0.15f*wire_scale}
Cw_m_b m_b vss {0.15f*wire_scale}
Cw_m_f m_f vss {0.15f*wire_scale}
Cw_s_a s_a vss {0.15f*wire_scale}
Cw_s_f s_f vss {0.15f*wire_scale}

.ends pfd
