Narvo bias bench: vbn, mirrored current, start-up and power

.include header.spice
.include cells.spice

.subckt drive_inverter a y vdd vss
Ndrive_n y a vss vss nmos_rvt l=20n nfin=3
Ndrive_p y a vdd vdd pmos_rvt l=20n nfin=3
.ends drive_inverter

* supplies
Vsupply vdd 0 {vdd}
Vsupply_bias vdd_bias 0 {vdd}

* wake rises at 1 ns with a 25 ps edge
Vwake_source wake_in 0 pwl(0 {vdd} 1n {vdd} 1.025n 0)
Xwake_drive wake_in wake vdd 0 drive_inverter

Xbias wake vbn vdd_bias 0 bias

* consumer load
* A 4-fin copy with its drain at 0.35 V reads the reference current, and 40 more fins
* stand in for the gates that hang on vbn across the macro.
Vcopy copy 0 0.35
Ncopy copy vbn 0 0 nmos_lvt l=20n nfin=4
Vgates gates 0 0.2
Ngates gates vbn 0 0 nmos_lvt l=20n nfin=40
Cw_vbn vbn 0 {2f*cap_scale*wire_scale}

.tran 2p 6n

.meas tran vbn_sleep find v(vbn) at=0.95n
.meas tran sleep_current_na find par('-i(vsupply_bias)*1e9') at=0.95n
.meas tran start_time when v(vbn)=0.3 rise=1
.meas tran start_delay_ps param='(start_time-1.0125n)*1e12'
.meas tran vbn find v(vbn) at=5.9n
.meas tran vbn_at_1ns find v(vbn) at=2.0125n
.meas tran vbn_at_2ns find v(vbn) at=3.0125n
.meas tran settle_1ns_mv param='(vbn-vbn_at_1ns)*1e3'
.meas tran settle_2ns_mv param='(vbn-vbn_at_2ns)*1e3'
.meas tran i_copy_ua find par('-i(vcopy)*1e6') at=5.9n
.meas tran i_target_ua param='20/res_scale'
.meas tran i_deviation_pct param='(i_copy_ua/i_target_ua-1)*100'
.meas tran power_uw avg par('-i(vsupply_bias)*v(vdd_bias)*1e6') from=5n to=6n

.end
