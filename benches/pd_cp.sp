Alexander detector and charge pump testbench
.include header.spice
.include cells.spice

* Supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
vdd_pd vdd_pd 0 {vdd}
vdd_cp vdd_cp 0 {vdd}
ibias vdd vbn {20u/res_scale}
Nbias vbn vbn vss vss nmos_lvt l=20n nfin=4

* Latch-like inputs
* Each slicer output is an inverter of the kit fed by a PWL with 20 ps edges,
* changing 40, 102, 165 and 227 ps into every 250 ps period. The first 5 ns
* hold directed events for the delays, random data with a dithering clock
* follows for the power, and the last 12 ns hold the detector in the state of
* a start near half a UI. There d0 and d180 read the same level and e90 and
* e270 read opposite levels, for 48 UI (as long as such a start can hang at
* 5 MHz off) and 48 UI more with e90 and e270 swapped. Only UP may fire once the
* breaker has acted.
vd0_src d0_in vss pwl(0p 0 5530p 0 5550p {vdd} 5780p {vdd} 5800p 0 6030p 0 6050p {vdd} 6530p {vdd} 6550p 0
+ 6780p 0 6800p {vdd} 7030p {vdd} 7050p 0 7280p 0 7300p {vdd} 8280p {vdd} 8300p 0 8530p 0 8550p {vdd}
+ 8780p {vdd} 8800p 0 9030p 0 9050p {vdd} 9280p {vdd} 9300p 0 9530p 0 9550p {vdd})
vd0b_src d0b_in vss pwl(0p {vdd} 5530p {vdd} 5550p 0 5780p 0 5800p {vdd} 6030p {vdd} 6050p 0 6530p 0
+ 6550p {vdd} 6780p {vdd} 6800p 0 7030p 0 7050p {vdd} 7280p {vdd} 7300p 0 8280p 0 8300p {vdd} 8530p {vdd}
+ 8550p 0 8780p 0 8800p {vdd} 9030p {vdd} 9050p 0 9280p 0 9300p {vdd} 9530p {vdd} 9550p 0)
ve90_src e90_in vss pwl(0p 0 1592p 0 1612p {vdd} 2092p {vdd} 2112p 0 4092p 0 4112p {vdd} 5092p {vdd} 5112p 0
+ 5342p 0 5362p {vdd} 5842p {vdd} 5862p 0 6092p 0 6112p {vdd} 6342p {vdd} 6362p 0 6842p 0 6862p {vdd}
+ 7092p {vdd} 7112p 0 7342p 0 7362p {vdd} 7592p {vdd} 7612p 0 7842p 0 7862p {vdd} 8342p {vdd} 8362p 0 8592p 0
+ 8612p {vdd} 9342p {vdd} 9362p 0 9592p 0 9612p {vdd} 9842p {vdd} 9862p 0 16592p 0 16612p {vdd})
ve90b_src e90b_in vss pwl(0p {vdd} 1592p {vdd} 1612p 0 2092p 0 2112p {vdd} 4092p {vdd} 4112p 0 5092p 0
+ 5112p {vdd} 5342p {vdd} 5362p 0 5842p 0 5862p {vdd} 6092p {vdd} 6112p 0 6342p 0 6362p {vdd} 6842p {vdd}
+ 6862p 0 7092p 0 7112p {vdd} 7342p {vdd} 7362p 0 7592p 0 7612p {vdd} 7842p {vdd} 7862p 0 8342p 0 8362p {vdd}
+ 8592p {vdd} 8612p 0 9342p 0 9362p {vdd} 9592p {vdd} 9612p 0 9842p 0 9862p {vdd} 16592p {vdd} 16612p 0)
vd180_src d180_in vss pwl(0p 0 1155p 0 1175p {vdd} 6405p {vdd} 6425p 0 6655p 0 6675p {vdd} 7655p {vdd} 7675p 0
+ 7905p 0 7925p {vdd} 8405p {vdd} 8425p 0 8655p 0 8675p {vdd} 9905p {vdd} 9925p 0 10655p 0 10675p {vdd})
vd180b_src d180b_in vss pwl(0p {vdd} 1155p {vdd} 1175p 0 6405p 0 6425p {vdd} 6655p {vdd} 6675p 0 7655p 0
+ 7675p {vdd} 7905p {vdd} 7925p 0 8405p 0 8425p {vdd} 8655p {vdd} 8675p 0 9905p 0 9925p {vdd} 10655p {vdd}
+ 10675p 0)
ve270_src e270_in vss pwl(0p 0 2217p 0 2237p {vdd} 5717p {vdd} 5737p 0 5967p 0 5987p {vdd} 6467p {vdd} 6487p 0
+ 6717p 0 6737p {vdd} 6967p {vdd} 6987p 0 7217p 0 7237p {vdd} 8467p {vdd} 8487p 0 8717p 0 8737p {vdd}
+ 9217p {vdd} 9237p 0 9467p 0 9487p {vdd} 9967p {vdd} 9987p 0 10717p 0 10737p {vdd} 16717p {vdd} 16737p 0)
ve270b_src e270b_in vss pwl(0p {vdd} 2217p {vdd} 2237p 0 5717p 0 5737p {vdd} 5967p {vdd} 5987p 0 6467p 0
+ 6487p {vdd} 6717p {vdd} 6737p 0 6967p 0 6987p {vdd} 7217p {vdd} 7237p 0 8467p 0 8487p {vdd} 8717p {vdd}
+ 8737p 0 9217p 0 9237p {vdd} 9467p {vdd} 9487p 0 9967p 0 9987p {vdd} 10717p {vdd} 10737p 0 16717p 0
+ 16737p {vdd})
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

