Narvo loop delay: slicers, detector, pump, loop filter and clocking, ctrl free
.include header.spice
.include cells.spice
.include stimulus.spice
.option klu

* Supplies and static inputs
* Codes, wake, the line and the initial state come from stimulus.spice. The
* deserialisers are left out and their pins kept as loads.
vsupply vdd 0 {vdd}
vlow low 0 0
vpreset preset 0 0

xbias wake vbn vdd 0 bias

* Slicers at trim code 0, through the CTLE output resistance
rinp inp_drive inp 350
rinn inn_drive inn 350
xd0 inp inn clk0 d0 d0b low low low low low low low low vbn vdd 0 strongarm
xe90 inp inn clk90 e90 e90b low low low low low low low low vbn vdd 0 strongarm
xd180 inp inn clk180 d180 d180b low low low low low low low low vbn vdd 0 strongarm
xe270 inp inn clk270 e270 e270b low low low low low low low low vbn vdd 0 strongarm

xpd d0 d0b e90 e90b d180 d180b e270 e270b up0 dn0 up1 dn1 vdd 0 alexander_pd
xcp up0 dn0 up1 dn1 cp_gain0 cp_gain1 cp_gain2 cp_gain3 track preset vbn ctrl vdd 0
+ charge_pump
xlf ctrl dac preset vdd 0 loop_filter
xclk ctrl band0 band1 band2 band3 wake clk0 clk90 clk180 clk270 clk2g clk2gb clk_1g
+ clk_1gb clk_count vdd 0 rx_clocking
* clk_count into a 2-fin inverter, the size of the logic's clock buffer input
Ncount_p count_in clk_count vdd vdd pmos_lvt l=20n nfin=2
Ncount_n count_in clk_count 0 0 nmos_lvt l=20n nfin=2
Ccount_in count_in 0 1f

* Local wires, as in the macro
cw_d0 d0 0 {0.15f*cap_scale*wire_scale}
cw_d0b d0b 0 {0.15f*cap_scale*wire_scale}
cw_e90 e90 0 {0.15f*cap_scale*wire_scale}
cw_e90b e90b 0 {0.15f*cap_scale*wire_scale}
cw_d180 d180 0 {0.15f*cap_scale*wire_scale}
cw_d180b d180b 0 {0.15f*cap_scale*wire_scale}
cw_e270 e270 0 {0.15f*cap_scale*wire_scale}
cw_e270b e270b 0 {0.15f*cap_scale*wire_scale}
cw_up0 up0 0 {0.15f*cap_scale*wire_scale}
cw_dn0 dn0 0 {0.15f*cap_scale*wire_scale}
cw_up1 up1 0 {0.15f*cap_scale*wire_scale}
cw_dn1 dn1 0 {0.15f*cap_scale*wire_scale}
cw_vbn vbn 0 {0.15f*cap_scale*wire_scale}
cw_ctrl ctrl 0 {0.15f*cap_scale*wire_scale}
cw_dac dac 0 {0.15f*cap_scale*wire_scale}

.control
set wr_singlescale
run
wrdata waves.txt v(clk0) v(clk90) v(clk180) v(clk270) v(xclk.s1p)-v(xclk.s1n) v(xclk.s3p)-v(xclk.s3n) v(d0) v(e90) v(d180) v(e270) v(ctrl)
quit
.endc
.end
