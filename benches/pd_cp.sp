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
* hold directed events for the delay, and random data with a dithering clock
* follows for the power.
vd0_src d0_in vss pwl(0p 0 5530p 0 5550p {vdd} 5780p {vdd} 5800p 0 6030p 0 6050p {vdd} 6530p {vdd} 6550p 0 6780p 0
+ 6800p {vdd} 7030p {vdd} 7050p 0 7280p 0 7300p {vdd} 8280p {vdd} 8300p 0 8530p 0 8550p {vdd}
+ 8780p {vdd} 8800p 0 9030p 0 9050p {vdd} 9280p {vdd} 9300p 0 9530p 0 9550p {vdd} 10030p {vdd}
+ 10050p 0 10780p 0 10800p {vdd} 11280p {vdd} 11300p 0 12030p 0 12050p {vdd} 12780p {vdd} 12800p 0
+ 13030p 0 13050p {vdd} 13280p {vdd} 13300p 0 13780p 0 13800p {vdd} 14030p {vdd} 14050p 0 14280p 0
+ 14300p {vdd} 14530p {vdd} 14550p 0)
vd0b_src d0b_in vss pwl(0p {vdd} 5530p {vdd} 5550p 0 5780p 0 5800p {vdd} 6030p {vdd} 6050p 0 6530p 0 6550p {vdd} 6780p
+ {vdd} 6800p 0 7030p 0 7050p {vdd} 7280p {vdd} 7300p 0 8280p 0 8300p {vdd} 8530p {vdd} 8550p 0
+ 8780p 0 8800p {vdd} 9030p {vdd} 9050p 0 9280p 0 9300p {vdd} 9530p {vdd} 9550p 0 10030p 0 10050p
+ {vdd} 10780p {vdd} 10800p 0 11280p 0 11300p {vdd} 12030p {vdd} 12050p 0 12780p 0 12800p {vdd}
+ 13030p {vdd} 13050p 0 13280p 0 13300p {vdd} 13780p {vdd} 13800p 0 14030p 0 14050p {vdd} 14280p
+ {vdd} 14300p 0 14530p 0 14550p {vdd})
ve90_src e90_in vss pwl(0p {vdd} 2092p {vdd} 2112p 0 4092p 0 4112p {vdd} 5092p {vdd} 5112p 0 5342p 0 5362p {vdd} 5842p
+ {vdd} 5862p 0 6092p 0 6112p {vdd} 6342p {vdd} 6362p 0 6842p 0 6862p {vdd} 7092p {vdd} 7112p 0
+ 7342p 0 7362p {vdd} 7592p {vdd} 7612p 0 7842p 0 7862p {vdd} 8342p {vdd} 8362p 0 8592p 0 8612p
+ {vdd} 9342p {vdd} 9362p 0 9592p 0 9612p {vdd} 9842p {vdd} 9862p 0 10842p 0 10862p {vdd} 11342p
+ {vdd} 11362p 0 12342p 0 12362p {vdd} 13342p {vdd} 13362p 0 13842p 0 13862p {vdd} 14092p {vdd}
+ 14112p 0 14342p 0 14362p {vdd} 14592p {vdd} 14612p 0)
ve90b_src e90b_in vss pwl(0p 0 2092p 0 2112p {vdd} 4092p {vdd} 4112p 0 5092p 0 5112p {vdd} 5342p {vdd} 5362p 0 5842p 0
+ 5862p {vdd} 6092p {vdd} 6112p 0 6342p 0 6362p {vdd} 6842p {vdd} 6862p 0 7092p 0 7112p {vdd}
+ 7342p {vdd} 7362p 0 7592p 0 7612p {vdd} 7842p {vdd} 7862p 0 8342p 0 8362p {vdd} 8592p {vdd}
+ 8612p 0 9342p 0 9362p {vdd} 9592p {vdd} 9612p 0 9842p 0 9862p {vdd} 10842p {vdd} 10862p 0 11342p
+ 0 11362p {vdd} 12342p {vdd} 12362p 0 13342p 0 13362p {vdd} 13842p {vdd} 13862p 0 14092p 0 14112p
+ {vdd} 14342p {vdd} 14362p 0 14592p 0 14612p {vdd})
vd180_src d180_in vss pwl(0p 0 1155p 0 1175p {vdd} 2155p {vdd} 2175p 0 3155p 0 3175p {vdd} 6405p {vdd} 6425p 0 6655p 0
+ 6675p {vdd} 7655p {vdd} 7675p 0 7905p 0 7925p {vdd} 8405p {vdd} 8425p 0 8655p 0 8675p {vdd}
+ 9905p {vdd} 9925p 0 10905p 0 10925p {vdd} 11405p {vdd} 11425p 0 11905p 0 11925p {vdd} 12155p
+ {vdd} 12175p 0 12905p 0 12925p {vdd} 13155p {vdd} 13175p 0 13905p 0 13925p {vdd} 14155p {vdd}
+ 14175p 0 14405p 0 14425p {vdd} 14655p {vdd} 14675p 0)
vd180b_src d180b_in vss pwl(0p {vdd} 1155p {vdd} 1175p 0 2155p 0 2175p {vdd} 3155p {vdd} 3175p 0 6405p 0 6425p {vdd} 6655p
+ {vdd} 6675p 0 7655p 0 7675p {vdd} 7905p {vdd} 7925p 0 8405p 0 8425p {vdd} 8655p {vdd} 8675p 0
+ 9905p 0 9925p {vdd} 10905p {vdd} 10925p 0 11405p 0 11425p {vdd} 11905p {vdd} 11925p 0 12155p 0
+ 12175p {vdd} 12905p {vdd} 12925p 0 13155p 0 13175p {vdd} 13905p {vdd} 13925p 0 14155p 0 14175p
+ {vdd} 14405p {vdd} 14425p 0 14655p 0 14675p {vdd})
ve270_src e270_in vss pwl(0p 0 2217p 0 2237p {vdd} 5717p {vdd} 5737p 0 5967p 0 5987p {vdd} 6467p {vdd} 6487p 0 6717p 0
+ 6737p {vdd} 6967p {vdd} 6987p 0 7217p 0 7237p {vdd} 8467p {vdd} 8487p 0 8717p 0 8737p {vdd}
+ 9217p {vdd} 9237p 0 9467p 0 9487p {vdd} 9967p {vdd} 9987p 0 10717p 0 10737p {vdd} 11467p {vdd}
+ 11487p 0 11967p 0 11987p {vdd} 12217p {vdd} 12237p 0 12967p 0 12987p {vdd} 13217p {vdd} 13237p 0
+ 13717p 0 13737p {vdd} 13967p {vdd} 13987p 0)
ve270b_src e270b_in vss pwl(0p {vdd} 2217p {vdd} 2237p 0 5717p 0 5737p {vdd} 5967p {vdd} 5987p 0 6467p 0 6487p {vdd} 6717p
+ {vdd} 6737p 0 6967p 0 6987p {vdd} 7217p {vdd} 7237p 0 8467p 0 8487p {vdd} 8717p {vdd} 8737p 0
+ 9217p 0 9237p {vdd} 9467p {vdd} 9487p 0 9967p 0 9987p {vdd} 10717p {vdd} 10737p 0 11467p 0
+ 11487p {vdd} 11967p {vdd} 11987p 0 12217p 0 12237p {vdd} 12967p {vdd} 12987p 0 13217p 0 13237p
+ {vdd} 13717p {vdd} 13737p 0 13967p 0 13987p {vdd})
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

