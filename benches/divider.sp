* Divider from a 4 GHz clock, clk-to-clk1g delay and power
.include header.spice
.include cells.spice

* The supplies ramp up from zero and the run starts with uic, as in the VCO bench.
Vdiv vdd_div 0 pwl(0 0 100p {vdd})

* wake rises at 300 ps, before the first clock edge
Vwake wake_src 0 pwl(0 0 300p 0 320p {vdd})
Rwake wake_src wake 1k

* 4 GHz clock with 20 ps edges, through a source resistance
Vclk clk_src 0 pulse(0 {vdd} 500p 20p 20p 105p 250p)
Rclk clk_src clk 200

* clk also drives a slicer and a deserialiser clock input and its wire, as clk0 does
Cclk clk 0 5f
Cw_clk clk 0 {2f*cap_scale*wire_scale}

Xdiv clk clk2g clk2gb clk1g clk1gb wake vdd_div 0 divider

* four deserialiser clock inputs on each output, and wire
Cdes2 clk2g 0 8f
Cdes2b clk2gb 0 8f
Cdes1 clk1g 0 8f
Cdes1b clk1gb 0 8f
Cw_clk2g clk2g 0 {2f*cap_scale*wire_scale}
Cw_clk2gb clk2gb 0 {2f*cap_scale*wire_scale}
Cw_clk1g clk1g 0 {2f*cap_scale*wire_scale}
Cw_clk1gb clk1gb 0 {2f*cap_scale*wire_scale}

.tran 1p 4.6n uic

* The first clk edge after wake sets clk2g, and clk1g then rises on clk edges 1, 5, 9 and so on.
.meas tran t_clk9 when v(clk)='vdd/2' rise=9
.meas tran t_clk1g when v(clk1g)='vdd/2' rise=3
.meas tran delay_clk1g param='t_clk1g-t_clk9'
.meas tran t_clk2g when v(clk2g)='vdd/2' rise=5
.meas tran delay_clk2g param='t_clk2g-t_clk9'
.meas tran t_clk1gb when v(clk1gb)='vdd/2' fall=3
.meas tran skew_clk1gb param='t_clk1gb-t_clk1g'
.meas tran t_period1 when v(clk1g)='vdd/2' rise=2
.meas tran period_clk1g param='t_clk1g-t_period1'

* power over two 1 GHz periods
.meas tran i_div avg i(Vdiv) from=2.5n to=4.5n
.meas tran p_div param='-i_div*vdd'

.end
