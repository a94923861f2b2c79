Charge pump UP/DN charge with the pulse, at the ends of the control window
.include header.spice
.include cells.spice

* Supplies and bias
* At ss and -40 C ngspice found no operating point for the bias loop without a
* guess for vbn, nor for the sleeping ring without a shunt on every node. The
* 1 Tohm shunts carry under 1 pA. The guess for ctrl lets code 15 at 0.25 V converge there.
.option rshunt=1e12 itl1=500
.nodeset v(vbn)=0.34 v(ctrl)=0.3
vdd vdd 0 {vdd}
vss vss 0 0
vwake wake_src 0 {vdd}
rwake wake_src wake 1k
xbias wake vbn vdd vss bias

* VCO wake
* The ring wakes 50 ps in, about 1 ns before preset falls, as it wakes ahead
* of preset in a burst. Awake from the start, its unstable DC state left ngspice
* with no operating point in some runs at ss and -40 C.
vwake_vco_src wake_vco_in vss pwl(0 {vdd} 40p {vdd} 60p 0)
Ndrv_wake_vco_p wake_vco wake_vco_in vdd vdd pmos_lvt l=20n nfin=2
Ndrv_wake_vco_n wake_vco wake_vco_in vss vss nmos_lvt l=20n nfin=2
Cw_wake_vco wake_vco vss {0.15f*cap_scale*wire_scale}

* Run settings
* C1 starts at vc through the preset switch, which opens at 1 ns. Each run is
* four half-rate periods of votes on both halves, as on the preamble, so ctrl
* jumps by the full Icp*R. The run that stresses the drain comes first, before
* the other run has moved C1 by a few mV.
.param vc=0.25
.param t_up=5n t_dn=2n
.param s_g0=1 s_g1=1 s_g2=1 s_g3=0 s_track=0
.param t_first={min(t_up, t_dn)} t_second={max(t_up, t_dn)} run=1n

* Slicer outputs
* Kit inverters fed by PWLs with 20 ps edges stand where the latches are. The
* line idles at ones. An UP run takes e90 and d180 low, a DN run d180 and e270,
* each at its own slicer's update time (102, 165 and 227 ps into the period),
* so the detector gives the mixed windows of a real vote at both ends of a run.
vd0_src d0_in vss 0
vd0b_src d0b_in vss {vdd}
ve90_src e90_in vss pwl(0 0 {t_up+92p} 0 {t_up+112p} {vdd} {t_up+run+92p} {vdd} {t_up+run+112p} 0)
ve90b_src e90b_in vss pwl(0 {vdd} {t_up+92p} {vdd} {t_up+112p} 0 {t_up+run+92p} 0 {t_up+run+112p} {vdd})
vd180_src d180_in vss pwl(0 0 {t_first+155p} 0 {t_first+175p} {vdd} {t_first+run+155p} {vdd}
+ {t_first+run+175p} 0 {t_second+155p} 0 {t_second+175p} {vdd} {t_second+run+155p} {vdd}
+ {t_second+run+175p} 0)
vd180b_src d180b_in vss pwl(0 {vdd} {t_first+155p} {vdd} {t_first+175p} 0 {t_first+run+155p} 0
+ {t_first+run+175p} {vdd} {t_second+155p} {vdd} {t_second+175p} 0 {t_second+run+155p} 0
+ {t_second+run+175p} {vdd})
ve270_src e270_in vss pwl(0 0 {t_dn+217p} 0 {t_dn+237p} {vdd} {t_dn+run+217p} {vdd} {t_dn+run+237p} 0)
ve270b_src e270b_in vss pwl(0 {vdd} {t_dn+217p} {vdd} {t_dn+237p} 0 {t_dn+run+217p} 0 {t_dn+run+237p} {vdd})
Ndrv_d0_p d0 d0_in vdd vdd pmos_lvt l=20n nfin=2
Ndrv_d0_n d0 d0_in vss vss nmos_lvt l=20n nfin=2
Ndrv_d0b_p d0b d0b_in vdd vdd pmos_lvt l=20n nfin=2
Ndrv_d0b_n d0b d0b_in vss vss nmos_lvt l=20n nfin=2
Ndrv_e90_p e90 e90_in vdd vdd pmos_lvt l=20n nfin=2
Ndrv_e90_n e90 e90_in vss vss nmos_lvt l=20n nfin=2
Ndrv_e90b_p e90b e90b_in vdd vdd pmos_lvt l=20n nfin=2
Ndrv_e90b_n e90b e90b_in vss vss nmos_lvt l=20n nfin=2
Ndrv_d180_p d180 d180_in vdd vdd pmos_lvt l=20n nfin=2
Ndrv_d180_n d180 d180_in vss vss nmos_lvt l=20n nfin=2
Ndrv_d180b_p d180b d180b_in vdd vdd pmos_lvt l=20n nfin=2
Ndrv_d180b_n d180b d180b_in vss vss nmos_lvt l=20n nfin=2
Ndrv_e270_p e270 e270_in vdd vdd pmos_lvt l=20n nfin=2
Ndrv_e270_n e270 e270_in vss vss nmos_lvt l=20n nfin=2
Ndrv_e270b_p e270b e270b_in vdd vdd pmos_lvt l=20n nfin=2
Ndrv_e270b_n e270b e270b_in vss vss nmos_lvt l=20n nfin=2
Cw_d0 d0 vss {0.15f*cap_scale*wire_scale}
Cw_d0b d0b vss {0.15f*cap_scale*wire_scale}
Cw_e90 e90 vss {0.15f*cap_scale*wire_scale}
Cw_e90b e90b vss {0.15f*cap_scale*wire_scale}
Cw_d180 d180 vss {0.15f*cap_scale*wire_scale}
Cw_d180b d180b vss {0.15f*cap_scale*wire_scale}
Cw_e270 e270 vss {0.15f*cap_scale*wire_scale}
Cw_e270b e270b vss {0.15f*cap_scale*wire_scale}

