Narvo CTLE compression bench: large-signal gain against small-signal gain at 1 and 4 GHz

.include header.spice
.include cells.spice

.subckt drive_inverter a y vdd vss
Ndrive_n y a vss vss nmos_rvt l=20n nfin=3
Ndrive_p y a vdd vdd pmos_rvt l=20n nfin=3
.ends drive_inverter

* bias, front end, CTLE and slicer load for one tone
.subckt tone_path port_p port_n inp inn outp outn wake vdd vss
Xbias wake vbn vdd vss bias
Rport_p port_p rxp 50
Rport_n port_n rxn 50
Xfrontend rxp rxn inp inn cal_short vdd vss rx_frontend
Xctle inp inn outp outn wake vbn vdd vss ctle
Xcal_drive vdd cal_short vdd vss drive_inverter
Cslicer_p outp vss 8f
Cslicer_n outn vss 8f
Cw_outp outp vss {2f*cap_scale*wire_scale}
Cw_outn outn vss {2f*cap_scale*wire_scale}
.ends tone_path

Vsupply vdd 0 {vdd}

* wake rises at 50 ps with a 25 ps edge
Vwake_source wake_in 0 pwl(0 {vdd} 50p {vdd} 75p 0)
Xwake_drive wake_in wake vdd 0 drive_inverter

* tones
* The termination divides the source by (50 + Rterm)/Rterm, so the amplitudes follow res_scale to
* keep 0.5 Vppd (and 0.2 Vppd, the 4 GHz swing left by the channel) at the CTLE pins.
.param divide={(1+res_scale)/res_scale}
Vsmall1_p s1p 0 sin(0.45 {2.5m*divide} 1g)
Vsmall1_n s1n 0 sin(0.45 {-2.5m*divide} 1g)
Vlarge1_p l1p 0 sin(0.45 {0.125*divide} 1g)
Vlarge1_n l1n 0 sin(0.45 {-0.125*divide} 1g)
Vsmall4_p s4p 0 sin(0.45 {2.5m*divide} 4g)
Vsmall4_n s4n 0 sin(0.45 {-2.5m*divide} 4g)
Vlarge4_p l4p 0 sin(0.45 {0.125*divide} 4g)
Vlarge4_n l4n 0 sin(0.45 {-0.125*divide} 4g)
Vchannel4_p c4p 0 sin(0.45 {0.05*divide} 4g)
Vchannel4_n c4n 0 sin(0.45 {-0.05*divide} 4g)

Xsmall1 s1p s1n small1_inp small1_inn small1_outp small1_outn wake vdd 0 tone_path
Xlarge1 l1p l1n large1_inp large1_inn large1_outp large1_outn wake vdd 0 tone_path
Xsmall4 s4p s4n small4_inp small4_inn small4_outp small4_outn wake vdd 0 tone_path
Xlarge4 l4p l4n large4_inp large4_inn large4_outp large4_outn wake vdd 0 tone_path
Xchannel4 c4p c4n channel4_inp channel4_inn channel4_outp channel4_outn wake vdd 0 tone_path

.tran 1p 5n 0 1p

