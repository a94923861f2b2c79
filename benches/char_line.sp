Narvo line characterisation: bench transmitter, channel, front end, bias and CTLE
.include header.spice
.include cells.spice
.include stimulus.spice
.option klu

vsupply vdd 0 {vdd}
vwake wake 0 {vdd}
vcal_short cal_short 0 0

* line
xtx emfp emfn txp txn bench_tx
xchannel txp txn rxp rxn channel

* receiver input, nets and wire loads as in the macro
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

* In batch mode ngspice runs the .tran again after the control block unless it quits here.
.control
set wr_singlescale
run
wrdata waves.txt v(ctle_p) v(ctle_n)
echo char_line_done
quit
.endc
.end
