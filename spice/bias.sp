* bias: self-biased Vgs/R reference that sets vbn for the receiver's current mirrors

.subckt bias wake vbn vdd vss
* junction geometry, which the kit's cards leave out: fin pitch times the diffusion
* between gates for each fin, and the two ends once for each terminal
.param fin_area=918e-18 fin_edge=54n end_edge=68n

* wake inverter
Nwake_p wake_b wake vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: static control, no speed needed
Nwake_n wake_b wake vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: static control, no speed needed
Cw_wake_b wake_b vss {0.15f*cap_scale*wire_scale}

* reference loop
* The follower holds the gate-source voltage of Nref across Rref, and the pmos mirror returns the
* Rref current to Nref, so I = Vgs/Rref. Vgs moves only a few percent over the corners, so the
* current follows 1/res_scale and hardly the supply.
Nref loop_high loop_low vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 fins: same density as the vbn diode
Rref loop_low vss {18.2k*res_scale}
Nfollow pmos_gate loop_high loop_low vss nmos_slvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ 16 fins: 1 uA a fin keeps Vgs near 0.18 V, which leaves 0.17 V on the pmos mirror at ss
Npdiode pmos_gate pmos_gate vdd vdd pmos_slvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ 16 fins: Vsg near 0.2 V leaves the follower about 0.17 V of drain
Npmirror loop_high pmos_gate vdd vdd pmos_slvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ 16 fins: matches Npdiode
Ccompensate loop_high vss {10f*cap_scale}
Cw_loop_high loop_high vss {0.15f*cap_scale*wire_scale}
Cw_loop_low loop_low vss {0.15f*cap_scale*wire_scale}
Cw_pmos_gate pmos_gate vss {0.15f*cap_scale*wire_scale}

* vbn output
Npout vbn pmos_gate vdd vdd pmos_slvt l=20n nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_edge+end_edge} pdej={16*fin_edge+end_edge} $ 16 fins: matches Npdiode
Ndiode vbn vbn vss vss nmos_lvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 fins: the shared vbn reference, 5 uA a fin
Cw_vbn vbn vss {0.15f*cap_scale*wire_scale}

* start-up
* With no current the loop can rest at zero. While vbn is low, start is high and Nkick pulls the
* pmos gates down until vbn passes the sense inverter threshold, after which Nkick is off.
Nsense_p start vbn vdd vdd pmos_rvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin rvt: weak pull-up, so start falls well before vbn settles
Nsense_n start vbn vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: holds start near 20 mV when running
Nkick pmos_gate start kick vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: enough to start, and it leaks little
Nkick_enable kick wake vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: series with Nkick
Cw_start start vss {0.15f*cap_scale*wire_scale}
Cw_kick kick vss {0.15f*cap_scale*wire_scale}

* sleep
* Both ends of the loop are clamped, because the slvt mirror still conducts at a small Vsg and
* would keep the loop half on.
Nsleep pmos_gate wake vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: turns the pmos mirror off in sleep
Nclamp_loop loop_high wake_b vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: turns the follower off in sleep
Nclamp vbn wake_b vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: discharges the mirror gates on vbn
.ends bias