* fundamental amplitudes over whole periods, once the bias and the degeneration cap have settled
* The sine and cosine integrals give the fundamental, so harmonics from clipping do not count as gain.
.meas tran small1_in_sin integ par('(v(small1_inp)-v(small1_inn))*sin(6.283185e9*time)') from=3n to=5n
.meas tran small1_in_cos integ par('(v(small1_inp)-v(small1_inn))*cos(6.283185e9*time)') from=3n to=5n
.meas tran small1_in param='sqrt(small1_in_sin**2+small1_in_cos**2)'
.meas tran small1_out_sin integ par('(v(small1_outp)-v(small1_outn))*sin(6.283185e9*time)') from=3n to=5n
.meas tran small1_out_cos integ par('(v(small1_outp)-v(small1_outn))*cos(6.283185e9*time)') from=3n to=5n
.meas tran small1_out param='sqrt(small1_out_sin**2+small1_out_cos**2)'
.meas tran large1_in_sin integ par('(v(large1_inp)-v(large1_inn))*sin(6.283185e9*time)') from=3n to=5n
.meas tran large1_in_cos integ par('(v(large1_inp)-v(large1_inn))*cos(6.283185e9*time)') from=3n to=5n
.meas tran large1_in param='sqrt(large1_in_sin**2+large1_in_cos**2)'
.meas tran large1_out_sin integ par('(v(large1_outp)-v(large1_outn))*sin(6.283185e9*time)') from=3n to=5n
.meas tran large1_out_cos integ par('(v(large1_outp)-v(large1_outn))*cos(6.283185e9*time)') from=3n to=5n
.meas tran large1_out param='sqrt(large1_out_sin**2+large1_out_cos**2)'
.meas tran small4_in_sin integ par('(v(small4_inp)-v(small4_inn))*sin(25.13274e9*time)') from=3n to=5n
.meas tran small4_in_cos integ par('(v(small4_inp)-v(small4_inn))*cos(25.13274e9*time)') from=3n to=5n
.meas tran small4_in param='sqrt(small4_in_sin**2+small4_in_cos**2)'
.meas tran small4_out_sin integ par('(v(small4_outp)-v(small4_outn))*sin(25.13274e9*time)') from=3n to=5n
.meas tran small4_out_cos integ par('(v(small4_outp)-v(small4_outn))*cos(25.13274e9*time)') from=3n to=5n
.meas tran small4_out param='sqrt(small4_out_sin**2+small4_out_cos**2)'
.meas tran large4_in_sin integ par('(v(large4_inp)-v(large4_inn))*sin(25.13274e9*time)') from=3n to=5n
.meas tran large4_in_cos integ par('(v(large4_inp)-v(large4_inn))*cos(25.13274e9*time)') from=3n to=5n
.meas tran large4_in param='sqrt(large4_in_sin**2+large4_in_cos**2)'
.meas tran large4_out_sin integ par('(v(large4_outp)-v(large4_outn))*sin(25.13274e9*time)') from=3n to=5n
.meas tran large4_out_cos integ par('(v(large4_outp)-v(large4_outn))*cos(25.13274e9*time)') from=3n to=5n
.meas tran large4_out param='sqrt(large4_out_sin**2+large4_out_cos**2)'
.meas tran channel4_in_sin integ par('(v(channel4_inp)-v(channel4_inn))*sin(25.13274e9*time)') from=3n to=5n
.meas tran channel4_in_cos integ par('(v(channel4_inp)-v(channel4_inn))*cos(25.13274e9*time)') from=3n to=5n
.meas tran channel4_in param='sqrt(channel4_in_sin**2+channel4_in_cos**2)'
.meas tran channel4_out_sin integ par('(v(channel4_outp)-v(channel4_outn))*sin(25.13274e9*time)') from=3n to=5n
.meas tran channel4_out_cos integ par('(v(channel4_outp)-v(channel4_outn))*cos(25.13274e9*time)') from=3n to=5n
.meas tran channel4_out param='sqrt(channel4_out_sin**2+channel4_out_cos**2)'

.meas tran gain_1g_small_db param='20*log10(small1_out/small1_in)'
.meas tran gain_4g_small_db param='20*log10(small4_out/small4_in)'
.meas tran input_1g_vppd param='large1_in/0.5n'
.meas tran input_4g_vppd param='large4_in/0.5n'
.meas tran input_channel_vppd param='channel4_in/0.5n'
.meas tran compression_1g_db param='20*log10((small1_out/small1_in)/(large1_out/large1_in))'
.meas tran compression_4g_db param='20*log10((small4_out/small4_in)/(large4_out/large4_in))'
.meas tran channel_compress_db param='20*log10((small4_out/small4_in)/(channel4_out/channel4_in))'

* wake-up of the small-signal path, wake at 75 ps
.meas tran out_cm_final find par('(v(small1_outp)+v(small1_outn))/2') at=5n
.meas tran out_cm_at_1ns find par('(v(small1_outp)+v(small1_outn))/2') at=1.075n
.meas tran out_cm_at_2ns find par('(v(small1_outp)+v(small1_outn))/2') at=2.075n

.end
