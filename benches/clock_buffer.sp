* Clock buffers on the ring at 4 GHz, quadrature error and edges
.param band_code=5
.param ctrl_v=0.375

.include header.spice
.include cells.spice

.param bit0={vdd*(band_code-2*floor(band_code/2))}
.param bit1={vdd*(floor(band_code/2)-2*floor(band_code/4))}
.param bit2={vdd*(floor(band_code/4)-2*floor(band_code/8))}
.param bit3={vdd*floor(band_code/8)}

* The supplies ramp up from zero and the run starts with uic, as in the VCO bench.
Vvco vdd_vco 0 pwl(0 0 100p {vdd})
Vbuf vdd_buf 0 pwl(0 0 100p {vdd})
Vdiv vdd_div 0 pwl(0 0 100p {vdd})

Vwake wake_src 0 pwl(0 0 300p 0 320p {vdd})
Rwake wake_src wake 1k
Vb0 b0_src 0 pwl(0 0 100p {bit0})
Vb1 b1_src 0 pwl(0 0 100p {bit1})
Vb2 b2_src 0 pwl(0 0 100p {bit2})
Vb3 b3_src 0 pwl(0 0 100p {bit3})
Rb0 b0_src b0 1k
Rb1 b1_src b1 1k
Rb2 b2_src b2 1k
Rb3 b3_src b3 1k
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

Xbuf1 s1p s1n clk0 clk180 vdd_buf 0 clock_buffer
Xbuf2 s2p s2n dummy2p dummy2n vdd_buf 0 clock_buffer
Xbuf3 s3p s3n clk90 clk270 vdd_buf 0 clock_buffer
Xbuf4 s4p s4n dummy4p dummy4n vdd_buf 0 clock_buffer

* slicer and deserialiser clock inputs, plus clock wire
Cslice0 clk0 0 5f
Cslice90 clk90 0 5f
Cslice180 clk180 0 5f
Cslice270 clk270 0 5f
Cw_clk0 clk0 0 {2f*cap_scale*wire_scale}
Cw_clk90 clk90 0 {2f*cap_scale*wire_scale}
Cw_clk180 clk180 0 {2f*cap_scale*wire_scale}
Cw_clk270 clk270 0 {2f*cap_scale*wire_scale}

* clk0 also drives the divider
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

.tran 1p 3.6n uic

* edges after the ring has settled
.meas tran t0a when v(clk0)='vdd/2' rise=1 td=2n
.meas tran t90 when v(clk90)='vdd/2' rise=1 td=2n
.meas tran t180 when v(clk180)='vdd/2' rise=1 td=2n
.meas tran t270 when v(clk270)='vdd/2' rise=1 td=2n
.meas tran t0b when v(clk0)='vdd/2' rise=2 td=2n
.meas tran t0e when v(clk0)='vdd/2' rise=5 td=2n
.meas tran period param='(t0e-t0a)/4'
.meas tran freq param='1/period'

* quadrature error of each pair against a quarter period (62.5 ps at 4 GHz)
* Each edge is the first after 2 ns, so a negative spacing is taken one period later.
.meas tran d_0_90 param='t90-t0a'
.meas tran d_90_180 param='t180-t90'
.meas tran d_180_270 param='t270-t180'
.meas tran d_270_0 param='t0b-t270'
.meas tran qerr_0_90 param='d_0_90+(d_0_90<0 ? period : 0)-period/4'
.meas tran qerr_90_180 param='d_90_180+(d_90_180<0 ? period : 0)-period/4'
.meas tran qerr_180_270 param='d_180_270+(d_180_270<0 ? period : 0)-period/4'
.meas tran qerr_270_0 param='d_270_0+(d_270_0<0 ? period : 0)-(d_270_0>period ? period : 0)-period/4'

* clk0 edges, 20 to 80 %
.meas tran rise_clk0 trig v(clk0) val='0.2*vdd' rise=1 td=2n targ v(clk0) val='0.8*vdd' rise=1 td=2n
.meas tran fall_clk0 trig v(clk0) val='0.8*vdd' fall=1 td=2n targ v(clk0) val='0.2*vdd' fall=1 td=2n
.meas tran t0fall when v(clk0)='vdd/2' fall=1 td=2n
.meas tran duty_clk0 param='(t0fall-t0a)/period+(t0fall<t0a ? 1 : 0)'

* buffer power, four instances
.meas tran i_buf avg i(Vbuf) from=2n to=3.5n
.meas tran p_buf param='-i_buf*vdd'

.end
