Narvo CTLE AC bench: gain, peaking, output common mode and power

.include header.spice
.include cells.spice

.subckt drive_inverter a y vdd vss
Ndrive_n y a vss vss nmos_rvt l=20n nfin=3
Ndrive_p y a vdd vdd pmos_rvt l=20n nfin=3
.ends drive_inverter

* supplies
Vsupply vdd 0 {vdd}
Vsupply_ctle vdd_ctle 0 {vdd}
Vsupply_low vdd_low 0 {vdd}
Vsupply_sleep vdd_sleep 0 {vdd}

* static controls, wake high and cal_short low
Vwake_source wake_in 0 0
Xwake_drive wake_in wake vdd 0 drive_inverter
Vcal_source cal_in 0 {vdd}
Xcal_drive cal_in cal_short vdd 0 drive_inverter

Xbias wake vbn vdd 0 bias

* line port at the transmitter common mode
Vport_p port_p 0 dc 0.45 ac 0.5
Vport_n port_n 0 dc 0.45 ac -0.5
Rport_p port_p rxp 50
Rport_n port_n rxn 50

Xfrontend rxp rxn inp inn cal_short vdd 0 rx_frontend
Xctle inp inn outp outn wake vbn vdd_ctle 0 ctle

* four slicer inputs and their route
Cslicer_p outp 0 8f
Cslicer_n outn 0 8f
Cw_outp outp 0 {2f*cap_scale*wire_scale}
Cw_outn outn 0 {2f*cap_scale*wire_scale}

* lowest input common mode
* A second CTLE sits at 0.42 V behind 25 ohm a side, the source impedance of the terminated line.
Vlow_p low_source_p 0 dc 0.42 ac 0.5
Vlow_n low_source_n 0 dc 0.42 ac -0.5
Rlow_p low_source_p low_inp 25
Rlow_n low_source_n low_inn 25
Xctle_low low_inp low_inn low_outp low_outn wake vbn vdd_low 0 ctle
Clow_slicer_p low_outp 0 8f
Clow_slicer_n low_outn 0 8f
Cw_low_outp low_outp 0 {2f*cap_scale*wire_scale}
Cw_low_outn low_outn 0 {2f*cap_scale*wire_scale}

* sleep, wake held low
Vsleep_source sleep_in 0 {vdd}
Xsleep_drive sleep_in sleep vdd 0 drive_inverter
Xctle_sleep inp inn sleep_outp sleep_outn sleep vbn vdd_sleep 0 ctle

.control
op
let in_cm = (v(inp)+v(inn))/2
let out_cm = (v(outp)+v(outn))/2
let low_out_cm = (v(low_outp)+v(low_outn))/2
let power_mw = -i(vsupply_ctle)*v(vdd_ctle)*1e3
let sleep_current_na = -i(vsupply_sleep)*1e9
print in_cm out_cm low_out_cm power_mw sleep_current_na

ac dec 40 1meg 20g
let gain_db = db((v(outp)-v(outn))/(v(inp)-v(inn)))
let low_gain_db = db((v(low_outp)-v(low_outn))/(v(low_inp)-v(low_inn)))
meas ac gain_dc_db find gain_db at=1meg
meas ac gain_1g_db find gain_db at=1g
meas ac gain_4g_db find gain_db at=4g
meas ac gain_max_db max gain_db from=1meg to=20g
let peaking_db = gain_4g_db - gain_dc_db
meas ac low_gain_dc_db find low_gain_db at=1meg
meas ac low_gain_4g_db find low_gain_db at=4g
let low_peaking_db = low_gain_4g_db - low_gain_dc_db
print peaking_db low_peaking_db
.endc

.end
