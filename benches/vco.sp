* VCO with clock buffers, dummies and divider, frequency and power
.param band_code=8
.param ctrl_v=0.375

.include header.spice
.include cells.spice

* band bits from band_code
.param bit0={vdd*(band_code-2*floor(band_code/2))}
.param bit1={vdd*(floor(band_code/2)-2*floor(band_code/4))}
.param bit2={vdd*(floor(band_code/4)-2*floor(band_code/8))}
.param bit3={vdd*floor(band_code/8)}

* supplies, one per block for its own power
* The supplies ramp up from zero and the run starts with uic. The device model returns NaN during gmin and source stepping of the divider at ff, so no DC operating point is attempted.
Vvco vdd_vco 0 pwl(0 0 100p {vdd})
Vbuf vdd_buf 0 pwl(0 0 100p {vdd})
Vdiv vdd_div 0 pwl(0 0 100p {vdd})

* wake rises at 300 ps with a 20 ps edge
Vwake wake_src 0 pwl(0 0 300p 0 320p {vdd})
Rwake wake_src wake 1k

* static band code
Vb0 b0_src 0 pwl(0 0 100p {bit0})
Vb1 b1_src 0 pwl(0 0 100p {bit1})
Vb2 b2_src 0 pwl(0 0 100p {bit2})
Vb3 b3_src 0 pwl(0 0 100p {bit3})
Rb0 b0_src b0 1k
Rb1 b1_src b1 1k
Rb2 b2_src b2 1k
Rb3 b3_src b3 1k

* control node as the loop filter presents it
* 20 fF stands for the charge-pump drains, the preset switch and the wire.
Vctrl ctrl_src 0 {ctrl_v}
Rctrl ctrl_src ctrl 2.4k
Cctrl ctrl 0 20f

Xvco ctrl b0 b1 b2 b3 wake s1p s1n s2p s2n s3p s3n s4p s4n vdd_vco 0 vco

* wire between the ring and its buffers
Cw_s1p s1p 0 {2f*cap_scale*wire_scale}
Cw_s1n s1n 0 {2f*cap_scale*wire_scale}
Cw_s2p s2p 0 {2f*cap_scale*wire_scale}
Cw_s2n s2n 0 {2f*cap_scale*wire_scale}
Cw_s3p s3p 0 {2f*cap_scale*wire_scale}
Cw_s3n s3n 0 {2f*cap_scale*wire_scale}
Cw_s4p s4p 0 {2f*cap_scale*wire_scale}
Cw_s4n s4n 0 {2f*cap_scale*wire_scale}

* clock buffers, stages 2 and 4 are dummies
Xbuf1 s1p s1n clk0 clk180 vdd_buf 0 clock_buffer
Xbuf2 s2p s2n dummy2p dummy2n vdd_buf 0 clock_buffer
Xbuf3 s3p s3n clk90 clk270 vdd_buf 0 clock_buffer
Xbuf4 s4p s4n dummy4p dummy4n vdd_buf 0 clock_buffer

* slicer (3 fF) and deserialiser (2 fF) clock inputs, plus clock wire
Cslice0 clk0 0 5f
Cslice90 clk90 0 5f
Cslice180 clk180 0 5f
Cslice270 clk270 0 5f
Cw_clk0 clk0 0 {2f*cap_scale*wire_scale}
Cw_clk90 clk90 0 {2f*cap_scale*wire_scale}
Cw_clk180 clk180 0 {2f*cap_scale*wire_scale}
Cw_clk270 clk270 0 {2f*cap_scale*wire_scale}

* divider on clk0, loaded by four deserialiser clock inputs on each output
Xdiv clk0 clk2g clk2gb clk1g clk1gb clk_count wake vdd_div 0 divider
Cdes2 clk2g 0 8f
Cdes2b clk2gb 0 8f
Cdes1 clk1g 0 8f
Cdes1b clk1gb 0 8f
Cw_clk2g clk2g 0 {2f*cap_scale*wire_scale}
Cw_clk2gb clk2gb 0 {2f*cap_scale*wire_scale}
Cw_clk1g clk1g 0 {2f*cap_scale*wire_scale}
Cw_clk1gb clk1gb 0 {2f*cap_scale*wire_scale}
Cw_clk_count clk_count 0 {2f*cap_scale*wire_scale}
* clk_count into a 2-fin inverter, the size of the logic's clock buffer input
Vcount vdd_count 0 pwl(0 0 100p {vdd})
Ncount_p count_in clk_count vdd_count vdd_count pmos_lvt l=20n nfin=2
Ncount_n count_in clk_count 0 0 nmos_lvt l=20n nfin=2
Ccount_in count_in 0 1f

.tran 1p 4.1n uic

* frequency over five periods once the ring supply has settled
.meas tran t_first when v(clk0)='vdd/2' rise=1 td=1.8n
.meas tran t_last when v(clk0)='vdd/2' rise=6 td=1.8n
.meas tran freq param='5/(t_last-t_first)'
.meas tran t_div1 when v(clk1g)='vdd/2' rise=1 td=1.8n
.meas tran t_div2 when v(clk1g)='vdd/2' rise=2 td=1.8n
.meas tran freq_div param='1/(t_div2-t_div1)'

* start-up, from wake at half swing to the second clk0 rising edge
.meas tran t_wake when v(wake)='vdd/2' rise=1
.meas tran t_clk when v(clk0)='vdd/2' rise=2
.meas tran t_start param='t_clk-t_wake'

* power over 2 ns after start-up
.meas tran i_vco avg i(Vvco) from=1.8n to=3.8n
.meas tran i_buf avg i(Vbuf) from=1.8n to=3.8n
.meas tran i_div avg i(Vdiv) from=1.8n to=3.8n
.meas tran p_vco param='-i_vco*vdd'
.meas tran p_buf param='-i_buf*vdd'
.meas tran p_div param='-i_div*vdd'

.end
