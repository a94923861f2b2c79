* Passive loop filter with the centring preset switch
.subckt loop_filter ctrl dac preset vdd vss
* junction geometry, which the kit's cards leave out: fin pitch times the diffusion
* between gates for each fin, and the two ends once for each terminal
.param fin_area=918e-18 fin_edge=54n end_edge=68n

* R and C1
Rloop ctrl plate {1.2k*res_scale}
C1 plate vss {16p*cap_scale}

* Preset switch
* The switch sits on the C1 plate rather than on ctrl, so its capacitance adds
* to C1 and none of it counts in the control-node budget.
Npreset_inv_p preset_b preset vdd vdd pmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ 1 fin: the switch edge is not timed
Npreset_inv_n preset_b preset vss vss nmos_lvt l=20n nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_edge+end_edge} pdej={1*fin_edge+end_edge} $ as above
Npass_n dac preset plate vss nmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ 32 fins: under 450 ohm at ss over 0.2 to 0.55 V, so the DAC sets the settling
Npass_p dac preset_b plate vdd pmos_lvt l=20n nfin=32 asej={32*fin_area} adej={32*fin_area} psej={32*fin_edge+end_edge} pdej={32*fin_edge+end_edge} $ as above
Cw_plate plate vss {0.15f*cap_scale*wire_scale}
Cw_preset_b preset_b vss {0.15f*cap_scale*wire_scale}

.ends loop_filter
