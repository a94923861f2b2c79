Narvo VCO table: ring, quadrature buffers and dividers with the slicers' and deserialisers' clock pins
.include header.spice
.include cells.spice
.include stimulus.spice
.option klu

* Supply, wake, band code, ctrl and clock loads come from stimulus.spice, so a run can
* step the supply. ctrl is driven stiffly, either stepped or along the ctrl that the lane's
* start leaves on C1, so a step settles within the ring's own time constants.
rctrl ctrl_drive ctrl 100
cw_ctrl ctrl 0 {0.15f*cap_scale*wire_scale}

xclk ctrl band0 band1 band2 band3 wake clk0 clk90 clk180 clk270 clk2g clk2gb clk_1g clk_1gb
+ clk_count vdd 0 rx_clocking
* clk_count into a 2-fin inverter, the size of the logic's clock buffer input
Ncount_p count_in clk_count vdd vdd pmos_lvt l=20n nfin=2
Ncount_n count_in clk_count 0 0 nmos_lvt l=20n nfin=2
Ccount_in count_in 0 1f

.control
set wr_singlescale
run
wrdata waves.txt v(clk0) v(clk90) v(clk180) v(clk270) v(clk_1g)
quit
.endc
.end
