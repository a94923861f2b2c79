Narvo preset: C1 following the centring DAC at mid-scale, from 50 mV above and below
.include header.spice
.include cells.spice
.include stimulus.spice

vsupply vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0
vpreset preset 0 {vdd}

* The operating point holds each plate 50 mV off, and the run releases it.
xdac_up low low low low low low low high dac_up vdd 0 centring_dac
xdac_dn low low low low low low low high dac_dn vdd 0 centring_dac
xlf_up ctrl_up dac_up preset vdd 0 loop_filter
xlf_dn ctrl_dn dac_dn preset vdd 0 loop_filter
cw_ctrl_up ctrl_up 0 {0.15f*cap_scale*wire_scale}
cw_ctrl_dn ctrl_dn 0 {0.15f*cap_scale*wire_scale}
cw_dac_up dac_up 0 {0.15f*cap_scale*wire_scale}
cw_dac_dn dac_dn 0 {0.15f*cap_scale*wire_scale}
cctrl_up ctrl_up 0 {ctrl_cap}
cctrl_dn ctrl_dn 0 {ctrl_cap}

.control
set wr_singlescale
run
wrdata waves.txt v(xlf_up.plate) v(xlf_dn.plate)
quit
.endc
.end