* Codes and preset
vs_g0 vs_g0 vss {s_g0*vdd}
vs_g1 vs_g1 vss {s_g1*vdd}
vs_g2 vs_g2 vss {s_g2*vdd}
vs_g3 vs_g3 vss {s_g3*vdd}
vs_track vs_track vss {s_track*vdd}
rs_g0 vs_g0 g0 1k
rs_g1 vs_g1 g1 1k
rs_g2 vs_g2 g2 1k
rs_g3 vs_g3 g3 1k
rs_track vs_track track 1k
vpreset_src preset_in vss pwl(0 0 0.99n 0 1.01n {vdd})
Ndrv_preset_p preset preset_in vdd vdd pmos_lvt l=20n nfin=2
Ndrv_preset_n preset preset_in vss vss nmos_lvt l=20n nfin=2
Cw_preset preset vss {0.15f*cap_scale*wire_scale}

* Detector, pump, loop filter and VCO
* The centring DAC's buffer is a source at vc behind 1 kohm. The VCO runs in
* band 8, so its control input is loaded as in the lane; its outputs carry the
* clock wire loads.
xpd d0 d0b e90 e90b d180 d180b e270 e270b up0 dn0 up1 dn1 vdd vss alexander_pd
xcp up0 dn0 up1 dn1 g0 g1 g2 g3 track preset vbn ctrl_cp vdd vss charge_pump
vprobe ctrl_cp ctrl 0
xlf ctrl dac preset vdd vss loop_filter
vdac dac_src vss {vc}
rdac dac_src dac 1k
vband_high band_high vss {vdd}
rband_high band_high b3 1k
rband_low b0 vss 1k
xvco ctrl b0 b0 b0 b3 wake_vco s1p s1n s2p s2n s3p s3n s4p s4n vdd vss vco
Cw_up0 up0 vss {0.15f*cap_scale*wire_scale}
Cw_dn0 dn0 vss {0.15f*cap_scale*wire_scale}
Cw_up1 up1 vss {0.15f*cap_scale*wire_scale}
Cw_dn1 dn1 vss {0.15f*cap_scale*wire_scale}
Cw_ctrl ctrl vss {0.15f*cap_scale*wire_scale}
Cw_s1p s1p vss {2f*cap_scale*wire_scale}
Cw_s1n s1n vss {2f*cap_scale*wire_scale}
Cw_s2p s2p vss {2f*cap_scale*wire_scale}
Cw_s2n s2n vss {2f*cap_scale*wire_scale}
Cw_s3p s3p vss {2f*cap_scale*wire_scale}
Cw_s3n s3n vss {2f*cap_scale*wire_scale}
Cw_s4p s4p vss {2f*cap_scale*wire_scale}
Cw_s4n s4n vss {2f*cap_scale*wire_scale}

