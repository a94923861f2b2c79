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

* swings over whole periods once the bias and the degeneration cap have settled
.meas tran small1_in pp par('v(small1_inp)-v(small1_inn)') from=3n to=5n
.meas tran small1_out pp par('v(small1_outp)-v(small1_outn)') from=3n to=5n
.meas tran large1_in pp par('v(large1_inp)-v(large1_inn)') from=3n to=5n
.meas tran large1_out pp par('v(large1_outp)-v(large1_outn)') from=3n to=5n
.meas tran small4_in pp par('v(small4_inp)-v(small4_inn)') from=3n to=5n
.meas tran small4_out pp par('v(small4_outp)-v(small4_outn)') from=3n to=5n
.meas tran large4_in pp par('v(large4_inp)-v(large4_inn)') from=3n to=5n
.meas tran large4_out pp par('v(large4_outp)-v(large4_outn)') from=3n to=5n
.meas tran channel4_in pp par('v(channel4_inp)-v(channel4_inn)') from=3n to=5n
.meas tran channel4_out pp par('v(channel4_outp)-v(channel4_outn)') from=3n to=5n

.meas tran gain_1g_small_db param='20*log10(small1_out/small1_in)'
.meas tran gain_4g_small_db param='20*log10(small4_out/small4_in)'
.meas tran input_1g_vppd param='large1_in'
.meas tran input_4g_vppd param='large4_in'
.meas tran output_1g_vppd param='large1_out'
.meas tran output_4g_vppd param='large4_out'
.meas tran compression_1g_db param='20*log10((small1_out/small1_in)/(large1_out/large1_in))'
.meas tran compression_4g_db param='20*log10((small4_out/small4_in)/(large4_out/large4_in))'
.meas tran input_4g_channel_vppd param='channel4_in'
.meas tran compression_4g_channel_db param='20*log10((small4_out/small4_in)/(channel4_out/channel4_in))'

.end
