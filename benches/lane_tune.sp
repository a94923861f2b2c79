Narvo VCO tuning: centring DAC, clock generation and the slicers as clock load
.include header.spice
.include cells.spice
.include stimulus.spice

* Power-up ramp: the run starts from zero state (uic), because a DC operating point of
* the whole lane, with its latches and ring, does not converge
vsupply vdd 0 pwl(0 0 200p {vdd})

* Idle slicer inputs at the CTLE output level and impedance
vin_p in_p_drive 0 0.50
vin_n in_n_drive 0 0.45
rin_p in_p_drive in_p 350
rin_n in_n_drive in_n 350

xbias wake vbn vdd 0 bias
xdac centre0 centre1 centre2 centre3 centre4 centre5 centre6 centre7 ctrl vdd 0 centring_dac
xclk ctrl band0 band1 band2 band3 wake clk0 clk90 clk180 clk270 clk2g clk2gb clk_1g clk_1gb
+ vdd 0 rx_clocking
xsamp in_p in_n clk0 clk90 clk180 clk270 clk2g clk2gb clk_1g clk_1gb
+ trim_d0_0 trim_d0_1 trim_d0_2 trim_d0_3 trim_d0_4 trim_d0_5 trim_d0_6 trim_d0_7
+ trim_e90_0 trim_e90_1 trim_e90_2 trim_e90_3 trim_e90_4 trim_e90_5 trim_e90_6 trim_e90_7
+ trim_d180_0 trim_d180_1 trim_d180_2 trim_d180_3 trim_d180_4 trim_d180_5 trim_d180_6 trim_d180_7
+ trim_e270_0 trim_e270_1 trim_e270_2 trim_e270_3 trim_e270_4 trim_e270_5 trim_e270_6 trim_e270_7
+ up0 dn0 up1 dn1 data0 data1 data2 data3 data4 data5 data6 data7
+ edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 vbn vdd 0 rx_samplers

* Control wire, as in the macro
cw_ctrl ctrl 0 {0.15f*cap_scale*wire_scale}

.control
set wr_singlescale
run
wrdata waves.txt v(clk0) v(clk_1g) v(ctrl)
.endc
.end
