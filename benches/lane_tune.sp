Narvo VCO tuning: ring, quadrature buffers and dividers with the clock loads of the slicers
.include header.spice
.include cells.spice
.include stimulus.spice
.option klu

* The run starts from zero state (uic), so the ring needs no start-up kick
vsupply vdd 0 {vdd}
vwake wake_drive 0 {vdd}
rwake wake_drive wake 100

* Centring DAC output impedance and the control wire
rctrl ctrl_drive ctrl 2.4k
cw_ctrl ctrl 0 {0.15f*cap_scale*wire_scale}

xclk ctrl band0 band1 band2 band3 wake clk0 clk90 clk180 clk270 clk2g clk2gb clk_1g clk_1gb
+ vdd 0 rx_clocking

.control
set wr_singlescale
run
wrdata waves.txt v(clk0) v(clk_1g)
quit
.endc
.end
