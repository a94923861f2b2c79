* Divider from a 4 GHz clock: clk-to-output delays, clk_count edges, clk pin charge and power
.include header.spice
.include cells.spice

* supplies
* Every supply ramps up from zero and the run starts with uic, as in the VCO bench, because
* the divider has no DC solution at ss and ff.
Vdiv vdd_div 0 pwl(0 0 100p {vdd})
Vdrv vdd_drv 0 pwl(0 0 100p {vdd})

* wake rises at 300 ps, before the first clock edge
Vwake wake_src 0 pwl(0 0 300p 0 320p {vdd})
Rwake wake_src wake 1k

* clock driver
* Two kit inverters give about 20 ps edges at tt, 30 ps at ss and 13 ps at ff.
Vck ck0 0 pulse(0 {vdd} 500p 20p 20p 105p 250p)
Ndrv1p ck1 ck0 vdd_drv vdd_drv pmos_lvt l=20n nfin=3
Ndrv1n ck1 ck0 0 0 nmos_lvt l=20n nfin=3
Ndrv2p clk ck1 vdd_drv vdd_drv pmos_lvt l=20n nfin=6
Ndrv2n clk ck1 0 0 nmos_lvt l=20n nfin=6

* clk also drives a slicer and a deserialiser clock input and its wire, as clk0 does
Cclk clk 0 5f
Cw_clk clk 0 {2f*cap_scale*wire_scale}
Vsense_clk clk clk_pin 0

Xdiv clk_pin clk2g clk2gb clk1g clk1gb clk_count wake vdd_div 0 divider

* four deserialiser clock inputs on each output, and wire
Cdes2 clk2g 0 8f
Cdes2b clk2gb 0 8f
Cdes1 clk1g 0 8f
Cdes1b clk1gb 0 8f
Cw_clk2g clk2g 0 {2f*cap_scale*wire_scale}
Cw_clk2gb clk2gb 0 {2f*cap_scale*wire_scale}
Cw_clk1g clk1g 0 {2f*cap_scale*wire_scale}
Cw_clk1gb clk1gb 0 {2f*cap_scale*wire_scale}

* clk_count into a 2-fin inverter, the size of the logic's clock buffer input, and the macro's wire
Cw_clk_count clk_count 0 {2f*cap_scale*wire_scale}
Ncount_p count_in clk_count vdd_drv vdd_drv pmos_lvt l=20n nfin=2
Ncount_n count_in clk_count 0 0 nmos_lvt l=20n nfin=2
Ccount_in count_in 0 1f

* three clk_count periods after wake
.tran 1p 12.8n uic

* clear state before the first clock edge
.meas tran clk2g_wake_v find v(clk2g) at=480p
.meas tran clk1g_wake_v find v(clk1g) at=480p
.meas tran clk1gb_wake_v find v(clk1gb) at=480p
.meas tran count_wake_v find v(clk_count) at=480p

* clock edge at the pin
.meas tran clk_rise_ps trig v(clk) val={0.2*vdd} rise=11 targ v(clk) val={0.8*vdd} rise=11
.meas tran clk_fall_ps trig v(clk) val={0.8*vdd} fall=11 targ v(clk) val={0.2*vdd} fall=11

* After wake, every odd clk edge raises clk2g, and clk1g rises with it on edges 1, 5, 9 and
* so on. The supply ramp itself raises clk2gb and clk1gb once, which their rise counts skip.
.meas tran t_clk9 when v(clk)='vdd/2' rise=9
.meas tran t_clk10 when v(clk)='vdd/2' rise=10
.meas tran t_clk11 when v(clk)='vdd/2' rise=11
.meas tran t_clk1g_rise when v(clk1g)='vdd/2' rise=3
.meas tran t_clk1gb_fall when v(clk1gb)='vdd/2' fall=3
.meas tran t_clk2g_rise when v(clk2g)='vdd/2' rise=5
.meas tran t_clk2gb_fall when v(clk2gb)='vdd/2' fall=5
.meas tran t_clk2g_fall when v(clk2g)='vdd/2' fall=5
.meas tran t_clk2gb_rise when v(clk2gb)='vdd/2' rise=6
.meas tran t_clk1g_fall when v(clk1g)='vdd/2' fall=3
.meas tran t_clk1gb_rise when v(clk1gb)='vdd/2' rise=4
.meas tran delay_clk1g_ps param='(t_clk1g_rise-t_clk9)*1e12'
.meas tran delay_clk1gb_ps param='(t_clk1gb_fall-t_clk9)*1e12'
.meas tran delay_clk2g_ps param='(t_clk2g_rise-t_clk9)*1e12'
.meas tran delay_clk2gb_ps param='(t_clk2gb_fall-t_clk9)*1e12'
.meas tran delay_clk2g_fall_ps param='(t_clk2g_fall-t_clk10)*1e12'
.meas tran delay_clk2gb_rise_ps param='(t_clk2gb_rise-t_clk10)*1e12'
.meas tran delay_clk1g_fall_ps param='(t_clk1g_fall-t_clk11)*1e12'
.meas tran delay_clk1gb_rise_ps param='(t_clk1gb_rise-t_clk11)*1e12'
.meas tran skew_1g_ps param='delay_clk1gb_ps-delay_clk1g_ps'
.meas tran skew_2g_ps param='delay_clk2gb_ps-delay_clk2g_ps'
.meas tran t_clk1g_prev when v(clk1g)='vdd/2' rise=2
.meas tran period_clk1g_ps param='(t_clk1g_rise-t_clk1g_prev)*1e12'

* clk_count rises after clk edges 1, 17, 33 and 49 and falls after 9, 25 and 41; the script
* checks each edge against its clk edge. The delay skips the supply ramp, which wake holds.
.meas tran t_clk_1 when v(clk)='vdd/2' rise=1
.meas tran t_clk_9 when v(clk)='vdd/2' rise=9
.meas tran t_clk_17 when v(clk)='vdd/2' rise=17
.meas tran t_clk_25 when v(clk)='vdd/2' rise=25
.meas tran t_clk_33 when v(clk)='vdd/2' rise=33
.meas tran t_clk_41 when v(clk)='vdd/2' rise=41
.meas tran t_clk_49 when v(clk)='vdd/2' rise=49
.meas tran t_count_rise_1 when v(clk_count)='vdd/2' rise=1 td=400p
.meas tran t_count_rise_2 when v(clk_count)='vdd/2' rise=2 td=400p
.meas tran t_count_rise_3 when v(clk_count)='vdd/2' rise=3 td=400p
.meas tran t_count_rise_4 when v(clk_count)='vdd/2' rise=4 td=400p
.meas tran t_count_fall_1 when v(clk_count)='vdd/2' fall=1 td=400p
.meas tran t_count_fall_2 when v(clk_count)='vdd/2' fall=2 td=400p
.meas tran t_count_fall_3 when v(clk_count)='vdd/2' fall=3 td=400p

* clk pin charge over one rising edge, from the middle of the low phase to the middle of the
* high phase
.meas tran q_clk integ i(Vsense_clk) from=2950p to=3085p
.meas tran cclk_ff param='q_clk/vdd*1e15'

* power over two 1 GHz periods
.meas tran i_div avg i(Vdiv) from=2.5n to=4.5n
.meas tran power_uw param='-i_div*vdd*1e6'

.end
