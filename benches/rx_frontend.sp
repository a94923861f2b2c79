Narvo front-end bench: return loss, vterm, calibration residual and power

.include header.spice
.include cells.spice

.subckt drive_inverter a y vdd vss
Ndrive_n y a vss vss nmos_rvt l=20n nfin=3
Ndrive_p y a vdd vdd pmos_rvt l=20n nfin=3
.ends drive_inverter

* CTLE and slicer load behind the front end
.subckt ctle_load inp inn wake vbn vdd vss
Xctle inp inn outp outn wake vbn vdd vss ctle
Cslicer_p outp vss 8f
Cslicer_n outn vss 8f
Cw_outp outp vss {2f*cap_scale*wire_scale}
Cw_outn outn vss {2f*cap_scale*wire_scale}
.ends ctle_load

* supplies
Vsupply vdd 0 {vdd}
Vsupply_fe vdd_fe 0 {vdd}

* static controls
Vwake_source wake_in 0 0
Xwake_drive wake_in wake vdd 0 drive_inverter
Vcal_low_source cal_low_in 0 {vdd}
Xcal_low_drive cal_low_in cal_low vdd 0 drive_inverter
Xbias wake vbn vdd 0 bias

* return loss
* A 50 ohm port a side at the transmitter common mode. The incident wave is a quarter of the
* differential EMF a side, so S11 = 4*v(pad) - 1 for this symmetric drive.
Vport_p port_p 0 dc 0.45 ac 0.5
Vport_n port_n 0 dc 0.45 ac -0.5
Rport_p port_p rl_rxp 50
Rport_n port_n rl_rxn 50
Xfe_rl rl_rxp rl_rxn rl_outp rl_outn cal_low vdd 0 rx_frontend
Xload_rl rl_outp rl_outn wake vbn vdd 0 ctle_load

* vterm and power, pads open
Xfe_open open_rxp open_rxn open_outp open_outn cal_low vdd_fe 0 rx_frontend
Xload_open open_outp open_outn wake vbn vdd 0 ctle_load

* calibration with the transmitter driving
* The transmitter holds a 1 (225 mV differential at the terminated pad) until 3 ns, then a 0.
* cal_short rises at 100 ps. The static residual is read just before each edge, and the glitch is
* the largest kick through the open series switches at the transmitter edge.
Vtx_p tx_p 0 pwl(0 0.675 3n 0.675 3.025n 0.225)
Vtx_n tx_n 0 pwl(0 0.225 3n 0.225 3.025n 0.675)
Rtx_p tx_p cal_rxp 50
Rtx_n tx_n cal_rxn 50
Vcal_source cal_in 0 pwl(0 {vdd} 100p {vdd} 125p 0)
Xcal_drive cal_in cal_high vdd 0 drive_inverter
Xfe_cal cal_rxp cal_rxn cal_outp cal_outn cal_high vdd 0 rx_frontend
Xload_cal cal_outp cal_outn wake vbn vdd 0 ctle_load

.control
op
let vterm = v(xfe_open.vterm)
let vterm_line = v(xfe_rl.vterm)
let power_mw = -i(vsupply_fe)*v(vdd_fe)*1e3
print vterm vterm_line power_mw

ac dec 40 10meg 10g
let s11 = 4*v(rl_rxp) - 1
let s11_db = db(s11)
let through_db = db(v(rl_outp)/v(rl_rxp))
meas ac return_loss_1g_db find s11_db at=1g
meas ac return_loss_2g_db find s11_db at=2g
meas ac return_loss_4g_db find s11_db at=4g
meas ac return_loss_max_db max s11_db from=10meg to=4g
meas ac switch_loss_4g_db find through_db at=4g

tran 1p 6n
let residual = v(cal_outp) - v(cal_outn)
let pad = v(cal_rxp) - v(cal_rxn)
meas tran pad_one find pad at=2.9n
meas tran pad_zero find pad at=5.9n
meas tran residual_one find residual at=2.9n
meas tran residual_zero find residual at=5.9n
meas tran glitch_high max residual from=0.2n to=6n
meas tran glitch_low min residual from=0.2n to=6n
let residual_one_uv = residual_one*1e6
let residual_zero_uv = residual_zero*1e6
let residual_glitch_mv = max(abs(glitch_high), abs(glitch_low))*1e3
print residual_one_uv residual_zero_uv residual_glitch_mv
.endc

.end