* Static states
* UP state: d0=1 e90=0 d180=0 e270=1 gives up0=up1=1. DN state: d0=1 e90=1
* d180=0 e270=0 gives dn0=dn1=1. Idle: every input high.
rs_d0 hi s_d0 1k
rs_d0b s_d0b vss 1k
rs_up_e90 up_e90 vss 1k
rs_up_e90b hi up_e90b 1k
rs_d180 d180_lo vss 1k
rs_d180b hi d180_hib 1k
rs_up_e270 hi up_e270 1k
rs_up_e270b up_e270b vss 1k
rs_dn_e90 hi dn_e90 1k
rs_dn_e90b dn_e90b vss 1k
rs_dn_e270 dn_e270 vss 1k
rs_dn_e270b hi dn_e270b 1k
rs_idle hi idle 1k
rs_idleb idle_b vss 1k

xpd_up s_d0 s_d0b up_e90 up_e90b d180_lo d180_hib up_e270 up_e270b uu0 ud0 uu1 ud1 vdd vss alexander_pd
xpd_dn s_d0 s_d0b dn_e90 dn_e90b d180_lo d180_hib dn_e270 dn_e270b du0 dd0 du1 dd1 vdd vss alexander_pd
xpd_idle idle idle_b idle idle_b idle idle_b idle idle_b iu0 id0 iu1 id1 vdd vss alexander_pd