* Static codes
vhigh code_high 0 {vdd}
rhigh code_high hi {1k}
rlow lo vss {1k}

* Detector and pump, code 7, acquisition
* ctrl is held at 0.375 V and the pump current is read in vprobe. The node
* still carries the macro wire load and the 10 fF VCO input.
xpd d0 d0b e90 e90b d180 d180b e270 e270b up0 dn0 up1 dn1 vdd_pd vss alexander_pd
xcp up0 dn0 up1 dn1 hi hi hi lo lo lo vbn ctrl vdd_cp vss charge_pump
Cw_up0 up0 vss {0.15f*cap_scale*wire_scale}
Cw_dn0 dn0 vss {0.15f*cap_scale*wire_scale}
Cw_up1 up1 vss {0.15f*cap_scale*wire_scale}
Cw_dn1 dn1 vss {0.15f*cap_scale*wire_scale}
Cw_ctrl ctrl vss {0.15f*cap_scale*wire_scale}
Cvco ctrl vss {10f*cap_scale}
vprobe ctrl ctrl_hold 0
vhold ctrl_hold vss 0.375

* Static pump
* One more detector and pump, set by parameters, gives the DC figures. The
* control section steps it through the codes and states and sweeps its ctrl.
* During the transient it sits idle and sees a 50 mV triangle on ctrl. Half
* the difference between the rising and falling currents, over the slope, is
* the capacitance on ctrl.
.param s_d0=1 s_e90=1 s_d180=1 s_e270=1
.param s_g0=1 s_g1=1 s_g2=1 s_g3=0 s_track=0 s_preset=0
vs_d0 vs_d0 vss {s_d0*vdd}
vs_d0b vs_d0b vss {(1-s_d0)*vdd}
vs_e90 vs_e90 vss {s_e90*vdd}
vs_e90b vs_e90b vss {(1-s_e90)*vdd}
vs_d180 vs_d180 vss {s_d180*vdd}
vs_d180b vs_d180b vss {(1-s_d180)*vdd}
vs_e270 vs_e270 vss {s_e270*vdd}
vs_e270b vs_e270b vss {(1-s_e270)*vdd}
vs_g0 vs_g0 vss {s_g0*vdd}
vs_g1 vs_g1 vss {s_g1*vdd}
vs_g2 vs_g2 vss {s_g2*vdd}
vs_g3 vs_g3 vss {s_g3*vdd}
vs_track vs_track vss {s_track*vdd}
vs_preset vs_preset vss {s_preset*vdd}
rs_d0 vs_d0 s_d0 1k
rs_d0b vs_d0b s_d0b 1k
rs_e90 vs_e90 s_e90 1k
rs_e90b vs_e90b s_e90b 1k
rs_d180 vs_d180 s_d180 1k
rs_d180b vs_d180b s_d180b 1k
rs_e270 vs_e270 s_e270 1k
rs_e270b vs_e270b s_e270b 1k
rs_g0 vs_g0 s_g0 1k
rs_g1 vs_g1 s_g1 1k
rs_g2 vs_g2 s_g2 1k
rs_g3 vs_g3 s_g3 1k
rs_track vs_track s_track 1k
rs_preset vs_preset s_preset 1k
xpd_static s_d0 s_d0b s_e90 s_e90b s_d180 s_d180b s_e270 s_e270b su0 sd0 su1 sd1 vdd vss alexander_pd
xcp_static su0 sd0 su1 sd1 s_g0 s_g1 s_g2 s_g3 s_track s_preset vbn s_ctrl vdd vss charge_pump
vsweep s_ctrl vss dc 0.375 pwl(0 0.35 1n 0.35 1.2n 0.4 1.4n 0.35)

.control
tran 1p 22.750n
let vmid = v(vdd)[0]/2

* Pump currents and delays
meas tran icp_up find i(vprobe) at=1.95n
meas tran icp_dn find i(vprobe) at=3.95n
meas tran t_e90_fall when v(e90)=$&vmid fall=1
let half_up = icp_up/2
meas tran t_up_half when i(vprobe)=$&half_up rise=1 from=1.5n
let delay_up = t_up_half - t_e90_fall
meas tran t_e270_fall when v(e270)=$&vmid fall=1
let half_dn = icp_dn/2
meas tran t_dn_half when i(vprobe)=$&half_dn fall=1 from=2.2n
let delay_dn = t_dn_half - t_e270_fall
meas tran t_e90_fall2 when v(e90)=$&vmid fall=2
meas tran t_e90_half when i(vprobe)=$&half_dn rise=1 from=4n
let delay_e90 = t_e90_half - t_e90_fall2

