* Tri-state PFD: dynamic edge stages and a delayed NAND reset

.subckt pfd vdd vss ref fb up upb dn dnb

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

.ends pfd
