* rx_frontend: pads, ESD, 50 ohm termination to vterm and the offset-calibration switches

.subckt rx_frontend rxp rxn outp outn cal_short vdd vss
* junction geometry, which the kit's cards leave out: fin pitch times the diffusion
* between gates for each fin, and the two ends once for each terminal
.param fin_area=918e-18 fin_edge=54n end_edge=68n

* pads
Cpad_p rxp vss {150f*cap_scale}
Cpad_n rxn vss {150f*cap_scale}

* ESD diodes
Nesd_np rxp vss vss vss nmos_rvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ 32 fins: pre-layout clamp, rvt for low leakage at ss
Nesd_nn rxn vss vss vss nmos_rvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ 32 fins: pre-layout clamp, rvt for low leakage at ss
Nesd_pp rxp vdd vdd vdd pmos_rvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ 32 fins: pre-layout clamp, rvt for low leakage at ss
Nesd_pn rxn vdd vdd vdd pmos_rvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ 32 fins: pre-layout clamp, rvt for low leakage at ss

* termination
Rterm_p rxp vterm {50*res_scale}
Rterm_n rxn vterm {50*res_scale}

* vterm divider
* The 9:5 ratio gives 0.45 V at 0.7 V and follows the supply, which stays inside +-25 mV over +-5 %.
Rtop vdd vterm {5k*res_scale}
Rbottom vterm vss {9k*res_scale}
Cdecap vterm vss {2p*cap_scale}
Cw_vterm vterm vss {0.15f*cap_scale*wire_scale}

* cal_short inverter
Ncal_p cal_b cal_short vdd vdd pmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: about 3 fF of switch gates, static during a burst
Ncal_n cal_b cal_short vss vss nmos_lvt l=20n nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_edge+end_edge} pdej={2*fin_edge+end_edge} $ 2 fins: about 3 fF of switch gates, static during a burst
Cw_cal_b cal_b vss {0.15f*cap_scale*wire_scale}

* series switches
* Open during calibration so the far-end transmitter can't drive the CTLE inputs. Both halves are
* slvt because at 0.45 V the nmos has only 0.25 V of gate drive.
Nser_np rxp cal_b outp vss nmos_slvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge} $ 24 fins: 0.4 kohm at ss, 2 ps with the CTLE input
Nser_pp rxp cal_short outp vdd pmos_slvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge} $ 24 fins: 0.4 kohm at ss, 2 ps with the CTLE input
Nser_nn rxn cal_b outn vss nmos_slvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge} $ 24 fins: 0.4 kohm at ss, 2 ps with the CTLE input
Nser_pn rxn cal_short outn vdd pmos_slvt l=20n nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_edge+end_edge} pdej={24*fin_edge+end_edge} $ 24 fins: 0.4 kohm at ss, 2 ps with the CTLE input

* shunt switches
Nsh_np outp cal_short vterm vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 fins: holds only the CTLE gates, no DC current
Nsh_pp outp cal_b vterm vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 fins: holds only the CTLE gates, no DC current
Nsh_nn outn cal_short vterm vss nmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 fins: holds only the CTLE gates, no DC current
Nsh_pn outn cal_b vterm vdd pmos_slvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_edge+end_edge} pdej={4*fin_edge+end_edge} $ 4 fins: holds only the CTLE gates, no DC current
Cw_outp outp vss {0.15f*cap_scale*wire_scale}
Cw_outn outn vss {0.15f*cap_scale*wire_scale}

.ends rx_frontend