* Gate delays from the last input edge
meas tran t_d180_fall when v(d180)=$&vmid fall=1
meas tran t_e90_rise when v(e90)=$&vmid rise=1
meas tran t_up0_rise when v(up0)=$&vmid rise=1
meas tran t_up0_fall when v(up0)=$&vmid fall=1
meas tran t_dn0_rise when v(dn0)=$&vmid rise=1
meas tran t_dn0_fall when v(dn0)=$&vmid fall=1
meas tran t_dn0_rise2 when v(dn0)=$&vmid rise=2
meas tran t_up1_rise when v(up1)=$&vmid rise=1
meas tran t_up1_fall when v(up1)=$&vmid fall=1
meas tran t_dn1_rise when v(dn1)=$&vmid rise=1
let up0_rise_ps = (t_up0_rise - t_e90_fall)*1e12
let up0_fall_ps = (t_up0_fall - t_e90_rise)*1e12
let up1_rise_ps = (t_up1_rise - t_d180_fall)*1e12
let up1_fall_ps = (t_up1_fall - t_e270_fall)*1e12
let dn0_rise_ps = (t_dn0_rise2 - t_e90_rise)*1e12
let dn0_fall_ps = (t_dn0_fall - t_e90_fall)*1e12
let dn0_rise_d180_ps = (t_dn0_rise - t_d180_fall)*1e12
let dn1_rise_ps = (t_dn1_rise - t_e270_fall)*1e12
print up0_rise_ps up0_fall_ps up1_rise_ps up1_fall_ps dn0_rise_ps dn0_fall_ps dn0_rise_d180_ps dn1_rise_ps

* Ctrl capacitance and power
meas tran i_rise avg i(vsweep) from=1.02n to=1.18n
meas tran i_fall avg i(vsweep) from=1.22n to=1.38n
let c_ctrl_pump = (i_fall - i_rise)/2/(0.05/200p)
let pd_supply = -i(vdd_pd)*v(vdd)
let cp_supply = -i(vdd_cp)*v(vdd)
meas tran p_pd avg pd_supply from=5n to=10.500n
meas tran p_cp avg cp_supply from=5n to=10.500n
let p_pd_cp = p_pd + p_cp
print delay_up delay_dn delay_e90 c_ctrl_pump p_pd_cp

* Start near half a UI
* Each output's charge is its time high, as a fraction of vdd, times one
* half's pulse current. The pump's own net charge is printed beside it.
let up_high = (v(up0) + v(up1))/v(vdd)
let dn_high = (v(dn0) + v(dn1))/v(vdd)
meas tran up_time integ up_high from=10.75n to=22.75n
meas tran dn_time integ dn_high from=10.75n to=22.75n
meas tran q_net integ i(vprobe) from=10.75n to=22.75n
let q_invalid_up_fc = up_time*icp_up/2*1e15
let q_invalid_dn_fc = -dn_time*icp_dn/2*1e15
let q_invalid_net_fc = q_net*1e15
let invalid_dn_over_up = q_invalid_dn_fc/q_invalid_up_fc
print q_invalid_up_fc q_invalid_dn_fc q_invalid_net_fc invalid_dn_over_up

* Preset current over 0.2 to 0.55 V
alterparam s_d180=0
alterparam s_e90=0
alterparam s_e270=1
alterparam s_g0=1
alterparam s_g1=1
alterparam s_g2=1
alterparam s_g3=1
alterparam s_track=0
alterparam s_preset=1
reset
dc vsweep 0.2 0.55 0.175
meas dc i_pre_up_200 find i(vsweep) at=0.200
set i_pre_up_200 = "$&i_pre_up_200"
meas dc i_pre_up_375 find i(vsweep) at=0.375
set i_pre_up_375 = "$&i_pre_up_375"
meas dc i_pre_up_550 find i(vsweep) at=0.550
set i_pre_up_550 = "$&i_pre_up_550"

alterparam s_d180=0
alterparam s_e90=1
alterparam s_e270=0
alterparam s_g0=1
alterparam s_g1=1
alterparam s_g2=1
alterparam s_g3=1
alterparam s_track=0
alterparam s_preset=1
reset
dc vsweep 0.2 0.55 0.175
meas dc i_pre_dn_200 find i(vsweep) at=0.200
set i_pre_dn_200 = "$&i_pre_dn_200"
meas dc i_pre_dn_375 find i(vsweep) at=0.375
set i_pre_dn_375 = "$&i_pre_dn_375"
meas dc i_pre_dn_550 find i(vsweep) at=0.550
set i_pre_dn_550 = "$&i_pre_dn_550"

* Preset current, the worst over both states and the three levels
let i_preset_up = $i_pre_up_375
let i_preset_dn = $i_pre_dn_375
print i_preset_up i_preset_dn
compose i_preset_all values $i_pre_up_200 $i_pre_up_375 $i_pre_up_550 $i_pre_dn_200 $i_pre_dn_375 $i_pre_dn_550
let i_preset_worst = vecmax(abs(i_preset_all))
print i_preset_worst
.endc
.end