* Mismatch and gain pumps
* Every static pump sees the swept ctrl through its own zero-volt probe.
vsweep ctrl_dc vss 0.375
vup7 ctrl_dc c_up7 0
vdn7 ctrl_dc c_dn7 0
vup15 ctrl_dc c_up15 0
vdn15 ctrl_dc c_dn15 0
vupt ctrl_dc c_upt 0
vdnt ctrl_dc c_dnt 0
vup0 ctrl_dc c_up0 0
vup0t ctrl_dc c_up0t 0
vup15t ctrl_dc c_up15t 0
vpre_up ctrl_dc c_pre_up 0
vpre_dn ctrl_dc c_pre_dn 0
xcp_up7 uu0 ud0 uu1 ud1 hi hi hi lo lo lo vbn c_up7 vdd vss charge_pump
xcp_dn7 du0 dd0 du1 dd1 hi hi hi lo lo lo vbn c_dn7 vdd vss charge_pump
xcp_up15 uu0 ud0 uu1 ud1 hi hi hi hi lo lo vbn c_up15 vdd vss charge_pump
xcp_dn15 du0 dd0 du1 dd1 hi hi hi hi lo lo vbn c_dn15 vdd vss charge_pump
xcp_upt uu0 ud0 uu1 ud1 hi hi hi lo hi lo vbn c_upt vdd vss charge_pump
xcp_dnt du0 dd0 du1 dd1 hi hi hi lo hi lo vbn c_dnt vdd vss charge_pump
xcp_up0 uu0 ud0 uu1 ud1 lo lo lo lo lo lo vbn c_up0 vdd vss charge_pump
xcp_up0t uu0 ud0 uu1 ud1 lo lo lo lo hi lo vbn c_up0t vdd vss charge_pump
xcp_up15t uu0 ud0 uu1 ud1 hi hi hi hi hi lo vbn c_up15t vdd vss charge_pump
xcp_pre_up uu0 ud0 uu1 ud1 hi hi hi hi lo hi vbn c_pre_up vdd vss charge_pump
xcp_pre_dn du0 dd0 du1 dd1 hi hi hi hi lo hi vbn c_pre_dn vdd vss charge_pump

* Control-node capacitance
* An idle pump sees a 50 mV triangle on ctrl. Half the difference between
* the rising and falling currents, over the slope, is the capacitance.
xcp_cap iu0 id0 iu1 id1 hi hi hi lo lo lo vbn c_cap vdd vss charge_pump
vcap_probe c_cap c_tri 0
vtri c_tri vss pwl(0 0.35 1n 0.35 1.2n 0.4 1.4n 0.35)

