Narvo CTLE with the channel's PRBS7 burst: bench transmitter, channel, front end, bias and CTLE
.include header.spice
.include cells.spice
.include stimulus.spice
.option klu

vsupply vdd 0 {vdd}
vwake wake 0 {vdd}
vcal_short cal_short 0 0

* launch scaling
* The transmitter EMF is scaled about its common mode by launch, so the small run keeps the bits
* and the edge timing of the full run exactly.
vlaunch_cm launch_cm 0 {launch_cm}
elaunch_p srcp launch_cm emfp launch_cm {launch}
elaunch_n srcn launch_cm emfn launch_cm {launch}

* line
xtx srcp srcn txp txn bench_tx
xchannel txp txn rxp rxn channel

* receiver input, nets as in the macro
xfe rxp rxn fe_p fe_n cal_short vdd 0 rx_frontend
xbias wake vbn vdd 0 bias
xctle fe_p fe_n ctle_p ctle_n wake vbn vdd 0 ctle
cw_fe_p fe_p 0 {0.15f*cap_scale*wire_scale}
cw_fe_n fe_n 0 {0.15f*cap_scale*wire_scale}
cw_ctle_p ctle_p 0 {0.15f*cap_scale*wire_scale}
cw_ctle_n ctle_n 0 {0.15f*cap_scale*wire_scale}
cw_vbn vbn 0 {0.15f*cap_scale*wire_scale}

* four slicer inputs, about 1 fF each
cslicers_p ctle_p 0 4f
cslicers_n ctle_n 0 4f

* swing over the payload
.meas tran input_high max par('v(fe_p)-v(fe_n)') from={window_start} to={window_stop}
.meas tran input_low min par('v(fe_p)-v(fe_n)') from={window_start} to={window_stop}
.meas tran input_vppd param='input_high-input_low'
.meas tran output_high max par('v(ctle_p)-v(ctle_n)') from={window_start} to={window_stop}
.meas tran output_low min par('v(ctle_p)-v(ctle_n)') from={window_start} to={window_stop}
.meas tran output_vppd param='output_high-output_low'

* In batch mode ngspice runs the .tran again after the control block unless it quits here.
.control
set wr_singlescale
run
wrdata waves.txt v(ctle_p) v(ctle_n) v(fe_p) v(fe_n)
quit
.endc
.end
