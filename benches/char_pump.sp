Narvo detector and charge pump: charge into ctrl behind the loop resistor, and pump current at every code
.include header.spice
.include cells.spice
.include stimulus.spice

vsupply vdd 0 {vdd}
vwake wake 0 {vdd}
xbias wake vbn vdd 0 bias

* Slicer outputs
* Sources in stimulus.spice drive d0 .. e270b with the slicers' own clock to Q
* and output edges, so the detector sees latch timing without four latches.
xpd d0 d0b e90 e90b d180 d180b e270 e270b up0 dn0 up1 dn1 vdd 0 alexander_pd
xcp up0 dn0 up1 dn1 g0 g1 g2 g3 track preset vbn ctrl vdd 0 charge_pump

* Loads as in the macro, a deserialiser input on each true output
cw_d0 d0 0 {0.15f*cap_scale*wire_scale}
cw_d0b d0b 0 {0.15f*cap_scale*wire_scale}
cw_e90 e90 0 {0.15f*cap_scale*wire_scale}
cw_e90b e90b 0 {0.15f*cap_scale*wire_scale}
cw_d180 d180 0 {0.15f*cap_scale*wire_scale}
cw_d180b d180b 0 {0.15f*cap_scale*wire_scale}
cw_e270 e270 0 {0.15f*cap_scale*wire_scale}
cw_e270b e270b 0 {0.15f*cap_scale*wire_scale}
cw_up0 up0 0 {0.15f*cap_scale*wire_scale}
cw_dn0 dn0 0 {0.15f*cap_scale*wire_scale}
cw_up1 up1 0 {0.15f*cap_scale*wire_scale}
cw_dn1 dn1 0 {0.15f*cap_scale*wire_scale}
cw_vbn vbn 0 {0.15f*cap_scale*wire_scale}

* Held C1 behind the loop resistor
* C1 stands as a held plate, so each pulse moves ctrl by Icp*R as in the macro, which is
* where the pump's replica sets the UP current. The pump current into ctrl is read in
* vprobe, positive when it raises ctrl.
vprobe ctrl ctrl_r 0
rloop ctrl_r plate {1.2k*res_scale}
vhold plate 0 {ctrl_v}