.control
tran 0.5p 15.500n
let vmid = v(vdd)[0]/2
meas tran icp_up find i(vprobe) at=1.95n
meas tran icp_dn find i(vprobe) at=3.95n
meas tran t_d180_up when v(d180)=$&vmid fall=1
let half_up = icp_up/2
meas tran t_up_half when i(vprobe)=$&half_up rise=1 from=1n
let delay_up = t_up_half - t_d180_up
meas tran t_d180_dn when v(d180)=$&vmid fall=2
let half_dn = icp_dn/2
meas tran t_dn_half when i(vprobe)=$&half_dn fall=1 from=3n
let delay_dn = t_dn_half - t_d180_dn
meas tran t_e90 when v(e90)=$&vmid fall=2
meas tran t_e90_half when i(vprobe)=$&half_dn rise=1 from=4n
let delay_e90 = t_e90_half - t_e90
meas tran i_rise avg i(vcap_probe) from=1.02n to=1.18n
meas tran i_fall avg i(vcap_probe) from=1.22n to=1.38n
let c_ctrl_pump = (i_fall - i_rise)/2/(0.05/200p)
meas tran p_pd avg par('-i(vdd_pd)*vdd') from=5n to=15n
meas tran p_cp avg par('-i(vdd_cp)*vdd') from=5n to=15n
let p_pd_cp = p_pd + p_cp
print delay_up delay_dn delay_e90 c_ctrl_pump p_pd_cp
dc vsweep 0.2 0.55 0.175
meas dc i_up7_200 find i(vup7) at=0.2
meas dc i_up7_375 find i(vup7) at=0.375
meas dc i_up7_550 find i(vup7) at=0.55
meas dc i_dn7_200 find i(vdn7) at=0.2
meas dc i_dn7_375 find i(vdn7) at=0.375
meas dc i_dn7_550 find i(vdn7) at=0.55
meas dc i_up15_200 find i(vup15) at=0.2
meas dc i_up15_550 find i(vup15) at=0.55
meas dc i_dn15_200 find i(vdn15) at=0.2
meas dc i_dn15_550 find i(vdn15) at=0.55
meas dc i_upt_200 find i(vupt) at=0.2
meas dc i_upt_550 find i(vupt) at=0.55
meas dc i_dnt_200 find i(vdnt) at=0.2
meas dc i_dnt_550 find i(vdnt) at=0.55
meas dc icp_code0 find i(vup0) at=0.375
meas dc icp_code7 find i(vup7) at=0.375
meas dc icp_code15 find i(vup15) at=0.375
meas dc icp_code0_track find i(vup0t) at=0.375
meas dc icp_code7_track find i(vupt) at=0.375
meas dc icp_code15_track find i(vup15t) at=0.375
meas dc i_preset_up find i(vpre_up) at=0.375
meas dc i_preset_dn find i(vpre_dn) at=0.375
* mismatch is (UP + DN)/mean, DN read as a negative current
let mismatch_200 = 2*(i_up7_200 + i_dn7_200)/(i_up7_200 - i_dn7_200)
let mismatch_375 = 2*(i_up7_375 + i_dn7_375)/(i_up7_375 - i_dn7_375)
let mismatch_550 = 2*(i_up7_550 + i_dn7_550)/(i_up7_550 - i_dn7_550)
let mismatch_code15_200 = 2*(i_up15_200 + i_dn15_200)/(i_up15_200 - i_dn15_200)
let mismatch_code15_550 = 2*(i_up15_550 + i_dn15_550)/(i_up15_550 - i_dn15_550)
let mismatch_track_200 = 2*(i_upt_200 + i_dnt_200)/(i_upt_200 - i_dnt_200)
let mismatch_track_550 = 2*(i_upt_550 + i_dnt_550)/(i_upt_550 - i_dnt_550)
print mismatch_200 mismatch_375 mismatch_550
print mismatch_code15_200 mismatch_code15_550 mismatch_track_200 mismatch_track_550
.endc
.end