.control
* Charge of each run, integrated until ctrl has settled back onto C1. A 1-ps step
* moves no figure by more than 0.05 %, and halves the run time.
* code 7, C1 at 0.25 V, DN run first
alterparam vc=0.25
alterparam t_dn=2n
alterparam t_up=5n
alterparam s_g0=1
alterparam s_g1=1
alterparam s_g2=1
alterparam s_g3=0
alterparam s_track=0
reset
tran 2p 7.5n
meas tran q_dn_code7_250 integ i(vprobe) from=1.9n to=4.4n
meas tran q_up_code7_250 integ i(vprobe) from=4.9n to=7.4n
meas tran ctrl_low_code7_250 min v(ctrl) from=2n to=3.4n
let pulse_mismatch_code7_250 = 2*(q_up_code7_250 + q_dn_code7_250)/(q_up_code7_250 - q_dn_code7_250)
print pulse_mismatch_code7_250

* code 7, C1 at 0.44 V, UP run first
alterparam vc=0.44
alterparam t_up=2n
alterparam t_dn=5n
alterparam s_g0=1
alterparam s_g1=1
alterparam s_g2=1
alterparam s_g3=0
alterparam s_track=0
reset
tran 2p 7.5n
meas tran q_up_code7_440 integ i(vprobe) from=1.9n to=4.4n
meas tran q_dn_code7_440 integ i(vprobe) from=4.9n to=7.4n
meas tran ctrl_high_code7_440 max v(ctrl) from=2n to=3.4n
let pulse_mismatch_code7_440 = 2*(q_up_code7_440 + q_dn_code7_440)/(q_up_code7_440 - q_dn_code7_440)
print pulse_mismatch_code7_440

* code 15, C1 at 0.25 V, DN run first
alterparam vc=0.25
alterparam t_dn=2n
alterparam t_up=5n
alterparam s_g0=1
alterparam s_g1=1
alterparam s_g2=1
alterparam s_g3=1
alterparam s_track=0
reset
tran 2p 7.5n
meas tran q_dn_code15_250 integ i(vprobe) from=1.9n to=4.4n
meas tran q_up_code15_250 integ i(vprobe) from=4.9n to=7.4n
meas tran ctrl_low_code15_250 min v(ctrl) from=2n to=3.4n
let pulse_mismatch_code15_250 = 2*(q_up_code15_250 + q_dn_code15_250)/(q_up_code15_250 - q_dn_code15_250)
print pulse_mismatch_code15_250

* code 15, C1 at 0.44 V, UP run first
alterparam vc=0.44
alterparam t_up=2n
alterparam t_dn=5n
alterparam s_g0=1
alterparam s_g1=1
alterparam s_g2=1
alterparam s_g3=1
alterparam s_track=0
reset
tran 2p 7.5n
meas tran q_up_code15_440 integ i(vprobe) from=1.9n to=4.4n
meas tran q_dn_code15_440 integ i(vprobe) from=4.9n to=7.4n
meas tran ctrl_high_code15_440 max v(ctrl) from=2n to=3.4n
let pulse_mismatch_code15_440 = 2*(q_up_code15_440 + q_dn_code15_440)/(q_up_code15_440 - q_dn_code15_440)
print pulse_mismatch_code15_440

* track, C1 at 0.25 V, DN run first
alterparam vc=0.25
alterparam t_dn=2n
alterparam t_up=5n
alterparam s_g0=1
alterparam s_g1=1
alterparam s_g2=1
alterparam s_g3=0
alterparam s_track=1
reset
tran 2p 7.5n
meas tran q_dn_track_250 integ i(vprobe) from=1.9n to=4.4n
meas tran q_up_track_250 integ i(vprobe) from=4.9n to=7.4n
meas tran ctrl_low_track_250 min v(ctrl) from=2n to=3.4n
let pulse_mismatch_track_250 = 2*(q_up_track_250 + q_dn_track_250)/(q_up_track_250 - q_dn_track_250)
print pulse_mismatch_track_250

* track, C1 at 0.44 V, UP run first
alterparam vc=0.44
alterparam t_up=2n
alterparam t_dn=5n
alterparam s_g0=1
alterparam s_g1=1
alterparam s_g2=1
alterparam s_g3=0
alterparam s_track=1
reset
tran 2p 7.5n
meas tran q_up_track_440 integ i(vprobe) from=1.9n to=4.4n
meas tran q_dn_track_440 integ i(vprobe) from=4.9n to=7.4n
meas tran ctrl_high_track_440 max v(ctrl) from=2n to=3.4n
let pulse_mismatch_track_440 = 2*(q_up_track_440 + q_dn_track_440)/(q_up_track_440 - q_dn_track_440)
print pulse_mismatch_track_440

.endc
.end
